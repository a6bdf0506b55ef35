Design review
=============

The plan review found twelve faults before any circuit was drawn, and a second reading of the plan
added one more. Each is listed below with the test or run in this project that covers it. A
figure that a row names is judged by ``signoff run signoff/bleta.toml``; rows that are not met yet
are on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix in this project
     - Covered by
   * - R1
     - A direct-probing deck without the multiplexer draws new mismatch for every array
       transistor, so the direct cell is another cell.
     - blocks the mismatch match rows
     - Tree and direct sweeps run in one ngspice run on one netlist. The direct probe reaches the
       bit-line through bench relays while the tree is deselected.
     - srrv and wwtv benches (``bleta/deck.py``), rows ``srrv_match_mismatch`` and
       ``wwtv_match_mismatch``
   * - R2
     - In write stress the complementary bit-line is precharged and pulled low at once and
       settles between 0.15 and 0.8 V.
     - risks WWTV
     - ``array_ctrl`` releases both precharges of the addressed column in write stress. The wwtv
       bench prints the complementary bit-line voltage.
     - project row ``wwtv_blc`` (``wwtv.blc_mv`` at most 5 mV)
   * - R3
     - An SMU without limits drives FORCE into a clamp while no path is made.
     - risks function, idle and the match rows
     - The bench SMU has a compliance of -0.2 to 2.4 V and 150 uA and senses locally until the
       logic has made a path.
     - project rows ``func_force_excursion`` and ``func_bl_range``
   * - R4
     - The kit's ``sf`` file gives fast nfets, so the planned cold corner was the level shifter's
       easiest case.
     - risks break-before-make and function
     - Corners fs_cold and sf_hot. The level shifter is sized for twice the pull-down margin at
       fs_cold.
     - project rows ``lshift_margin`` (fs_cold) and ``lshift_turn_off`` (sf_hot)
   * - R5
     - A cell more stable on the measured side bends without a flip, and a finder that refuses
       such a curve fails the mismatch rows.
     - blocks ``srrv_match_mismatch``
     - Each named cell is swept with 0 on each side. For SRRV a side with no flip is the more
       stable one and the cell's figure is the other side.
     - ``tests/test_finder.py`` (smooth bend, one side, both sides); srrv bench
   * - R6
     - The Kelvin loop closes through the sense path into 100 pF of cable and may ring.
     - risks function and CI time
     - The bench SMU and its cables are modelled, with a loop crossing over at about 35 kHz, and
       an AC bench measures the loop through the IP's sense path and sweeps the sense cable.
     - project row ``kelvin_phase_margin``; func CPU time in the README
   * - R7
     - With VDDH first and VDD off, every level shifter powers up in a random state.
     - minor for sign-off
     - VDDH ramps first. The logic stays in reset until VDD is valid and reset turns every
       shifter off.
     - project row ``func_switches_after_reset``. The run with VDD leading is not built
       (pending).
   * - R8
     - Off nfets at 0.5 um leak almost independently of width.
     - risks leakage
     - Every switch is drawn at L = 1 um, with the nfet carrying the resistance.
     - leak bench, rows ``leakage`` and ``leakage_stretch``
   * - R9
     - A wide switch pfet adds little conductance and much GIDL at ff_hot.
     - risks leakage
     - Every switch pfet is 1 um wide at L = 1 um.
     - leak and rpath benches
   * - R10
     - The worst clamp bias is the pad at VDD, which a bench at 0 V alone misses.
     - minor
     - Clamp diodes of 6 by 6 um. The leak bench holds the path at 0 V and at VDD with the other
       bit-lines at the opposite rail.
     - leak bench (``leak_low_na``, ``leak_high_na``)
   * - R11
     - The plan's CPU budget was an estimate.
     - minor, CI time
     - The func run reads one cell per bit-line. The bench clock slows from 10 MHz to 1 MHz
       from the make of a path to its break, and the deck uses KLU. No maximum step is set: the
       run relies on the clock edges as breakpoints.
     - CPU time per bench in the README
   * - R12
     - An idle run without a write leaves cells at their trip point, drawing tens of uA each.
     - blocks ``idle_current``
     - The idle run writes the pattern first and counts the cells without a full level before it
       averages the current.
     - project row ``idle_unresolved``
   * - S1
     - For WWTV, a side that does not flip up to VWL = VDD was dropped as the more stable side,
       so a cell that cannot be written on one side was given the other side's margin.
     - wrong result
     - The no-flip rule applies to SRRV only. A complete WWTV sweep to VDD without a drop makes
       the cell a write failure, which the finder reports and the match rows cannot pass.
     - ``tests/test_finder.py::test_wwtv_write_failure_either_side`` (failing side first and
       second)
