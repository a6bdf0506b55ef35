* Kelvin loop phase margin through the sense path

.include $ROOT/spice/mux_slice.spice
.include $ROOT/spice/bl_mux.spice
.include $ROOT/benches/lib/smu.spice

* supplies and selects, BL0 selected
Vdd vdd_rail 0 {vdd}
Vddh vddh_rail 0 {vddh}
Vsel vsel 0 {vdd}
Rs1_0 sel1_0 vsel 1k
Rs1_1 sel1_1 0 1k
Rs1_2 sel1_2 0 1k
Rs1_3 sel1_3 0 1k
Rs1_4 sel1_4 0 1k
Rs1_5 sel1_5 0 1k
Rs1_6 sel1_6 0 1k
Rs1_7 sel1_7 0 1k
Rs1_8 sel1_8 0 1k
Rs1_9 sel1_9 0 1k
Rs1_10 sel1_10 0 1k
Rs1_11 sel1_11 0 1k
Rs1_12 sel1_12 0 1k
Rs1_13 sel1_13 0 1k
Rs1_14 sel1_14 0 1k
Rs1_15 sel1_15 0 1k
Rs1_16 sel1_16 0 1k
Rs1_17 sel1_17 0 1k
Rs1_18 sel1_18 0 1k
Rs1_19 sel1_19 0 1k
Rs1_20 sel1_20 0 1k
Rs1_21 sel1_21 0 1k
Rs1_22 sel1_22 0 1k
Rs1_23 sel1_23 0 1k
Rs1_24 sel1_24 0 1k
Rs1_25 sel1_25 0 1k
Rs1_26 sel1_26 0 1k
Rs1_27 sel1_27 0 1k
Rs1_28 sel1_28 0 1k
Rs1_29 sel1_29 0 1k
Rs1_30 sel1_30 0 1k
Rs1_31 sel1_31 0 1k
Rs2_0 sel2_0 vsel 1k
Rs2_1 sel2_1 0 1k
Rs2_2 sel2_2 0 1k
Rs2_3 sel2_3 0 1k

Xmux force sense bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blc0 blc1 blc2
+ blc3 blc4 blc5 blc6 blc7 blc8 blc9 blc10 blc11 blc12 blc13 blc14 blc15 sel1_0 sel1_1 sel1_2 sel1_3
+ sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9 sel1_10 sel1_11 sel1_12 sel1_13 sel1_14 sel1_15 sel1_16
+ sel1_17 sel1_18 sel1_19 sel1_20 sel1_21 sel1_22 sel1_23 sel1_24 sel1_25 sel1_26 sel1_27 sel1_28
+ sel1_29 sel1_30 sel1_31 sel2_0 sel2_1 sel2_2 sel2_3 vdd_rail vddh_rail 0 bl_mux

* load BL0 like a cell, 50 uA at VDD, and like the bit-line wire with its 16 cells
Rcell bl0 0 {vdd/50u}
Cbl bl0 0 50f

* SMU in Kelvin sense at VDD
* The sense switches are least conducting with the line at VDD, where the sweeps hold it, so the
* loop has its lowest margin there.
* The loop is opened at the SMU's own break between the integrator and the output stage, whose
* input draws no current, so T = -v(xsmu.integ)/v(xsmu.command_in) is exact for any integrator impedance.
Vset vset 0 {vdd}
Vremote remote 0 {vdd}
Xsmu force sense vset remote imon 0 smu

* park the other lines at mid level
Vpark vpark 0 {vdd/2}
Rp_bl1 bl1 vpark 10k
Rp_bl2 bl2 vpark 10k
Rp_bl3 bl3 vpark 10k
Rp_bl4 bl4 vpark 10k
Rp_bl5 bl5 vpark 10k
Rp_bl6 bl6 vpark 10k
Rp_bl7 bl7 vpark 10k
Rp_bl8 bl8 vpark 10k
Rp_bl9 bl9 vpark 10k
Rp_bl10 bl10 vpark 10k
Rp_bl11 bl11 vpark 10k
Rp_bl12 bl12 vpark 10k
Rp_bl13 bl13 vpark 10k
Rp_bl14 bl14 vpark 10k
Rp_bl15 bl15 vpark 10k
Rp_blc0 blc0 vpark 10k
Rp_blc1 blc1 vpark 10k
Rp_blc2 blc2 vpark 10k
Rp_blc3 blc3 vpark 10k
Rp_blc4 blc4 vpark 10k
Rp_blc5 blc5 vpark 10k
Rp_blc6 blc6 vpark 10k
Rp_blc7 blc7 vpark 10k
Rp_blc8 blc8 vpark 10k
Rp_blc9 blc9 vpark 10k
Rp_blc10 blc10 vpark 10k
Rp_blc11 blc11 vpark 10k
Rp_blc12 blc12 vpark 10k
Rp_blc13 blc13 vpark 10k
Rp_blc14 blc14 vpark 10k
Rp_blc15 blc15 vpark 10k

.control
set num_threads=1

* inject at the SMU's loop break
alter @v.xsmu.vloop[acmag] = 1

* check the closed loop
op
let bl_error_mv = (v(bl0) - v(vset)) * 1000
let force_ua = v(imon) * 100
echo "operating point: BL0 error $&bl_error_mv mV, force $&force_ua uA"
set loop_ok = 1
if abs(bl_error_mv) > 10
  echo "error: loop not settled at its set point"
  set loop_ok = 0
end

* sweep the sense cable, half at each end as in the SMU
set c_cable_max = 0
set cable_failed = 0
set measured = 0
foreach c_cable 100 150 200 300 400 1000
  let c_half = $c_cable * 0.5e-12
  alter c.xsmu.csense_near = $&c_half
  alter c.xsmu.csense_far = $&c_half

  * take the loop gain from the injection
  ac dec 40 1 100meg
  let t_loop = -v(xsmu.integ) / v(xsmu.command_in)
  let t_mag = real(mag(t_loop))
  let t_phase = real(cph(t_loop)) * 180 / pi
  meas ac crossover_hz when t_mag=1 fall=1
  meas ac crossover_phase_deg find t_phase at=crossover_hz
  let pm = 180 + crossover_phase_deg
  let f_khz = crossover_hz / 1000
  echo "sense cable $c_cable pF: margin $&pm deg at $&f_khz kHz"

  * keep the nominal cable and the largest that holds 45 degrees
  if $c_cable = 100
    set pm_nominal = "$&pm"
    set f_nominal = "$&f_khz"
  end
  if pm < 45
    set cable_failed = 1
  end
  if $cable_failed = 0
    set c_cable_max = $c_cable
  end
  let next_count = $measured + 1
  set measured = "$&next_count"
end

* print the figures
if $loop_ok = 1 & $measured = 6
  echo "pm_deg = $pm_nominal"
  echo "f_unity_khz = $f_nominal"
  echo "c_cable_max_pf = $c_cable_max"
end
.endc
.end
