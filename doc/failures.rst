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

The whole-circuit runs print "time reversal in Icarus Shim VPI" at ss_cold, ff_hot, fs_cold and
sf_hot, one to fifty times each, during the writes and at the first select. ngspice passes a
digital event to the logic at a tentative analog time point and steps back when that point is
rejected. The native XSPICE gates step back with it, but the Icarus simulation cannot, and it
reports an error whenever it is more than one Verilog tick (1 ns) ahead. Three arrangements were
tried: a d_osc clock straight into the logic (one or two errors per corner, none at tt), digital
ring clocks with the sense outputs registered on the falling edge (one to three per corner), and
a d_osc clock delayed by 0.5 ns (forty to fifty per corner). A coarser Verilog time unit does not
help, because the bridge counts ticks in the simulation precision. The bench keeps the first
arrangement. After the bench changes of the next note (faster SMU loop, 1 MHz bench clock while a
path is made, KLU), signoff sim func printed no time reversal at any of the five corners, and the
function row was met at all of them. Nothing in that change addresses the cause, so the message
may come back with another change to the circuit or the bench.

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
make, and the bit-line peak comes from the switch gates (see "Bit-line kicks above VDD"). The slower break is
kept, since it brings FORCE within about 25 mV of its set point before each make, but it does not
fix the peak.

Memory of the whole-circuit runs
--------------------------------

Each ngspice run of the whole circuit holds about 2.3 GB. Ten of them at once on a 24 GB machine
were ended by the kernel's out-of-memory killer. The CI script sets the number of parallel jobs
from the free memory as well as the cores.

Complementary bit-line in write stress
--------------------------------------

The wwtv bench showed the complementary bit-line at 15 to 35 mV during write stress, against the
5 mV row of the design review, because the write driver's two stacked 2 um nfets carry the cell's
read current. Both stacks are now 16 um in four fingers: signoff sim wwtv gives 2.8, 1.8, 4.4, 2.3
and 2.2 mV at tt, ss_cold, ff_hot, fs_cold and sf_hot.

Bit-line kicks above VDD
------------------------

After the wider write driver, func counts 24 bit-lines that leave VDD plus 0.1 V at every corner.
Two runs at tt that saved the bit-lines, at a 5 ns and a 20 ns print step, show two kicks, each
2 ns or shorter. At the make of a path the bit-line peaks at 1.96 V while the switch gates swing
to VDDH, and is back within 5 ns. The attribution to the level-1 force nfet, several times wider
than its 1 um pfet, coupling more gate charge into the bit-line than the pfet takes out, comes from
the device sizes; no run separated the devices. At the start of a write the precharge pfet gate and the 16 um driver gates rise in the same
clock and kick the bit-line that the driver then pulls down: up to 1.98 V for about 0.2 ns. Neither
is fixed yet; the row stays on the pending list with both causes.
