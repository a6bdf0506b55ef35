Design failures
===============

Each failure met while building the first cut is listed with its cause and fix. The runs named are
``signoff sim`` runs of the bench given, at the corner given.

Idle pfets at minimum length
----------------------------

The precharge and word-line driver pfets were first drawn at L = 0.15 um. At ff_hot their off
current was about 320 pA per um of width, which alone took most of the idle budget. The cause is
the short-channel roll-off of the 1.8 V pfet. Every pfet that is off while the array idles is now
drawn at L = 0.3 um.

Read current above the SMU compliance
-------------------------------------

The first SRAM cell drew 184 uA of read current at ff_hot with the bit-line held at VDD, above the
150 uA current compliance of the SMU. The SMU then left regulation and the SRRV and WWTV curves
bent at the compliance instead of at the cell's trip point. The access transistor was lengthened
to L = 0.4 um and the pull-down widened to 0.55 um, which keeps the cell ratio and brings the read
current to 53 to 101 uA over the corners.

Nodes named like a parameter
----------------------------

In ngspice's HSPICE compatibility mode, a node named like a ``.param`` (``vdd``, ``vddh``) on an
instance line of about 100 ports or more was replaced and left floating. The whole circuit then
simulated with its supplies open. Bench nets are now named ``vdd_supply``, ``vddh_supply`` or
``vdd_rail``, and the supply ports of ``bleta_top`` are ``VDDL`` and ``VGATE``.

SMU output clamp
----------------

The first bench SMU limited its command with ngspice's ``limit()``, which is not a clamp in a
behavioural source, so the SMU output could leave its compliance range. The command is now
clamped with ``max(min(...))`` and the integrator has its own clamp current.

Pad clamp diode series resistance
---------------------------------

The leak bench showed 120 nA with the selected path at VDD, and the verr and ierr benches showed
38 mV and 126 % at ff_hot, because about 3 uA seemed to flow out of the sense pad. No device
carried that current, so Kirchhoff's current law failed at the pad. The kit's
``diode_pd2nw_05v5`` has a series resistance of 0.6 nOhm, which ngspice does not scale with area.
A conductance of nearly 2 GS at a node near 2 V leaves a current resolution of about 1 uA in
double precision. ``pad_clamp`` now passes ``rs_int=0`` to both diodes, as the kit's own ESD
variant does. With that change the leak bench at ff_hot gives 0.63 nA and the voltage error is
a few microvolts.

Operating point with tight tolerances
-------------------------------------

The first leak bench set ``reltol=1e-7`` to resolve nanoamperes. Its operating point at tt did
not converge in 30 minutes. The bench now keeps the default ``reltol`` and sets only
``abstol=1e-15`` and ``gmin=1e-15``.

Co-simulation ports wider than 32 bits
--------------------------------------

The Icarus bridge of ngspice (``ivlng``) stalled on a wrapper port wider than 32 bits. The bench
wrappers split their outputs into vectors of at most 32 bits.

Co-simulated logic ahead of the analog time
-------------------------------------------

The whole-circuit runs printed "time reversal in Icarus Shim VPI" at ss_cold, ff_hot, fs_cold and
sf_hot, one to fifty times each, during the writes and at the first select. ngspice passes a
digital event to the logic at a tentative analog time point and steps back when that point is
rejected. The native XSPICE gates step back with it, but the Icarus simulation cannot, and it
reports an error whenever it is more than one Verilog tick ahead. In the first cut, a d_osc clock
straight into the logic gave one or two errors per corner, digital ring clocks with the sense
outputs registered on the falling edge one to three, and a d_osc clock delayed by 0.5 ns forty to
fifty. After the bench changes of the next note the message was gone for a while, and it came back
with the repairs of the first cut's review (the new sequence and switch sizes).

Four more arrangements were run at the corners that showed it. A clock sent through a DAC and back
through an ADC bridge, so that the logic sees an edge only at an accepted analog point, removed
the message but took the func run at tt to 1047 s. A narrow clock pulse broke the logic's timing.
Gear integration still gave 39 reversals. The arrangement kept compiles the logic images of the
func and idle benches with a time precision of 100 ns (``logic.mk``), runs the bench clock at
5 MHz and 1 MHz so that every edge falls on that grid, and caps the time step at 100 ns, so that a
rejected step never reaches back more than one tick. The func runs of the README's results print
no time reversal at any corner. Halving the maximum step to 50 ns at tt moved no figure of the run
(FORCE excursion 54.059 against 54.064 mV, every count unchanged) and took 695 s against 487 s. At
sf_hot, on the final bench sequence, the halved step gave the same counts, a FORCE excursion of
48.658 against 48.653 mV, and a highest bit-line of 1.6599 V at both steps (lowest -0.040 against
-0.042 V); it took 636 s against 509 s. The idle bench, whose figures rest on the written cells,
gave the same at ff_hot with a 50 ns step (a hand copy of the deck of the signoff run of a70a337):
no unresolved cell, no pattern error, 74.995 against 74.994 nA. With the bench clock dropped to 1 kHz once
the pattern is written (commit e677858), a hand copy of the deck of ``signoff sim
signoff/bleta.toml idle --corner tt`` on that commit gave 1.95919 nA, and 1.95951 nA with a 50 ns
step, no unresolved cell and no time reversal at either step; run F of the README gives the same
1.959 nA at tt.

