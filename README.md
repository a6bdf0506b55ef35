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

The force and sense trees are two levels of g5v0d10v5 transmission gates. In each force gate the
nfet, 12 by 2 um in two fingers, carries the resistance, with a 1 by 1 um pfet beside it; each
sense gate has a 1 by 2 um nfet and a 1 by 1 um pfet. The 2 um channels keep the off leakage low.
Level 2 stacks the off paths of the other three groups behind an open switch. Each gate pair is
driven from 0 V to VDDH by a cross-coupled level shifter, and `bleta_select` opens every old path
before it makes a new one, closing the group switch one clock before the line switch.

`mux_slice`, both trees and the level shifters of eight bit-lines, is drawn in Magic by
`layout/mux_slice.tcl` (see the note "Layout of mux_slice" in `doc/`). Every whole-circuit bench and every multiplexer
bench runs with the slice extracted from that layout, wiring capacitance included.

## Using the IP

- VDDH ramps first, then VNEG, then VDD and VWL, and the select logic stays in reset until VDD is
  valid; reset turns every level shifter off and holds every row off. With VDD leading VDDH no
  switch turns on either (row `vdd_first_switches`).
- VNEG, the row shifters' low level (-0.5 to 0 V, -0.3 V nominal), must always be driven, at 0 V
  when no boost sweep runs. Left open it charges up from the deep n-well's leakage and the
  selected row loses its drive. Hold it at -0.3 V or lower for a WWTV sweep that starts near 0 V.
- Make a path while the array's precharge still holds the bit-line, and start a read or write
  stress only once the select has finished (`busy` low). The switch gates kick a floating line at
  the make.
- End the stress, let the precharge hold the line again, and only then break the path. The falling
  switch gates pull a floating line down by up to about 1 V, which can flip a cell whose word-line
  is still on.
- Hold the SMU in local sense until the path is made and the sense lead has charged, and return to
  local sense before the stress ends. The sense tree charges a 100 pF sense cable with a time
  constant of about 3.5 us at sf_hot, so a lead that starts from 0 V (the first path after power-up)
  needs about 20 us of local sense; switching earlier carries the bit-line about 0.1 V over its set
  point.
- The Kelvin loop of the bench SMU keeps 45 degrees of phase margin with up to 150 pF on each
  cable at every corner (up to 200 pF at tt).

## Results

Every figure below comes from run K, except the cells that name run B. Each run has `mux_slice`
extracted from its layout (wiring capacitance) and every other cell on its schematic, except the
two lshift rows, whose bench holds the level shifter and its switches on their schematics. signoff
labels such runs "schematic", since the pad clamps, the sense resistor, the row drivers and the
SRAM array and periphery have no layout.

- K: `.ci/run` on a clean clone of commit fec7f37 (the circuit of every row, the word-line boost
  shifter and driver in each row) with an empty HOME, on 2026-12-24: exit 0, 291.3 CPU-minutes
  (47 minutes on 8 cores). `signoff run signoff/slice.toml` ended SIGNOFF PASS, and `signoff run
  signoff/bleta.toml` ended SIGNOFF OPEN with 38 of 39 rows and 4 of 4 planted faults: the one
  open row is `srrv_match_mismatch`, which is not met and stands in the pending list. The run then
  made the path model and the datasheet; the committed `doc/datasheet.md` and its plots are the
  ones it built, where it is run A. The idle current at the corners other than tt, the func
  bit-line extremes, the SRRV and WWTV margins and the largest sense cable are read from the logs
  of its benches.
- B: `signoff sim signoff/bleta.toml BENCH --corner tt,ss_cold,ff_hot,fs_cold,sf_hot` for leak,
  rpath and lshift on commit 467e198, for the corners that run K does not judge. These benches
  hold the multiplexer and its level shifters alone, with no array or row driver, and the
  circuits they run have changed since only in a schematic comment. At the corners that K judges,
  K gave the same figures.

