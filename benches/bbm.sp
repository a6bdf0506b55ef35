* break-before-make of the select sequencer on the multiplexer
.include $ROOT/spice/mux_slice.spice
.include $ROOT/spice/bl_mux.spice

* Integrate with gear: the trapezoidal rule rings the capacitor currents, and with them the
* line meters, by microamps after each edge.
.option method=gear

* supplies
* The rails are not named vdd or vddh: on an instance of about 100 ports ngspice turns a node
* named like a parameter into a floating node.
Vvddh vddh_src 0 {vddh}
Rvddh vddh_src vddh_supply 1
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd_supply 1
Cdecouple_vdd vdd_supply 0 1n
Cdecouple_vddh vddh_supply 0 1n

* circuit under test
Xmux force sense bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blc0 blc1
+ blc2 blc3 blc4 blc5 blc6 blc7 blc8 blc9 blc10 blc11 blc12 blc13 blc14 blc15 sel1_0 sel1_1 sel1_2
+ sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9 sel1_10 sel1_11 sel1_12 sel1_13 sel1_14 sel1_15
+ sel1_16 sel1_17 sel1_18 sel1_19 sel1_20 sel1_21 sel1_22 sel1_23 sel1_24 sel1_25 sel1_26 sel1_27
+ sel1_28 sel1_29 sel1_30 sel1_31 sel2_0 sel2_1 sel2_2 sel2_3 vdd_supply vddh_supply 0 bl_mux

* pads with their probe needles, SMU detached
* Keep the 1 pF of pad and needle: with only its own 40 fF the floating FORCE node stalls the
* time step (timestep too small) as soon as a group switch opens or closes.
Rmeter_force force 0 10G
Cprobe_force force 0 1p
Rmeter_sense sense 0 10G
Cprobe_sense sense 0 1p

* bit-lines held at two levels
* Lines whose index has an odd number of ones sit 0.5 V above the others, so every select
* change of the sequence (0, 1, 9, 25) moves between the two levels. A zero-volt meter
* between each line and the multiplexer reads the current into the tree. Each line has
* 30 fF for the cells and periphery of its column.
Vlevel_low level_low 0 {vdd/2 - 0.25}
Vlevel_high level_high 0 {vdd/2 + 0.25}
Rhold_bl0 level_low hold_bl0 4.7k
Ccolumn_bl0 hold_bl0 0 30f
Vmeter_bl0 hold_bl0 bl0 0
Rhold_bl1 level_high hold_bl1 4.7k
Ccolumn_bl1 hold_bl1 0 30f
Vmeter_bl1 hold_bl1 bl1 0
Rhold_bl2 level_high hold_bl2 4.7k
Ccolumn_bl2 hold_bl2 0 30f
Vmeter_bl2 hold_bl2 bl2 0
Rhold_bl3 level_low hold_bl3 4.7k
Ccolumn_bl3 hold_bl3 0 30f
Vmeter_bl3 hold_bl3 bl3 0
Rhold_bl4 level_high hold_bl4 4.7k
Ccolumn_bl4 hold_bl4 0 30f
Vmeter_bl4 hold_bl4 bl4 0
Rhold_bl5 level_low hold_bl5 4.7k
Ccolumn_bl5 hold_bl5 0 30f
Vmeter_bl5 hold_bl5 bl5 0
Rhold_bl6 level_low hold_bl6 4.7k
Ccolumn_bl6 hold_bl6 0 30f
Vmeter_bl6 hold_bl6 bl6 0
Rhold_bl7 level_high hold_bl7 4.7k
Ccolumn_bl7 hold_bl7 0 30f
Vmeter_bl7 hold_bl7 bl7 0
Rhold_bl8 level_high hold_bl8 4.7k
Ccolumn_bl8 hold_bl8 0 30f
Vmeter_bl8 hold_bl8 bl8 0
Rhold_bl9 level_low hold_bl9 4.7k
Ccolumn_bl9 hold_bl9 0 30f
Vmeter_bl9 hold_bl9 bl9 0
Rhold_bl10 level_low hold_bl10 4.7k
Ccolumn_bl10 hold_bl10 0 30f
Vmeter_bl10 hold_bl10 bl10 0
Rhold_bl11 level_high hold_bl11 4.7k
Ccolumn_bl11 hold_bl11 0 30f
Vmeter_bl11 hold_bl11 bl11 0
Rhold_bl12 level_low hold_bl12 4.7k
Ccolumn_bl12 hold_bl12 0 30f
Vmeter_bl12 hold_bl12 bl12 0
Rhold_bl13 level_high hold_bl13 4.7k
Ccolumn_bl13 hold_bl13 0 30f
Vmeter_bl13 hold_bl13 bl13 0
Rhold_bl14 level_high hold_bl14 4.7k
Ccolumn_bl14 hold_bl14 0 30f
Vmeter_bl14 hold_bl14 bl14 0
Rhold_bl15 level_low hold_bl15 4.7k
Ccolumn_bl15 hold_bl15 0 30f
Vmeter_bl15 hold_bl15 bl15 0
Rhold_blc0 level_high hold_blc0 4.7k
Ccolumn_blc0 hold_blc0 0 30f
Vmeter_blc0 hold_blc0 blc0 0
Rhold_blc1 level_low hold_blc1 4.7k
Ccolumn_blc1 hold_blc1 0 30f
Vmeter_blc1 hold_blc1 blc1 0
Rhold_blc2 level_low hold_blc2 4.7k
Ccolumn_blc2 hold_blc2 0 30f
Vmeter_blc2 hold_blc2 blc2 0
Rhold_blc3 level_high hold_blc3 4.7k
Ccolumn_blc3 hold_blc3 0 30f
Vmeter_blc3 hold_blc3 blc3 0
Rhold_blc4 level_low hold_blc4 4.7k
Ccolumn_blc4 hold_blc4 0 30f
Vmeter_blc4 hold_blc4 blc4 0
Rhold_blc5 level_high hold_blc5 4.7k
Ccolumn_blc5 hold_blc5 0 30f
Vmeter_blc5 hold_blc5 blc5 0
Rhold_blc6 level_high hold_blc6 4.7k
Ccolumn_blc6 hold_blc6 0 30f
Vmeter_blc6 hold_blc6 blc6 0
Rhold_blc7 level_low hold_blc7 4.7k
Ccolumn_blc7 hold_blc7 0 30f
Vmeter_blc7 hold_blc7 blc7 0
Rhold_blc8 level_low hold_blc8 4.7k
Ccolumn_blc8 hold_blc8 0 30f
Vmeter_blc8 hold_blc8 blc8 0
Rhold_blc9 level_high hold_blc9 4.7k
Ccolumn_blc9 hold_blc9 0 30f
Vmeter_blc9 hold_blc9 blc9 0
Rhold_blc10 level_high hold_blc10 4.7k
Ccolumn_blc10 hold_blc10 0 30f
Vmeter_blc10 hold_blc10 blc10 0
Rhold_blc11 level_low hold_blc11 4.7k
Ccolumn_blc11 hold_blc11 0 30f
Vmeter_blc11 hold_blc11 blc11 0
Rhold_blc12 level_high hold_blc12 4.7k
Ccolumn_blc12 hold_blc12 0 30f
Vmeter_blc12 hold_blc12 blc12 0
Rhold_blc13 level_low hold_blc13 4.7k
Ccolumn_blc13 hold_blc13 0 30f
Vmeter_blc13 hold_blc13 blc13 0
Rhold_blc14 level_low hold_blc14 4.7k
Ccolumn_blc14 hold_blc14 0 30f
Vmeter_blc14 hold_blc14 blc14 0
Rhold_blc15 level_high hold_blc15 4.7k
Ccolumn_blc15 hold_blc15 0 30f
Vmeter_blc15 hold_blc15 blc15 0