First path at sf_hot under a halved step
----------------------------------------

The first halving check at sf_hot, on commit a70a337, failed the project row ``func_bl_range``:
BL0 reached 1.7235 V at a 50 ns step against 1.7089 V at 100 ns, over VDD plus 0.1 V (1.72 V), at
the first read through the multiplexer only. A run of the first 135 us with the pads saved showed
the cause. The sense lead starts from 0 V and charges through the sense tree, whose 1 by 2 um nfets
and the 100 pF cable give a time constant of about 3.5 us at sf_hot. After the five slow clocks of
local sense it had reached 1.26 V while the bit-line sat at 1.5 V, and in remote sense the SMU
drove FORCE up until the lagging sense lead caught up, carrying the bit-line about 0.1 V over its
set point. The peak was not resolved at a 100 ns step, so the 100 ns run passed on an
under-resolved figure. The bench now holds local sense for 20 slow clocks at the first path and
five at the others; the highest bit-line at sf_hot is then 1.660 V at both steps. The sense lead
then charges to the line, 1.51 V with the read current in local sense, before the switch.

Function run over the CI time limit
-----------------------------------

In the clean-clone run of the previous stop the five func runs were stopped at their time limit,
and the CI run of that stop failed its spec check after 68 minutes, near func's limit of 60 minutes
(30 minutes times patience 2); the part of its output that could be read does not name the item,
so func is the likely cause, not a read one. A run of func at tt with the logic printing each step showed where the time went: 117 s before the
first step, about 10 s per row write or read at 10 MHz, and about 70 s per bit-line read, 49 s of
them in the 30 us of settling that a 20 kHz SMU loop needed at a 200 kHz bench clock. Of the
start-up, ngspice spent about 160 s expanding subcircuits: each kit transistor is a subcircuit
whose model depends on its own width and length, and the expansion time grows with the square of
the instance count (0.8 s for 32 cells, 7.1 s for 128, measured with the cell alone). The fix is
in the bench, not in the IP: the bench SMU's loop crosses over at about 35 kHz instead of 20 kHz
(time constant about 4.5 us, 72 to 75 degrees of margin with 100 pF cables at tt, ff_hot and
sf_hot), the bench clock slows to 1 MHz instead of 200 kHz from the make of a path to its break,
and the deck uses KLU (18% less analysis time in a 50 us trial). A loop at about 80 kHz (58 degrees
in the kelvin bench) was tried first: it made func faster still, but in the wwtv hold at ff_hot,
with no cell current, the force current rang for over 200 us and the finder refused the curve.

First Kelvin reading with a discharged sense lead
-------------------------------------------------

With the 80 kHz SMU loop, the func run reported 16 bit-lines above VDD plus 0.1 V, up to 2.03 V
at tt.
A run that saved the pad and SMU nodes showed the cause. The sense lead sits at 0 V until the
first path is made, and the SMU switched to remote sense as soon as the select finished, while the
lead was still charging through the sense tree. The SMU then sat at its 150 uA limit for about
3 us, its integrator wound up, and FORCE overshot to 2.39 V, which carried the bit-line and the
sense lead to about 2.03 V. Two bench fixes followed: the logic holds local sense for some slow
clocks after a path is made before it switches the SMU to remote sense (a ``remote`` output of its
own, checked in the logic self-check), and the SMU model stops integrating at its current limit,
as a real SMU does. The next run still showed 2.03 V, now at the make of each path whose cell draws
no current. The first guess was that FORCE, held above the bit-line in remote sense by the read
current times the force-path resistance, had not come back to its set point when the logic made
the next path about 1 us after the sample. The logic was changed to keep the 1 MHz clock until the
select has broken the path (about 5 us in local sense) and to hold local sense for five slow clocks
after the make. A later run that saved FORCE showed that guess wrong: FORCE was at 1.83 V at the
make, and the bit-line peak comes from the switch gates (see "Bit-line kicks above VDD
------------------------

After the wider write driver, func counted 24 bit-lines that left VDD plus 0.1 V at every corner.
Two runs at tt that saved the bit-lines, at a 5 ns and a 20 ns print step, showed two kicks, each
2 ns or shorter. At the make of a path the bit-line peaked at 1.96 V while the switch gates swung
to VDDH, and was back within 5 ns. At the start of a write the precharge pfet gate and the 16 um
driver gates rose in the same clock and kicked the bit-line that the driver then pulled down: up
to 1.98 V for about 0.2 ns.

The attempts at the make of a path, each a signoff sim func run at tt with the bit-lines saved,
with the highest bit-line seen:

#. The select closes the level-2 (group) switch one clock before the level-1 switch, so that the
   line's switch makes into a bus already held: 1.956 V against 1.964 V. Kept, as it costs nothing.
#. A wider level-1 pfet to take out the charge that the nfet couples in (2, 3 and 4 um at the new
   nfet size): 2.106, 2.079 and 2.064 V. The pfet makes the kick worse, so the attribution to
   unbalanced gate charge in the first cut's note was wrong, and the pfet stays at 1 um.