| row | limit | tt | ss_cold | ff_hot | fs_cold | sf_hot |
|---|---|---|---|---|---|---|
| function: read errors through the periphery and the multiplexer | 0 | 0 | 0 | 0 | 0 | 0 |
| the same with VNEG at 0 V (func), project row | 0 at tt | 0 |  |  |  |  |
| off leakage into the selected path (leak) | 2 nA at ff_hot | 0.029 nA (B) | 0.0073 nA (B) | 0.432 nA | 0.089 nA (B) | 0.629 nA (B) |
| the same, stretch | 0.5 nA at ff_hot |  |  | 0.432 nA |  |  |
| bit-line voltage error at 50 uA (verr) | 2 mV | 0.0032 | 0.0037 | 0.0036 | 0.0025 | 0.0058 |
| current error, 1 to 100 uA (ierr) | 1 % | 0.0093 | 0.0091 | 0.0428 | 0.0083 | 0.0716 |
| force-path resistance, 0 to 1.98 V (rpath) | 3 kOhm at ss_cold | 1.42 (B) | 1.76 | 1.46 (B) | 1.03 (B) | 2.37 (B) |
| the same at 85 C and VDD 1.98 V, project row | 3 kOhm at ss_cold | 1.84 (B) | 2.58 | 1.46 (B) | 1.54 (B) | 2.37 (B) |
| SRRV tree against direct (srrv), mV | 10 mV | 2.7 | 0.8 | 1.0 | 2.1 | 0.3 |
| SRRV tree against direct, five mismatch samples | 10 mV at tt | **not met**: 1082.6 mV in sample 4 (cell r0c0, BL side, flips at a cell supply of 0.126 V through the tree and 1.209 V direct); 0.53 to 1.18 mV in the other four |  |  |  |  |
| WWTV tree against direct (wwtv), mV | 10 mV | 1.3 | 0.5 | 2.8 | 1.1 | 1.2 |
| WWTV tree against direct, five mismatch samples, mV | 10 mV at tt | 1.5 to 2.8 |  |  |  |  |
| smallest conducted resistance between old and new path (bbm), MOhm | 1 MOhm | 5.19 | 5.69 | 5.60 | 3.90 | 7.71 |
| idle current, all supplies (idle) | 200 nA at tt | 2.06 nA | 0.770 nA | 83.8 nA | 0.813 nA | 78.5 nA |
| the part of it from VNEG (idle), project row | 20 nA | 0.049 nA | 0.0022 nA | 3.87 nA | 0.0010 nA | 6.78 nA |
| added bit-line load, stretch (cload), fF | 30 fF | 13.5 | 13.0 | 16.1 | 13.1 | 16.8 |
| level-shifter pull-down margin (lshift), schematic | 2 at fs_cold | 23.1 (B) | 20.1 (B) | 25.1 (B) | 11.2 | 28.7 (B) |
| switch turn-off (lshift), schematic | 100 ns at sf_hot | 4.4 ns (B) | 5.3 ns (B) | 4.1 ns (B) | 4.8 ns (B) | 5.4 ns |
| sense-resistor noise at the SMU sense input, rms over 1 Hz to 55 kHz (noise), uV, project row | 20 uV | 1.25 | 1.24 | 1.29 | 1.23 | 1.32 |
| Kelvin loop phase margin, 100 pF cables, set point VDD (kelvin), degrees | 45 deg | 62.3 | 60.1 | 62.3 | 66.7 | 56.5 |
| complementary bit-line in write stress (wwtv), mV | 5 mV | 2.81 | 1.78 | 4.42 | 2.27 | 2.20 |
| named cells that cannot be written (wwtv) | 0 | 0 | 0 | 0 | 0 | 0 |
| named cells with no SRRV flip (srrv) | 0 | 0 | 0 | 0 | 0 | 0 |
| shifters on after VDD leads VDDH (vdd_first) | 0 | 0 | 0 | 0 | 0 | 0 |
| switches on after reset (func) | 0 | 0 | 0 | 0 | 0 | 0 |
| FORCE away from the set point with no path made (func), mV | 200 mV | 54.1 | 48.7 | 59.5 | 48.7 | 48.7 |
| bit-lines outside -0.1 V to VDD + 0.1 V (func) | 0 | 0 | 0 | 0 | 0 | 0 |
| highest and lowest bit-line in func, for the row above |  | 1.853, -0.035 V | 1.697, -0.037 V | 2.035, -0.036 V | 1.678, -0.024 V | 1.660, -0.040 V |
| cells without a full level at idle (idle) | 0 | 0 | 0 | 0 | 0 | 0 |
| selected word-line against VWL, 0.3 V to VDD + 0.4 V, VNEG -0.3 V (wlshift), mV, project row | 10 mV | 0.044 | 0.29 | 0.045 | 0.0060 | 1.72 |
| unselected word-line, VNEG -0.5 V and 0 V (wlshift), mV, project row | 20 mV at sf_hot, ff_hot |  |  | 0.0030 |  | 0.0055 |
| shifter edges not at level within 50 ns, VNEG -0.5 V and 0 V (wlshift), project row | 0 at fs_cold, sf_hot |  |  |  | 0 | 0 |
| path model resistance against the transistors, 0 to 1.98 V (model), % | 10 % | 0.093 | 0.383 | 0.070 | 0.053 | 0.253 |
| path model leakage against the transistors (model), %, project row | 10 % | 0.61 | 1.84 | 1.17 | 0.45 | 5.26 |
| path model bit-line load against the transistors (model), %, project row | 10 % | 2.42 | 1.29 | 5.39 | 1.08 | 5.62 |
| path model force resistance at 85 C and 1.98 V (model), project row | 3 kOhm at ss_cold |  | 2.573 |  |  |  |
| failures of the logic bench on the path model (logic) | 0 | 0 |  |  |  |  |
| unknown outputs after reset, Icarus (logic) | 0 | 0 |  |  |  |  |
| routing, antenna and electrical violations after the stock flow (flow) | 0 | 0 |  |  |  |  |
| worst setup slack at the flow's slow and fast corners, 5 % derate (flow) | 0 ns | 65.50 ns |  |  |  |  |
| worst hold slack at the flow's slow and fast corners, 5 % derate (flow) | 0 ns | 0.187 ns |  |  |  |  |

