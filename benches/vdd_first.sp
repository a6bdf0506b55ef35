* power-up of the multiplexer with VDD leading VDDH
.include $ROOT/spice/mux_slice.spice
.include $ROOT/spice/bl_mux.spice

* Integrate with gear: the trapezoidal rule rings the capacitor currents, and with them the VDD
* meter, after each edge.
.option method=gear

* supplies, VDD from 0 to 10 us and VDDH held at 0 V until it ramps from 20 to 30 us
* The rails are not named vdd or vddh: on an instance of about 100 ports ngspice turns a node
* named like a parameter into a floating node.
Vvdd vdd_src 0 pwl(0 0 10u {vdd})
Rvdd vdd_src vdd_supply 1
Cdecouple_vdd vdd_supply 0 1n
Vvddh vddh_src 0 pwl(0 0 20u 0 30u {vddh})
Rvddh vddh_src vddh_supply 1
Cdecouple_vddh vddh_supply 0 1n

* circuit under test
Xmux force sense bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blc0 blc1
+ blc2 blc3 blc4 blc5 blc6 blc7 blc8 blc9 blc10 blc11 blc12 blc13 blc14 blc15 sel1_0 sel1_1 sel1_2
+ sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9 sel1_10 sel1_11 sel1_12 sel1_13 sel1_14 sel1_15
+ sel1_16 sel1_17 sel1_18 sel1_19 sel1_20 sel1_21 sel1_22 sel1_23 sel1_24 sel1_25 sel1_26 sel1_27
+ sel1_28 sel1_29 sel1_30 sel1_31 sel2_0 sel2_1 sel2_2 sel2_3 vdd_supply vddh_supply 0 bl_mux

* pads with their probe needles, SMU detached
Rmeter_force force 0 10G
Cprobe_force force 0 1p
Rmeter_sense sense 0 10G
Cprobe_sense sense 0 1p

* bit-lines precharged from VDD
* Each line is held through 4.7 kOhm, the on resistance of a precharge device, with 30 fF for the
* cells and periphery of its column. The precharge current therefore shows in the VDD meter.
Rprecharge_bl0 vdd_supply bl0 4.7k
Ccolumn_bl0 bl0 0 30f
Rprecharge_bl1 vdd_supply bl1 4.7k
Ccolumn_bl1 bl1 0 30f
Rprecharge_bl2 vdd_supply bl2 4.7k
Ccolumn_bl2 bl2 0 30f
Rprecharge_bl3 vdd_supply bl3 4.7k
Ccolumn_bl3 bl3 0 30f
Rprecharge_bl4 vdd_supply bl4 4.7k
Ccolumn_bl4 bl4 0 30f
Rprecharge_bl5 vdd_supply bl5 4.7k
Ccolumn_bl5 bl5 0 30f
Rprecharge_bl6 vdd_supply bl6 4.7k
Ccolumn_bl6 bl6 0 30f
Rprecharge_bl7 vdd_supply bl7 4.7k
Ccolumn_bl7 bl7 0 30f
Rprecharge_bl8 vdd_supply bl8 4.7k
Ccolumn_bl8 bl8 0 30f
Rprecharge_bl9 vdd_supply bl9 4.7k
Ccolumn_bl9 bl9 0 30f
Rprecharge_bl10 vdd_supply bl10 4.7k
Ccolumn_bl10 bl10 0 30f
Rprecharge_bl11 vdd_supply bl11 4.7k
Ccolumn_bl11 bl11 0 30f
Rprecharge_bl12 vdd_supply bl12 4.7k
Ccolumn_bl12 bl12 0 30f
Rprecharge_bl13 vdd_supply bl13 4.7k
Ccolumn_bl13 bl13 0 30f
Rprecharge_bl14 vdd_supply bl14 4.7k
Ccolumn_bl14 bl14 0 30f
Rprecharge_bl15 vdd_supply bl15 4.7k
Ccolumn_bl15 bl15 0 30f
Rprecharge_blc0 vdd_supply blc0 4.7k
Ccolumn_blc0 blc0 0 30f
Rprecharge_blc1 vdd_supply blc1 4.7k
Ccolumn_blc1 blc1 0 30f
Rprecharge_blc2 vdd_supply blc2 4.7k
Ccolumn_blc2 blc2 0 30f
Rprecharge_blc3 vdd_supply blc3 4.7k
Ccolumn_blc3 blc3 0 30f
Rprecharge_blc4 vdd_supply blc4 4.7k
Ccolumn_blc4 blc4 0 30f
Rprecharge_blc5 vdd_supply blc5 4.7k
Ccolumn_blc5 blc5 0 30f
Rprecharge_blc6 vdd_supply blc6 4.7k
Ccolumn_blc6 blc6 0 30f
Rprecharge_blc7 vdd_supply blc7 4.7k
Ccolumn_blc7 blc7 0 30f
Rprecharge_blc8 vdd_supply blc8 4.7k
Ccolumn_blc8 blc8 0 30f
Rprecharge_blc9 vdd_supply blc9 4.7k
Ccolumn_blc9 blc9 0 30f
Rprecharge_blc10 vdd_supply blc10 4.7k
Ccolumn_blc10 blc10 0 30f
Rprecharge_blc11 vdd_supply blc11 4.7k
Ccolumn_blc11 blc11 0 30f
Rprecharge_blc12 vdd_supply blc12 4.7k
Ccolumn_blc12 blc12 0 30f
Rprecharge_blc13 vdd_supply blc13 4.7k
Ccolumn_blc13 blc13 0 30f
Rprecharge_blc14 vdd_supply blc14 4.7k
Ccolumn_blc14 blc14 0 30f
Rprecharge_blc15 vdd_supply blc15 4.7k
Ccolumn_blc15 blc15 0 30f

