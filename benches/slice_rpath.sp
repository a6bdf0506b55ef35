* force-path resistance through one slice

* supplies, and LINE0 and the level-2 switch selected through 1 kOhm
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
Rs2 sel2 vsel 1k

Xslice force sense line0 line1 line2 line3 line4 line5 line6 line7 sel1_0 sel1_1 sel1_2
+ sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel2 vdd_rail vddh_rail 0 mux_slice

* measured line held by a source, force bus fed 50 mV above it through 1 kOhm
Vline line 0 0
Vmeter line line0 0
Eforce force_set 0 line 0 1
Vstep force_src force_set 50m
Rforce force_src force 1k

* next stages as in bl_mux, drawn from kit devices at the sizes of pad_clamp and
* sense_resistor so that the row stays on the slice alone; the source-measure unit's
* sense input draws no current
XDforce_low 0 force sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24 rs_int=0
XDforce_high force vddh_rail sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24 rs_int=0
XRsense sense_pad sense 0 sky130_fd_pr__res_high_po_1p41 L=8.5 mult=1 m=1
XDsense_low 0 sense_pad sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24 rs_int=0
XDsense_high sense_pad vddh_rail sky130_fd_pr__diode_pd2nw_05v5 area=36 perim=24 rs_int=0

* parked lines
Vpark vpark 0 {vdd/2}
Rp_line1 line1 vpark 10k
Rp_line2 line2 vpark 10k
Rp_line3 line3 vpark 10k
Rp_line4 line4 vpark 10k
Rp_line5 line5 vpark 10k
Rp_line6 line6 vpark 10k
Rp_line7 line7 vpark 10k

.control
set num_threads=1
dc vline 0 1.98 0.02
let r_kohm = abs((v(force) - v(line0)) / i(vmeter) / 1000)
meas dc r_max_kohm max r_kohm
meas dc r_min_kohm min r_kohm
.endc
.end