#. The bench makes the path while the precharge still holds the line and starts the read stress
   only once the path is made: 1.886 V at the first cut's sizes and 1.951 V at the new ones; with
   the group switch first, 1.885 V.
#. The level shifter's latch pfets at L = 4 um, which slows the switch gate edges: 1.845 V.

At the start of a write, the array logic now sets the data one clock before it enables the driver
and releases the precharge: 1.848 V. The data edge on a column that is still held gave 1.915 V, so
the data inverters were lengthened to L = 1 um, which slows that edge: the highest bit-line then
was 1.841 V and the lowest -0.021 V over the run. The row is met at the five corners in the runs of
the results table.

Breaking a path with the word-line on
-------------------------------------

A review of the repairs found that the bench broke a path while the read stress still held the
word-line on. The falling switch gates pulled the floating bit-line down, at sf_hot to 0.46 V, and a
cell holding '1' on that side can flip. The bench sequence now ends the stress, returns to local
sense, waits five slow clocks with the precharge holding the line, and only then breaks the path on
the fast clock. The logic self-check fails if a path breaks while any word-line is on or its line
is not held. The README states the same rule for users of the IP.

Operating point of the leak bench
---------------------------------

The leak bench ran one operating point per bias. Two faults came up. With ngspice's default
solver, the operating point at some biases fell back to a transient one and left a false current
of tens of nA; KLU solves those biases directly. In the crossing run at ss 0 C with low passives,
one bias (path 0.45 V, lines 1.62 V) still fell back to a transient operating point and gave
4.7 uA, while its neighbours gave picoamperes: at 0 C the off switches conduct femtoamperes and the
unselected group buses have no defined level. A DC sweep over the path level did not help either
(its points alternated by hundreds of nA). The bench now gives every node 100 TOhm to ground
(``rshunt``), which carries at most 20 fA per node; every bias of every corner and crossing then
converges without a fallback, and the ff_hot figure did not move (0.43223 against 0.43224 nA).

Operating point of the verr and ierr benches
--------------------------------------------

The verr and ierr benches printed "an operating point converged only by ngspice's transient
fallback". The buses of the unselected groups float between off switches. Both benches now hold
those buses at 0 V by initial conditions for the operating point only, and the transient that
settles the SMU loop releases them.

Break-before-make set by displacement current
---------------------------------------------