* select logic, held in reset until power good
.model power_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ivl/vdd_first_seq.vvp"] delay=1e-10
Alogic [ clk vdd_ok_d ] [ sel1_0_d sel1_1_d sel1_2_d sel1_3_d sel1_4_d sel1_5_d sel1_6_d sel1_7_d
+ sel1_8_d sel1_9_d sel1_10_d sel1_11_d sel1_12_d sel1_13_d sel1_14_d sel1_15_d sel1_16_d sel1_17_d
+ sel1_18_d sel1_19_d sel1_20_d sel1_21_d sel1_22_d sel1_23_d sel1_24_d sel1_25_d sel1_26_d
+ sel1_27_d sel1_28_d sel1_29_d sel1_30_d sel1_31_d sel2_0_d sel2_1_d sel2_2_d sel2_3_d busy_d
+ released_d ] power_logic

* power good 2 us after VDD has settled, and a 10 MHz clock
Vok vok 0 pwl(0 0 12u 0 12.01u {vdd})
Aok [ vok ] [ vdd_ok_d ] sense_bridge
.model sense_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10
Aclock 0 clk clock_source
.model clock_source d_osc cntl_array=[0 1] freq_array=[10Meg 10Meg] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-10 fall_delay=1e-10

* logic outputs through 1 kOhm and a kit buffer on the ramping VDD into each select
Adrive [ sel1_0_d sel1_1_d sel1_2_d sel1_3_d sel1_4_d sel1_5_d sel1_6_d sel1_7_d sel1_8_d sel1_9_d
+ sel1_10_d sel1_11_d sel1_12_d sel1_13_d sel1_14_d sel1_15_d sel1_16_d sel1_17_d sel1_18_d
+ sel1_19_d sel1_20_d sel1_21_d sel1_22_d sel1_23_d sel1_24_d sel1_25_d sel1_26_d sel1_27_d
+ sel1_28_d sel1_29_d sel1_30_d sel1_31_d sel2_0_d sel2_1_d sel2_2_d sel2_3_d ]
+ [ sel1_0_o sel1_1_o sel1_2_o sel1_3_o sel1_4_o sel1_5_o sel1_6_o sel1_7_o sel1_8_o sel1_9_o
+ sel1_10_o sel1_11_o sel1_12_o sel1_13_o sel1_14_o sel1_15_o sel1_16_o sel1_17_o sel1_18_o
+ sel1_19_o sel1_20_o sel1_21_o sel1_22_o sel1_23_o sel1_24_o sel1_25_o sel1_26_o sel1_27_o
+ sel1_28_o sel1_29_o sel1_30_o sel1_31_o sel2_0_o sel2_1_o sel2_2_o sel2_3_o ] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Rdrive_sel1_0 sel1_0_o sel1_0_a 1k
Xbuf_sel1_0 sel1_0_a 0 0 vdd_supply vdd_supply sel1_0 sky130_fd_sc_hd__buf_2
Cwire_sel1_0 sel1_0 0 10f
Rdrive_sel1_1 sel1_1_o sel1_1_a 1k
Xbuf_sel1_1 sel1_1_a 0 0 vdd_supply vdd_supply sel1_1 sky130_fd_sc_hd__buf_2
Cwire_sel1_1 sel1_1 0 10f
Rdrive_sel1_2 sel1_2_o sel1_2_a 1k
Xbuf_sel1_2 sel1_2_a 0 0 vdd_supply vdd_supply sel1_2 sky130_fd_sc_hd__buf_2
Cwire_sel1_2 sel1_2 0 10f
Rdrive_sel1_3 sel1_3_o sel1_3_a 1k
Xbuf_sel1_3 sel1_3_a 0 0 vdd_supply vdd_supply sel1_3 sky130_fd_sc_hd__buf_2
Cwire_sel1_3 sel1_3 0 10f
Rdrive_sel1_4 sel1_4_o sel1_4_a 1k
Xbuf_sel1_4 sel1_4_a 0 0 vdd_supply vdd_supply sel1_4 sky130_fd_sc_hd__buf_2
Cwire_sel1_4 sel1_4 0 10f
Rdrive_sel1_5 sel1_5_o sel1_5_a 1k
Xbuf_sel1_5 sel1_5_a 0 0 vdd_supply vdd_supply sel1_5 sky130_fd_sc_hd__buf_2
Cwire_sel1_5 sel1_5 0 10f
Rdrive_sel1_6 sel1_6_o sel1_6_a 1k
Xbuf_sel1_6 sel1_6_a 0 0 vdd_supply vdd_supply sel1_6 sky130_fd_sc_hd__buf_2
Cwire_sel1_6 sel1_6 0 10f
Rdrive_sel1_7 sel1_7_o sel1_7_a 1k
Xbuf_sel1_7 sel1_7_a 0 0 vdd_supply vdd_supply sel1_7 sky130_fd_sc_hd__buf_2
Cwire_sel1_7 sel1_7 0 10f
Rdrive_sel1_8 sel1_8_o sel1_8_a 1k
Xbuf_sel1_8 sel1_8_a 0 0 vdd_supply vdd_supply sel1_8 sky130_fd_sc_hd__buf_2
Cwire_sel1_8 sel1_8 0 10f
Rdrive_sel1_9 sel1_9_o sel1_9_a 1k
Xbuf_sel1_9 sel1_9_a 0 0 vdd_supply vdd_supply sel1_9 sky130_fd_sc_hd__buf_2
Cwire_sel1_9 sel1_9 0 10f
Rdrive_sel1_10 sel1_10_o sel1_10_a 1k
Xbuf_sel1_10 sel1_10_a 0 0 vdd_supply vdd_supply sel1_10 sky130_fd_sc_hd__buf_2
Cwire_sel1_10 sel1_10 0 10f
Rdrive_sel1_11 sel1_11_o sel1_11_a 1k
Xbuf_sel1_11 sel1_11_a 0 0 vdd_supply vdd_supply sel1_11 sky130_fd_sc_hd__buf_2
Cwire_sel1_11 sel1_11 0 10f
Rdrive_sel1_12 sel1_12_o sel1_12_a 1k
Xbuf_sel1_12 sel1_12_a 0 0 vdd_supply vdd_supply sel1_12 sky130_fd_sc_hd__buf_2
Cwire_sel1_12 sel1_12 0 10f
Rdrive_sel1_13 sel1_13_o sel1_13_a 1k
Xbuf_sel1_13 sel1_13_a 0 0 vdd_supply vdd_supply sel1_13 sky130_fd_sc_hd__buf_2
Cwire_sel1_13 sel1_13 0 10f
Rdrive_sel1_14 sel1_14_o sel1_14_a 1k
Xbuf_sel1_14 sel1_14_a 0 0 vdd_supply vdd_supply sel1_14 sky130_fd_sc_hd__buf_2
Cwire_sel1_14 sel1_14 0 10f
Rdrive_sel1_15 sel1_15_o sel1_15_a 1k
Xbuf_sel1_15 sel1_15_a 0 0 vdd_supply vdd_supply sel1_15 sky130_fd_sc_hd__buf_2
Cwire_sel1_15 sel1_15 0 10f
Rdrive_sel1_16 sel1_16_o sel1_16_a 1k
Xbuf_sel1_16 sel1_16_a 0 0 vdd_supply vdd_supply sel1_16 sky130_fd_sc_hd__buf_2
Cwire_sel1_16 sel1_16 0 10f
Rdrive_sel1_17 sel1_17_o sel1_17_a 1k
Xbuf_sel1_17 sel1_17_a 0 0 vdd_supply vdd_supply sel1_17 sky130_fd_sc_hd__buf_2
Cwire_sel1_17 sel1_17 0 10f
Rdrive_sel1_18 sel1_18_o sel1_18_a 1k
Xbuf_sel1_18 sel1_18_a 0 0 vdd_supply vdd_supply sel1_18 sky130_fd_sc_hd__buf_2
Cwire_sel1_18 sel1_18 0 10f
Rdrive_sel1_19 sel1_19_o sel1_19_a 1k
Xbuf_sel1_19 sel1_19_a 0 0 vdd_supply vdd_supply sel1_19 sky130_fd_sc_hd__buf_2
Cwire_sel1_19 sel1_19 0 10f
Rdrive_sel1_20 sel1_20_o sel1_20_a 1k
Xbuf_sel1_20 sel1_20_a 0 0 vdd_supply vdd_supply sel1_20 sky130_fd_sc_hd__buf_2
Cwire_sel1_20 sel1_20 0 10f
Rdrive_sel1_21 sel1_21_o sel1_21_a 1k
Xbuf_sel1_21 sel1_21_a 0 0 vdd_supply vdd_supply sel1_21 sky130_fd_sc_hd__buf_2
Cwire_sel1_21 sel1_21 0 10f
Rdrive_sel1_22 sel1_22_o sel1_22_a 1k
Xbuf_sel1_22 sel1_22_a 0 0 vdd_supply vdd_supply sel1_22 sky130_fd_sc_hd__buf_2
Cwire_sel1_22 sel1_22 0 10f
Rdrive_sel1_23 sel1_23_o sel1_23_a 1k
Xbuf_sel1_23 sel1_23_a 0 0 vdd_supply vdd_supply sel1_23 sky130_fd_sc_hd__buf_2
Cwire_sel1_23 sel1_23 0 10f
Rdrive_sel1_24 sel1_24_o sel1_24_a 1k
Xbuf_sel1_24 sel1_24_a 0 0 vdd_supply vdd_supply sel1_24 sky130_fd_sc_hd__buf_2
Cwire_sel1_24 sel1_24 0 10f
Rdrive_sel1_25 sel1_25_o sel1_25_a 1k
Xbuf_sel1_25 sel1_25_a 0 0 vdd_supply vdd_supply sel1_25 sky130_fd_sc_hd__buf_2
Cwire_sel1_25 sel1_25 0 10f
Rdrive_sel1_26 sel1_26_o sel1_26_a 1k
Xbuf_sel1_26 sel1_26_a 0 0 vdd_supply vdd_supply sel1_26 sky130_fd_sc_hd__buf_2
Cwire_sel1_26 sel1_26 0 10f
Rdrive_sel1_27 sel1_27_o sel1_27_a 1k
Xbuf_sel1_27 sel1_27_a 0 0 vdd_supply vdd_supply sel1_27 sky130_fd_sc_hd__buf_2
Cwire_sel1_27 sel1_27 0 10f
Rdrive_sel1_28 sel1_28_o sel1_28_a 1k
Xbuf_sel1_28 sel1_28_a 0 0 vdd_supply vdd_supply sel1_28 sky130_fd_sc_hd__buf_2
Cwire_sel1_28 sel1_28 0 10f
Rdrive_sel1_29 sel1_29_o sel1_29_a 1k
Xbuf_sel1_29 sel1_29_a 0 0 vdd_supply vdd_supply sel1_29 sky130_fd_sc_hd__buf_2
Cwire_sel1_29 sel1_29 0 10f
Rdrive_sel1_30 sel1_30_o sel1_30_a 1k
Xbuf_sel1_30 sel1_30_a 0 0 vdd_supply vdd_supply sel1_30 sky130_fd_sc_hd__buf_2
Cwire_sel1_30 sel1_30 0 10f
Rdrive_sel1_31 sel1_31_o sel1_31_a 1k
Xbuf_sel1_31 sel1_31_a 0 0 vdd_supply vdd_supply sel1_31 sky130_fd_sc_hd__buf_2
Cwire_sel1_31 sel1_31 0 10f
Rdrive_sel2_0 sel2_0_o sel2_0_a 1k
Xbuf_sel2_0 sel2_0_a 0 0 vdd_supply vdd_supply sel2_0 sky130_fd_sc_hd__buf_2
Cwire_sel2_0 sel2_0 0 10f
Rdrive_sel2_1 sel2_1_o sel2_1_a 1k
Xbuf_sel2_1 sel2_1_a 0 0 vdd_supply vdd_supply sel2_1 sky130_fd_sc_hd__buf_2
Cwire_sel2_1 sel2_1 0 10f
Rdrive_sel2_2 sel2_2_o sel2_2_a 1k
Xbuf_sel2_2 sel2_2_a 0 0 vdd_supply vdd_supply sel2_2 sky130_fd_sc_hd__buf_2
Cwire_sel2_2 sel2_2 0 10f
Rdrive_sel2_3 sel2_3_o sel2_3_a 1k
Xbuf_sel2_3 sel2_3_a 0 0 vdd_supply vdd_supply sel2_3 sky130_fd_sc_hd__buf_2
Cwire_sel2_3 sel2_3 0 10f