* select sequencer
.model bbm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ivl/bbm_seq.vvp"] delay=1e-10
Alogic [ clk vdd_ok_d ]
+ [ sel1_0_d sel1_1_d sel1_2_d sel1_3_d sel1_4_d sel1_5_d sel1_6_d sel1_7_d
+ sel1_8_d sel1_9_d sel1_10_d sel1_11_d sel1_12_d sel1_13_d sel1_14_d sel1_15_d sel1_16_d sel1_17_d
+ sel1_18_d sel1_19_d sel1_20_d sel1_21_d sel1_22_d sel1_23_d sel1_24_d sel1_25_d sel1_26_d
+ sel1_27_d sel1_28_d sel1_29_d sel1_30_d sel1_31_d sel2_0_d sel2_1_d sel2_2_d sel2_3_d busy_d
+ done_d ] bbm_logic

* power good and a 10 MHz clock
Vok vok 0 pwl(0 0 1u 0 1.01u {vdd})
Aok [ vok ] [ vdd_ok_d ] sense_bridge
.model sense_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10
Aclock 0 clk clock_source
.model clock_source d_osc cntl_array=[0 1] freq_array=[10Meg 10Meg] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-10 fall_delay=1e-10

* logic outputs through 1 kOhm and a kit buffer into each select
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

