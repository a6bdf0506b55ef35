* idle current of the whole circuit after a pattern write
.include $ROOT/spice/mux_slice.spice
.include $ROOT/spice/bl_mux.spice
.include $ROOT/spice/sram_array.spice
.include $ROOT/spice/sram_periphery.spice
.include $ROOT/spice/bleta_top.spice

* small gmin, so junction shunts add no current to a figure of nanoamperes
* Integrate with gear, so capacitor currents do not ring in the supply currents after an edge.
.option gmin=1e-15 method=gear
.option klu

* VNEG at its nominal level unless a row sets it
.param vneg=-0.3

* supplies, VDDH first, then VNEG, then VDD and VWL
* The rails are not named vdd, vddh or vneg: on an instance of about 100 ports ngspice turns a node
* named like a parameter into a floating node. Each supply is a plain source, so its branch
* current is the current of its rail.
Vvddh vddh_supply 0 pwl(0 0 10u {vddh})
Vvneg vneg_supply 0 pwl(0 0 10u 0 20u {vneg})
Vvdd vdd_supply 0 pwl(0 0 20u 0 30u {vdd})
Vvddc vddc 0 pwl(0 0 20u 0 30u {vdd})
Vvwl vwl 0 pwl(0 0 20u 0 30u {vdd})

* circuit under test
Xtop force sense bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blc0 blc1
+ blc2 blc3 blc4 blc5 blc6 blc7 blc8 blc9 blc10 blc11 blc12 blc13 blc14 blc15 sel1_0_in sel1_1_in
+ sel1_2_in sel1_3_in sel1_4_in sel1_5_in sel1_6_in sel1_7_in sel1_8_in sel1_9_in sel1_10_in
+ sel1_11_in sel1_12_in sel1_13_in sel1_14_in sel1_15_in sel1_16_in sel1_17_in sel1_18_in
+ sel1_19_in sel1_20_in sel1_21_in sel1_22_in sel1_23_in sel1_24_in sel1_25_in sel1_26_in
+ sel1_27_in sel1_28_in sel1_29_in sel1_30_in sel1_31_in sel2_0_in sel2_1_in sel2_2_in sel2_3_in
+ wlin0_in wlin1_in wlin2_in wlin3_in wlin4_in wlin5_in wlin6_in wlin7_in wlin8_in wlin9_in
+ wlin10_in wlin11_in wlin12_in wlin13_in wlin14_in wlin15_in pre_bl_n0_in pre_bl_n1_in
+ pre_bl_n2_in pre_bl_n3_in pre_bl_n4_in pre_bl_n5_in pre_bl_n6_in pre_bl_n7_in pre_bl_n8_in
+ pre_bl_n9_in pre_bl_n10_in pre_bl_n11_in pre_bl_n12_in pre_bl_n13_in pre_bl_n14_in pre_bl_n15_in
+ pre_blc_n0_in pre_blc_n1_in pre_blc_n2_in pre_blc_n3_in pre_blc_n4_in pre_blc_n5_in pre_blc_n6_in
+ pre_blc_n7_in pre_blc_n8_in pre_blc_n9_in pre_blc_n10_in pre_blc_n11_in pre_blc_n12_in
+ pre_blc_n13_in pre_blc_n14_in pre_blc_n15_in we0_in we1_in we2_in we3_in we4_in we5_in we6_in
+ we7_in we8_in we9_in we10_in we11_in we12_in we13_in we14_in we15_in d0_in d1_in d2_in d3_in
+ d4_in d5_in d6_in d7_in d8_in d9_in d10_in d11_in d12_in d13_in d14_in d15_in sae_in out0 out1
+ out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 vdd_supply
+ vddh_supply vddc vwl vneg_supply 0 bleta_top

* SMU detached, pads on a 10 GOhm meter
Rmeter_force force 0 10G
Rmeter_sense sense 0 10G

