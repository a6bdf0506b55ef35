* sense-resistor noise at the SMU sense input

* Solve with the sparse solver. KLU gives wrong .noise results in this ngspice.
.option sparse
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

* SMU in local sense at VDD, holding BL0 through the force tree
* With REMOTE low the sense input is outside the loop, so v(xsmu.sense_end) is what the SMU's sense
* input reads. In Kelvin sense the loop moves the bit-line by the same noise within its bandwidth.
Vset vset 0 dc {vdd} ac 1
Vremote remote 0 0
Xsmu force sense vset remote imon 0 smu

* line load, a cell at 50 uA and the bit-line wire
Rcell bl0 0 {vdd/50u}
Cbl bl0 0 50f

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

* test current into the SENSE pad, 0 A except for the resistance check
Itest 0 sense dc 0

* circuit temperature as a node voltage, for the hand check
Btemp temp_c 0 V = temper
Rtemp temp_c 0 1g

.control
set num_threads=1

* measure the sense resistor with 10 uA through it
alter itest dc = 10u
op
let r_sense = (v(sense) - v(xmux.sense_bus)) / 10u
let temp_k = v(temp_c) + 273.15
let hand_density = sqrt(4 * 1.380649e-23 * temp_k * r_sense)
let r_kohm = r_sense / 1000
set r_kohm = "$&r_kohm"
set hand_density = "$&hand_density"
echo "sense resistor $r_kohm kOhm at $&v(temp_c) C, 4kTR density $hand_density V/rtHz"
alter itest dc = 0

* integrate over the closed Kelvin loop's noise bandwidth
* The loop follows the sense input up to its crossover of about 35 kHz, and a single-pole
* response of that crossover has a noise bandwidth of pi/2 times it, so 1 Hz to 55 kHz. The
* models give the poly resistor no flicker noise, so the lower end does not matter.
noise v(xsmu.sense_end) vset dec 20 1 55k 1
setplot noise2
let rms_v = sqrt(onoise_total_r.xmux.xrsense.xr1.x0.rbody^2 + onoise_total_r.xmux.xrsense.xr1.x0.rhead^2)
let clamp_rms_v = sqrt(onoise_total_d.xmux.xclamp_sense.xd1.dsky130_fd_pr__diode_pw2nd_05v5^2 + onoise_total_d.xmux.xclamp_sense.xd2.dsky130_fd_pr__diode_pd2nw_05v5^2)
let path_rms_v = onoise_total
let noise_rms_uv = rms_v * 1e6
let clamp_rms_uv = clamp_rms_v * 1e6
let path_rms_uv = path_rms_v * 1e6
set noise_rms_uv = "$&noise_rms_uv"
set clamp_rms_uv = "$&clamp_rms_uv"
echo "path total $&path_rms_uv uV rms with the switches, not used"

* take the densities at 1 kHz
* Only the resistor's and clamp's own parts are used. A fully-on nfet_g5v0d10v5 can be given
* negative thermal noise by the kit, which spoils the total but not the transfer of another
* device's noise.
noise v(xsmu.sense_end) vset lin 1 1k 1k 1
setplot noise3
let density = sqrt(onoise_r.xmux.xrsense.xr1.x0.rbody^2 + onoise_r.xmux.xrsense.xr1.x0.rhead^2)
let clamp_density = sqrt(onoise_d.xmux.xclamp_sense.xd1.dsky130_fd_pr__diode_pw2nd_05v5^2 + onoise_d.xmux.xclamp_sense.xd2.dsky130_fd_pr__diode_pd2nw_05v5^2)
let noise_1k_nv = density * 1e9
let clamp_1k_nv = clamp_density * 1e9
let hand_ratio = density / $hand_density

* check the run against 4kTR before giving figures
if hand_ratio > 0.95 & hand_ratio < 1.05
  echo "r_sense_kohm = $r_kohm"
  echo "noise_1k_nv = $&noise_1k_nv"
  echo "noise_rms_uv = $noise_rms_uv"
  echo "clamp_1k_nv = $&clamp_1k_nv"
  echo "clamp_rms_uv = $clamp_rms_uv"
  echo "hand_ratio = $&hand_ratio"
else
  echo "error: sense-resistor density $&density V/rtHz at 1 kHz is not 4kTR ($hand_density)"
  quit 1
end
.endc
.end
