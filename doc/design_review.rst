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
     - project rows ``func_switches_after_reset`` and ``vdd_first_switches`` (VDD 20 us ahead
       of VDDH: no shifter on at any corner or crossing). Halving the vdd_first bench's maximum
       step to 50 ns at tt and sf_hot (hand copies of its signoff sim decks) left no shifter on and
       the lowest bit-line unchanged (1.0789 and 0.9869 V).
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

Review of the first cut
-----------------------

A review of the first cut (commit 267df75) found six faults, L1 to L6. A later reading of the
repairs against the plan found four more, A1 to A4. The figures named are those of the runs in the
README's results table unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix in this project
     - Covered by
   * - L1
     - SRRV through the tree disagreed with direct probing under mismatch (samples 1, 2, 3 and 5
       at tt, 0.76 to 1 V apart). The cause was the solver: with 20 us steps a cell with a small
       read margin could land in its other state within one step, and the 10 fC default charge
       tolerance did not see a cell node of 1 to 3 fC move.
     - blocks ``srrv_match_mismatch``
     - The sweeps integrate with Gear at a charge tolerance of 0.1 fC, ramp at 2000 V/s with a
       1 us maximum step for SRRV (2 mV of supply) and 2 us for WWTV (4 mV), start from a first
       step below 1 ps, raise the SRRV word-line 10 us after the start, and change the selection
       between sweeps with ``alter``, so one run reloads the circuit once. The SRRV step was 2 us
       until the clean-clone CI run of commit e8894d9 failed the row in sample 3: a neighbour's
       flip within one 2 us step carried the measured cell into its other state. The settings,
       the failing cases and the attempts are in the note on the time step of the SRRV and WWTV
       sweeps.
     - rows ``srrv_match_mismatch`` and ``wwtv_match_mismatch``; a halving check of the SRRV
       step (1 us against 0.5 us) on samples 1 and 3 and sf_hot moved no trip point by more than
       1.7 mV, below the 2 mV resolution, and one of the WWTV step (2 us against 1 us) on two
       samples and sf_hot by no more than 2.4 mV, below 4 mV, both in that note;
       ``tests/test_deck.py``
   * - L2
     - ``make sweep`` on a fresh clone stopped at once with "leaf netlists missing".
     - blocks the README's first command
     - ``make sweep`` and ``make leak`` depend on the netlists they use.
     - ``tests/test_fresh_clone.py`` runs ``make -n sweep`` and ``make -n leak`` on a copy of the
       tracked files; it fails on the Makefile of the first cut. The start conditions of commit
       e677858 broke ``make sweep`` again (see the design failure notes); ``tests/test_cli.py``
       now loads the sweep deck in ngspice
   * - L3
     - The leak bench summed signed currents at two biases only, so clamp and switch currents
       could cancel at a bias it did not run.
     - risks ``leakage``
     - The bench holds the path at 0, 0.45, 0.9, 1.35, 1.8 V and VDD with the other lines at 0 V
       and at VDD, reports the worst bias, and prints the clamp part (from metered copies of the
       two pad clamps) and the switch part apart.
     - leak bench: ``leak_clamp_na``, ``leak_switch_na``, ``leak_path_v``, ``leak_lines_v`` and
       ``leak_clamp_max_na`` beside ``leak_na``
   * - L4
     - The break-before-make figure was set by displacement current: 1.34 MOhm at sf_hot, 1.6 ns
       before the new switch's gate crossed its half level and 400 ns after the old path broke.
     - false alarm, or a hidden overlap
     - A second multiplexer, driven by the same logic, holds all its lines at the old line's
       level, so it can conduct nothing between lines. Its old-line current, the coupled charge,
       is taken off the first copy's, and the ratio is taken only while the two lines are 50 mV or
       more apart. ``r_min_mohm`` is the conducted figure and ``r_raw_mohm`` the first cut's.
     - row ``break_before_make`` on ``r_min_mohm``; planted fault
       ``tests/faults/select_make_before_break.patch`` (caught at about 1.5 kOhm)
   * - L5
     - A clean-clone CI run cost about 400 CPU-minutes, too much for a 2-core machine within
       CI's 120 minutes.
     - blocks CI on small machines
     - func: 100 ns Verilog precision in the bench images, a 5 MHz bench clock and a 100 ns
       maximum step; idle: write only, a 5 MHz clock stopped after the write; srrv and wwtv: one
       reload per run, the word-line rise and a fast first part of the ramp within their holds
       and ramps, each sweep stopped 100 mV after its flip, the logic nodes started at their
       levels. The CI script prints its own CPU total, also when a step fails. Not met:
       ``.ci/run`` on a clean clone of commit f4e6fc5 printed 272.5 CPU-minutes with eight jobs
       (246.4 on commit 425895f with four), most of it in the SRRV mismatch samples and func (see
       the note on the time step of the sweeps); the item is on the pending list with three
       recorded attempts.
     - the CPU total printed by ``.ci/run``; CPU per bench in the README; pending item
       ``ci_cpu_budget``
   * - L6
     - ``func_bl_range`` was unmet: 1.96 V at the make of a path and 1.98 V at the start of a
       write.
     - project row unmet
     - The bench makes a path while the precharge still holds the line and only then stresses
       the cell; the select closes the group one clock before the line; the level shifter's latch
       pfets are 4 um long, which slows the switch gates; the array logic sets the write data one
       clock before it enables the driver and releases the precharge; the data inverters are
       1 um long. Attempts and figures are in the design failure notes under "Bit-line kicks
       above VDD".
     - project row ``func_bl_range`` at the five corners
   * - A1
     - The lshift bench named the multiplexer slice but not its leaf cells, so under a layout
       its run lacked them.
     - blocks ``lshift_margin`` and ``lshift_turn_off``
     - The leaf cells are listed with the slice in the configuration's library.
     - lshift bench at the five corners and the crossings
   * - A2
     - The planted fault on a switch pfet's gate was no longer caught once the slice was drawn,
       because the slice's layout hides the schematic the patch edits.
     - a planted fault that proves nothing
     - The gate fault moved to the slice's configuration, where LVS catches it, and the whole
       circuit has a new planted fault: a pad clamp whose diode goes to the wrong rail, caught by
       ``leakage``.
     - ``signoff/slice.toml`` fault ``tg_force_pfet_gate`` (lvs); ``signoff/bleta.toml`` fault
       ``pad_clamp_rail`` (spec:leakage)
   * - A3
     - Breaking a path while the word-line is still on can pull the floating bit-line down by up
       to about 1 V and flip a stored '1' (the line fell to 0.46 V at sf_hot).
     - wrong data in the array
     - The bench sequence ends the stress, waits five slow clocks with the precharge holding the
       line again, and only then breaks the path. The README states the rule for users.
     - ``benches/sv/tb_logic.sv`` (a path breaks only on a held line with every word-line off);
       rows ``function_tt`` and ``function`` (``func.errors``)
   * - A4
     - The Kelvin loop bench was biased at 1 V, and its 200 pF cable figure does not hold at VDD.
     - wrong datasheet figure
     - The bench holds the set point at VDD with a 50 uA cell; the README quotes 150 pF, the
       largest cable with margin at every corner.
     - row ``kelvin_phase_margin``; ``c_cable_max_pf``