* sense outputs into logic inputs
Cload_out0 out0 0 2f
Cload_out1 out1 0 2f
Cload_out2 out2 0 2f
Cload_out3 out3 0 2f
Cload_out4 out4 0 2f
Cload_out5 out5 0 2f
Cload_out6 out6 0 2f
Cload_out7 out7 0 2f
Cload_out8 out8 0 2f
Cload_out9 out9 0 2f
Cload_out10 out10 0 2f
Cload_out11 out11 0 2f
Cload_out12 out12 0 2f
Cload_out13 out13 0 2f
Cload_out14 out14 0 2f
Cload_out15 out15 0 2f

* select and array logic
.model idle_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ivl/idle_seq.vvp"] delay=1e-10
Alogic [ clk vdd_ok_d sa_d0 sa_d1 sa_d2 sa_d3 sa_d4 sa_d5 sa_d6 sa_d7 sa_d8 sa_d9 sa_d10 sa_d11
+ sa_d12 sa_d13 sa_d14 sa_d15 ]
+ [ sel1_0_d sel1_1_d sel1_2_d sel1_3_d sel1_4_d sel1_5_d sel1_6_d sel1_7_d sel1_8_d sel1_9_d
+ sel1_10_d sel1_11_d sel1_12_d sel1_13_d sel1_14_d sel1_15_d sel1_16_d sel1_17_d sel1_18_d
+ sel1_19_d sel1_20_d sel1_21_d sel1_22_d sel1_23_d sel1_24_d sel1_25_d sel1_26_d sel1_27_d
+ sel1_28_d sel1_29_d sel1_30_d sel1_31_d sel2_0_d sel2_1_d sel2_2_d sel2_3_d busy_d wlin0_d
+ wlin1_d wlin2_d wlin3_d wlin4_d wlin5_d wlin6_d wlin7_d wlin8_d wlin9_d wlin10_d wlin11_d
+ wlin12_d wlin13_d wlin14_d wlin15_d pre_bl_n0_d pre_bl_n1_d pre_bl_n2_d pre_bl_n3_d pre_bl_n4_d
+ pre_bl_n5_d pre_bl_n6_d pre_bl_n7_d pre_bl_n8_d pre_bl_n9_d pre_bl_n10_d pre_bl_n11_d
+ pre_bl_n12_d pre_bl_n13_d pre_bl_n14_d pre_bl_n15_d pre_blc_n0_d pre_blc_n1_d pre_blc_n2_d
+ pre_blc_n3_d pre_blc_n4_d pre_blc_n5_d pre_blc_n6_d pre_blc_n7_d pre_blc_n8_d pre_blc_n9_d
+ pre_blc_n10_d pre_blc_n11_d pre_blc_n12_d pre_blc_n13_d pre_blc_n14_d pre_blc_n15_d we0_d we1_d
+ we2_d we3_d we4_d we5_d we6_d we7_d we8_d we9_d we10_d we11_d we12_d we13_d we14_d we15_d d0_d
+ d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d sae_d sample_d
+ expect_zero_d run_d err0_d err1_d err2_d err3_d err4_d err5_d err6_d err7_d done_d remote_d ] idle_logic

* power good after the supplies settle
Vok vok 0 pwl(0 0 40u 0 40.01u {vdd})
Asense [ vok out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14
+ out15 ]
+ [ vdd_ok_d sa_d0 sa_d1 sa_d2 sa_d3 sa_d4 sa_d5 sa_d6 sa_d7 sa_d8 sa_d9 sa_d10 sa_d11 sa_d12
+ sa_d13 sa_d14 sa_d15 ] sense_bridge
.model sense_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10

* 5 MHz clock, stopped by the done flag
* The logic image runs at a 100 ns time precision (logic.mk), so every edge falls on its grid, and
* the largest time step below stays within one tick of it. Each clock edge is a time-step
* breakpoint and costs the solver about four steps, so the clock drops to 1 kHz once the pattern
* is written and no edge falls in the idle window. No analog block takes the clock.
Aclock vdone clk clock_source
.model clock_source d_osc cntl_array=[0 0.6 1.2 1.8] freq_array=[5Meg 5Meg 1k 1k] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-10 fall_delay=1e-10

