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
arrangement, and the function rows at the four other corners stay open.

Memory of the whole-circuit runs
--------------------------------

Each ngspice run of the whole circuit holds about 2.3 GB. Ten of them at once on a 24 GB machine
were ended by the kernel's out-of-memory killer. The CI script sets the number of parallel jobs
from the free memory as well as the cores.

Complementary bit-line in write stress
--------------------------------------

The wwtv bench shows the complementary bit-line at 15 to 35 mV during write stress, against the
5 mV row of the design review, because the write driver's two stacked 2 um nfets carry the cell's
read current. With both stacks at 16 um the bit-line stayed at 4.7 mV at ff_hot. That change is
not in yet: the only whole-circuit run at tt free of the co-simulation error above used the 2 um
stacks, and the function row at tt must hold.