* analog copy of the reset release
Aview [ released_d ] [ vreleased ] view_bridge
.model view_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Rview_released vreleased 0 1meg

* levels for the measurements
Vhalf half 0 {vdd/2}
Vhalf_gate half_gate 0 {vddh/2}

.control
set num_threads=1
save i(vvdd) v(vreleased) v(half) v(half_gate) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6)
+ v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15) v(blc0) v(blc1) v(blc2)
+ v(blc3) v(blc4) v(blc5) v(blc6) v(blc7) v(blc8) v(blc9) v(blc10) v(blc11) v(blc12) v(blc13)
+ v(blc14) v(blc15) v(xmux.xg0.on0) v(xmux.xg0.on1) v(xmux.xg0.on2) v(xmux.xg0.on3) v(xmux.xg0.on4)
+ v(xmux.xg0.on5) v(xmux.xg0.on6) v(xmux.xg0.on7) v(xmux.xg0.on8) v(xmux.xg1.on0) v(xmux.xg1.on1)
+ v(xmux.xg1.on2) v(xmux.xg1.on3) v(xmux.xg1.on4) v(xmux.xg1.on5) v(xmux.xg1.on6) v(xmux.xg1.on7)
+ v(xmux.xg1.on8) v(xmux.xg2.on0) v(xmux.xg2.on1) v(xmux.xg2.on2) v(xmux.xg2.on3) v(xmux.xg2.on4)
+ v(xmux.xg2.on5) v(xmux.xg2.on6) v(xmux.xg2.on7) v(xmux.xg2.on8) v(xmux.xg3.on0) v(xmux.xg3.on1)
+ v(xmux.xg3.on2) v(xmux.xg3.on3) v(xmux.xg3.on4) v(xmux.xg3.on5) v(xmux.xg3.on6) v(xmux.xg3.on7)
+ v(xmux.xg3.on8)
tran 10n 40u 0 100n
let half = v(half)[0]
let half_gate = v(half_gate)[0]
let last = length(time) - 1

