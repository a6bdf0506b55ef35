Time step of the SRRV and WWTV sweeps
=====================================

The srrv and wwtv benches do not sweep their supply in DC. Each of the 16 sweeps of a run is a
transient: the circuit starts from initial conditions, settles during a hold, and the swept supply
(VDDC for SRRV, VWL for WWTV) then ramps at a fixed rate while the finder looks for the drop in
force current. The cell state that a trip point rests on is carried from step to step by the
solver, so a trip point is only as good as the time-step control that carries it. This note gives
the settings of that transient, the fault that led to them and the runs behind them. The settings
are constants at the top of ``bleta/deck.py``. After you change one, write both benches again with
``python3 -m bleta bench --metric srrv --out benches/srrv.sp`` and the same command for wwtv, and
repeat the halving check below on two mismatch samples and one corner.

Settings
--------

===============================  ============================================================
Setting                          Value
===============================  ============================================================
Ramp rate                        2000 V/s, and 8000 V/s over the first 0.6 V of the WWTV ramp,
                                 where the word-line is too low to write any cell, and over the
                                 first 0.4 V of the SRRV ramp, where no cell of any run has
                                 flipped (the smallest SRRV margin seen is 586 mV, at ss_cold
                                 in the clean-clone CI run of commit e8894d9)
Maximum time step                1 us for SRRV (2 mV of supply) and 2 us for WWTV (4 mV), the
                                 resolution of a trip
Output points                    the solver's own time points, at most 2 mV (SRRV) or 4 mV
                                 (WWTV) apart on the ramp below its fast part
Hold before the ramp             85 us for SRRV, 100 us for WWTV
Integration                      Gear
Charge tolerance (``chgtol``)    1e-16 C
Device bypass                    off, the ngspice default
First time step                  below 1 ps, set by a corner of the VWL source at 10 ps
VWL in the SRRV hold             0 V up to 10 us, then a straight rise to VDD at 55 us, at most
                                 44 mV per maximum step
End of a sweep                   50 us (100 mV) after the measured cell's nodes cross, or the
                                 end of the ramp, with a ``stop_flag`` column in the file
Initial conditions               every cell, every bit-line at VDD, VDDC, VWL, both SMUs with
                                 their cables at VDD, and the logic nodes of the periphery and
                                 the multiplexer at the levels of the netlist's sources
Reloads                          one ``reset`` per run
===============================  ============================================================

Logic levels and bench relays are set between sweeps with ``alter`` on their sources and
resistors. ``.ic`` values cannot be altered, so only a new cell state needs a reload. The eight
sweeps with '0' on BL run first, and the eight with '0' on BLC follow the one ``reset``. A sweep
reached with ``alter`` gave the same curve, to the last printed digit, as the same sweep after its
own ``alterparam`` and ``reset`` (four sweeps at tt nominal with the settings of commit 267df75,
and the start of one sweep of sample 1 after one and after three reloads with these settings).

The failing case
----------------

The run ``signoff sim signoff/bleta.toml srrv --corner tt`` of commit 267df75 (200 V/s, 20 us
maximum step, trapezoidal rule, default tolerances, a reload before every sweep) gave diff_mv of
1004, 903, about 760, 2 and 1000 mV for samples 1 to 5. In sample 1, cell r0c0 flipped at
VDDC = 1.1655 V through the tree and at 0.1615 V by direct probing. A hand copy of that run's
deck, with the nodes of row 0 saved, shows neighbour r0c6 flipping at 1.166 V, which it did in
every setting tried on that circuit, and r0c0 leaving its state within the same few steps although nothing drives
it there. With the trapezoidal rule seven cells of row 0 moved at that point. With the Gear rule
r0c0 stopped at its metastable point (q 0.75 V, qb 0.86 V) and stayed there for 200 us of ramp.

Cause
-----

With steps of microseconds, far longer than the nanosecond time constants of a cell, each step is
in effect a DC solution, and Newton's method can settle on any equilibrium of a latch near its
starting guess, the other state and the metastable point included. Every jump seen came within
one step of another cell's flip in the same row, and the saved nodes fit a rejected step being
repeated from the solution of the rejected attempt instead of from the last accepted point.

The time-step control does not watch the cells. A cell node holds 1 to 3 fC, and ngspice's
default charge tolerance is 10 fC, so the truncation-error test accepts a step in which a cell
changes state. With ``chgtol=1e-16`` the test follows every cell, and a flip anywhere in the array
becomes a resolved transient.

