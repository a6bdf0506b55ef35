Crossing runs
=============

The five corners of the specification pair each process with one supply and temperature. The
crossing runs take each block's shortest bench once to the combinations that the corners leave
out: slow nfets with fast pfets at 85 C and the highest gate supply, fast devices cold at the
lowest supply, slow devices hot at the highest supply, and resistors and capacitors at the
opposite end from the transistors. They run outside CI, from ``signoff/crossing.toml``:

.. code-block:: sh

   signoff sim signoff/crossing.toml BENCH

=======================  =======  ======  =====  ====  =========  =======
Corner                   Process  VDD     VDDH   Temp  Resistors  Caps
=======================  =======  ======  =====  ====  =========  =======
fs_hot                   fs       1.62 V  5.5 V  85 C  nominal    nominal
ff_cold_low              ff       1.62 V  5.5 V  0 C   low        low
ss_hot_high              ss       1.98 V  4.5 V  85 C  high       high
ss_cold_passives_low     ss       1.62 V  4.5 V  0 C   low        low
ff_hot_passives_high     ff       1.98 V  5.5 V  85 C  high       high
=======================  =======  ======  =====  ====  =========  =======

All runs below are on commit a70a337's circuit (the idle runs on the next commit's, whose idle
bench and blocks are the same) (force nfet 12 by 2 um, sense nfet 1 by 2 um,
shifter latch pfets 4 um long) with the drawn slice extracted (wiring capacitance), run on
2026-12-23. The limits in the last column are the specification's, or the project's own where
the row is the project's.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 26 11 11 11 11 11 19

   * - Figure (bench)
     - fs_hot
     - ff_cold_low
     - ss_hot_high
     - ss_cold_passives_low
     - ff_hot_passives_high
     - Limit
   * - off leakage into the selected path, nA (leak)
     - 0.189
     - 0.058
     - 0.151
     - 0.0073
     - 0.432
     - 2 (at ff_hot)
   * - bit-line voltage error at 50 uA, mV (verr)
     - 0.0036
     - 0.0023
     - 0.0054
     - 0.0036
     - 0.0037
     - 2
   * - current error, 1 to 100 uA, % (ierr)
     - 0.015
     - 0.009
     - 0.023
     - 0.009
     - 0.043
     - 1
   * - force-path resistance, kOhm (rpath)
     - 1.54
     - 0.97
     - 2.58
     - 1.76
     - 1.46
     - 3 (at ss_cold)
   * - level-shifter pull-down margin (lshift)
     - 12.8
     - 14.7
     - 37.2
     - 20.1
     - 25.1
     - 2 (at fs_cold)
   * - switch turn-off, ns (lshift)
     - 5.6
     - 4.0
     - 5.6
     - 5.3
     - 4.1
     - 100 (at sf_hot)
   * - added bit-line load, fF (cload)
     - 15.1
     - 12.8
     - 15.5
     - 13.0
     - 16.1
     - 30, stretch
   * - Kelvin loop phase margin, degrees (kelvin)
     - 61.1
     - 68.4
     - 54.5
     - 60.6
     - 61.8
     - 45
   * - largest sense cable with 45 degrees, pF (kelvin)
     - 200
     - 300
     - 150
     - 200
     - 200
     - none
   * - level shifters on after VDD leads VDDH (vdd_first)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0, project row
   * - idle current, all supplies, nA (idle)
     - 17.3
     - 1.03
     - 10.3
     - 0.76
     - 75.0
     - 200 (at tt)
   * - cells without a full level at idle (idle)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0, project row
   * - break-before-make, conducted, MOhm (bbm)
     - 5.94
     - 3.58
     - 8.37
     - 5.74
     - 5.54
     - 1
   * - break-before-make with displacement, MOhm (bbm, ``r_raw_mohm``)
     - 4.45
     - 2.51
     - 1.08
     - 2.64
     - 0.47
     - printed only

Every block kept working at every crossing and every figure is within its limit. The ss_hot_high
path resistance, 2.58 kOhm, is the closest to a limit; it is the case behind the project row
``path_resistance_hot``. The raw break-before-make figure at ff_hot_passives_high, 0.47 MOhm, would
have failed the first cut's row on displacement current alone, while the conducted figure of the
same run is 5.54 MOhm (design review case L4).

Mended at a crossing
--------------------

leak at ss_cold_passives_low
    The first run gave 4715 nA at one bias (path 0.45 V, other lines 1.62 V), where ngspice's
    operating point fell back to a transient one; the neighbouring biases gave picoamperes. The
    leak bench now gives every node 100 TOhm to ground. The figure above is from the run after
    the change; the ff_hot figure of the specification's corner did not move (0.43223 against
    0.43224 nA). The case is described in the design failure notes, "Operating point of the leak
    bench".

Earlier crossing runs
---------------------

A first set of crossing runs, with the force nfet at 10.5 by 2 um, gave 2.96 kOhm of path
resistance at ss_hot_high. The force nfet was widened to 12 by 2 um and the case became the
project row ``path_resistance_hot``. That set also found the lshift bench without its leaf cells
(design review case A1).

Word-line boost shifter
-----------------------

The wlshift bench ran at the five crossings with VNEG at -0.5, -0.3 and 0 V (``signoff sim
signoff/crossing.toml wlshift --at vneg=-0.5,-0.3,0`` on the circuit of commit 12edad6, on
2026-12-24). The shifter flipped on every edge at every crossing, within 3.4 to 6.5 ns, and the
unselected word-line stayed below 3 uV. With VNEG at -0.3 V or lower the selected word-line
followed VWL within 0.29 mV from 0.3 V upward (worst at ss_cold_passives_low), against the
project's 10 mV. With VNEG at 0 V it could not follow VWL near 0.3 V at the cold crossings
(132 mV at ff_cold_low, 158 mV at ss_cold_passives_low), as at the specification's corners, which
is why the datasheet asks for VNEG at -0.3 V or lower in a sweep that starts near 0 V.

=======================  ==============  ==============  ===========  =========
Crossing                 track, -0.3 V   track, 0 V      unselected   flip
=======================  ==============  ==============  ===========  =========
fs_hot                   0.0017 mV       0.29 mV         0.5 uV       5.5 ns
ff_cold_low              0.038 mV        131.8 mV        0.008 uV     3.9 ns
ss_hot_high              0.054 mV        14.2 mV         0.6 uV       4.6 ns
ss_cold_passives_low     0.29 mV         157.9 mV        0.01 uV      5.1 ns
ff_hot_passives_high     0.045 mV        9.7 mV          3.0 uV       3.6 ns
=======================  ==============  ==============  ===========  =========