* reference copy with no voltage between its lines
* A second multiplexer with its own supplies, buffers and lines, driven by the same logic, holds
* every line at one common level, so no current can be conducted between two of its lines. The
* common level is that of the old line of each change during its window (low, high, low), and
* the old line's current in this copy is the charge that the gates and the swinging nodes couple
* into a line at that level. The first copy's old-line current less this one is the conducted
* part. Both copies run in the same transient, so the two currents share their time points. What
* is left is the group bus swinging by the line step at the make, coupled through the off switch
* and the wiring into the old line, and the later make of the reference copy, whose new line sits
* at the other level (reference_skew_ps). Both appear as extra cross current, so the figure errs
* low.
Vvddh_ref vddh_ref_src 0 {vddh}
Rvddh_ref vddh_ref_src vddh_ref_supply 1
Vvdd_ref vdd_ref_src 0 {vdd}
Rvdd_ref vdd_ref_src vdd_ref_supply 1
Cdecouple_vdd_ref vdd_ref_supply 0 1n
Cdecouple_vddh_ref vddh_ref_supply 0 1n
Xmux_ref force_ref sense_ref bl0_ref bl1_ref bl2_ref bl3_ref bl4_ref bl5_ref bl6_ref bl7_ref bl8_ref
+ bl9_ref bl10_ref bl11_ref bl12_ref bl13_ref bl14_ref bl15_ref blc0_ref blc1_ref blc2_ref blc3_ref
+ blc4_ref blc5_ref blc6_ref blc7_ref blc8_ref blc9_ref blc10_ref blc11_ref blc12_ref blc13_ref
+ blc14_ref blc15_ref sel1_0_ref sel1_1_ref sel1_2_ref sel1_3_ref sel1_4_ref sel1_5_ref sel1_6_ref
+ sel1_7_ref sel1_8_ref sel1_9_ref sel1_10_ref sel1_11_ref sel1_12_ref sel1_13_ref sel1_14_ref
+ sel1_15_ref sel1_16_ref sel1_17_ref sel1_18_ref sel1_19_ref sel1_20_ref sel1_21_ref sel1_22_ref
+ sel1_23_ref sel1_24_ref sel1_25_ref sel1_26_ref sel1_27_ref sel1_28_ref sel1_29_ref sel1_30_ref
+ sel1_31_ref sel2_0_ref sel2_1_ref sel2_2_ref sel2_3_ref vdd_ref_supply vddh_ref_supply 0 bl_mux
Rmeter_force_ref force_ref 0 10G
Cprobe_force_ref force_ref 0 1p
Rmeter_sense_ref sense_ref 0 10G
Cprobe_sense_ref sense_ref 0 1p

* common level, moved in 100 ns while line 1 is selected and again while line 9 is selected
Vlevel_ref level_ref 0 pwl(0 {vdd/2 - 0.25} 5.2u {vdd/2 - 0.25} 5.3u {vdd/2 + 0.25}
+ 7.2u {vdd/2 + 0.25} 7.3u {vdd/2 - 0.25})