The start from initial conditions (``uic``) is a second source of the same fault. ngspice starts
every node without an initial condition at 0 V and takes a first step of a hundredth of the output
step. Measured cells were found flipped or at their metastable point at the end of the hold when
VDDC had no initial condition, when the write driver pulled a bit-line from its initial VDD to
0 V within a first step of a few nanoseconds, and when the word-line rose while the step control
could not yet see the cells. The corner at 10 ps on VWL brings the first step below 1 ps, so the
start is resolved like any other transient. Device bypass, tried to save time, left a quiet
measured cell at its metastable point as its word-line rose (sample 1, r0c0 BL tree), and the
same sweep without bypass started clean. The finder's check that the cell starts with '0' on the
measured side catches any start that still goes wrong, and the bench then fails.

A start failure with the drawn slice
------------------------------------

The first ``signoff run signoff/bleta.toml`` with the drawn slice extracted (commit a70a337) failed
``srrv_match_mismatch``: in sample 2 the SRRV sweep of r15c15 with '0' on BLC through the tree
started with the cell flipped, and the finder refused the curve. The mismatch draw follows the
netlist order, so with the slice's extracted netlist the samples are other cells than in the runs
below. A hand copy of that run's deck, with the sweep alone and the bit-lines saved, showed the
flip at the word-line's rise: the word-line rose in 1 us between two source corners, the solver
took steps of about 0.25 us across it, and within the step that took the word-line from 0.45 to
0.9 V the cell landed in its other state. The same deck with a 1 us maximum step, and the direct
sweep of the same cell, read the cell at 78.2 uA and did not flip. The rise then ran through 40
source corners, each a time-step breakpoint, so that no step takes the word-line up by more than
45 mV. With that change the hand deck started clean at both a 2 us and a 1 us maximum step, with
the same read current (78.2 uA) and cell nodes, and it took 43 s against the 50 s of the failing
deck, since the flipped cell had cost the solver more than the 138 extra time points. The
word-line now rises in a straight line over 90 us within the hold, which keeps each maximum step
below 45 mV without the breakpoints (see the section on the cost of a sweep).

A neighbour's flip carried into the measured cell
-------------------------------------------------

The clean-clone CI run of commit e8894d9 failed ``srrv_match_mismatch``: in sample 3 the SRRV sweep
of r3c7 with '0' on BL through the tree tripped at VDDC = 1.1539 V, while the direct sweep of the
same cell did not flip down to 0 V, so diff_mv was 1000 mV. A hand copy of that run's deck, with
the sweep alone and the 16 cells of row 3 saved, showed the same trip at 453.08 us. Neighbour r3c5
flipped there, and within the same 34 ns step r3c7 went from q 0.363 V, qb 1.156 V to q 0.841 V,
qb 0.768 V, about its metastable point, and then on to the other state; the step before had been
a full 2 us one. With a 1 us maximum step and nothing else changed, r3c5 flipped at 454.68 us,
r3c7 held its state down to 0 V, as by direct probing, and r3c13, the one other cell that
flipped before 453 us, did so at 427.6 us against 427.9 us.

The transient loop of the ngspice source (its transient analysis routine, read here) backs the
time off after a rejected step and cuts the step, but keeps the rejected attempt's solution as the
starting point of Newton's method for the retry. A 2 us attempt across a neighbour's flip can end
with other cells of the row pulled far from their state, and a cell whose equilibrium lies near
that point stays there: with steps far longer than a cell's time constants, the metastable point
is a valid solution of the step equations. The truncation-error test scales its tolerance with the
charge current, so a fast change that lands smoothly is accepted. This is the mechanism of the
first failing case, at a smaller supply step: it needs a neighbour that flips within one step, so
it belongs to SRRV, where the read stress of the row flips other cells, and not to WWTV, where a
sweep of sample 3 (r0c0, '0' on BL, tree) with its row saved showed only the measured cell
changing state.

Variants of the failing sweep, each from the same hand deck:

==============================  ==========  ============================================
Variant                         Iterations  Result
==============================  ==========  ============================================
as run, 2 us                    1692        trip at 1.1538 V with r3c5, stopped 50 us on
1 us                            3548        no flip, r3c5 at 454.68 us
1.5 us                          3628        no flip
2 us, ``trtol=1``               4100        no flip
2 us, ``reltol=5e-4``           3818        no flip
2 us, ``itl4=4``                1692        as run, to the last digit
==============================  ==========  ============================================

