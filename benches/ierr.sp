* current error from the force pad to the bit-line

.option reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15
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

* SMU in Kelvin sense
Vset vset 0 0.9
Vremote remote 0 {vdd}
Xsmu force sense vset remote imon 0 smu

* other lines at 0 V
Vother vother 0 0
Rp_bl1 bl1 vother 1k
Rp_bl2 bl2 vother 1k
Rp_bl3 bl3 vother 1k
Rp_bl4 bl4 vother 1k
Rp_bl5 bl5 vother 1k
Rp_bl6 bl6 vother 1k
Rp_bl7 bl7 vother 1k
Rp_bl8 bl8 vother 1k
Rp_bl9 bl9 vother 1k
Rp_bl10 bl10 vother 1k
Rp_bl11 bl11 vother 1k
Rp_bl12 bl12 vother 1k
Rp_bl13 bl13 vother 1k
Rp_bl14 bl14 vother 1k
Rp_bl15 bl15 vother 1k
Rp_blc0 blc0 vother 1k
Rp_blc1 blc1 vother 1k
Rp_blc2 blc2 vother 1k
Rp_blc3 blc3 vother 1k
Rp_blc4 blc4 vother 1k
Rp_blc5 blc5 vother 1k
Rp_blc6 blc6 vother 1k
Rp_blc7 blc7 vother 1k
Rp_blc8 blc8 vother 1k
Rp_blc9 blc9 vother 1k
Rp_blc10 blc10 vother 1k
Rp_blc11 blc11 vother 1k
Rp_blc12 blc12 vother 1k
Rp_blc13 blc13 vother 1k
Rp_blc14 blc14 vother 1k
Rp_blc15 blc15 vother 1k

* bit-line load through 5 kOhm
Vmeter bl0 load 0
Rload load drive 5k
Vdrive drive 0 0

* start the unselected group buses at the other lines' level
* Between off switches these six nodes float on junction leakage, and the operating point often
* did not converge, so ngspice fell back to a transient one. They are held for the operating point
* only, and the transient releases them.
.ic v(xmux.xg1.force_group)=0 v(xmux.xg2.force_group)=0 v(xmux.xg3.force_group)=0
.ic v(xmux.xg1.sense_group)=0 v(xmux.xg2.sense_group)=0 v(xmux.xg3.sense_group)=0

.control
set num_threads=1
set worstv = 0
set smu_1ua = 0
set smu_100ua = 0

* The SMU loop is an integrator, so each case is a settled transient.
* The SMU's own shortfall, set point less the voltage at its sense input, is printed for the error
* budget. It belongs to the bench equipment and stays out of the row's figure.
foreach iu 1 10 100
  foreach dir -1 1
    let vd = 0.9 + $dir * $iu * 1e-6 * 5e3
    alter vdrive dc = $&vd
    tran 1u 400u
    let last = length(time) - 1
    let iforce = v(imon)[last] / 1e4
    let iline = i(vmeter)[last]
    let e = abs((iforce - iline) / iline) * 100
    let shortfall = abs(v(vset)[last] - v(xsmu.sense_end)[last]) * 1000
    echo "case $iu uA $dir: force $&iforce line $&iline error $&e % SMU shortfall $&shortfall mV"
    if e > $worstv
      set worstv = $&e
    end
    if $iu = 1
      if shortfall > $smu_1ua
        set smu_1ua = $&shortfall
      end
    end
    if $iu = 100
      if shortfall > $smu_100ua
        set smu_100ua = $&shortfall
      end
    end
    destroy all
  end
end
let error_pct = $worstv
echo "error_pct = $&error_pct"
let smu_shortfall_1ua_mv = $smu_1ua
let smu_shortfall_100ua_mv = $smu_100ua
echo "smu_shortfall_1ua_mv = $&smu_shortfall_1ua_mv"
echo "smu_shortfall_100ua_mv = $&smu_shortfall_100ua_mv"
.endc
.end