* lines held at the common level
Rhold_ref_bl0 level_ref hold_ref_bl0 4.7k
Ccolumn_ref_bl0 hold_ref_bl0 0 30f
Vmeter_ref_bl0 hold_ref_bl0 bl0_ref 0
Rhold_ref_bl1 level_ref hold_ref_bl1 4.7k
Ccolumn_ref_bl1 hold_ref_bl1 0 30f
Vmeter_ref_bl1 hold_ref_bl1 bl1_ref 0
Rhold_ref_bl2 level_ref hold_ref_bl2 4.7k
Ccolumn_ref_bl2 hold_ref_bl2 0 30f
Vmeter_ref_bl2 hold_ref_bl2 bl2_ref 0
Rhold_ref_bl3 level_ref hold_ref_bl3 4.7k
Ccolumn_ref_bl3 hold_ref_bl3 0 30f
Vmeter_ref_bl3 hold_ref_bl3 bl3_ref 0
Rhold_ref_bl4 level_ref hold_ref_bl4 4.7k
Ccolumn_ref_bl4 hold_ref_bl4 0 30f
Vmeter_ref_bl4 hold_ref_bl4 bl4_ref 0
Rhold_ref_bl5 level_ref hold_ref_bl5 4.7k
Ccolumn_ref_bl5 hold_ref_bl5 0 30f
Vmeter_ref_bl5 hold_ref_bl5 bl5_ref 0
Rhold_ref_bl6 level_ref hold_ref_bl6 4.7k
Ccolumn_ref_bl6 hold_ref_bl6 0 30f
Vmeter_ref_bl6 hold_ref_bl6 bl6_ref 0
Rhold_ref_bl7 level_ref hold_ref_bl7 4.7k
Ccolumn_ref_bl7 hold_ref_bl7 0 30f
Vmeter_ref_bl7 hold_ref_bl7 bl7_ref 0
Rhold_ref_bl8 level_ref hold_ref_bl8 4.7k
Ccolumn_ref_bl8 hold_ref_bl8 0 30f
Vmeter_ref_bl8 hold_ref_bl8 bl8_ref 0
Rhold_ref_bl9 level_ref hold_ref_bl9 4.7k
Ccolumn_ref_bl9 hold_ref_bl9 0 30f
Vmeter_ref_bl9 hold_ref_bl9 bl9_ref 0
Rhold_ref_bl10 level_ref hold_ref_bl10 4.7k
Ccolumn_ref_bl10 hold_ref_bl10 0 30f
Vmeter_ref_bl10 hold_ref_bl10 bl10_ref 0
Rhold_ref_bl11 level_ref hold_ref_bl11 4.7k
Ccolumn_ref_bl11 hold_ref_bl11 0 30f
Vmeter_ref_bl11 hold_ref_bl11 bl11_ref 0
Rhold_ref_bl12 level_ref hold_ref_bl12 4.7k
Ccolumn_ref_bl12 hold_ref_bl12 0 30f
Vmeter_ref_bl12 hold_ref_bl12 bl12_ref 0
Rhold_ref_bl13 level_ref hold_ref_bl13 4.7k
Ccolumn_ref_bl13 hold_ref_bl13 0 30f
Vmeter_ref_bl13 hold_ref_bl13 bl13_ref 0
Rhold_ref_bl14 level_ref hold_ref_bl14 4.7k
Ccolumn_ref_bl14 hold_ref_bl14 0 30f
Vmeter_ref_bl14 hold_ref_bl14 bl14_ref 0
Rhold_ref_bl15 level_ref hold_ref_bl15 4.7k
Ccolumn_ref_bl15 hold_ref_bl15 0 30f
Vmeter_ref_bl15 hold_ref_bl15 bl15_ref 0
Rhold_ref_blc0 level_ref hold_ref_blc0 4.7k
Ccolumn_ref_blc0 hold_ref_blc0 0 30f
Vmeter_ref_blc0 hold_ref_blc0 blc0_ref 0
Rhold_ref_blc1 level_ref hold_ref_blc1 4.7k
Ccolumn_ref_blc1 hold_ref_blc1 0 30f
Vmeter_ref_blc1 hold_ref_blc1 blc1_ref 0
Rhold_ref_blc2 level_ref hold_ref_blc2 4.7k
Ccolumn_ref_blc2 hold_ref_blc2 0 30f
Vmeter_ref_blc2 hold_ref_blc2 blc2_ref 0
Rhold_ref_blc3 level_ref hold_ref_blc3 4.7k
Ccolumn_ref_blc3 hold_ref_blc3 0 30f
Vmeter_ref_blc3 hold_ref_blc3 blc3_ref 0
Rhold_ref_blc4 level_ref hold_ref_blc4 4.7k
Ccolumn_ref_blc4 hold_ref_blc4 0 30f
Vmeter_ref_blc4 hold_ref_blc4 blc4_ref 0
Rhold_ref_blc5 level_ref hold_ref_blc5 4.7k
Ccolumn_ref_blc5 hold_ref_blc5 0 30f
Vmeter_ref_blc5 hold_ref_blc5 blc5_ref 0
Rhold_ref_blc6 level_ref hold_ref_blc6 4.7k
Ccolumn_ref_blc6 hold_ref_blc6 0 30f
Vmeter_ref_blc6 hold_ref_blc6 blc6_ref 0
Rhold_ref_blc7 level_ref hold_ref_blc7 4.7k
Ccolumn_ref_blc7 hold_ref_blc7 0 30f
Vmeter_ref_blc7 hold_ref_blc7 blc7_ref 0
Rhold_ref_blc8 level_ref hold_ref_blc8 4.7k
Ccolumn_ref_blc8 hold_ref_blc8 0 30f
Vmeter_ref_blc8 hold_ref_blc8 blc8_ref 0
Rhold_ref_blc9 level_ref hold_ref_blc9 4.7k
Ccolumn_ref_blc9 hold_ref_blc9 0 30f
Vmeter_ref_blc9 hold_ref_blc9 blc9_ref 0
Rhold_ref_blc10 level_ref hold_ref_blc10 4.7k
Ccolumn_ref_blc10 hold_ref_blc10 0 30f
Vmeter_ref_blc10 hold_ref_blc10 blc10_ref 0
Rhold_ref_blc11 level_ref hold_ref_blc11 4.7k
Ccolumn_ref_blc11 hold_ref_blc11 0 30f
Vmeter_ref_blc11 hold_ref_blc11 blc11_ref 0
Rhold_ref_blc12 level_ref hold_ref_blc12 4.7k
Ccolumn_ref_blc12 hold_ref_blc12 0 30f
Vmeter_ref_blc12 hold_ref_blc12 blc12_ref 0
Rhold_ref_blc13 level_ref hold_ref_blc13 4.7k
Ccolumn_ref_blc13 hold_ref_blc13 0 30f
Vmeter_ref_blc13 hold_ref_blc13 blc13_ref 0
Rhold_ref_blc14 level_ref hold_ref_blc14 4.7k
Ccolumn_ref_blc14 hold_ref_blc14 0 30f
Vmeter_ref_blc14 hold_ref_blc14 blc14_ref 0
Rhold_ref_blc15 level_ref hold_ref_blc15 4.7k
Ccolumn_ref_blc15 hold_ref_blc15 0 30f
Vmeter_ref_blc15 hold_ref_blc15 blc15_ref 0