Every variant that held the state cost about as much as the 1 us step, and the step is the one
setting that acts on the mechanism, the supply change that one attempted step carries. The SRRV
sweeps now take 1 us (2 mV of supply). A full sweep that does not flip costs 13 % more iterations
at 1 us in a mismatch sample (r3c7 BL direct of sample 3: 3338 at 2 us, 3782 at 1 us), where most
of the cost lies in the neighbours' flips, and 73 % more at tt nominal (r0c0 BL tree: 1478 and
2564), where it lies in the ramp; both are hand copies of the decks of that CI run, with the sweep
alone and ngspice's ``rusage``. Two changes win part of that back: the first 0.4 V of the SRRV
ramp runs at 8000 V/s, as the WWTV ramp's first 0.6 V does (2223 iterations for the nominal sweep
with a fast first 0.5 V at 1 us, and the same trip), and the word-line rises in 45 us instead of
90 us, which keeps 44 mV per maximum step, so the hold ends at 85 us instead of 130 us.

Settings tried
--------------

A hand deck is a copy of the named run's deck with its control block changed, run with that run's
own ``.spiceinit`` so that the parse and the mismatch draw are signoff's. The first five lines ran
on the schematic switches. The drawn multiplexer slice replaced them during this work, and because
the kit draws mismatch in netlist order, the samples of the later lines are other cells.

.. list-table::
   :header-rows: 1

   * - Setting
     - Run
     - Result
   * - Trapezoidal, 200 V/s, 20 us (commit 267df75)
     - ``signoff sim ... srrv --corner tt``
     - early tree flips in samples 1, 2, 3 and 5
   * - Gear, 200 V/s, 20 us
     - hand deck, sample 1, r0c0 BL tree
     - r0c0 at its metastable point from VDDC = 1.166 V
   * - Gear, 200 V/s, 10 us and 5 us
     - hand decks, samples 1, 2 and 3, the failing sweeps
     - as direct probing (0.1615 V, no flip, 0.4055 V)
   * - Gear, bypass, 1000 V/s, 4 us
     - ``signoff sim ... srrv --corner tt``
     - tree flips at 1.1995 V (sample 2, r12c0) and 1.2095 V (sample 4, r0c0)
   * - Gear, bypass, 2000 V/s, 2 us
     - ``signoff sim ... srrv --corner tt``
     - tt nominal diff 509 mV, after a cell left metastable at the start resolved at 0.61 V
   * - Gear, chgtol, bypass, 2000 V/s, 2 us
     - ``signoff sim ... srrv --corner tt``
     - sample 1 starts with r0c0 metastable
   * - Gear, chgtol, 2000 V/s, 2 us, first step 5 ns
     - ``signoff sim ... srrv`` and ``... wwtv --corner tt``
     - sample 5 SRRV (r3c7 BL direct) and sample 2 WWTV (r15c15 BL tree) start flipped
   * - As above, bit-line held low by the write driver starting at 0 V
     - ``signoff sim ... wwtv --corner tt``
     - every sample has a BLC sweep that starts flipped
   * - The settings above with a 4 us step (8 mV)
     - hand decks, tt and sample 1, four sweeps
     - tt nominal trip moves from 0.1005 to 0.1065 V, 19 to 31 % less CPU in three sweeps
   * - The settings above
     - ``signoff sim ... srrv`` and ``... wwtv --corner tt`` and at the four other corners
     - every row met, see below

Halving check
-------------

This check was made on the settings of commit 467e198, before the changes of the next section,
which has its own check. The decks of the runs below were run again by hand with a maximum step of 1 us (2 mV of supply)
in place of 2 us and nothing else changed. Over the 96 sweeps no sweep changed between a trip and
no flip, and no trip point moved by more than 3 mV, below the 4 mV resolution. The table lists the
sweeps that moved most in each run and one that did not move.