* the logic must have left reset
if v(vreleased)[last] lt half
  echo "vdd_first: ERROR the select logic never left reset"
  quit 1
end

* level shifters on, 10 us after VDDH has settled
set gates = ( xmux.xg0.on0 xmux.xg0.on1 xmux.xg0.on2 xmux.xg0.on3 xmux.xg0.on4 xmux.xg0.on5 )
set gates = ( $gates xmux.xg0.on6 xmux.xg0.on7 xmux.xg0.on8 xmux.xg1.on0 xmux.xg1.on1 xmux.xg1.on2 )
set gates = ( $gates xmux.xg1.on3 xmux.xg1.on4 xmux.xg1.on5 xmux.xg1.on6 xmux.xg1.on7 xmux.xg1.on8 )
set gates = ( $gates xmux.xg2.on0 xmux.xg2.on1 xmux.xg2.on2 xmux.xg2.on3 xmux.xg2.on4 xmux.xg2.on5 )
set gates = ( $gates xmux.xg2.on6 xmux.xg2.on7 xmux.xg2.on8 xmux.xg3.on0 xmux.xg3.on1 xmux.xg3.on2 )
set gates = ( $gates xmux.xg3.on3 xmux.xg3.on4 xmux.xg3.on5 xmux.xg3.on6 xmux.xg3.on7 xmux.xg3.on8 )
let switches_on = 0
foreach gate $gates
  let switches_on = switches_on + (v($gate)[last] gt half_gate)
end
echo "switches_on = $&switches_on"

* largest current from VDD until VDDH has settled
let i_vdd_ma = -i(vvdd) * 1e3
meas tran i_vdd_peak_ma max i_vdd_ma from=0 to=30u

* lowest bit-line once VDD is up, and the lowest at the end
set lines = ( bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 )
set lines = ( $lines bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 )
set lines = ( $lines blc0 blc1 blc2 blc3 blc4 blc5 blc6 blc7 )
set lines = ( $lines blc8 blc9 blc10 blc11 blc12 blc13 blc14 blc15 )
let before = time lt 10u
let bl_min_v = 10
let bl_final_min_v = 10
foreach line $lines
  let bl_min_v = min(bl_min_v, vecmin(v($line) + before * 10))
  let bl_final_min_v = min(bl_final_min_v, v($line)[last])
end
echo "bl_min_v = $&bl_min_v"
echo "bl_final_min_v = $&bl_final_min_v"
.endc
.end
