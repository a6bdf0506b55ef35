# BLETA

BLETA is a direct bit-line access multiplexer for SKY130. It connects any one of the 32 bit-lines
(BL0 to BL15 and BLC0 to BLC15) of a 16 by 16 6T SRAM array to a Kelvin FORCE and SENSE pad pair,
while the array keeps working as a memory. A bench source-measure unit (SMU) on the pads then holds
the selected bit-line at its programmed voltage and reads the bit-line current, so the supply read
retention voltage (SRRV) and the word-line write trip voltage (WWTV) of each cell can be measured
from bit-line current. The main figure is the off leakage into the selected path, at most 2 nA at
the fast corner and 85 C.

```
              FORCE pad                       SENSE pad
                 |                               |
            [pad_clamp]                     [pad_clamp]
                 |                          [sense_resistor]
      +------+---+---+------+        +------+---+---+------+
     L2F    L2F     L2F    L2F      L2S    L2S     L2S    L2S     level 2, one per group
      |      |       |      |        |      |       |      |
   8 x L1F  ...     ...   8 x L1F  8 x L1S ...     ...   8 x L1S   level 1, groups of eight
      \______________ each bit-line joins one L1F and one L1S ____________/
                                   |
        BL0..BL15, BLC0..BLC15 of the 16 x 16 array with its periphery
   bleta_select (SV) -> 36 level shifters -> gate pairs (ON, ON_B) of L1 and L2
```

The force and sense trees are two levels of g5v0d10v5 transmission gates at L = 1 um, with the
nfet carrying the resistance and a 1 um pfet beside it. Level 2 stacks the off paths of the other
three groups behind an open switch. Each gate pair is driven from 0 V to VDDH by a cross-coupled
level shifter, and `bleta_select` opens every old path before it makes a new one.

## Results

Figures from one `.ci/run` on a clean clone of commit 31dd399 (2026-12-23), whose
`signoff run signoff/bleta.toml` ended SIGNOFF OPEN with every miss on the pending list. That run
judges leak only at ff_hot, rpath only at ss_cold and lshift only at fs_cold and sf_hot; the other
corners of those three rows come from `signoff sim signoff/bleta.toml BENCH --corner CORNER` runs
of the first cut, whose benches and blocks have not changed since. All figures are on the
schematic. Rows that are not met are listed with their best figure in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| function: read errors through the periphery and the multiplexer | 0 | 0 | 0 | 0 | 0 | 0 |
| off leakage into the selected path (leak) | 2 nA at ff_hot | 0.035 nA | 0.008 nA | 0.63 nA | 0.089 nA | 1.01 nA |
| bit-line voltage error at 50 uA (verr) | 2 mV | 0.0018 mV | 0.0020 mV | 0.0025 mV | 0.0015 mV | 0.0044 mV |
| current error, 1 to 100 uA (ierr) | 1 % | 0.010 % | 0.009 % | 0.060 % | 0.008 % | 0.107 % |
| force-path resistance, 0 to 1.98 V (rpath) | 3 kOhm at ss_cold | 1.90 | 2.33 | 1.93 | 1.45 | 2.98 |
| SRRV tree against direct (srrv) | 10 mV | 2 | 2 | 1 | 3 | 3 |
| SRRV tree against direct, five mismatch samples (srrv) | 10 mV at tt | 1004, 4 of 5 outside | | | | |
| WWTV tree against direct (wwtv) | 10 mV | 2 | 1 | 3 | 0 | 3 |
| smallest old or new path resistance on a select change (bbm) | 1 MOhm | 6.1 | 11.3 | 1.79 | 14.0 | 1.34 |
| idle current, all supplies (idle) | 200 nA at tt | 2.1 nA | 0.90 nA | 75.8 nA | 1.11 nA | 64.7 nA |
| added bit-line load, stretch (cload) | 30 fF | 6.1 | 6.2 | 6.4 | 6.3 | 6.5 |
| level-shifter pull-down margin (lshift) | 2 at fs_cold | 11.8 | 10.6 | 12.5 | 5.8 | 14.4 |
| switch turn-off (lshift) | 100 ns at sf_hot | 1.7 ns | 2.1 ns | 1.5 ns | 1.8 ns | 2.0 ns |
| Kelvin loop phase margin, 100 pF cables (kelvin) | 45 deg | 74.6 | 73.6 | 74.4 | 76.2 | 71.6 |
| complementary bit-line in write stress (wwtv) | 5 mV | 2.8 | 1.8 | 4.4 | 2.3 | 2.2 |
| FORCE away from the set point with no path made (func) | 200 mV | 54.1 | 48.7 | 59.5 | 48.7 | 48.7 |
| bit-lines outside -0.1 V to VDD + 0.1 V (func) | 0 | 24 | 24 | 24 | 24 | 24 |