* the same logic outputs into the reference copy's own buffers
Rdrive_ref_sel1_0 sel1_0_o sel1_0_ref_a 1k
Xbuf_ref_sel1_0 sel1_0_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_0_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_0 sel1_0_ref 0 10f
Rdrive_ref_sel1_1 sel1_1_o sel1_1_ref_a 1k
Xbuf_ref_sel1_1 sel1_1_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_1_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_1 sel1_1_ref 0 10f
Rdrive_ref_sel1_2 sel1_2_o sel1_2_ref_a 1k
Xbuf_ref_sel1_2 sel1_2_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_2_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_2 sel1_2_ref 0 10f
Rdrive_ref_sel1_3 sel1_3_o sel1_3_ref_a 1k
Xbuf_ref_sel1_3 sel1_3_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_3_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_3 sel1_3_ref 0 10f
Rdrive_ref_sel1_4 sel1_4_o sel1_4_ref_a 1k
Xbuf_ref_sel1_4 sel1_4_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_4_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_4 sel1_4_ref 0 10f
Rdrive_ref_sel1_5 sel1_5_o sel1_5_ref_a 1k
Xbuf_ref_sel1_5 sel1_5_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_5_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_5 sel1_5_ref 0 10f
Rdrive_ref_sel1_6 sel1_6_o sel1_6_ref_a 1k
Xbuf_ref_sel1_6 sel1_6_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_6_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_6 sel1_6_ref 0 10f
Rdrive_ref_sel1_7 sel1_7_o sel1_7_ref_a 1k
Xbuf_ref_sel1_7 sel1_7_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_7_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_7 sel1_7_ref 0 10f
Rdrive_ref_sel1_8 sel1_8_o sel1_8_ref_a 1k
Xbuf_ref_sel1_8 sel1_8_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_8_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_8 sel1_8_ref 0 10f
Rdrive_ref_sel1_9 sel1_9_o sel1_9_ref_a 1k
Xbuf_ref_sel1_9 sel1_9_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_9_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_9 sel1_9_ref 0 10f
Rdrive_ref_sel1_10 sel1_10_o sel1_10_ref_a 1k
Xbuf_ref_sel1_10 sel1_10_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_10_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_10 sel1_10_ref 0 10f
Rdrive_ref_sel1_11 sel1_11_o sel1_11_ref_a 1k
Xbuf_ref_sel1_11 sel1_11_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_11_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_11 sel1_11_ref 0 10f
Rdrive_ref_sel1_12 sel1_12_o sel1_12_ref_a 1k
Xbuf_ref_sel1_12 sel1_12_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_12_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_12 sel1_12_ref 0 10f
Rdrive_ref_sel1_13 sel1_13_o sel1_13_ref_a 1k
Xbuf_ref_sel1_13 sel1_13_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_13_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_13 sel1_13_ref 0 10f
Rdrive_ref_sel1_14 sel1_14_o sel1_14_ref_a 1k
Xbuf_ref_sel1_14 sel1_14_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_14_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_14 sel1_14_ref 0 10f
Rdrive_ref_sel1_15 sel1_15_o sel1_15_ref_a 1k
Xbuf_ref_sel1_15 sel1_15_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_15_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_15 sel1_15_ref 0 10f
Rdrive_ref_sel1_16 sel1_16_o sel1_16_ref_a 1k
Xbuf_ref_sel1_16 sel1_16_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_16_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_16 sel1_16_ref 0 10f
Rdrive_ref_sel1_17 sel1_17_o sel1_17_ref_a 1k
Xbuf_ref_sel1_17 sel1_17_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_17_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_17 sel1_17_ref 0 10f
Rdrive_ref_sel1_18 sel1_18_o sel1_18_ref_a 1k
Xbuf_ref_sel1_18 sel1_18_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_18_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_18 sel1_18_ref 0 10f
Rdrive_ref_sel1_19 sel1_19_o sel1_19_ref_a 1k
Xbuf_ref_sel1_19 sel1_19_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_19_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_19 sel1_19_ref 0 10f
Rdrive_ref_sel1_20 sel1_20_o sel1_20_ref_a 1k
Xbuf_ref_sel1_20 sel1_20_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_20_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_20 sel1_20_ref 0 10f
Rdrive_ref_sel1_21 sel1_21_o sel1_21_ref_a 1k
Xbuf_ref_sel1_21 sel1_21_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_21_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_21 sel1_21_ref 0 10f
Rdrive_ref_sel1_22 sel1_22_o sel1_22_ref_a 1k
Xbuf_ref_sel1_22 sel1_22_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_22_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_22 sel1_22_ref 0 10f
Rdrive_ref_sel1_23 sel1_23_o sel1_23_ref_a 1k
Xbuf_ref_sel1_23 sel1_23_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_23_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_23 sel1_23_ref 0 10f
Rdrive_ref_sel1_24 sel1_24_o sel1_24_ref_a 1k
Xbuf_ref_sel1_24 sel1_24_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_24_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_24 sel1_24_ref 0 10f
Rdrive_ref_sel1_25 sel1_25_o sel1_25_ref_a 1k
Xbuf_ref_sel1_25 sel1_25_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_25_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_25 sel1_25_ref 0 10f
Rdrive_ref_sel1_26 sel1_26_o sel1_26_ref_a 1k
Xbuf_ref_sel1_26 sel1_26_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_26_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_26 sel1_26_ref 0 10f
Rdrive_ref_sel1_27 sel1_27_o sel1_27_ref_a 1k
Xbuf_ref_sel1_27 sel1_27_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_27_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_27 sel1_27_ref 0 10f
Rdrive_ref_sel1_28 sel1_28_o sel1_28_ref_a 1k
Xbuf_ref_sel1_28 sel1_28_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_28_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_28 sel1_28_ref 0 10f
Rdrive_ref_sel1_29 sel1_29_o sel1_29_ref_a 1k
Xbuf_ref_sel1_29 sel1_29_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_29_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_29 sel1_29_ref 0 10f
Rdrive_ref_sel1_30 sel1_30_o sel1_30_ref_a 1k
Xbuf_ref_sel1_30 sel1_30_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_30_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_30 sel1_30_ref 0 10f
Rdrive_ref_sel1_31 sel1_31_o sel1_31_ref_a 1k
Xbuf_ref_sel1_31 sel1_31_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel1_31_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel1_31 sel1_31_ref 0 10f
Rdrive_ref_sel2_0 sel2_0_o sel2_0_ref_a 1k
Xbuf_ref_sel2_0 sel2_0_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel2_0_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel2_0 sel2_0_ref 0 10f
Rdrive_ref_sel2_1 sel2_1_o sel2_1_ref_a 1k
Xbuf_ref_sel2_1 sel2_1_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel2_1_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel2_1 sel2_1_ref 0 10f
Rdrive_ref_sel2_2 sel2_2_o sel2_2_ref_a 1k
Xbuf_ref_sel2_2 sel2_2_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel2_2_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel2_2 sel2_2_ref 0 10f
Rdrive_ref_sel2_3 sel2_3_o sel2_3_ref_a 1k
Xbuf_ref_sel2_3 sel2_3_ref_a 0 0 vdd_ref_supply vdd_ref_supply sel2_3_ref sky130_fd_sc_hd__buf_2
Cwire_ref_sel2_3 sel2_3_ref 0 10f