The first cut's break-before-make figure, the smallest ratio of line step to cross current, was
1.34 MOhm at sf_hot, taken 1.6 ns before the new switch's gate crossed its half level and 400 ns
after the old path broke: charge that the switch gates couple into the lines, not conduction. The
bench now runs a reference multiplexer with all its lines at one level, whose old-line current is
the coupled charge, and subtracts it (see the bench's own comments). The conducted figure is 3.6 to
8.4 MOhm over the crossing runs, and the planted make-before-break fault gives 1.2 to 1.7 kOhm.

Path resistance at ss 85 C
--------------------------

The crossing run at ss, 85 C and VDD 1.98 V with high passives gave 2.96 kOhm against the 3 kOhm
limit with the force nfet at 10.5 by 2 um. The force nfet is now 12 by 2 um in two fingers; the
project row ``path_resistance_hot`` holds the case at ss_cold's process with 85 C and 1.98 V
(2.58 kOhm on the extracted slice), and the crossing gives 2.58 kOhm.

Leakage toward the stretch row
------------------------------

At the first cut's sizes (switch nfets 4.5 by 1 um) the leak bench gave 0.63 nA at ff_hot and
1.02 nA at sf_hot, over the 0.5 nA stretch row. The off current of the 5 V nfet falls steeply with
length, so the force nfet went to L = 2 um and the sense nfet to 1 by 2 um; the force nfet was
widened to keep the path resistance. At 12 by 2 um the bench gives 0.432 nA at ff_hot.

SRRV sweep carried by a neighbour's flip
----------------------------------------

The clean-clone CI run of commit e8894d9 failed ``srrv_match_mismatch`` with 1000 mV in sample 3:
r3c7 with '0' on BL tripped at 1.154 V through the tree and did not flip by direct probing. A
neighbour in row 3 flipped within a 2 us step, and the solver's retry of that step, which starts
from the rejected attempt, left r3c7 at its metastable point. The SRRV sweeps now take 1 us steps;
the case, the variants tried and the halving check are in the note on the time step of the SRRV
and WWTV sweeps.

make sweep stopped at the start conditions
------------------------------------------

The start conditions of commit e677858 named the level-shifter inputs as the extracted slice
flattens them (``xls0_in_b``). signoff's benches run on the extracted slice and loaded them, but
``make sweep`` runs on the schematic slice, where the input is ``xls0.in_b`` inside the shifter's
subcircuit, and ngspice stopped at the ``.ic`` line: the README's first command failed on a fresh
clone from e677858 to f4e6fc5 (found by running it on a clone of 251f90a). The deck writer now
names the node for the slice view it writes for, the signoff benches are unchanged, and a pytest
case loads the ``make sweep`` deck in ngspice and fails on any initial condition of a missing node.
The CI of those commits did not catch it: its fresh-clone test ran ``make -n`` only.
After the fix, ``make sweep`` on a fresh clone of commit 7352e00 with an empty HOME gave
1697.8 mV for r3c7 at tt in 60 s, and ``make sweep METRIC=srrv CELL=r3c7 CORNER=ss TEMP=0``
gave 591.6 mV.

Logic bench line pulled from FORCE by the sense cable
-----------------------------------------------------

The first logic bench on the path model gave one failure: at the end of the first read stress,
bl0 sat 32.6 mV below FORCE with no current in its meter. The sense pad had a 100 pF cable, which
charged from 0 V through the sense path while the made path fed it, so the line stood between
FORCE and SENSE. The bench SMU's own sequencing holds the sense lead for 20 us at the first path,
which the logic bench does not model. Both pads of the logic bench now sit on their 1 pF probe
needles, with FORCE driven through 1 kOhm, and the run gives no failure. The case was a hand run of
the bench deck on a first model of the same terminals, before the fitted model was merged.

Start conditions of the sweep through the path model
----------------------------------------------------

``make sweep VIEW=model`` first stopped at its ``.ic`` line. With 32 path models in place of
``bl_mux`` only its source touches the VDDH rail, and with KLU ngspice cannot set an initial
condition on a node that has no diagonal matrix element. The model view now leaves that rail out
of its start conditions (commit 4090501); the transistor views are unchanged.

Deep n-well junction with no series resistance
----------------------------------------------

The first row shifter modelled its isolated p-well with the kit's parasitic p-well to deep n-well
diode. In the wlshift bench at tt its branch carried 5 pA, yet the VNEG source reported 3 uA, and
the source currents of the bench no longer summed to zero. The idle bench then read 36.9 uA from
VNEG. The parasitic model's series resistance is 0.9 nOhm per square micrometre, so the diode puts
a conductance of about 1e11 S between two driven rails, and ngspice's current balance at those
nodes is lost in rounding. A 1 kOhm well resistance in series did not help. The p-well junction is
now the kit's n-over-p junction diode (diode_pw2nd_05v5) with rs_int=0, as in the pad clamps,
whose saturation current is about 190 times higher, so the VNEG leakage stands pessimistic. The
VNEG current at idle is 0.049 nA at tt (idle bench on commit 12edad6 with this diode).

Start condition on a subcircuit port
------------------------------------

The first sweep decks with the new row drivers stopped at their ``.ic`` lines. They named the
shifter output as ``xsh3.gate_n``, but GATE_N is a port of ``wl_shifter``, so the node is the
periphery's net ``gate_n3`` and the shifter has no inner node of that name. The deck writer now
names the periphery net, and a pytest case checks the name.

SRRV mismatch sample 4 with the row drivers
-------------------------------------------

Since the word-line boost shifter and driver went into every row, ``srrv_match_mismatch`` is not
met: in mismatch sample 4 at tt the BL side of cell r0c0 flips at a cell supply of 0.126 V through
the tree and at 1.209 V by direct probing, 1082.6 mV apart against 10 mV. The clean-clone CI run
of commit 20a5441 and that of commit fec7f37 (run K of the README) gave the same figure. The other
cells of sample 4 and every cell of samples 1, 2, 3 and 5 agree within 1.2 mV. The new periphery
changes the mismatch draw of every sample, since the kit draws it in netlist order. Read from run
K's sweep report: the direct flip of r0c0 falls at the supply where r12c0, on the same bit-line
pair, flips (margins of 590.9 mV through the tree and 591.1 mV directly). That pattern fits a
neighbour's flip carrying the measured cell within one step, as in "SRRV sweep carried by a
neighbour's flip", but no run has tested it, and the cause is not found. The row stays in the pending list with this figure.