======  ===========  ======  ====  ======  ==========  ==========  ====
Metric  Run          Cell    Side  Mode    Trip, 2 us  Trip, 1 us  Move
======  ===========  ======  ====  ======  ==========  ==========  ====
SRRV    tt sample 1  r3c7    BLC   direct  0.1325 V    0.1305 V    2 mV
SRRV    tt sample 1  r15c15  BL    tree    1.1175 V    1.1165 V    1 mV
SRRV    tt sample 2  r0c0    BLC   tree    1.1395 V    1.1405 V    1 mV
SRRV    tt sample 2  r15c15  BL    direct  0.1845 V    0.1845 V    0 mV
SRRV    sf_hot       r0c0    BL    tree    0.1095 V    0.1065 V    3 mV
SRRV    sf_hot       r15c15  BLC   tree    0.1085 V    0.1055 V    3 mV
WWTV    tt sample 1  r0c0    BLC   direct  1.0905 V    1.0935 V    3 mV
WWTV    tt sample 1  r3c7    BLC   tree    1.1065 V    1.1095 V    3 mV
WWTV    tt sample 2  r12c0   BLC   direct  1.1245 V    1.1275 V    3 mV
WWTV    tt sample 2  r3c7    BL    direct  1.0985 V    1.0985 V    0 mV
WWTV    sf_hot       r15c15  BLC   tree    0.9385 V    0.9405 V    2 mV
WWTV    sf_hot       r0c0    BLC   direct  0.9395 V    0.9395 V    0 mV
======  ===========  ======  ====  ======  ==========  ==========  ====

Results
-------

Figures of ``signoff sim signoff/bleta.toml srrv`` and ``wwtv`` with these settings, at tt with
its five samples and at the other four corners with ``--samples 0``, on the circuit before the
drawn slice and before the word-line rise through 40 corners. The README's results table gives the
figures of the final circuit.

===================  ===  ==========  =======  ======  =======  ======
Row                  tt   samples     ss_cold  ff_hot  fs_cold  sf_hot
===================  ===  ==========  =======  ======  =======  ======
srrv diff_mv         1    1 to 5      5        1       1        5
srrv no_flip_cells   0    0           0        0       0        0
wwtv diff_mv         2    2 to 3      2        3       1        1
wwtv blc_mv          2.8  2.9 to 3.0  1.8      4.4     2.3      2.2
wwtv write_failures  0    0           0        0       0        0
===================  ===  ==========  =======  ======  =======  ======

CPU time
--------

Each run below is a whole deck run by hand with ``/usr/bin/time``, on the current circuit and in
the same hour, so the two columns compare the decks and not the machine's load. The deck of
commit 267df75 still shows its fault on this circuit: its sample 1 gives an SRRV diff_mv of
1000 mV (r3c7 BL flips through the tree and not by direct probing).

=======================  ==================  ===========
Run                      Deck of 267df75     This deck
=======================  ==================  ===========
srrv, tt                 239 s               331 s
srrv, tt sample 1        607 s               752 s
wwtv, tt                 270 s               359 s
wwtv, tt sample 1        252 s               326 s
=======================  ==================  ===========

The five tt runs and the four corner runs of each bench took 4222 s and 1844 s for srrv, and
2017 s and 1541 s for wwtv (user time of the ``signoff sim`` commands, two runs at a time on a
loaded machine), 160 CPU minutes for the 20 runs that CI makes. The settings that hold cost 24 to
38 % more per run than the deck they replace, mostly in the extra steps that follow each cell flip and
the start. Reloads were not the cost they seemed: one ``reset`` of a mismatch sample took about
1.5 s here. The two cheaper settings found, a step of 8 mV and device bypass, each moved or
broke a figure, as listed above.

Cost of the mismatch samples
----------------------------

With the drawn slice, an SRRV run of a mismatch sample takes about 15 CPU-minutes against about 6
for the nominal run (``signoff sim signoff/bleta.toml srrv --corner tt``, 4957 s for the six runs),
while the WWTV samples cost no more than their nominal run. One sweep of each (r0c0, '0' on BL,
tree; a hand copy of the runs' decks with ngspice's ``rusage``) shows why: the nominal sweep took
661 time points and 1816 Newton iterations, the sample 817 points and 5385 iterations. In the
nominal circuit the 16 cells of the stressed row flip together at VDDC = 0.89 V; in the sample they
flip one by one between 0.79 and 1.18 V, and every flip is a resolved transient. Variants of the
sample sweep, each from the same deck:

=========================  ======  ==========  ==========================================
Variant                    CPU     Iterations  Result
=========================  ======  ==========  ==========================================
as run                     57 s    5385        reference
``chgtol=1e-15``           45 s    3588        five row cells start flipped: refused
``gmin=1e-11``             40 s    3405        row flips within 1 mV of the reference
``gmin=1e-10``             54 s    4910        slower again
``itl4=20`` and ``=50``    61 s    5385        no effect on the iterations
=========================  ======  ==========  ==========================================