* analog copies of the sequencer state
Aview [ busy_d done_d ] [ vbusy vdone ] view_bridge
.model view_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Rview_busy vbusy 0 1meg
Rview_done vdone 0 1meg

* levels for the measurements
Vhalf half 0 {vdd/2}
Vhalf_gate half_gate 0 {vddh/2}

.control
set num_threads=1
save i(vmeter_bl0) i(vmeter_bl1) i(vmeter_bl9) i(vmeter_blc9) v(bl0) v(bl1) v(bl9) v(blc9)
+ v(sel1_0) v(sel1_1) v(sel1_2) v(sel1_3) v(sel1_4) v(sel1_5) v(sel1_6) v(sel1_7) v(sel1_8)
+ v(sel1_9) v(sel1_10) v(sel1_11) v(sel1_12) v(sel1_13) v(sel1_14) v(sel1_15) v(sel1_16) v(sel1_17)
+ v(sel1_18) v(sel1_19) v(sel1_20) v(sel1_21) v(sel1_22) v(sel1_23) v(sel1_24) v(sel1_25)
+ v(sel1_26) v(sel1_27) v(sel1_28) v(sel1_29) v(sel1_30) v(sel1_31) v(sel2_0) v(sel2_1) v(sel2_2)
+ v(sel2_3) v(vdone) v(half) v(half_gate) v(xmux.xg0.on0) v(xmux.xg0.on1) v(xmux.xg0.on2)
+ v(xmux.xg0.on3) v(xmux.xg0.on4) v(xmux.xg0.on5) v(xmux.xg0.on6) v(xmux.xg0.on7) v(xmux.xg0.on8)
+ v(xmux.xg1.on0) v(xmux.xg1.on1) v(xmux.xg1.on2) v(xmux.xg1.on3) v(xmux.xg1.on4) v(xmux.xg1.on5)
+ v(xmux.xg1.on6) v(xmux.xg1.on7) v(xmux.xg1.on8) v(xmux.xg2.on0) v(xmux.xg2.on1) v(xmux.xg2.on2)
+ v(xmux.xg2.on3) v(xmux.xg2.on4) v(xmux.xg2.on5) v(xmux.xg2.on6) v(xmux.xg2.on7) v(xmux.xg2.on8)
+ v(xmux.xg3.on0) v(xmux.xg3.on1) v(xmux.xg3.on2) v(xmux.xg3.on3) v(xmux.xg3.on4) v(xmux.xg3.on5)
+ v(xmux.xg3.on6) v(xmux.xg3.on7) v(xmux.xg3.on8)
+ i(vmeter_ref_bl0) i(vmeter_ref_bl1) i(vmeter_ref_bl9) v(xmux_ref.xg0.on0) v(xmux_ref.xg0.on1)
+ v(xmux_ref.xg1.on1) v(xmux_ref.xg3.on1)

* Let the step grow to 4 ns between edges, which takes a third of the time of 1 ns steps. The
* conducted figure moved by under 7 % between largest steps of 0.5 ns and 10 ns. The raw figure
* rests on the edge kicks and moved more (0.51 to 0.76 MOhm at sf_hot between 4 ns and 1 ns).
* At 10 ns a step rejected after a clock edge stopped a run at sf_hot (time reversal in the
* Icarus shim).
tran 1n 17u 0 4n
let half = v(half)[0]
let half_gate = v(half_gate)[0]

