* gate level shifter margin and edges

* supplies
Vdd vdd_rail 0 {vdd}
Vddh vddh_rail 0 {vddh}

* margin cell with its outputs held by the bench
Vin_m inm 0 0
Xm inm onm onbm vdd_rail vddh_rail 0 level_shifter
Von onm 0 0
Vonb onbm 0 {vddh/2}

* switching cell driven through a kit buffer, loaded with a level-2 gate set
Vdrive drive 0 pulse(0 {vdd} 20n 2n 2n 300n 1)
Xbuf drive 0 0 vdd_rail vdd_rail in sky130_fd_sc_hd__buf_2
Xls in on onb vdd_rail vddh_rail 0 level_shifter
Xg1 f1 f2 on onb vddh_rail 0 tg_force
Xg2 f1 f2 on onb vddh_rail 0 tg_force
Xg3 s1 s2 on onb vddh_rail 0 tg_sense
Rf1 f1 0 1meg
Rf2 f2 0 1meg
Rs1 s1 0 1meg
Rs2 s2 0 1meg


.control
set num_threads=1
* pull-up alone, then pull-down against it
op
let ip = -i(vonb)
set pullup = $&ip
let vdd_level = v(vdd_rail)
let vddh_level = v(vddh_rail)
set vdd_level = $&vdd_level
set vddh_level = $&vddh_level
alter vin_m dc = $vdd_level
op
let idiff = -i(vonb)
let margin = ($pullup - idiff) / $pullup
echo "margin = $&margin"

* turn-on and turn-off edges
alter vin_m dc = 0
tran 0.2n 600n
let half = $vdd_level / 2
let high = 0.9 * $vddh_level
meas tran t_in_rise when v(in)=$&half rise=1
meas tran t_on_rise when v(on)=$&high rise=1
meas tran t_in_fall when v(in)=$&half fall=1
meas tran t_onb_rise when v(onb)=$&high rise=1
let t_on_ns = (t_on_rise - t_in_rise)*1e9
let t_off_ns = (t_onb_rise - t_in_fall)*1e9
echo "t_on_ns = $&t_on_ns"
echo "t_off_ns = $&t_off_ns"
.endc
.end
