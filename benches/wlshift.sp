* Word-line boost shifter and driver, one selected and one unselected row
.option num_threads=1

* VNEG at its nominal level unless a row sets it
.param vneg=-0.3

* supplies
Vvdd vdd_supply 0 {vdd}
Vvddh vddh_supply 0 {vddh}
Vvneg vneg_supply 0 {vneg}
Vvddc vddc 0 {vdd}
* VWL at VDD + 0.4 V for the first select pulse, at VDD for the second
Vvwl vwl 0 pwl(0 {vdd+0.4} 800n {vdd+0.4} 900n {vdd})

* row selects through 1 kOhm with 1 ns edges
Vsel sel_src 0 pulse(0 {vdd} 100n 1n 1n 400n 1u)
Rsel sel_src sel 1k
Vunsel unsel_src 0 0
Runsel unsel_src unsel 1k

* row drivers
Xshift_sel sel gate_sel vdd_supply vwl vneg_supply vddh_supply 0 wl_shifter
Xdrive_sel sel gate_sel wl_sel vdd_supply vwl 0 wl_boost_driver
Xshift_unsel unsel gate_unsel vdd_supply vwl vneg_supply vddh_supply 0 wl_shifter
Xdrive_unsel unsel gate_unsel wl_unsel vdd_supply vwl 0 wl_boost_driver

* bit-lines held at VDD through the precharge resistance of a column
Vbl bl_src 0 {vdd}
Rbl bl_src bl 2k
Vblc blc_src 0 {vdd}
Rblc blc_src blc 2k

* word-line loads: 16 cells each and the array's wire estimate
Cwire_sel wl_sel 0 10f
Cwire_unsel wl_unsel 0 10f
Xs0 bl blc wl_sel vddc 0 sram_cell
Xs1 bl blc wl_sel vddc 0 sram_cell
Xs2 bl blc wl_sel vddc 0 sram_cell
Xs3 bl blc wl_sel vddc 0 sram_cell
Xs4 bl blc wl_sel vddc 0 sram_cell
Xs5 bl blc wl_sel vddc 0 sram_cell
Xs6 bl blc wl_sel vddc 0 sram_cell
Xs7 bl blc wl_sel vddc 0 sram_cell
Xs8 bl blc wl_sel vddc 0 sram_cell
Xs9 bl blc wl_sel vddc 0 sram_cell
Xs10 bl blc wl_sel vddc 0 sram_cell
Xs11 bl blc wl_sel vddc 0 sram_cell
Xs12 bl blc wl_sel vddc 0 sram_cell
Xs13 bl blc wl_sel vddc 0 sram_cell
Xs14 bl blc wl_sel vddc 0 sram_cell
Xs15 bl blc wl_sel vddc 0 sram_cell
Xu0 bl blc wl_unsel vddc 0 sram_cell
Xu1 bl blc wl_unsel vddc 0 sram_cell
Xu2 bl blc wl_unsel vddc 0 sram_cell
Xu3 bl blc wl_unsel vddc 0 sram_cell
Xu4 bl blc wl_unsel vddc 0 sram_cell
Xu5 bl blc wl_unsel vddc 0 sram_cell
Xu6 bl blc wl_unsel vddc 0 sram_cell
Xu7 bl blc wl_unsel vddc 0 sram_cell
Xu8 bl blc wl_unsel vddc 0 sram_cell
Xu9 bl blc wl_unsel vddc 0 sram_cell
Xu10 bl blc wl_unsel vddc 0 sram_cell
Xu11 bl blc wl_unsel vddc 0 sram_cell
Xu12 bl blc wl_unsel vddc 0 sram_cell
Xu13 bl blc wl_unsel vddc 0 sram_cell
Xu14 bl blc wl_unsel vddc 0 sram_cell
Xu15 bl blc wl_unsel vddc 0 sram_cell

* cell states, so no cell starts at its trip point
.nodeset v(xs0.q)=0 v(xs1.q)=0 v(xs2.q)=0 v(xs3.q)=0 v(xs4.q)=0 v(xs5.q)=0 v(xs6.q)=0 v(xs7.q)=0
.nodeset v(xs8.q)=0 v(xs9.q)=0 v(xs10.q)=0 v(xs11.q)=0 v(xs12.q)=0 v(xs13.q)=0 v(xs14.q)=0 v(xs15.q)=0
.nodeset v(xu0.q)=0 v(xu1.q)=0 v(xu2.q)=0 v(xu3.q)=0 v(xu4.q)=0 v(xu5.q)=0 v(xu6.q)=0 v(xu7.q)=0
.nodeset v(xu8.q)=0 v(xu9.q)=0 v(xu10.q)=0 v(xu11.q)=0 v(xu12.q)=0 v(xu13.q)=0 v(xu14.q)=0 v(xu15.q)=0

.control
let vdd_value = @vvdd[dc]
let vneg_value = @vvneg[dc]
let vwl_top = vdd_value + 0.4
echo "vneg_v = $&vneg_value"

* Sweep VWL in DC with one row selected, and keep both word-lines' worst distance
alter vsel dc = $&vdd_value
alter vvwl dc = 0
dc vvwl 0 $&vwl_top 0.01
let track = abs(v(wl_sel) - v(vwl))
meas dc track_max max track from=0.3 to=$&vwl_top
meas dc off_max max v(wl_unsel)
meas dc off_min min v(wl_unsel)
let wl_error_mv = track_max * 1e3
let wl_off_mv = max(abs(off_max), abs(off_min)) * 1e3
echo "wl_error_mv = $&wl_error_mv"
echo "wl_off_mv = $&wl_off_mv"
destroy all

* Flip the selected row twice, at VWL = VDD + 0.4 V and at VDD
tran 0.2n 1.6u 0 0.2n
let half = vdd_value / 2
let wl_high1 = 0.9 * vwl_top
let wl_high2 = 0.9 * vdd_value
meas tran t_on1 trig v(sel) val=$&half rise=1 targ v(wl_sel) val=$&wl_high1 rise=1
meas tran t_off1 trig v(sel) val=$&half fall=1 targ v(wl_sel) val=0.05 fall=1
meas tran t_on2 trig v(sel) val=$&half rise=2 targ v(wl_sel) val=$&wl_high2 rise=2
meas tran t_off2 trig v(sel) val=$&half fall=2 targ v(wl_sel) val=0.05 fall=2
meas tran gate_on1 find v(gate_sel) at=450n
meas tran gate_off1 find v(gate_sel) at=700n
meas tran gate_on2 find v(gate_sel) at=1450n
meas tran gate_off2 find v(gate_sel) at=1590n
meas tran wl_on1 find v(wl_sel) at=450n
meas tran wl_on2 find v(wl_sel) at=1450n
meas tran wl_off2 find v(wl_sel) at=1590n

* An edge fails where the word-line or its gate is not at its level 50 ns after the select
let failures = 0
if abs(gate_on1 - vneg_value) > 0.05 | abs(wl_on1 - vwl_top) > 0.01
  let failures = failures + 1
end
if abs(gate_off1 - vwl_top) > 0.05
  let failures = failures + 1
end
if abs(gate_on2 - vneg_value) > 0.05 | abs(wl_on2 - vdd_value) > 0.01
  let failures = failures + 1
end
if abs(gate_off2 - vdd_value) > 0.05 | abs(wl_off2) > 0.01
  let failures = failures + 1
end
let t_flip_ns = max(max(t_on1, t_off1), max(t_on2, t_off2)) * 1e9
echo "flip_failures = $&failures"
echo "t_flip_ns = $&t_flip_ns"
.endc
.end