* count the selects the sequencer drove, and any it should not have
set expected_pins = ( sel1_0 sel1_1 sel1_9 sel1_25 sel2_0 sel2_1 sel2_3 )
set other_pins = ( sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_10 )
set other_pins = ( $other_pins sel1_11 sel1_12 sel1_13 sel1_14 sel1_15 sel1_16 sel1_17 sel1_18 )
set other_pins = ( $other_pins sel1_19 sel1_20 sel1_21 sel1_22 sel1_23 sel1_24 sel1_26 sel1_27 )
set other_pins = ( $other_pins sel1_28 sel1_29 sel1_30 sel1_31 sel2_2 )
let selects_seen = 0
let unexpected_selects = 0
foreach pin $expected_pins
  let selects_seen = selects_seen + (vecmax(v($pin)) gt half)
end
foreach pin $other_pins
  let unexpected_selects = unexpected_selects + (vecmax(v($pin)) gt half)
end
let selects_seen = selects_seen + unexpected_selects
echo "selects_seen = $&selects_seen"
echo "unexpected_selects = $&unexpected_selects"
if selects_seen = 0
  echo "bbm: ERROR the sequencer never drove a select"
  quit 1
end

* count switch gates that rose with no select of their own
set other_gates = ( xmux.xg0.on2 xmux.xg0.on3 xmux.xg0.on4 xmux.xg0.on5 xmux.xg0.on6 xmux.xg0.on7 )
set other_gates = ( $other_gates xmux.xg1.on0 xmux.xg1.on2 xmux.xg1.on3 xmux.xg1.on4 xmux.xg1.on5 xmux.xg1.on6 )
set other_gates = ( $other_gates xmux.xg1.on7 xmux.xg2.on0 xmux.xg2.on1 xmux.xg2.on2 xmux.xg2.on3 xmux.xg2.on4 )
set other_gates = ( $other_gates xmux.xg2.on5 xmux.xg2.on6 xmux.xg2.on7 xmux.xg3.on0 xmux.xg3.on2 xmux.xg3.on3 )
set other_gates = ( $other_gates xmux.xg3.on4 xmux.xg3.on5 xmux.xg3.on6 xmux.xg3.on7 xmux.xg2.on8 )
let unexpected_switches = 0
foreach gate $other_gates
  let unexpected_switches = unexpected_switches + (vecmax(v($gate)) gt half_gate)
end
echo "unexpected_switches = $&unexpected_switches"

* every line of the sequence must have been switched on
set visited_gates = ( xmux.xg0.on0 xmux.xg0.on1 xmux.xg1.on1 xmux.xg3.on1 )
let lines_visited = 0
foreach gate $visited_gates
  let lines_visited = lines_visited + (vecmax(v($gate)) gt half_gate)
end
echo "lines_visited = $&lines_visited"
if lines_visited lt 4
  echo "bbm: ERROR the sequence did not switch on lines 0, 1, 9 and 25"
  quit 1
end

* the reference copy must have switched with the first
set reference_gates = ( xmux_ref.xg0.on0 xmux_ref.xg0.on1 xmux_ref.xg1.on1 xmux_ref.xg3.on1 )
let reference_visited = 0
foreach gate $reference_gates
  let reference_visited = reference_visited + (vecmax(v($gate)) gt half_gate)
end
echo "reference_visited = $&reference_visited"
if reference_visited lt 4
  echo "bbm: ERROR the reference copy did not switch on lines 0, 1, 9 and 25"
  quit 1
end

* find each break and make at the level-1 switch gates
meas tran done_time when v(vdone)=$&half rise=1
meas tran break_0 when v(xmux.xg0.on0)=$&half_gate fall=1
meas tran make_1 when v(xmux.xg0.on1)=$&half_gate rise=1
meas tran break_1 when v(xmux.xg0.on1)=$&half_gate fall=1
meas tran make_9 when v(xmux.xg1.on1)=$&half_gate rise=1
meas tran break_9 when v(xmux.xg1.on1)=$&half_gate fall=1
meas tran make_25 when v(xmux.xg3.on1)=$&half_gate rise=1
meas tran break_25 when v(xmux.xg3.on1)=$&half_gate fall=1
meas tran remake_25 when v(xmux.xg3.on1)=$&half_gate rise=2
meas tran rebreak_25 when v(xmux.xg3.on1)=$&half_gate fall=2
let dead_0_1 = (make_1 - break_0) * 1e9
let dead_1_9 = (make_9 - break_1) * 1e9
let dead_9_25 = (make_25 - break_9) * 1e9
let dead_min_ns = min(dead_0_1, min(dead_1_9, dead_9_25))
echo "dead_min_ns = $&dead_min_ns"
meas tran reference_make_1 when v(xmux_ref.xg0.on1)=$&half_gate rise=1
meas tran reference_make_9 when v(xmux_ref.xg1.on1)=$&half_gate rise=1
meas tran reference_make_25 when v(xmux_ref.xg3.on1)=$&half_gate rise=1
let skew_1 = abs(reference_make_1 - make_1)
let skew_9 = abs(reference_make_9 - make_9)
let skew_25 = abs(reference_make_25 - make_25)
let reference_skew_ps = max(skew_1, max(skew_9, skew_25)) * 1e12
echo "reference_skew_ps = $&reference_skew_ps"