* logic outputs through 1 kOhm into the kit buffers of bleta_top
Adrive [ sel1_0_d sel1_1_d sel1_2_d sel1_3_d sel1_4_d sel1_5_d sel1_6_d sel1_7_d sel1_8_d sel1_9_d
+ sel1_10_d sel1_11_d sel1_12_d sel1_13_d sel1_14_d sel1_15_d sel1_16_d sel1_17_d sel1_18_d
+ sel1_19_d sel1_20_d sel1_21_d sel1_22_d sel1_23_d sel1_24_d sel1_25_d sel1_26_d sel1_27_d
+ sel1_28_d sel1_29_d sel1_30_d sel1_31_d sel2_0_d sel2_1_d sel2_2_d sel2_3_d wlin0_d wlin1_d
+ wlin2_d wlin3_d wlin4_d wlin5_d wlin6_d wlin7_d wlin8_d wlin9_d wlin10_d wlin11_d wlin12_d
+ wlin13_d wlin14_d wlin15_d pre_bl_n0_d pre_bl_n1_d pre_bl_n2_d pre_bl_n3_d pre_bl_n4_d
+ pre_bl_n5_d pre_bl_n6_d pre_bl_n7_d pre_bl_n8_d pre_bl_n9_d pre_bl_n10_d pre_bl_n11_d
+ pre_bl_n12_d pre_bl_n13_d pre_bl_n14_d pre_bl_n15_d pre_blc_n0_d pre_blc_n1_d pre_blc_n2_d
+ pre_blc_n3_d pre_blc_n4_d pre_blc_n5_d pre_blc_n6_d pre_blc_n7_d pre_blc_n8_d pre_blc_n9_d
+ pre_blc_n10_d pre_blc_n11_d pre_blc_n12_d pre_blc_n13_d pre_blc_n14_d pre_blc_n15_d we0_d we1_d
+ we2_d we3_d we4_d we5_d we6_d we7_d we8_d we9_d we10_d we11_d we12_d we13_d we14_d we15_d d0_d
+ d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d sae_d ]
+ [ sel1_0_o sel1_1_o sel1_2_o sel1_3_o sel1_4_o sel1_5_o sel1_6_o sel1_7_o sel1_8_o sel1_9_o
+ sel1_10_o sel1_11_o sel1_12_o sel1_13_o sel1_14_o sel1_15_o sel1_16_o sel1_17_o sel1_18_o
+ sel1_19_o sel1_20_o sel1_21_o sel1_22_o sel1_23_o sel1_24_o sel1_25_o sel1_26_o sel1_27_o
+ sel1_28_o sel1_29_o sel1_30_o sel1_31_o sel2_0_o sel2_1_o sel2_2_o sel2_3_o wlin0_o wlin1_o
+ wlin2_o wlin3_o wlin4_o wlin5_o wlin6_o wlin7_o wlin8_o wlin9_o wlin10_o wlin11_o wlin12_o
+ wlin13_o wlin14_o wlin15_o pre_bl_n0_o pre_bl_n1_o pre_bl_n2_o pre_bl_n3_o pre_bl_n4_o
+ pre_bl_n5_o pre_bl_n6_o pre_bl_n7_o pre_bl_n8_o pre_bl_n9_o pre_bl_n10_o pre_bl_n11_o
+ pre_bl_n12_o pre_bl_n13_o pre_bl_n14_o pre_bl_n15_o pre_blc_n0_o pre_blc_n1_o pre_blc_n2_o
+ pre_blc_n3_o pre_blc_n4_o pre_blc_n5_o pre_blc_n6_o pre_blc_n7_o pre_blc_n8_o pre_blc_n9_o
+ pre_blc_n10_o pre_blc_n11_o pre_blc_n12_o pre_blc_n13_o pre_blc_n14_o pre_blc_n15_o we0_o we1_o
+ we2_o we3_o we4_o we5_o we6_o we7_o we8_o we9_o we10_o we11_o we12_o we13_o we14_o we15_o d0_o
+ d1_o d2_o d3_o d4_o d5_o d6_o d7_o d8_o d9_o d10_o d11_o d12_o d13_o d14_o d15_o sae_o ]
+ drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Rsel1_0 sel1_0_o sel1_0_in 1k
Rsel1_1 sel1_1_o sel1_1_in 1k
Rsel1_2 sel1_2_o sel1_2_in 1k
Rsel1_3 sel1_3_o sel1_3_in 1k
Rsel1_4 sel1_4_o sel1_4_in 1k
Rsel1_5 sel1_5_o sel1_5_in 1k
Rsel1_6 sel1_6_o sel1_6_in 1k
Rsel1_7 sel1_7_o sel1_7_in 1k
Rsel1_8 sel1_8_o sel1_8_in 1k
Rsel1_9 sel1_9_o sel1_9_in 1k
Rsel1_10 sel1_10_o sel1_10_in 1k
Rsel1_11 sel1_11_o sel1_11_in 1k
Rsel1_12 sel1_12_o sel1_12_in 1k
Rsel1_13 sel1_13_o sel1_13_in 1k
Rsel1_14 sel1_14_o sel1_14_in 1k
Rsel1_15 sel1_15_o sel1_15_in 1k
Rsel1_16 sel1_16_o sel1_16_in 1k
Rsel1_17 sel1_17_o sel1_17_in 1k
Rsel1_18 sel1_18_o sel1_18_in 1k
Rsel1_19 sel1_19_o sel1_19_in 1k
Rsel1_20 sel1_20_o sel1_20_in 1k
Rsel1_21 sel1_21_o sel1_21_in 1k
Rsel1_22 sel1_22_o sel1_22_in 1k
Rsel1_23 sel1_23_o sel1_23_in 1k
Rsel1_24 sel1_24_o sel1_24_in 1k
Rsel1_25 sel1_25_o sel1_25_in 1k
Rsel1_26 sel1_26_o sel1_26_in 1k
Rsel1_27 sel1_27_o sel1_27_in 1k
Rsel1_28 sel1_28_o sel1_28_in 1k
Rsel1_29 sel1_29_o sel1_29_in 1k
Rsel1_30 sel1_30_o sel1_30_in 1k
Rsel1_31 sel1_31_o sel1_31_in 1k
Rsel2_0 sel2_0_o sel2_0_in 1k
Rsel2_1 sel2_1_o sel2_1_in 1k
Rsel2_2 sel2_2_o sel2_2_in 1k
Rsel2_3 sel2_3_o sel2_3_in 1k
Rwlin0 wlin0_o wlin0_in 1k
Rwlin1 wlin1_o wlin1_in 1k
Rwlin2 wlin2_o wlin2_in 1k
Rwlin3 wlin3_o wlin3_in 1k
Rwlin4 wlin4_o wlin4_in 1k
Rwlin5 wlin5_o wlin5_in 1k
Rwlin6 wlin6_o wlin6_in 1k
Rwlin7 wlin7_o wlin7_in 1k
Rwlin8 wlin8_o wlin8_in 1k
Rwlin9 wlin9_o wlin9_in 1k
Rwlin10 wlin10_o wlin10_in 1k
Rwlin11 wlin11_o wlin11_in 1k
Rwlin12 wlin12_o wlin12_in 1k
Rwlin13 wlin13_o wlin13_in 1k
Rwlin14 wlin14_o wlin14_in 1k
Rwlin15 wlin15_o wlin15_in 1k
Rpre_bl_n0 pre_bl_n0_o pre_bl_n0_in 1k
Rpre_bl_n1 pre_bl_n1_o pre_bl_n1_in 1k
Rpre_bl_n2 pre_bl_n2_o pre_bl_n2_in 1k
Rpre_bl_n3 pre_bl_n3_o pre_bl_n3_in 1k
Rpre_bl_n4 pre_bl_n4_o pre_bl_n4_in 1k
Rpre_bl_n5 pre_bl_n5_o pre_bl_n5_in 1k
Rpre_bl_n6 pre_bl_n6_o pre_bl_n6_in 1k
Rpre_bl_n7 pre_bl_n7_o pre_bl_n7_in 1k
Rpre_bl_n8 pre_bl_n8_o pre_bl_n8_in 1k
Rpre_bl_n9 pre_bl_n9_o pre_bl_n9_in 1k
Rpre_bl_n10 pre_bl_n10_o pre_bl_n10_in 1k
Rpre_bl_n11 pre_bl_n11_o pre_bl_n11_in 1k
Rpre_bl_n12 pre_bl_n12_o pre_bl_n12_in 1k
Rpre_bl_n13 pre_bl_n13_o pre_bl_n13_in 1k
Rpre_bl_n14 pre_bl_n14_o pre_bl_n14_in 1k
Rpre_bl_n15 pre_bl_n15_o pre_bl_n15_in 1k
Rpre_blc_n0 pre_blc_n0_o pre_blc_n0_in 1k
Rpre_blc_n1 pre_blc_n1_o pre_blc_n1_in 1k
Rpre_blc_n2 pre_blc_n2_o pre_blc_n2_in 1k
Rpre_blc_n3 pre_blc_n3_o pre_blc_n3_in 1k
Rpre_blc_n4 pre_blc_n4_o pre_blc_n4_in 1k
Rpre_blc_n5 pre_blc_n5_o pre_blc_n5_in 1k
Rpre_blc_n6 pre_blc_n6_o pre_blc_n6_in 1k
Rpre_blc_n7 pre_blc_n7_o pre_blc_n7_in 1k
Rpre_blc_n8 pre_blc_n8_o pre_blc_n8_in 1k
Rpre_blc_n9 pre_blc_n9_o pre_blc_n9_in 1k
Rpre_blc_n10 pre_blc_n10_o pre_blc_n10_in 1k
Rpre_blc_n11 pre_blc_n11_o pre_blc_n11_in 1k
Rpre_blc_n12 pre_blc_n12_o pre_blc_n12_in 1k
Rpre_blc_n13 pre_blc_n13_o pre_blc_n13_in 1k
Rpre_blc_n14 pre_blc_n14_o pre_blc_n14_in 1k
Rpre_blc_n15 pre_blc_n15_o pre_blc_n15_in 1k
Rwe0 we0_o we0_in 1k
Rwe1 we1_o we1_in 1k
Rwe2 we2_o we2_in 1k
Rwe3 we3_o we3_in 1k
Rwe4 we4_o we4_in 1k
Rwe5 we5_o we5_in 1k
Rwe6 we6_o we6_in 1k
Rwe7 we7_o we7_in 1k
Rwe8 we8_o we8_in 1k
Rwe9 we9_o we9_in 1k
Rwe10 we10_o we10_in 1k
Rwe11 we11_o we11_in 1k
Rwe12 we12_o we12_in 1k
Rwe13 we13_o we13_in 1k
Rwe14 we14_o we14_in 1k
Rwe15 we15_o we15_in 1k
Rd0 d0_o d0_in 1k
Rd1 d1_o d1_in 1k
Rd2 d2_o d2_in 1k
Rd3 d3_o d3_in 1k
Rd4 d4_o d4_in 1k
Rd5 d5_o d5_in 1k
Rd6 d6_o d6_in 1k
Rd7 d7_o d7_in 1k
Rd8 d8_o d8_in 1k
Rd9 d9_o d9_in 1k
Rd10 d10_o d10_in 1k
Rd11 d11_o d11_in 1k
Rd12 d12_o d12_in 1k
Rd13 d13_o d13_in 1k
Rd14 d14_o d14_in 1k
Rd15 d15_o d15_in 1k
Rsae sae_o sae_in 1k