The cost moves with gmin in no steady direction, so no setting was changed on one sweep's
evidence.

Cost of a sweep
---------------

A sweep pays for its start, its hold and its ramp. The sweep r0c0 with '0' on BL through the tree,
at tt, with the settings of commit 7cd327e, took 866 time points and 2219 Newton iterations: 512
in the first 10 us, where about 200 logic nodes of the periphery and the multiplexer settle from
0 V, 543 in the 1 us word-line rise through 40 source corners, since each corner is a time-step
breakpoint and costs the solver about five steps, 113 in the rest of the hold and 1051 on the
ramp. The matching WWTV sweep took 1862. The device load takes about 70 % of the analysis time, so
the cost follows the iteration count. The changes below were each run on that sweep by hand, from
the deck of the named ``signoff sim`` run with its own ``.spiceinit``.

=====================================================  ==========  ==========
Change                                                 SRRV        WWTV
=====================================================  ==========  ==========
settings of commit 7cd327e                             2219        1862
word-line rise from 10 to 100 us, hold of 130 us       1763
first 0.6 V of the WWTV ramp at 8000 V/s                           1499
logic nodes at their levels, stop after the flip       1478        1024
=====================================================  ==========  ==========

The early stop saves most where a cell trips early in its ramp: every WWTV sweep (trips near
1.1 V of a ramp to VDD) and the SRRV sweeps of mismatch samples whose weak side trips near 1.1 V.
A nominal SRRV trip lies near 0.1 V, so those sweeps run on almost to their end. The stop rule is
ngspice's ``stop when`` on the measured cell's two storage nodes, and ``resume`` runs the sweep on
for 50 us. The finder takes an early end only from a file whose ``stop_flag`` column is 1, and
then only with a trip and at least 80 mV of curve after it. Without ``linearize`` the output
points are the solver's, which moved the trips of the named cells by at most 0.5 mV in the two
sweeps compared. The logic-node starting levels are written by ``bleta/deck.py`` from the sources'
levels, and the group buses and the stack nodes between off transistors start at fractions of VDD.
Hand runs of the SRRV deck of run F at tt, to the end of the hold and to 1 ms, showed what these
are: the stack nodes settle within the hold to 0.79 VDD (sense amplifier tail, start 0.76 VDD) and
0.83 VDD (write driver tail, start 0.78 VDD) from these starts and from 0 V alike, and the buses
of the unselected groups float between off switches and drift over milliseconds (from 0 V, 0.44 V
and 0.99 V after 1 ms), so their starts are guesses that no sweep settles. A node that a sweep's ``alter`` sets to another level starts wrong and
settles as before, and the names of the level-shifter inputs are those of the extracted slice.

Not kept, with the reason:

=====================================================  ============================================
Variant                                                Result
=====================================================  ============================================
SRRV ramp's first 0.4 V at 8000 V/s                    1750 iterations against 1763: no gain
``chgtol=1e-15`` with the slow word-line rise          sample 1 took 808 s against 800 s
``gmin=1e-11 vntol=1e-5 abstol=1e-10``                 sample 1 took 787 s against 800 s, and its
                                                       r12c0 BL tree sweep tripped at 0.1445 V
                                                       where the reference sweep did not flip
``trtol=14``, ``reltol=3e-3``, ``vntol=1e-5``          15 to 19 % fewer iterations up to 460 us of
                                                       sample 1, not run further
``maxord=1``                                           twice the iterations
=====================================================  ============================================


Halving check of the faster sweeps
----------------------------------

The decks of ``signoff sim signoff/bleta.toml srrv --corner tt --samples 2``, ``... srrv --corner
sf_hot,ss_cold --samples 0``, ``... wwtv --corner tt --samples 2`` and ``... wwtv --corner
tt,sf_hot --samples 0`` on commit e677858 were run again by hand with a maximum step of 1 us in
place of 2 us and nothing else changed. No sweep changed between a trip and no flip. The table
gives the largest move of a trip point in each run, against the resolution of 4 mV.