The last row is not met: the bit-lines leave the range for 2 ns or less at the make of a path and
at the start of a write (see `signoff/pending` and the design failure notes). SRRV margins (VDD
minus the flip supply) through the tree are 1698.5 mV at tt, 586.5 mV at ss_cold, 1786.5 mV at
ff_hot, 598.5 mV at fs_cold and 1512.5 mV at sf_hot, and WWTV margins 695.5, 592.5, 774.5, 525.5
and 679.5 mV. The largest sense-cable capacitance that keeps 45 degrees of margin is about 400 pF
at every corner with the bench SMU below.

## Getting started

You need the sign-off command `signoff` on the path, ngspice 45 with the Icarus co-simulation
bridge, xschem, Icarus Verilog, Python 3 with numpy and pytest, and the sky130A PDK under
`$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Until then the run
ends in SIGNOFF OPEN, with every open item in `signoff/pending`.

Run the main job, an SRRV sweep of cell r3c7 through the tree at the typical corner:

    make sweep

Build everything and pass the tests (netlists, the logic images, the generated files, pytest, the
logic self-check and the whole `signoff run`):

    make test

## Measurements

| command | result |
|---|---|
| `make sweep METRIC=srrv CELL=r3c7 CORNER=ss TEMP=0` | SRRV of one cell, both sides, the less stable one reported |
| `make sweep METRIC=wwtv CELL=r12c0 SIDE=blc` | WWTV of one side of one cell |
| `make leak CORNER=ff TEMP=85` | off leakage into the selected path at worst bias |

CORNER takes a process (tt, ss, ff, fs, sf) or a corner name of the table below, and TEMP
overrides its temperature. Each result is labelled schematic, extracted or model.

The finder looks for the sudden drop in the force current as the cell supply (SRRV) or the
word-line supply (WWTV) is ramped. For SRRV, a side that does not flip down to 0 V is the more
stable side, and the cell's figure is the other side. For WWTV, a side that does not flip up to
VWL = VDD is a write failure, and the cell is reported as such. A flat, truncated or garbled curve
is an error.

## Corners

| corner | process | VDD | VDDH | temperature |
|---|---|---|---|---|
| tt | tt | 1.8 V | 5.0 V | 27 C |
| ss_cold | ss | 1.62 V | 4.5 V | 0 C |
| ff_hot | ff | 1.98 V | 5.5 V | 85 C |
| fs_cold | fs (slow nfet, fast pfet) | 1.62 V | 5.5 V | 0 C |
| sf_hot | sf (fast nfet, slow pfet) | 1.62 V | 4.5 V | 85 C |

## Benches

| bench | what it runs | CPU time at tt |
|---|---|---|
| lshift | level-shifter margin and edges | 1.3 s |
| rpath | force-path resistance, dc sweep | 3.5 s |
| leak | leakage at both polarities | 1.7 s |
| verr | sense voltage error, six settled transients | 8 s |
| ierr | current error, six settled transients | 10 s |
| cload | bit-line capacitance by AC | 2.3 s |
| kelvin | Kelvin loop gain by AC | 5.3 s |
| bbm | select sequence through the IP with the co-simulated logic | see below |
| srrv | 16 sweeps of the whole circuit, tree and direct | 437 s |
| wwtv | 16 sweeps of the whole circuit, tree and direct | 466 s |
| idle | power-up, pattern write and idle average | see below |
| func | power-up, 16 writes, 16 reads, 32 selects | about 26 min wall in that CI run, five corners at once with other whole-circuit runs beside them |

The bbm and idle figures come from their own runs at each corner. CPU times are from single
`signoff sim` runs on a loaded 8-core machine and vary by about a factor of two with the load.

The bench SMU (`benches/lib/smu.spice`) is equipment outside the IP: an integrating loop that
crosses over at about 35 kHz, -0.2 to 2.4 V and 150 uA compliance with an anti-windup at both
limits, and 100 pF on each cable. It runs in local sense until a path is made and the sense lead
has charged to the bit-line, and in Kelvin sense only while a cell is read.

## Files

| path | contents |
|---|---|
| `schematic/` | xschem leaf cells of the IP and of the SRAM load |
| `spice/` | upper levels; `bleta_top.spice`, `sram_array.spice` and `sram_periphery.spice` are generated by `scripts/` |
| `rtl/` | `bleta_select` and `array_ctrl` |
| `benches/` | ngspice decks, the bench SMU and the co-simulation wrappers; `func.sp`, `srrv.sp` and `wwtv.sp` are generated |
| `bleta/` | measurement code: finder, deck writer, command line |
| `tests/` | pytest cases and the planted faults |
| `doc/` | design review table and design failure notes |