SRRV through the tree does not match direct probing under mismatch: the row is not met, its cause
is not found, and it stays in `signoff/pending`. The design failure note "SRRV mismatch sample 4
with the row drivers" holds what is known.

The drawn slice alone (`signoff run signoff/slice.toml` in run K, SIGNOFF PASS): DRC clean, LVS match
(92 devices, 22 ports), 3936 um2, force-path resistance 1.82 kOhm at ss_cold with resistance and
capacitance extracted, both planted layout faults caught by LVS.

Six planted faults are patches that signoff applies to a copy of the project, in `tests/faults/`.
Each was caught in run K:

| fault | slip | caught by |
|---|---|---|
| `pad_clamp_rail` | the upper clamp diode of each pad with its cathode on VSS instead of VDDH | the leakage row |
| `slice_level2_force_half` | the level-2 force switch at half width in both the schematic and the layout of the slice | the path model's resistance at 85 C and 1.98 V (3.43 against 2.57 kOhm in hand runs of the model bench on commit 6d40a5d) |
| `select_make_before_break` | `bleta_select` adds the new select before it clears the old one | the break-before-make row on the transistors |
| `select_make_before_break_on_model` | the same slip | the logic bench on the path model |
| `slice_level2_force_missing` (slice) | one level-2 force gate left out of the layout | LVS |
| `tg_force_pfet_gate` (slice) | the force switch pfet gate wired to ON instead of ON_B in the schematic | LVS against the layout |

The smallest SRRV margin (VDD minus the flip supply) of the four named cells, through the tree and
directly, run K: 1697.0 mV at tt, 590.3 mV at ss_cold, 1788.0 mV at ff_hot, 601.0 mV at fs_cold
and 1513.9 mV at sf_hot; the smallest WWTV margins, run K, 695.5, 592.7, 774.1, 524.7 and
679.7 mV. The largest sense cable that keeps 45 degrees of margin is 200 pF at tt, ss_cold and
ff_hot, 300 pF at fs_cold and 150 pF at sf_hot (run K). The crossings of the corners' ranges are
in the note "Crossing runs".

## Word-line boost shifter

Each row of the array has `wl_shifter` and `wl_boost_driver` (xschem leaves in `schematic/`) in
place of a plain word-line driver. The shifter's first stage, input pfets on VDD over a
cross-coupled nfet pair on VNEG, turns the 0 to VDD row select into VNEG to VDD. Its second stage,
input nfets on VNEG under a cross-coupled pfet latch on VWL, gives GATE_N, which swings from VNEG
(row selected) to VWL (row off). The gates of both stages' input devices swing to VNEG, so every
off nfet on VNEG sits at VGS = 0. The driver's thick-oxide pfet pulls the selected word-line up to
VWL, and its thick-oxide nfet, gated from VDD by the row's inverse select, holds an unselected
word-line at 0 V whatever VWL is. Every nfet on VNEG sits in an isolated p-well tied to VNEG inside
a deep n-well on VDDH, and both junctions and their leakage are in the netlist. Every device that
sees more than 1.98 V is thick-oxide, while the cells' access gates see VWL up to 2.38 V, as on the
reference paper's test chip.