* analog copy of the sequencer's done flag
Aview [ done_d ] [ vdone ] view_bridge
.model view_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Rview_done vdone 0 1meg

* levels for the measurements
Vhalf half 0 {vdd/2}

.control
set num_threads=1

* restore the time-step tolerance that ngspice drops to 1 when XSPICE devices are present
* The default trtol of 7 cuts the time of the write by about a third.
set xtrtol=7

save i(vvdd) i(vvddc) i(vvwl) i(vvddh) i(vvneg) v(vddc) v(vdone) v(half)

* save both storage nodes of every cell
let row = 0
repeat 16
  let col = 0
  repeat 16
    save v(xtop.xarray.xr{$&row}c{$&col}.q) v(xtop.xarray.xr{$&row}c{$&col}.qb)
    let col = col + 1
  end
  let row = row + 1
end

echo "idle: power-up and pattern write, then idle to 115 us"
tran 100n 115u 0 100n
let half = v(half)[0]

* place the checks after the sequence ends
meas tran done_time when v(vdone)=$&half rise=1
let t_check = done_time + 5e-6
let t_from = done_time + 10e-6
let t_to = done_time + 40e-6
if t_to gt 115e-6
  echo "idle: ERROR the sequence ended too late for the idle window"
  quit 1
end
let check_index = mean(time lt t_check) * length(time)