* take each from 100 ns before the first edge of a change to 1 us after its last
let from_0_1 = min(break_0, make_1) - 1e-7
let to_0_1 = max(break_0, make_1) + 1e-6
let from_1_9 = min(break_1, make_9) - 1e-7
let to_1_9 = max(break_1, make_9) + 1e-6
let from_9_25 = min(break_9, make_25) - 1e-7
let to_9_25 = max(break_9, make_25) + 1e-6

* each window must lie where the reference level is flat and equal to its old line's
let first_fits = (to_0_1 lt 5.2e-6) and (from_1_9 gt 5.3e-6)
let later_fit = (to_1_9 lt 7.2e-6) and (from_9_25 gt 7.3e-6)
if (first_fits and later_fit) = 0
  echo "bbm: ERROR a change window leaves its stretch of the reference level"
  quit 1
end

* raw figure of the first cut, from the first copy alone
* Only current that leaves one line and enters the other counts, because a current of one sign on
* both is charge taken by the switch gates. The gates of one group still couple charge of opposite
* signs into its two lines, so this figure is printed for comparison only.
let into_old = i(vmeter_bl0)
let into_new = i(vmeter_bl1)
let cross = (abs(into_old) + abs(into_new) - abs(into_old + into_new)) / 2
let raw_0_1 = abs(v(bl0) - v(bl1)) / (cross + 1e-21)
let into_old = i(vmeter_bl1)
let into_new = i(vmeter_bl9)
let cross = (abs(into_old) + abs(into_new) - abs(into_old + into_new)) / 2
let raw_1_9 = abs(v(bl1) - v(bl9)) / (cross + 1e-21)
let into_old = i(vmeter_bl9)
let into_new = i(vmeter_blc9)
let cross = (abs(into_old) + abs(into_new) - abs(into_old + into_new)) / 2
let raw_9_25 = abs(v(bl9) - v(blc9)) / (cross + 1e-21)

* conducted resistance, with the reference current taken off the old line
* A switch edge can kick a line through the other line's level, and there the ratio of two near
* zeros means nothing, so it is taken only while the lines are 50 mV or more apart. Two made paths
* in series are well above 1 kOhm against the two 4.7 kOhm holds, so an overlap keeps the lines
* at least 50 mV apart.
let into_old = i(vmeter_bl0) - i(vmeter_ref_bl0)
let into_new = i(vmeter_bl1)
let cross = (abs(into_old) + abs(into_new) - abs(into_old + into_new)) / 2
let apart = abs(v(bl0) - v(bl1)) ge 0.05
let r_0_1 = apart * abs(v(bl0) - v(bl1)) / (cross + 1e-21) + (1 - apart) * 1e12
let into_old = i(vmeter_bl1) - i(vmeter_ref_bl1)
let into_new = i(vmeter_bl9)
let cross = (abs(into_old) + abs(into_new) - abs(into_old + into_new)) / 2
let apart = abs(v(bl1) - v(bl9)) ge 0.05
let r_1_9 = apart * abs(v(bl1) - v(bl9)) / (cross + 1e-21) + (1 - apart) * 1e12
let into_old = i(vmeter_bl9) - i(vmeter_ref_bl9)
let into_new = i(vmeter_blc9)
let cross = (abs(into_old) + abs(into_new) - abs(into_old + into_new)) / 2
let apart = abs(v(bl9) - v(blc9)) ge 0.05
let r_9_25 = apart * abs(v(bl9) - v(blc9)) / (cross + 1e-21) + (1 - apart) * 1e12

meas tran raw_0_1_min min raw_0_1 from=$&from_0_1 to=$&to_0_1
meas tran raw_1_9_min min raw_1_9 from=$&from_1_9 to=$&to_1_9
meas tran raw_9_25_min min raw_9_25 from=$&from_9_25 to=$&to_9_25
meas tran r_0_1_min min r_0_1 from=$&from_0_1 to=$&to_0_1
meas tran r_1_9_min min r_1_9 from=$&from_1_9 to=$&to_1_9
meas tran r_9_25_min min r_9_25 from=$&from_9_25 to=$&to_9_25
let raw_min = min(raw_0_1_min, min(raw_1_9_min, raw_9_25_min))
let r_min = min(r_0_1_min, min(r_1_9_min, r_9_25_min))

* report in MOhm, with no current at all capped at 1e6 MOhm (1 TOhm)
let r_raw_mohm = min(raw_min / 1e6, 1e6)
let r_min_mohm = min(r_min / 1e6, 1e6)
echo "r_raw_mohm = $&r_raw_mohm"
echo "r_min_mohm = $&r_min_mohm"
.endc
.end