The bench `wlshift` holds one selected and one unselected row, each loaded with 16 cells and the
array's word-line wire. It sweeps VWL in DC from 0 V to VDD + 0.4 V and then flips the selected row
at VWL = VDD + 0.4 V and at VDD. With VNEG at -0.3 V the selected word-line stays within 1.72 mV
of VWL from 0.3 V upward at sf_hot, the worst corner, and the unselected one within 6 uV of 0 V
at VNEG -0.5 V and 0 V. Every edge flips within 6.4 ns at every corner (`signoff sim
signoff/bleta.toml wlshift` at the five corners on commit 1877049). With VNEG at 0 V the word-line
follows VWL only from about 0.4 V upward (349 mV short at VWL = 0.38 V at sf_hot). The crossings
are in the note "Crossing runs".

## Path model

`model/bleta_path.va` is a Verilog-A model of one bit-line path for OpenVAF, and 32 instances of
module `bleta_path` stand in for `bl_mux`. Its terminals are `force`, `sense`, `bl`, `sel1` and
`sel2` in that order. `sel1` is the line's level-1 select and `sel2` its group's level-2 select,
both logic voltages against ground.

Each select is compared with `vdd`/2 and passed through a first-order lag, with `tau_on` while it
turns on and `tau_off` while it turns off. The path is on by the product of the two lagged states.
When on, the force path between `force` and `bl` is a resistance that is a quartic in V(bl) at
`temp_fit`, scaled by 1 + `tc_r` (T - `temp_fit`), and the sense path between `sense` and `bl` is
`r_sense`. When off, each path keeps `g_off`. The selected path also draws the off leakage of the
other 31 lines and both clamps from `force`. The leakage moves from `leak_zero` at V(bl) = 0 to
`leak_full` with the voltage scale `v_leak`, and it scales with temperature as a slow part
(`leak_floor`, e-fold `t_floor`) plus a fast part (e-fold `t_leak`). Its sign is that of the
leakage bench, so a negative value is a current pushed out of the path into `force`. Every
instance loads its bit-line with the off-switch capacitance, `c_off` at 0 V falling to
`c_off_high` with the voltage scale `v_cap`.

| parameter | unit | meaning | run that gives it |
|---|---|---|---|
| `vdd` | V | select threshold at `vdd`/2 | corner supply |
| `v_edge` | V | width of the select threshold, 20 mV | fixed |
| `tau_on`, `tau_off` | s | select lags, from the half-way time of the path conductance | `lag.sp` |
| `temp_fit` | C | temperature of the fit | corner temperature |
| `r0` to `r4` | Ohm/V^k | R(V) = `r0` + `r1` V + ... + `r4` V^4 | `path.sp`, force sweep |
| `tc_r` | 1/K | temperature coefficient of R | `path.sp`, second sweep |
| `g_off` | S | conductance of an off path, 1 fS | fixed |
| `r_sense` | Ohm | sense path, mean over 0 to 1.98 V | `path.sp`, sense sweep |
| `leak_zero`, `leak_full` | A | leakage at V(bl) = 0 and at V(bl) = VDD | `leak.sp` |
| `v_leak` | V | voltage scale of the leakage | `leak.sp` |
| `leak_floor` | 1 | share of the slow part at `temp_fit` | `leak.sp` |
| `t_floor`, `t_leak` | K | e-fold temperatures of the slow and fast parts | `leak.sp` |
| `c_off`, `c_off_high` | F | added bit-line load at 0 V and far above it | `cap.sp` |
| `v_cap` | V | voltage scale of the load | `cap.sp` |

The fit bench `model` of `signoff/bleta.toml` runs once per corner on the extracted slice, the
pad clamps and the sense resistor. It runs four transistor decks through the multiplexer:
`path.sp` (force path over 0 to 1.98 V in 20 mV steps, sense path, and the force path again at
85 C, or at 27 C for the hot corners), `leak.sp` (the twelve biases of the leakage bench at 0, 27,
55 and 85 C and at a check temperature), `cap.sp` (the load by AC at five biases) and `lag.sp` (a
select pulse with 1 ns edges). It fits the parameters, writes `bleta_path.lib`, compiles the model
and runs the model through the same path, leakage and load decks. The resistance fit takes every
third point, so two thirds of the compared points are not fitted. The leakage is compared at its
worst bias at the corner temperature and at 40 C (70 C for the hot corners), which is not used in
the fit. The load is fitted at 0 V, VDD/2 and VDD and compared at all five biases.