======  ===========  ======  ====  ======  ==========  ==========  ====  ========  ========
Metric  Run          Cell    Side  Mode    Trip, 2 us  Trip, 1 us  Move  diff 2us  diff 1us
======  ===========  ======  ====  ======  ==========  ==========  ====  ========  ========
SRRV    tt sample 1  r0c0    BLC   tree    0.2241 V    0.2259 V    1.8   1.653 mV  0.371 mV
SRRV    tt sample 2  r3c7    BL    direct  1.1858 V    1.1820 V    3.8   3.625 mV  0.628 mV
SRRV    sf_hot       r12c0   BL    tree    0.1099 V    0.1060 V    3.9   5.950 mV  0.274 mV
WWTV    tt sample 1  r3c7    BLC   direct  1.1071 V    1.1095 V    2.4   1.970 mV  1.005 mV
WWTV    tt sample 2  r0c0    BLC   direct  1.1151 V    1.1168 V    1.7   1.647 mV  1.130 mV
WWTV    sf_hot       r15c15  BLC   tree    0.9392 V    0.9404 V    1.2   1.239 mV  0.932 mV
======  ===========  ======  ====  ======  ==========  ==========  ====  ========  ========

Every move stays below the 4 mV resolution. The diff figure, the larger of the tree and direct
errors of two trips, can move by up to twice that, and it fell at the finer step in every run.

The SRRV rows of this table are those of the 2 us step, which sample 3 then failed (see "A
neighbour's flip carried into the measured cell"); the WWTV rows still hold, since the WWTV deck
has not changed since.

Halving check of the 1 us SRRV step
-----------------------------------

The decks of ``signoff sim signoff/bleta.toml srrv --corner tt,ss_cold,ff_hot,fs_cold,sf_hot
--samples 5`` on commit 425895f (whose figures at the five corners and the five samples at tt are
those of run F of the README to the last digit; the mismatch runs that the option also started at
the four other corners were stopped by hand, since the row holds samples at tt only), for samples
1 and 3 at tt and for sf_hot, were run again by hand with a maximum step of 0.5 us in place of 1 us and nothing else changed.
Sample 3 holds the case that failed at 2 us. Over the 48 sweeps no sweep changed between a trip
and no flip. The table gives the largest move of a trip point in each run, against the resolution
of 2 mV.

======  ===========  ======  ====  ======  ============  ============  ====  =========  ===========
Metric  Run          Cell    Side  Mode    Trip, 1 us    Trip, 0.5 us  Move  diff 1 us  diff 0.5 us
======  ===========  ======  ====  ======  ============  ============  ====  =========  ===========
SRRV    tt sample 1  r15c15  BL    direct  1.1182 V      1.1165 V      1.7   1.083 mV   0.542 mV
SRRV    tt sample 3  r3c7    BLC   direct  0.1421 V      0.1417 V      0.4   0.502 mV   0.284 mV
SRRV    sf_hot       r12c0   BL    direct  0.1060 V      0.1065 V      0.5   0.500 mV   0.451 mV
======  ===========  ======  ====  ======  ============  ============  ====  =========  ===========

The three runs at 0.5 us took 1388, 1186 and 813 s of CPU against about 1000, 1000 and 550 s of
wall time for the 1 us runs with eight runs at once.

Sweep through the path model
----------------------------

The SRRV sweep of r3c7 through the path model (``make sweep METRIC=srrv CELL=r3c7 VIEW=model``,
run at tt on 2026-12-24 in the clean clone of commit a3f0e2d that the CI run of that commit left,
with the model that its ``make model`` wrote) was run again by hand with a maximum step of 0.5 us
and an output step of 0.25 us in place of 1 us and 0.5 us, nothing else changed. Neither side
changed between a trip and no flip, and the trip points moved by less than the 2 mV resolution.

====  ============  ============  ======
Side  Trip, 1 us    Trip, 0.5 us  Move
====  ============  ============  ======
BL    0.1018 V      0.1010 V      0.8 mV
BLC   0.1020 V      0.1015 V      0.5 mV
====  ============  ============  ======

The run at 0.5 us took 108 s of CPU against 66 s at 1 us.

Boost shifter flips
-------------------

The ``wl_shifter_flips`` row rests on the row shifter's latch. The wlshift bench was run at
fs_cold and sf_hot with VNEG at -0.5 and 0 V, once at its 0.2 ns maximum step and once at 0.1 ns
(``signoff sim signoff/bleta.toml wlshift --corner sf_hot,fs_cold --at vneg=-0.5,0`` on the
circuit of commit 12edad6, the second run with the step edited by hand). Every edge flipped in
both runs (``flip_failures`` 0), and no edge time moved by more than 0.06 ns (the slowest edge,
sf_hot with VNEG at 0 V, 5.857 ns against 5.915 ns).