Review of the word-line boost shifter
-------------------------------------

A review of the boost-shifter plan, by reading and hand calculation, found four faults, B1 to B4.
Each is fixed as below, except the WRRV bench, which is not built yet. The clean-clone CI runs
found one more, B5, which is not fixed. Run J is the clean-clone CI run of commit 20a5441
(2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Case
     - Failing case
     - Severity
     - Fix in this project
     - Covered by
   * - B1
     - With VDDC at VDD a boost of 0.4 V cannot flip the named cells, so the tree-against-direct
       WRRV row would have no figure.
     - blocks the WRRV row
     - A side that does not flip is a bound (WRRV above 400 mV), not a failure. The compared
       figure is taken with VDDC held at the cell's own SRRV flip supply plus 0.1 V, found by
       SRRV sweeps in the same run and printed with the figure.
     - not built yet: the wrrv bench and its rows ``wrrv_match`` and ``wrrv_match_mismatch`` are
       on the pending list (``wrrv``)
   * - B2
     - Boosted read current reaches about 140 uA at ff_hot, above the 100 uA of FORCE and close
       to the SMU's 150 uA compliance.
     - risks the WRRV row
     - The WRRV bench's SMU has a 200 uA compliance and the sweep is never cut at 100 uA.
     - not built yet: the wrrv bench is on the pending list (``wrrv``)
   * - B3
     - A single-latch shifter fed from the 0 to VDD select holds its off input nfet at VGS equal
       to -VNEG, up to 0.5 V, so an unselected pull-up conducts near the bottom of a WWTV sweep.
     - minor
     - ``wl_shifter`` has two stages, VDD to VNEG first, so every off nfet on VNEG sits at
       VGS = 0. The unselected word-line stays within microvolts of 0 V.
     - rows ``wl_unselected`` (VNEG at -0.5 V and 0 V, sf_hot and ff_hot) and
       ``wl_shifter_flips`` (run J)
   * - B4
     - VNEG left open charges up from the deep n-well's leakage and the selected row loses its
       drive.
     - minor
     - VNEG is a driven supply in every bench, at 0 V when no boost sweep runs. The datasheet
       states it and the power-up order (VDDH, then VNEG, then VDD and VWL).
     - row ``function_vneg_zero`` (the function run with VNEG at 0 V) and the idle row
       ``idle_vneg`` (run J)
   * - B5
     - With the row drivers, SRRV of r0c0 (BL, mismatch sample 4) differs by 1082.6 mV between
       tree and direct probing.
     - blocks ``srrv_match_mismatch``
     - Not fixed; cause not found (design failure notes).
     - pending row ``srrv_match_mismatch``