`make model` runs the bench at the five corners and writes `build/model/bleta_path.lib` (one
`.lib` section per corner with the card `bl_path`), `build/model/bleta_path.osdi` and
`build/model/fit.json`. You load the model with `osdi build/model/bleta_path.osdi` in
`.spiceinit` and the card with `.lib build/model/bleta_path.lib tt`. An instance reads
`Nbl0 FORCE SENSE BL0 SEL1_0 SEL2_0 bl_path`.

The figures below come from `make model` on 2026-12-24 with the bench code of commit 4090501.
The errors are the largest relative differences between the model's ngspice run and the
transistors. The CPU time is that of the bench at one corner, of which 0.1 s is the fit.

| corner | r_error_pct | leak_error_pct | c_error_pct | r_max_kohm | leak_na | c_added_ff | tau_on | tau_off | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.093 | 0.61 | 2.4 | 1.416 | 0.0287 | 13.53 | 17.1 ns | 1.57 ns | 15.8 s |
| ss_cold | 0.38 | 1.84 | 1.3 | 1.755 | 0.0074 | 13.01 | 21.1 ns | 1.86 ns | 14.7 s |
| ff_hot | 0.070 | 1.17 | 5.4 | 1.457 | 0.432 | 16.12 | 15.4 ns | 1.44 ns | 16.6 s |
| fs_cold | 0.053 | 0.45 | 1.1 | 1.031 | 0.0888 | 13.11 | 13.7 ns | 2.06 ns | 15.3 s |
| sf_hot | 0.25 | 5.26 | 5.6 | 2.362 | 0.629 | 16.79 | 23.6 ns | 1.76 ns | 16.5 s |

The rows `model_leakage` and `model_load` bound the leakage and load errors at 10 %. Note that
`tau_on` includes the level-shifter delay of about 8 ns, so the model path reaches half its
conductance at the same time as the transistors but starts to conduct earlier.

`make sweep METRIC=srrv CELL=r3c7 VIEW=model` runs the tree sweep on the schematic slice and then
the same sweep with the model, labelled model. Run at tt on 2026-12-24 on commit
a3f0e2d, before the row drivers, it gave 1697.8 mV through the transistors and 1698.0 mV through the model,
with 85.6 s and 66.4 s of ngspice CPU time, a ratio of 1.29. The array and its periphery take most
of the time of such a run, so the model saves little there. With the maximum step halved the
model's trip points moved by 0.8 and 0.5 mV (note "Time step of the SRRV and WWTV sweeps"). It
was not run at the other corners, nor on the present circuit with the row drivers.

## Getting started