* cells short of a full level, and resolved cells that differ from the pattern
* Cell (row, col) was written with row[0] ^ row[1] ^ col[0].
echo "idle: checking 256 cells at $&t_check s"
let full_level = 0.9 * v(vddc)[check_index]
let unresolved_cells = 0
let pattern_errors = 0
let row = 0
repeat 16
  let col = 0
  repeat 16
    let q = v(xtop.xarray.xr{$&row}c{$&col}.q)[check_index]
    let qb = v(xtop.xarray.xr{$&row}c{$&col}.qb)[check_index]
    let parity = row - 2 * floor(row / 2) + floor(row / 2) - 2 * floor(row / 4) + col - 2 * floor(col / 2)
    let written = parity - 2 * floor(parity / 2)
    let resolved = abs(q - qb) ge full_level
    let unresolved_cells = unresolved_cells + (1 - resolved)
    let pattern_errors = pattern_errors + resolved * ((q gt qb) ne written)
    let col = col + 1
  end
  let row = row + 1
end
echo "unresolved_cells = $&unresolved_cells"
echo "pattern_errors = $&pattern_errors"

* average supply currents over 30 us of idle
let i_vdd = -i(vvdd)
let i_vddc = -i(vvddc)
let i_vwl = -i(vvwl)
let i_vddh = -i(vvddh)
* VNEG sinks the current of the row shifters' p-wells, so its share counts by magnitude
let i_vneg = abs(i(vvneg))
let i_total = i_vdd + i_vddc + i_vwl + i_vddh + i_vneg
meas tran i_vdd_avg avg i_vdd from=$&t_from to=$&t_to
meas tran i_vddc_avg avg i_vddc from=$&t_from to=$&t_to
meas tran i_vwl_avg avg i_vwl from=$&t_from to=$&t_to
meas tran i_vddh_avg avg i_vddh from=$&t_from to=$&t_to
meas tran i_vneg_avg avg i_vneg from=$&t_from to=$&t_to
meas tran i_total_avg avg i_total from=$&t_from to=$&t_to
let i_vdd_na = i_vdd_avg * 1e9
let i_vddc_na = i_vddc_avg * 1e9
let i_vwl_na = i_vwl_avg * 1e9
let i_vddh_na = i_vddh_avg * 1e9
let i_vneg_na = i_vneg_avg * 1e9
let i_total_na = i_total_avg * 1e9
echo "i_vdd_na = $&i_vdd_na"
echo "i_vddc_na = $&i_vddc_na"
echo "i_vwl_na = $&i_vwl_na"
echo "i_vddh_na = $&i_vddh_na"
echo "i_vneg_na = $&i_vneg_na"
echo "i_total_na = $&i_total_na"
.endc
.end
