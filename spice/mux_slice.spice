* bit-line multiplexer group of eight
.subckt mux_slice FORCE_BUS SENSE_BUS LINE0 LINE1 LINE2 LINE3 LINE4 LINE5 LINE6 LINE7 SEL1_0 SEL1_1 SEL1_2 SEL1_3 SEL1_4 SEL1_5 SEL1_6 SEL1_7 SEL2 VDD VDDH VSS

* level 1
Xls0 SEL1_0 on0 on_b0 VDD VDDH VSS level_shifter
Xf0 LINE0 force_group on0 on_b0 VDDH VSS tg_force
Xs0 LINE0 sense_group on0 on_b0 VDDH VSS tg_sense
Xls1 SEL1_1 on1 on_b1 VDD VDDH VSS level_shifter
Xf1 LINE1 force_group on1 on_b1 VDDH VSS tg_force
Xs1 LINE1 sense_group on1 on_b1 VDDH VSS tg_sense
Xls2 SEL1_2 on2 on_b2 VDD VDDH VSS level_shifter
Xf2 LINE2 force_group on2 on_b2 VDDH VSS tg_force
Xs2 LINE2 sense_group on2 on_b2 VDDH VSS tg_sense
Xls3 SEL1_3 on3 on_b3 VDD VDDH VSS level_shifter
Xf3 LINE3 force_group on3 on_b3 VDDH VSS tg_force
Xs3 LINE3 sense_group on3 on_b3 VDDH VSS tg_sense
Xls4 SEL1_4 on4 on_b4 VDD VDDH VSS level_shifter
Xf4 LINE4 force_group on4 on_b4 VDDH VSS tg_force
Xs4 LINE4 sense_group on4 on_b4 VDDH VSS tg_sense
Xls5 SEL1_5 on5 on_b5 VDD VDDH VSS level_shifter
Xf5 LINE5 force_group on5 on_b5 VDDH VSS tg_force
Xs5 LINE5 sense_group on5 on_b5 VDDH VSS tg_sense
Xls6 SEL1_6 on6 on_b6 VDD VDDH VSS level_shifter
Xf6 LINE6 force_group on6 on_b6 VDDH VSS tg_force
Xs6 LINE6 sense_group on6 on_b6 VDDH VSS tg_sense
Xls7 SEL1_7 on7 on_b7 VDD VDDH VSS level_shifter
Xf7 LINE7 force_group on7 on_b7 VDDH VSS tg_force
Xs7 LINE7 sense_group on7 on_b7 VDDH VSS tg_sense

* level 2, force switch doubled for its share of the path resistance
Xls8 SEL2 on8 on_b8 VDD VDDH VSS level_shifter
Xf8a force_group FORCE_BUS on8 on_b8 VDDH VSS tg_force
Xf8b force_group FORCE_BUS on8 on_b8 VDDH VSS tg_force
Xs8 sense_group SENSE_BUS on8 on_b8 VDDH VSS tg_sense

.ends mux_slice