You need the sign-off command `signoff` on the path (the project's sign-off; only a `signoff run`
whose last line is SIGNOFF PASS is signed off), ngspice 45 with the Icarus co-simulation bridge,
xschem, Magic, KLayout, Icarus Verilog, OpenVAF, Python 3 with numpy, pytest and matplotlib (for
the datasheet plots), and the sky130A PDK under `$PDK_ROOT`. The flow bench also needs OpenROAD,
Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`. Items that signoff does not judge, such as a
part of the specification not built yet or the CPU time of CI, stay open in `signoff/pending`,
which CI prints.

Run the main job, an SRRV sweep of cell r3c7 through the tree at the typical corner:

    make sweep

Build everything and pass the tests (netlists, the logic images, the slice layout, the generated
files, pytest, the logic self-check, `signoff run` of the slice and of the whole circuit, then the
path model and the datasheet from that run):

    make test

## Measurements

| command | result |
|---|---|
| `make sweep METRIC=srrv CELL=r3c7 CORNER=ss TEMP=0` | SRRV of one cell, both sides, the less stable one reported |
| `make sweep METRIC=wwtv CELL=r12c0 SIDE=blc` | WWTV of one side of one cell |
| `make leak CORNER=ff TEMP=85` | off leakage into the selected path at the worst of twelve biases |
| `make model` | the path model fitted at the five corners, with its errors |
| `make sweep METRIC=srrv CELL=r3c7 VIEW=model` | the SRRV sweep through the tree and then through the model, with both CPU times |

CORNER takes a process (tt, ss, ff, fs, sf) or a corner name of the table below, and TEMP
overrides its temperature. Each result is labelled schematic, extracted or model; these commands
run on the schematic.

The finder looks for the sudden drop in the force current as the cell supply (SRRV) or the
word-line supply (WWTV) is ramped. For SRRV, a side that does not flip down to 0 V is the more
stable side, and the cell's figure is the other side. For WWTV, a side that does not flip up to
VWL = VDD is a write failure, and the cell is reported as such. A flat, truncated or garbled curve
is an error. The sweeps ramp at 2000 V/s, with a 1 us maximum time step for SRRV and 2 us for
WWTV, so a trip point is resolved to 2 mV (SRRV) or 4 mV (WWTV); the first 0.4 V of the SRRV ramp
and 0.6 V of the WWTV ramp, where no cell flips, run four times faster, and the finder refuses a
trip found there. A sweep ends 100 mV after the measured cell flips and marks its file so
(`stop_flag`); the finder accepts such an early end only with a trip and 20 steps of curve after
it. The
solver settings behind this are in the note "Time step of the SRRV and WWTV sweeps".

## Datasheet

`doc/datasheet.md` is generated from sign-off runs and the path model, with its plots beside it
in `doc/`. After `make signoff` and `make model`, write it with

    make datasheet

which reads `build/signoff/bleta` (the figures in `spec/values.csv` and `spec/table.md`, the
leak and ierr benches' logs and the SRRV and WWTV sweep files) and `build/model/fit.json`. Without a whole
sign-off you can take the short benches at every corner and the SRRV and WWTV benches at tt, one
whole-circuit run at a time, in about 20 minutes on two cores:

    make datasheet-runs DATASHEET_OUT=build/datasheet
    make datasheet DATASHEET_RUNS="build/datasheet/short build/datasheet/srrv build/datasheet/wwtv"

Where two runs give a row at the same corner, the later one in the list is used. Every run
folder must hold a `run.txt` with the command, commit and date of the run. `make signoff` and
`make datasheet-runs` write it, and for a run of your own you can write it with `python3 -m bleta
record --folder FOLDER "COMMAND"`. A missing or garbled input stops the generator with an error,
a specification row that no run holds is listed as not run, and a row that a run misses is
marked not met in the table and listed in words below it, with its figure, where and run.

The error budget sums the worst corner of each source linearly. Sense-resistor noise is counted
at three times its rms over 1 Hz to 55 kHz, which is pi/2 times the 35 kHz crossover of the
SMU's Kelvin loop. The noise bench takes only the resistor's and the clamp's own parts of the
`.noise` result, because the kit can give a fully-on nfet_g5v0d10v5 negative thermal noise, and it
checks the resistor's density at 1 kHz against 4kTR before it prints any figure. The bench SMU's
own shortfall (set point less sensed voltage, from its finite loop gain) is the one that the ierr
bench measures at 1 uA and 100 uA with the line at 0.9 V, at most 0.072 and 0.084 mV over the
corners in run K. It is a property of the bench equipment, not of the IP.

## Corners

| corner | process | VDD | VDDH | temperature |
|---|---|---|---|---|
| tt | tt | 1.8 V | 5.0 V | 27 C |
| ss_cold | ss | 1.62 V | 4.5 V | 0 C |
| ff_hot | ff | 1.98 V | 5.5 V | 85 C |
| fs_cold | fs (slow nfet, fast pfet) | 1.62 V | 5.5 V | 0 C |
| sf_hot | sf (fast nfet, slow pfet) | 1.62 V | 4.5 V | 85 C |

The crossings of these ranges (fs at 85 C with 5.5 V, ff cold at 1.62 V, ss hot at 1.98 V, and
passives against transistors) are run outside CI from `signoff/crossing.toml`; see the
note "Crossing runs".

## Benches

| bench | what it runs | CPU time |
|---|---|---|
| lshift | level-shifter margin and edges | 1.3 s at tt |
| rpath | force-path resistance, dc sweep, also at 85 C and 1.98 V | 7.8 s at tt |
| leak | leakage at twelve biases, clamp and switch parts apart | 2.8 s at tt |
| verr | sense voltage error, six settled transients | 14 s at tt |
| ierr | current error, six settled transients | 15 s at tt |
| cload | bit-line capacitance by AC | 3.1 s at tt |
| model | path model fit and check, transistor and model decks | 15.8 s at tt, counted by the bench in `make model` |
| kelvin | Kelvin loop gain by AC, set point at VDD, cables 100 pF to 1 nF | 5.5 s at tt |
| vdd_first | power-up with VDD 20 us ahead of VDDH | 4.6 s at tt |
| noise | sense-resistor noise at the SMU sense input by .noise, checked against 4kTR | 4.1 s at tt |
| bbm | select sequence through the IP with the co-simulated logic, against a reference copy | 60 s at tt |
| logic | reset test, path model fit at tt and 40 select changes on the model with the co-simulated logic | 1.6 min |
| flow | the stock OpenROAD flow on both logic blocks, then timing at the slow and fast corners | 4.7 min on one core |
| wlshift | VWL swept in DC with one selected and one unselected row, then flips of the selected row | 11 s at tt |
| srrv | 16 sweeps of the whole circuit, tree and direct | 9.8 min at tt, 14.1 to 16.4 min for each of the five samples, 8.1 to 9.4 min at the other corners |
| wwtv | 16 sweeps of the whole circuit, tree and direct | 5.7 min at tt, 5.2 to 5.7 min for each sample, 4.7 to 6.7 min at the other corners |
| idle | power-up, pattern write and idle average | 3.9 min at tt |
| func | power-up, 16 writes, 16 reads, 32 reads through the multiplexer | 10.9 min at tt |

The CPU times of the short benches are the user and system time of `signoff sim
signoff/bleta.toml BENCH --corner tt` on an earlier commit of 2026-12-23, whose benches were the
same. Those of wlshift, srrv, wwtv, idle and func are the wall-clock times of each ngspice run in
run K, from its deck's writing to its last output file; each ngspice run has one thread, and eight
ran at once on an 8-core machine. In the whole of run K srrv took about 121 minutes, wwtv 56, func
64 (with its run at VNEG 0 V) and idle 18, and `.ci/run` printed 291.3 CPU-minutes in all (47
minutes on 8 cores), over the 200 set for CI: the item `ci_cpu_budget` of the pending list gives
the attempts.
The bench SMU (`benches/lib/smu.spice`) is equipment outside the IP: an integrating loop that
crosses over at about 35 kHz, -0.2 to 2.4 V and 150 uA compliance with an anti-windup at both
limits, and 100 pF on each cable. It runs in local sense until a path is made and the sense lead
has charged to the bit-line (20 us at the first path, whose sense lead starts from 0 V, and 5 us
after), and in Kelvin sense only while a cell is read.

## Select logic flow

`make flow` runs `flow/run.py`, which takes `bleta_select` and `array_ctrl` from their RTL to a
routed sky130hd layout with the stock OpenROAD-flow-scripts in `$FLOW_HOME`, one design after the
other. Each design has its own `flow/DESIGN/config.mk`, and both share `flow/constraint.sdc` (10 MHz
clock `clk`, 30 ns input and output budgets from the mean clock arrival). The flow runs on one core
with a fixed router seed, and its work goes to `build/flow/DESIGN`. It repairs setup and hold at
the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners together, with a hold
margin of 0.1 ns. Its own repair after the clock tree is skipped, and `flow/post_cts.tcl` repairs
instead once the constraints have been read again against the built tree.

The script then times each routed design in OpenROAD at the slow and at the fast corner, one corner
loaded at a time, with the parasitics extracted from the final route and a 5 % derate on cell and
net delays (0.95 early, 1.05 late). It prints three figures, which the bench `flow` of
`signoff/bleta.toml` reads:

| figure | meaning |
|---|---|
| `violations` | DRC violations left after detailed routing, antenna pins in the check after the final route, and slew, fanout and capacitance violators in the flow's final report, summed over both designs |
| `setup_slack_ns` | worst setup or recovery slack of both designs at both corners |
| `hold_slack_ns` | worst hold or removal slack of both designs at both corners |

A missing report, an unreadable line, an unconstrained endpoint or a failed step stops the script
with a non-zero exit and no figures.

The run `signoff sim signoff/bleta.toml flow --corner tt --out build/h1/flow` on commit b1c9b19,
on 2026-12-24, gave these figures:

| design | cell area | violations | setup slack, slow | setup slack, fast | hold slack, slow | hold slack, fast |
|---|---|---|---|---|---|---|
| bleta_select | 2992 um2 | 0 | 65.92 ns | 68.64 ns | 0.695 ns | 0.283 ns |
| array_ctrl | 7961 um2 | 0 | 65.50 ns | 68.38 ns | 0.617 ns | 0.187 ns |

The bench took 4.7 CPU minutes (user and system) on one core. The setup slack is set by the 30 ns
port budgets, since no path between registers comes near the 100 ns period.

The flow's own `make lvs` is not used, because the sky130hd deck cannot read a resistor of the
cells' CDL. No other LVS of the routed logic is run either: the logic has no sign-off configuration
of its own, so the routed netlist is checked only by the flow's DRC, antenna and timing figures
above.

The reset testbench `benches/sv/tb_reset.sv` is built by `make logic` and runs with
`vvp -n build/ivl/tb_reset.vvp`. It holds `rst_n` low for 16 clocks with every input known, then
drives both blocks from a fixed-seed random sequence for 600 clocks. At every falling clock edge from
the first clock in reset it counts the output bits of both blocks that are X or Z, and it prints
`unknown_outputs` and `reset_checks` (the number of bits checked). It stops with `$fatal` when an
output was unknown or when nothing was checked. On commit 5807228 it printed
`unknown_outputs = 0` and `reset_checks = 83160` in 0.15 s of CPU time. With the same testbench, a copy of
`bleta_select` whose reset leaves out `busy`, which is not committed, gave `unknown_outputs = 16`.

## Logic bench

The bench `logic` (`python3 -m bleta.logic_bench`) runs `bleta_select` and `array_ctrl` in Icarus
through ngspice's co-simulation bridge, with 32 instances of the path model `bleta_path` in place of
the transistor tree. The model is fitted at tt in the same run, from the extracted slice, the pad
clamps and the sense resistor. The logic outputs reach the model's select inputs and the columns'
precharge cells through 1 kOhm and a kit buffer each. The precharge holds every line at VDD, and
FORCE is held 0.6 V lower through 1 kOhm, so every made path carries some tens of uA and its
resistance can be read from a meter on its line.

The wrapper `benches/sv/logic_seq.sv` walks through 40 select changes: a neighbour in the same
group, another group, the other side, a deselect, a reselect, a change of address inside the dead
time, and then every bit-line once in a scrambled order. After each made path `array_ctrl` runs a
read stress on a cell of that column, which releases that line's precharge, so the line must settle
at FORCE through the path. `bleta/logic_check.py` then counts as a failure each of these:

- two lines below 1 MOhm at once;
- a select that rises less than four clocks (400 ns) after the last select of its level fell;
- `busy` not high 1.5 clocks after a request change, still high long after it, or a path that
  conducts while it is high;
- a line other than the addressed one conducting once `busy` has fallen;
- the addressed path above 3 kOhm once `busy` has fallen, or its line more than 10 mV from FORCE at
  the end of its stress, or another line without its precharge during the stress;
- a bit-line that was never made and read.

The same bench runs the reset testbench and prints its `unknown_outputs`. The run `signoff sim
signoff/bleta.toml logic --corner tt --out build/lead/logic` on the files of commit 63ec6c6, on
2026-12-24, printed 0 failures after 40 changes and 38 stresses, all 32 lines made, a shortest dead
time of 399.9 ns, at least 494.6 ns between one path's end and the next one's start, and at most
1.03 kOhm on a made path, in 1.6 CPU minutes. With the planted make-before-break slip in
`bleta_select` it printed 77 failures.

## Files

| path | contents |
|---|---|
| `schematic/` | xschem leaf cells of the IP and of the SRAM load |
| `spice/` | upper levels; `bleta_top.spice`, `sram_array.spice` and `sram_periphery.spice` are generated by `scripts/` |
| `layout/mux_slice.tcl` | the Magic script that draws `mux_slice` from the kit's device generators |
| `rtl/` | `bleta_select` and `array_ctrl` |
| `flow/` | the stock OpenROAD flow for the logic blocks: configurations, constraints, timing script |
| `benches/` | ngspice decks, the bench SMU and the co-simulation wrappers; `func.sp`, `srrv.sp` and `wwtv.sp` are generated |
| `model/bleta_path.va` | the Verilog-A model of one bit-line path |
| `bleta/` | measurement code: finder, deck writer, path model fit, logic bench checks, datasheet generator and error budget, command line |
| `signoff/bleta.toml` | the whole circuit's sign-off configuration, with the slice extracted |
| `signoff/slice.toml` | the slice's own configuration: DRC, LVS, extraction, its path resistance and two planted faults |
| `signoff/crossing.toml` | the crossing runs, outside CI |
| `signoff/pending` | every open item, printed by CI |
| `tests/` | pytest cases and the planted faults |
| `doc/` | the datasheet and its plots once `make datasheet` has written them, design review table, design failure notes, the sweep time-step note, the layout and the crossing runs |
