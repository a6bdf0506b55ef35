* SRRV sweeps through the tree and by direct probing
.include $ROOT/spice/bleta_top.spice
.include $ROOT/benches/lib/smu.spice
.option num_threads=1

* sweep selection
.param row=0 col=0 side=0 tree=1
.param line={side*16+col} group={floor(line/8)}

* supplies
* The rails are not named vdd or vddh. In HSPICE compatibility mode ngspice turns a node
* named like a parameter into a floating node on an instance of about 100 or more ports.
Vvdd vdd_supply 0 {vdd}
Vvddh vddh_supply 0 {vddh}
* The swept supply ramps slowly instead of a dc sweep. In HSPICE compatibility mode ngspice
* solves every dc point from scratch, and with the SMU loop each point can land in either
* cell state.
Vvddc vddc 0 pwl(0 {vdd} 0.0001 {vdd} {0.0001+vdd/50} 0)
Vvwl vwl 0 {vdd}

* array under test
Xtop force sense bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blc0 blc1 blc2 blc3 blc4 blc5 blc6 blc7 blc8 blc9 blc10 blc11 blc12 blc13 blc14 blc15 sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9 sel1_10 sel1_11 sel1_12 sel1_13 sel1_14 sel1_15 sel1_16 sel1_17 sel1_18 sel1_19 sel1_20 sel1_21 sel1_22 sel1_23 sel1_24 sel1_25 sel1_26 sel1_27 sel1_28 sel1_29 sel1_30 sel1_31 sel2_0 sel2_1 sel2_2 sel2_3 wlin0 wlin1 wlin2 wlin3 wlin4 wlin5 wlin6 wlin7 wlin8 wlin9 wlin10 wlin11 wlin12 wlin13 wlin14 wlin15 pre_bl_n0 pre_bl_n1 pre_bl_n2 pre_bl_n3 pre_bl_n4 pre_bl_n5 pre_bl_n6 pre_bl_n7 pre_bl_n8 pre_bl_n9 pre_bl_n10 pre_bl_n11 pre_bl_n12 pre_bl_n13 pre_bl_n14 pre_bl_n15 pre_blc_n0 pre_blc_n1 pre_blc_n2 pre_blc_n3 pre_blc_n4 pre_blc_n5 pre_blc_n6 pre_blc_n7 pre_blc_n8 pre_blc_n9 pre_blc_n10 pre_blc_n11 pre_blc_n12 pre_blc_n13 pre_blc_n14 pre_blc_n15 we0 we1 we2 we3 we4 we5 we6 we7 we8 we9 we10 we11 we12 we13 we14 we15 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sae out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 vdd_supply vddh_supply vddc vwl 0 bleta_top

* logic inputs through 1 kOhm source resistance
Vsel1_0 sel1_0_src 0 {(tree==1 && line==0) ? vdd : 0}
Rsel1_0 sel1_0_src sel1_0 1k
Vsel1_1 sel1_1_src 0 {(tree==1 && line==1) ? vdd : 0}
Rsel1_1 sel1_1_src sel1_1 1k
Vsel1_2 sel1_2_src 0 {(tree==1 && line==2) ? vdd : 0}
Rsel1_2 sel1_2_src sel1_2 1k
Vsel1_3 sel1_3_src 0 {(tree==1 && line==3) ? vdd : 0}
Rsel1_3 sel1_3_src sel1_3 1k
Vsel1_4 sel1_4_src 0 {(tree==1 && line==4) ? vdd : 0}
Rsel1_4 sel1_4_src sel1_4 1k
Vsel1_5 sel1_5_src 0 {(tree==1 && line==5) ? vdd : 0}
Rsel1_5 sel1_5_src sel1_5 1k
Vsel1_6 sel1_6_src 0 {(tree==1 && line==6) ? vdd : 0}
Rsel1_6 sel1_6_src sel1_6 1k
Vsel1_7 sel1_7_src 0 {(tree==1 && line==7) ? vdd : 0}
Rsel1_7 sel1_7_src sel1_7 1k
Vsel1_8 sel1_8_src 0 {(tree==1 && line==8) ? vdd : 0}
Rsel1_8 sel1_8_src sel1_8 1k
Vsel1_9 sel1_9_src 0 {(tree==1 && line==9) ? vdd : 0}
Rsel1_9 sel1_9_src sel1_9 1k
Vsel1_10 sel1_10_src 0 {(tree==1 && line==10) ? vdd : 0}
Rsel1_10 sel1_10_src sel1_10 1k
Vsel1_11 sel1_11_src 0 {(tree==1 && line==11) ? vdd : 0}
Rsel1_11 sel1_11_src sel1_11 1k
Vsel1_12 sel1_12_src 0 {(tree==1 && line==12) ? vdd : 0}
Rsel1_12 sel1_12_src sel1_12 1k
Vsel1_13 sel1_13_src 0 {(tree==1 && line==13) ? vdd : 0}
Rsel1_13 sel1_13_src sel1_13 1k
Vsel1_14 sel1_14_src 0 {(tree==1 && line==14) ? vdd : 0}
Rsel1_14 sel1_14_src sel1_14 1k
Vsel1_15 sel1_15_src 0 {(tree==1 && line==15) ? vdd : 0}
Rsel1_15 sel1_15_src sel1_15 1k
Vsel1_16 sel1_16_src 0 {(tree==1 && line==16) ? vdd : 0}
Rsel1_16 sel1_16_src sel1_16 1k
Vsel1_17 sel1_17_src 0 {(tree==1 && line==17) ? vdd : 0}
Rsel1_17 sel1_17_src sel1_17 1k
Vsel1_18 sel1_18_src 0 {(tree==1 && line==18) ? vdd : 0}
Rsel1_18 sel1_18_src sel1_18 1k
Vsel1_19 sel1_19_src 0 {(tree==1 && line==19) ? vdd : 0}
Rsel1_19 sel1_19_src sel1_19 1k
Vsel1_20 sel1_20_src 0 {(tree==1 && line==20) ? vdd : 0}
Rsel1_20 sel1_20_src sel1_20 1k
Vsel1_21 sel1_21_src 0 {(tree==1 && line==21) ? vdd : 0}
Rsel1_21 sel1_21_src sel1_21 1k
Vsel1_22 sel1_22_src 0 {(tree==1 && line==22) ? vdd : 0}
Rsel1_22 sel1_22_src sel1_22 1k
Vsel1_23 sel1_23_src 0 {(tree==1 && line==23) ? vdd : 0}
Rsel1_23 sel1_23_src sel1_23 1k
Vsel1_24 sel1_24_src 0 {(tree==1 && line==24) ? vdd : 0}
Rsel1_24 sel1_24_src sel1_24 1k
Vsel1_25 sel1_25_src 0 {(tree==1 && line==25) ? vdd : 0}
Rsel1_25 sel1_25_src sel1_25 1k
Vsel1_26 sel1_26_src 0 {(tree==1 && line==26) ? vdd : 0}
Rsel1_26 sel1_26_src sel1_26 1k
Vsel1_27 sel1_27_src 0 {(tree==1 && line==27) ? vdd : 0}
Rsel1_27 sel1_27_src sel1_27 1k
Vsel1_28 sel1_28_src 0 {(tree==1 && line==28) ? vdd : 0}
Rsel1_28 sel1_28_src sel1_28 1k
Vsel1_29 sel1_29_src 0 {(tree==1 && line==29) ? vdd : 0}
Rsel1_29 sel1_29_src sel1_29 1k
Vsel1_30 sel1_30_src 0 {(tree==1 && line==30) ? vdd : 0}
Rsel1_30 sel1_30_src sel1_30 1k
Vsel1_31 sel1_31_src 0 {(tree==1 && line==31) ? vdd : 0}
Rsel1_31 sel1_31_src sel1_31 1k
Vsel2_0 sel2_0_src 0 {(tree==1 && group==0) ? vdd : 0}
Rsel2_0 sel2_0_src sel2_0 1k
Vsel2_1 sel2_1_src 0 {(tree==1 && group==1) ? vdd : 0}
Rsel2_1 sel2_1_src sel2_1 1k
Vsel2_2 sel2_2_src 0 {(tree==1 && group==2) ? vdd : 0}
Rsel2_2 sel2_2_src sel2_2 1k
Vsel2_3 sel2_3_src 0 {(tree==1 && group==3) ? vdd : 0}
Rsel2_3 sel2_3_src sel2_3 1k
Vwlin0 wlin0_src 0 {(row==0) ? vdd : 0}
Rwlin0 wlin0_src wlin0 1k
Vwlin1 wlin1_src 0 {(row==1) ? vdd : 0}
Rwlin1 wlin1_src wlin1 1k
Vwlin2 wlin2_src 0 {(row==2) ? vdd : 0}
Rwlin2 wlin2_src wlin2 1k
Vwlin3 wlin3_src 0 {(row==3) ? vdd : 0}
Rwlin3 wlin3_src wlin3 1k
Vwlin4 wlin4_src 0 {(row==4) ? vdd : 0}
Rwlin4 wlin4_src wlin4 1k
Vwlin5 wlin5_src 0 {(row==5) ? vdd : 0}
Rwlin5 wlin5_src wlin5 1k
Vwlin6 wlin6_src 0 {(row==6) ? vdd : 0}
Rwlin6 wlin6_src wlin6 1k
Vwlin7 wlin7_src 0 {(row==7) ? vdd : 0}
Rwlin7 wlin7_src wlin7 1k
Vwlin8 wlin8_src 0 {(row==8) ? vdd : 0}
Rwlin8 wlin8_src wlin8 1k
Vwlin9 wlin9_src 0 {(row==9) ? vdd : 0}
Rwlin9 wlin9_src wlin9 1k
Vwlin10 wlin10_src 0 {(row==10) ? vdd : 0}
Rwlin10 wlin10_src wlin10 1k
Vwlin11 wlin11_src 0 {(row==11) ? vdd : 0}
Rwlin11 wlin11_src wlin11 1k
Vwlin12 wlin12_src 0 {(row==12) ? vdd : 0}
Rwlin12 wlin12_src wlin12 1k
Vwlin13 wlin13_src 0 {(row==13) ? vdd : 0}
Rwlin13 wlin13_src wlin13 1k
Vwlin14 wlin14_src 0 {(row==14) ? vdd : 0}
Rwlin14 wlin14_src wlin14 1k
Vwlin15 wlin15_src 0 {(row==15) ? vdd : 0}
Rwlin15 wlin15_src wlin15 1k
Vpre_bl_n0 pre_bl_n0_src 0 {(side==0 && col==0) ? vdd : 0}
Rpre_bl_n0 pre_bl_n0_src pre_bl_n0 1k
Vpre_bl_n1 pre_bl_n1_src 0 {(side==0 && col==1) ? vdd : 0}
Rpre_bl_n1 pre_bl_n1_src pre_bl_n1 1k
Vpre_bl_n2 pre_bl_n2_src 0 {(side==0 && col==2) ? vdd : 0}
Rpre_bl_n2 pre_bl_n2_src pre_bl_n2 1k
Vpre_bl_n3 pre_bl_n3_src 0 {(side==0 && col==3) ? vdd : 0}
Rpre_bl_n3 pre_bl_n3_src pre_bl_n3 1k
Vpre_bl_n4 pre_bl_n4_src 0 {(side==0 && col==4) ? vdd : 0}
Rpre_bl_n4 pre_bl_n4_src pre_bl_n4 1k
Vpre_bl_n5 pre_bl_n5_src 0 {(side==0 && col==5) ? vdd : 0}
Rpre_bl_n5 pre_bl_n5_src pre_bl_n5 1k
Vpre_bl_n6 pre_bl_n6_src 0 {(side==0 && col==6) ? vdd : 0}
Rpre_bl_n6 pre_bl_n6_src pre_bl_n6 1k
Vpre_bl_n7 pre_bl_n7_src 0 {(side==0 && col==7) ? vdd : 0}
Rpre_bl_n7 pre_bl_n7_src pre_bl_n7 1k
Vpre_bl_n8 pre_bl_n8_src 0 {(side==0 && col==8) ? vdd : 0}
Rpre_bl_n8 pre_bl_n8_src pre_bl_n8 1k
Vpre_bl_n9 pre_bl_n9_src 0 {(side==0 && col==9) ? vdd : 0}
Rpre_bl_n9 pre_bl_n9_src pre_bl_n9 1k
Vpre_bl_n10 pre_bl_n10_src 0 {(side==0 && col==10) ? vdd : 0}
Rpre_bl_n10 pre_bl_n10_src pre_bl_n10 1k
Vpre_bl_n11 pre_bl_n11_src 0 {(side==0 && col==11) ? vdd : 0}
Rpre_bl_n11 pre_bl_n11_src pre_bl_n11 1k
Vpre_bl_n12 pre_bl_n12_src 0 {(side==0 && col==12) ? vdd : 0}
Rpre_bl_n12 pre_bl_n12_src pre_bl_n12 1k
Vpre_bl_n13 pre_bl_n13_src 0 {(side==0 && col==13) ? vdd : 0}
Rpre_bl_n13 pre_bl_n13_src pre_bl_n13 1k
Vpre_bl_n14 pre_bl_n14_src 0 {(side==0 && col==14) ? vdd : 0}
Rpre_bl_n14 pre_bl_n14_src pre_bl_n14 1k
Vpre_bl_n15 pre_bl_n15_src 0 {(side==0 && col==15) ? vdd : 0}
Rpre_bl_n15 pre_bl_n15_src pre_bl_n15 1k
Vpre_blc_n0 pre_blc_n0_src 0 {(side==1 && col==0) ? vdd : 0}
Rpre_blc_n0 pre_blc_n0_src pre_blc_n0 1k
Vpre_blc_n1 pre_blc_n1_src 0 {(side==1 && col==1) ? vdd : 0}
Rpre_blc_n1 pre_blc_n1_src pre_blc_n1 1k
Vpre_blc_n2 pre_blc_n2_src 0 {(side==1 && col==2) ? vdd : 0}
Rpre_blc_n2 pre_blc_n2_src pre_blc_n2 1k
Vpre_blc_n3 pre_blc_n3_src 0 {(side==1 && col==3) ? vdd : 0}
Rpre_blc_n3 pre_blc_n3_src pre_blc_n3 1k
Vpre_blc_n4 pre_blc_n4_src 0 {(side==1 && col==4) ? vdd : 0}
Rpre_blc_n4 pre_blc_n4_src pre_blc_n4 1k
Vpre_blc_n5 pre_blc_n5_src 0 {(side==1 && col==5) ? vdd : 0}
Rpre_blc_n5 pre_blc_n5_src pre_blc_n5 1k
Vpre_blc_n6 pre_blc_n6_src 0 {(side==1 && col==6) ? vdd : 0}
Rpre_blc_n6 pre_blc_n6_src pre_blc_n6 1k
Vpre_blc_n7 pre_blc_n7_src 0 {(side==1 && col==7) ? vdd : 0}
Rpre_blc_n7 pre_blc_n7_src pre_blc_n7 1k
Vpre_blc_n8 pre_blc_n8_src 0 {(side==1 && col==8) ? vdd : 0}
Rpre_blc_n8 pre_blc_n8_src pre_blc_n8 1k
Vpre_blc_n9 pre_blc_n9_src 0 {(side==1 && col==9) ? vdd : 0}
Rpre_blc_n9 pre_blc_n9_src pre_blc_n9 1k
Vpre_blc_n10 pre_blc_n10_src 0 {(side==1 && col==10) ? vdd : 0}
Rpre_blc_n10 pre_blc_n10_src pre_blc_n10 1k
Vpre_blc_n11 pre_blc_n11_src 0 {(side==1 && col==11) ? vdd : 0}
Rpre_blc_n11 pre_blc_n11_src pre_blc_n11 1k
Vpre_blc_n12 pre_blc_n12_src 0 {(side==1 && col==12) ? vdd : 0}
Rpre_blc_n12 pre_blc_n12_src pre_blc_n12 1k
Vpre_blc_n13 pre_blc_n13_src 0 {(side==1 && col==13) ? vdd : 0}
Rpre_blc_n13 pre_blc_n13_src pre_blc_n13 1k
Vpre_blc_n14 pre_blc_n14_src 0 {(side==1 && col==14) ? vdd : 0}
Rpre_blc_n14 pre_blc_n14_src pre_blc_n14 1k
Vpre_blc_n15 pre_blc_n15_src 0 {(side==1 && col==15) ? vdd : 0}
Rpre_blc_n15 pre_blc_n15_src pre_blc_n15 1k
Vwe0 we0_src 0 0
Rwe0 we0_src we0 1k
Vwe1 we1_src 0 0
Rwe1 we1_src we1 1k
Vwe2 we2_src 0 0
Rwe2 we2_src we2 1k
Vwe3 we3_src 0 0
Rwe3 we3_src we3 1k
Vwe4 we4_src 0 0
Rwe4 we4_src we4 1k
Vwe5 we5_src 0 0
Rwe5 we5_src we5 1k
Vwe6 we6_src 0 0
Rwe6 we6_src we6 1k
Vwe7 we7_src 0 0
Rwe7 we7_src we7 1k
Vwe8 we8_src 0 0
Rwe8 we8_src we8 1k
Vwe9 we9_src 0 0
Rwe9 we9_src we9 1k
Vwe10 we10_src 0 0
Rwe10 we10_src we10 1k
Vwe11 we11_src 0 0
Rwe11 we11_src we11 1k
Vwe12 we12_src 0 0
Rwe12 we12_src we12 1k
Vwe13 we13_src 0 0
Rwe13 we13_src we13 1k
Vwe14 we14_src 0 0
Rwe14 we14_src we14 1k
Vwe15 we15_src 0 0
Rwe15 we15_src we15 1k
Vd0 d0_src 0 0
Rd0 d0_src d0 1k
Vd1 d1_src 0 0
Rd1 d1_src d1 1k
Vd2 d2_src 0 0
Rd2 d2_src d2 1k
Vd3 d3_src 0 0
Rd3 d3_src d3 1k
Vd4 d4_src 0 0
Rd4 d4_src d4 1k
Vd5 d5_src 0 0
Rd5 d5_src d5 1k
Vd6 d6_src 0 0
Rd6 d6_src d6 1k
Vd7 d7_src 0 0
Rd7 d7_src d7 1k
Vd8 d8_src 0 0
Rd8 d8_src d8 1k
Vd9 d9_src 0 0
Rd9 d9_src d9 1k
Vd10 d10_src 0 0
Rd10 d10_src d10 1k
Vd11 d11_src 0 0
Rd11 d11_src d11 1k
Vd12 d12_src 0 0
Rd12 d12_src d12 1k
Vd13 d13_src 0 0
Rd13 d13_src d13 1k
Vd14 d14_src 0 0
Rd14 d14_src d14 1k
Vd15 d15_src 0 0
Rd15 d15_src d15 1k
Vsae sae_src 0 0
Rsae sae_src sae 1k

* tree SMU in remote sense
Xsmu force sense vset remote imon 0 smu
Vset vset 0 {vdd}
Vremote remote_src 0 {vdd}
Rremote remote_src remote 1k

* direct SMU on bench relays, 100 Ohm closed and 1 TOhm open
Xsmu_direct force_direct sense_direct vset remote imon_direct 0 smu
Rrelay_force_bl0 force_direct bl0 {(tree==0 && line==0) ? 100 : 1e12}
Rrelay_sense_bl0 sense_direct bl0 {(tree==0 && line==0) ? 100 : 1e12}
Rrelay_force_bl7 force_direct bl7 {(tree==0 && line==7) ? 100 : 1e12}
Rrelay_sense_bl7 sense_direct bl7 {(tree==0 && line==7) ? 100 : 1e12}
Rrelay_force_bl15 force_direct bl15 {(tree==0 && line==15) ? 100 : 1e12}
Rrelay_sense_bl15 sense_direct bl15 {(tree==0 && line==15) ? 100 : 1e12}
Rrelay_force_blc0 force_direct blc0 {(tree==0 && line==16) ? 100 : 1e12}
Rrelay_sense_blc0 sense_direct blc0 {(tree==0 && line==16) ? 100 : 1e12}
Rrelay_force_blc7 force_direct blc7 {(tree==0 && line==23) ? 100 : 1e12}
Rrelay_sense_blc7 sense_direct blc7 {(tree==0 && line==23) ? 100 : 1e12}
Rrelay_force_blc15 force_direct blc15 {(tree==0 && line==31) ? 100 : 1e12}
Rrelay_sense_blc15 sense_direct blc15 {(tree==0 && line==31) ? 100 : 1e12}

* cell states
.ic v(xtop.xarray.xr0c0.q)={side==0 ? 0 : vdd} v(xtop.xarray.xr0c0.qb)={side==0 ? vdd : 0}
.ic v(xtop.xarray.xr0c1.q)=0 v(xtop.xarray.xr0c1.qb)={vdd}
.ic v(xtop.xarray.xr0c2.q)=0 v(xtop.xarray.xr0c2.qb)={vdd}
.ic v(xtop.xarray.xr0c3.q)=0 v(xtop.xarray.xr0c3.qb)={vdd}
.ic v(xtop.xarray.xr0c4.q)=0 v(xtop.xarray.xr0c4.qb)={vdd}
.ic v(xtop.xarray.xr0c5.q)=0 v(xtop.xarray.xr0c5.qb)={vdd}
.ic v(xtop.xarray.xr0c6.q)=0 v(xtop.xarray.xr0c6.qb)={vdd}
.ic v(xtop.xarray.xr0c7.q)=0 v(xtop.xarray.xr0c7.qb)={vdd}
.ic v(xtop.xarray.xr0c8.q)=0 v(xtop.xarray.xr0c8.qb)={vdd}
.ic v(xtop.xarray.xr0c9.q)=0 v(xtop.xarray.xr0c9.qb)={vdd}
.ic v(xtop.xarray.xr0c10.q)=0 v(xtop.xarray.xr0c10.qb)={vdd}
.ic v(xtop.xarray.xr0c11.q)=0 v(xtop.xarray.xr0c11.qb)={vdd}
.ic v(xtop.xarray.xr0c12.q)=0 v(xtop.xarray.xr0c12.qb)={vdd}
.ic v(xtop.xarray.xr0c13.q)=0 v(xtop.xarray.xr0c13.qb)={vdd}
.ic v(xtop.xarray.xr0c14.q)=0 v(xtop.xarray.xr0c14.qb)={vdd}
.ic v(xtop.xarray.xr0c15.q)=0 v(xtop.xarray.xr0c15.qb)={vdd}
.ic v(xtop.xarray.xr1c0.q)=0 v(xtop.xarray.xr1c0.qb)={vdd}
.ic v(xtop.xarray.xr1c1.q)=0 v(xtop.xarray.xr1c1.qb)={vdd}
.ic v(xtop.xarray.xr1c2.q)=0 v(xtop.xarray.xr1c2.qb)={vdd}
.ic v(xtop.xarray.xr1c3.q)=0 v(xtop.xarray.xr1c3.qb)={vdd}
.ic v(xtop.xarray.xr1c4.q)=0 v(xtop.xarray.xr1c4.qb)={vdd}
.ic v(xtop.xarray.xr1c5.q)=0 v(xtop.xarray.xr1c5.qb)={vdd}
.ic v(xtop.xarray.xr1c6.q)=0 v(xtop.xarray.xr1c6.qb)={vdd}
.ic v(xtop.xarray.xr1c7.q)=0 v(xtop.xarray.xr1c7.qb)={vdd}
.ic v(xtop.xarray.xr1c8.q)=0 v(xtop.xarray.xr1c8.qb)={vdd}
.ic v(xtop.xarray.xr1c9.q)=0 v(xtop.xarray.xr1c9.qb)={vdd}
.ic v(xtop.xarray.xr1c10.q)=0 v(xtop.xarray.xr1c10.qb)={vdd}
.ic v(xtop.xarray.xr1c11.q)=0 v(xtop.xarray.xr1c11.qb)={vdd}
.ic v(xtop.xarray.xr1c12.q)=0 v(xtop.xarray.xr1c12.qb)={vdd}
.ic v(xtop.xarray.xr1c13.q)=0 v(xtop.xarray.xr1c13.qb)={vdd}
.ic v(xtop.xarray.xr1c14.q)=0 v(xtop.xarray.xr1c14.qb)={vdd}
.ic v(xtop.xarray.xr1c15.q)=0 v(xtop.xarray.xr1c15.qb)={vdd}
.ic v(xtop.xarray.xr2c0.q)=0 v(xtop.xarray.xr2c0.qb)={vdd}
.ic v(xtop.xarray.xr2c1.q)=0 v(xtop.xarray.xr2c1.qb)={vdd}
.ic v(xtop.xarray.xr2c2.q)=0 v(xtop.xarray.xr2c2.qb)={vdd}
.ic v(xtop.xarray.xr2c3.q)=0 v(xtop.xarray.xr2c3.qb)={vdd}
.ic v(xtop.xarray.xr2c4.q)=0 v(xtop.xarray.xr2c4.qb)={vdd}
.ic v(xtop.xarray.xr2c5.q)=0 v(xtop.xarray.xr2c5.qb)={vdd}
.ic v(xtop.xarray.xr2c6.q)=0 v(xtop.xarray.xr2c6.qb)={vdd}
.ic v(xtop.xarray.xr2c7.q)=0 v(xtop.xarray.xr2c7.qb)={vdd}
.ic v(xtop.xarray.xr2c8.q)=0 v(xtop.xarray.xr2c8.qb)={vdd}
.ic v(xtop.xarray.xr2c9.q)=0 v(xtop.xarray.xr2c9.qb)={vdd}
.ic v(xtop.xarray.xr2c10.q)=0 v(xtop.xarray.xr2c10.qb)={vdd}
.ic v(xtop.xarray.xr2c11.q)=0 v(xtop.xarray.xr2c11.qb)={vdd}
.ic v(xtop.xarray.xr2c12.q)=0 v(xtop.xarray.xr2c12.qb)={vdd}
.ic v(xtop.xarray.xr2c13.q)=0 v(xtop.xarray.xr2c13.qb)={vdd}
.ic v(xtop.xarray.xr2c14.q)=0 v(xtop.xarray.xr2c14.qb)={vdd}
.ic v(xtop.xarray.xr2c15.q)=0 v(xtop.xarray.xr2c15.qb)={vdd}
.ic v(xtop.xarray.xr3c0.q)=0 v(xtop.xarray.xr3c0.qb)={vdd}
.ic v(xtop.xarray.xr3c1.q)=0 v(xtop.xarray.xr3c1.qb)={vdd}
.ic v(xtop.xarray.xr3c2.q)=0 v(xtop.xarray.xr3c2.qb)={vdd}
.ic v(xtop.xarray.xr3c3.q)=0 v(xtop.xarray.xr3c3.qb)={vdd}
.ic v(xtop.xarray.xr3c4.q)=0 v(xtop.xarray.xr3c4.qb)={vdd}
.ic v(xtop.xarray.xr3c5.q)=0 v(xtop.xarray.xr3c5.qb)={vdd}
.ic v(xtop.xarray.xr3c6.q)=0 v(xtop.xarray.xr3c6.qb)={vdd}
.ic v(xtop.xarray.xr3c7.q)={side==0 ? 0 : vdd} v(xtop.xarray.xr3c7.qb)={side==0 ? vdd : 0}
.ic v(xtop.xarray.xr3c8.q)=0 v(xtop.xarray.xr3c8.qb)={vdd}
.ic v(xtop.xarray.xr3c9.q)=0 v(xtop.xarray.xr3c9.qb)={vdd}
.ic v(xtop.xarray.xr3c10.q)=0 v(xtop.xarray.xr3c10.qb)={vdd}
.ic v(xtop.xarray.xr3c11.q)=0 v(xtop.xarray.xr3c11.qb)={vdd}
.ic v(xtop.xarray.xr3c12.q)=0 v(xtop.xarray.xr3c12.qb)={vdd}
.ic v(xtop.xarray.xr3c13.q)=0 v(xtop.xarray.xr3c13.qb)={vdd}
.ic v(xtop.xarray.xr3c14.q)=0 v(xtop.xarray.xr3c14.qb)={vdd}
.ic v(xtop.xarray.xr3c15.q)=0 v(xtop.xarray.xr3c15.qb)={vdd}
.ic v(xtop.xarray.xr4c0.q)=0 v(xtop.xarray.xr4c0.qb)={vdd}
.ic v(xtop.xarray.xr4c1.q)=0 v(xtop.xarray.xr4c1.qb)={vdd}
.ic v(xtop.xarray.xr4c2.q)=0 v(xtop.xarray.xr4c2.qb)={vdd}
.ic v(xtop.xarray.xr4c3.q)=0 v(xtop.xarray.xr4c3.qb)={vdd}
.ic v(xtop.xarray.xr4c4.q)=0 v(xtop.xarray.xr4c4.qb)={vdd}
.ic v(xtop.xarray.xr4c5.q)=0 v(xtop.xarray.xr4c5.qb)={vdd}
.ic v(xtop.xarray.xr4c6.q)=0 v(xtop.xarray.xr4c6.qb)={vdd}
.ic v(xtop.xarray.xr4c7.q)=0 v(xtop.xarray.xr4c7.qb)={vdd}
.ic v(xtop.xarray.xr4c8.q)=0 v(xtop.xarray.xr4c8.qb)={vdd}
.ic v(xtop.xarray.xr4c9.q)=0 v(xtop.xarray.xr4c9.qb)={vdd}
.ic v(xtop.xarray.xr4c10.q)=0 v(xtop.xarray.xr4c10.qb)={vdd}
.ic v(xtop.xarray.xr4c11.q)=0 v(xtop.xarray.xr4c11.qb)={vdd}
.ic v(xtop.xarray.xr4c12.q)=0 v(xtop.xarray.xr4c12.qb)={vdd}
.ic v(xtop.xarray.xr4c13.q)=0 v(xtop.xarray.xr4c13.qb)={vdd}
.ic v(xtop.xarray.xr4c14.q)=0 v(xtop.xarray.xr4c14.qb)={vdd}
.ic v(xtop.xarray.xr4c15.q)=0 v(xtop.xarray.xr4c15.qb)={vdd}
.ic v(xtop.xarray.xr5c0.q)=0 v(xtop.xarray.xr5c0.qb)={vdd}
.ic v(xtop.xarray.xr5c1.q)=0 v(xtop.xarray.xr5c1.qb)={vdd}
.ic v(xtop.xarray.xr5c2.q)=0 v(xtop.xarray.xr5c2.qb)={vdd}
.ic v(xtop.xarray.xr5c3.q)=0 v(xtop.xarray.xr5c3.qb)={vdd}
.ic v(xtop.xarray.xr5c4.q)=0 v(xtop.xarray.xr5c4.qb)={vdd}
.ic v(xtop.xarray.xr5c5.q)=0 v(xtop.xarray.xr5c5.qb)={vdd}
.ic v(xtop.xarray.xr5c6.q)=0 v(xtop.xarray.xr5c6.qb)={vdd}
.ic v(xtop.xarray.xr5c7.q)=0 v(xtop.xarray.xr5c7.qb)={vdd}
.ic v(xtop.xarray.xr5c8.q)=0 v(xtop.xarray.xr5c8.qb)={vdd}
.ic v(xtop.xarray.xr5c9.q)=0 v(xtop.xarray.xr5c9.qb)={vdd}
.ic v(xtop.xarray.xr5c10.q)=0 v(xtop.xarray.xr5c10.qb)={vdd}
.ic v(xtop.xarray.xr5c11.q)=0 v(xtop.xarray.xr5c11.qb)={vdd}
.ic v(xtop.xarray.xr5c12.q)=0 v(xtop.xarray.xr5c12.qb)={vdd}
.ic v(xtop.xarray.xr5c13.q)=0 v(xtop.xarray.xr5c13.qb)={vdd}
.ic v(xtop.xarray.xr5c14.q)=0 v(xtop.xarray.xr5c14.qb)={vdd}
.ic v(xtop.xarray.xr5c15.q)=0 v(xtop.xarray.xr5c15.qb)={vdd}
.ic v(xtop.xarray.xr6c0.q)=0 v(xtop.xarray.xr6c0.qb)={vdd}
.ic v(xtop.xarray.xr6c1.q)=0 v(xtop.xarray.xr6c1.qb)={vdd}
.ic v(xtop.xarray.xr6c2.q)=0 v(xtop.xarray.xr6c2.qb)={vdd}
.ic v(xtop.xarray.xr6c3.q)=0 v(xtop.xarray.xr6c3.qb)={vdd}
.ic v(xtop.xarray.xr6c4.q)=0 v(xtop.xarray.xr6c4.qb)={vdd}
.ic v(xtop.xarray.xr6c5.q)=0 v(xtop.xarray.xr6c5.qb)={vdd}
.ic v(xtop.xarray.xr6c6.q)=0 v(xtop.xarray.xr6c6.qb)={vdd}
.ic v(xtop.xarray.xr6c7.q)=0 v(xtop.xarray.xr6c7.qb)={vdd}
.ic v(xtop.xarray.xr6c8.q)=0 v(xtop.xarray.xr6c8.qb)={vdd}
.ic v(xtop.xarray.xr6c9.q)=0 v(xtop.xarray.xr6c9.qb)={vdd}
.ic v(xtop.xarray.xr6c10.q)=0 v(xtop.xarray.xr6c10.qb)={vdd}
.ic v(xtop.xarray.xr6c11.q)=0 v(xtop.xarray.xr6c11.qb)={vdd}
.ic v(xtop.xarray.xr6c12.q)=0 v(xtop.xarray.xr6c12.qb)={vdd}
.ic v(xtop.xarray.xr6c13.q)=0 v(xtop.xarray.xr6c13.qb)={vdd}
.ic v(xtop.xarray.xr6c14.q)=0 v(xtop.xarray.xr6c14.qb)={vdd}
.ic v(xtop.xarray.xr6c15.q)=0 v(xtop.xarray.xr6c15.qb)={vdd}
.ic v(xtop.xarray.xr7c0.q)=0 v(xtop.xarray.xr7c0.qb)={vdd}
.ic v(xtop.xarray.xr7c1.q)=0 v(xtop.xarray.xr7c1.qb)={vdd}
.ic v(xtop.xarray.xr7c2.q)=0 v(xtop.xarray.xr7c2.qb)={vdd}
.ic v(xtop.xarray.xr7c3.q)=0 v(xtop.xarray.xr7c3.qb)={vdd}
.ic v(xtop.xarray.xr7c4.q)=0 v(xtop.xarray.xr7c4.qb)={vdd}
.ic v(xtop.xarray.xr7c5.q)=0 v(xtop.xarray.xr7c5.qb)={vdd}
.ic v(xtop.xarray.xr7c6.q)=0 v(xtop.xarray.xr7c6.qb)={vdd}
.ic v(xtop.xarray.xr7c7.q)=0 v(xtop.xarray.xr7c7.qb)={vdd}
.ic v(xtop.xarray.xr7c8.q)=0 v(xtop.xarray.xr7c8.qb)={vdd}
.ic v(xtop.xarray.xr7c9.q)=0 v(xtop.xarray.xr7c9.qb)={vdd}
.ic v(xtop.xarray.xr7c10.q)=0 v(xtop.xarray.xr7c10.qb)={vdd}
.ic v(xtop.xarray.xr7c11.q)=0 v(xtop.xarray.xr7c11.qb)={vdd}
.ic v(xtop.xarray.xr7c12.q)=0 v(xtop.xarray.xr7c12.qb)={vdd}
.ic v(xtop.xarray.xr7c13.q)=0 v(xtop.xarray.xr7c13.qb)={vdd}
.ic v(xtop.xarray.xr7c14.q)=0 v(xtop.xarray.xr7c14.qb)={vdd}
.ic v(xtop.xarray.xr7c15.q)=0 v(xtop.xarray.xr7c15.qb)={vdd}
.ic v(xtop.xarray.xr8c0.q)=0 v(xtop.xarray.xr8c0.qb)={vdd}
.ic v(xtop.xarray.xr8c1.q)=0 v(xtop.xarray.xr8c1.qb)={vdd}
.ic v(xtop.xarray.xr8c2.q)=0 v(xtop.xarray.xr8c2.qb)={vdd}
.ic v(xtop.xarray.xr8c3.q)=0 v(xtop.xarray.xr8c3.qb)={vdd}
.ic v(xtop.xarray.xr8c4.q)=0 v(xtop.xarray.xr8c4.qb)={vdd}
.ic v(xtop.xarray.xr8c5.q)=0 v(xtop.xarray.xr8c5.qb)={vdd}
.ic v(xtop.xarray.xr8c6.q)=0 v(xtop.xarray.xr8c6.qb)={vdd}
.ic v(xtop.xarray.xr8c7.q)=0 v(xtop.xarray.xr8c7.qb)={vdd}
.ic v(xtop.xarray.xr8c8.q)=0 v(xtop.xarray.xr8c8.qb)={vdd}
.ic v(xtop.xarray.xr8c9.q)=0 v(xtop.xarray.xr8c9.qb)={vdd}
.ic v(xtop.xarray.xr8c10.q)=0 v(xtop.xarray.xr8c10.qb)={vdd}
.ic v(xtop.xarray.xr8c11.q)=0 v(xtop.xarray.xr8c11.qb)={vdd}
.ic v(xtop.xarray.xr8c12.q)=0 v(xtop.xarray.xr8c12.qb)={vdd}
.ic v(xtop.xarray.xr8c13.q)=0 v(xtop.xarray.xr8c13.qb)={vdd}
.ic v(xtop.xarray.xr8c14.q)=0 v(xtop.xarray.xr8c14.qb)={vdd}
.ic v(xtop.xarray.xr8c15.q)=0 v(xtop.xarray.xr8c15.qb)={vdd}
.ic v(xtop.xarray.xr9c0.q)=0 v(xtop.xarray.xr9c0.qb)={vdd}
.ic v(xtop.xarray.xr9c1.q)=0 v(xtop.xarray.xr9c1.qb)={vdd}
.ic v(xtop.xarray.xr9c2.q)=0 v(xtop.xarray.xr9c2.qb)={vdd}
.ic v(xtop.xarray.xr9c3.q)=0 v(xtop.xarray.xr9c3.qb)={vdd}
.ic v(xtop.xarray.xr9c4.q)=0 v(xtop.xarray.xr9c4.qb)={vdd}
.ic v(xtop.xarray.xr9c5.q)=0 v(xtop.xarray.xr9c5.qb)={vdd}
.ic v(xtop.xarray.xr9c6.q)=0 v(xtop.xarray.xr9c6.qb)={vdd}
.ic v(xtop.xarray.xr9c7.q)=0 v(xtop.xarray.xr9c7.qb)={vdd}
.ic v(xtop.xarray.xr9c8.q)=0 v(xtop.xarray.xr9c8.qb)={vdd}
.ic v(xtop.xarray.xr9c9.q)=0 v(xtop.xarray.xr9c9.qb)={vdd}
.ic v(xtop.xarray.xr9c10.q)=0 v(xtop.xarray.xr9c10.qb)={vdd}
.ic v(xtop.xarray.xr9c11.q)=0 v(xtop.xarray.xr9c11.qb)={vdd}
.ic v(xtop.xarray.xr9c12.q)=0 v(xtop.xarray.xr9c12.qb)={vdd}
.ic v(xtop.xarray.xr9c13.q)=0 v(xtop.xarray.xr9c13.qb)={vdd}
.ic v(xtop.xarray.xr9c14.q)=0 v(xtop.xarray.xr9c14.qb)={vdd}
.ic v(xtop.xarray.xr9c15.q)=0 v(xtop.xarray.xr9c15.qb)={vdd}
.ic v(xtop.xarray.xr10c0.q)=0 v(xtop.xarray.xr10c0.qb)={vdd}
.ic v(xtop.xarray.xr10c1.q)=0 v(xtop.xarray.xr10c1.qb)={vdd}
.ic v(xtop.xarray.xr10c2.q)=0 v(xtop.xarray.xr10c2.qb)={vdd}
.ic v(xtop.xarray.xr10c3.q)=0 v(xtop.xarray.xr10c3.qb)={vdd}
.ic v(xtop.xarray.xr10c4.q)=0 v(xtop.xarray.xr10c4.qb)={vdd}
.ic v(xtop.xarray.xr10c5.q)=0 v(xtop.xarray.xr10c5.qb)={vdd}
.ic v(xtop.xarray.xr10c6.q)=0 v(xtop.xarray.xr10c6.qb)={vdd}
.ic v(xtop.xarray.xr10c7.q)=0 v(xtop.xarray.xr10c7.qb)={vdd}
.ic v(xtop.xarray.xr10c8.q)=0 v(xtop.xarray.xr10c8.qb)={vdd}
.ic v(xtop.xarray.xr10c9.q)=0 v(xtop.xarray.xr10c9.qb)={vdd}
.ic v(xtop.xarray.xr10c10.q)=0 v(xtop.xarray.xr10c10.qb)={vdd}
.ic v(xtop.xarray.xr10c11.q)=0 v(xtop.xarray.xr10c11.qb)={vdd}
.ic v(xtop.xarray.xr10c12.q)=0 v(xtop.xarray.xr10c12.qb)={vdd}
.ic v(xtop.xarray.xr10c13.q)=0 v(xtop.xarray.xr10c13.qb)={vdd}
.ic v(xtop.xarray.xr10c14.q)=0 v(xtop.xarray.xr10c14.qb)={vdd}
.ic v(xtop.xarray.xr10c15.q)=0 v(xtop.xarray.xr10c15.qb)={vdd}
.ic v(xtop.xarray.xr11c0.q)=0 v(xtop.xarray.xr11c0.qb)={vdd}
.ic v(xtop.xarray.xr11c1.q)=0 v(xtop.xarray.xr11c1.qb)={vdd}
.ic v(xtop.xarray.xr11c2.q)=0 v(xtop.xarray.xr11c2.qb)={vdd}
.ic v(xtop.xarray.xr11c3.q)=0 v(xtop.xarray.xr11c3.qb)={vdd}
.ic v(xtop.xarray.xr11c4.q)=0 v(xtop.xarray.xr11c4.qb)={vdd}
.ic v(xtop.xarray.xr11c5.q)=0 v(xtop.xarray.xr11c5.qb)={vdd}
.ic v(xtop.xarray.xr11c6.q)=0 v(xtop.xarray.xr11c6.qb)={vdd}
.ic v(xtop.xarray.xr11c7.q)=0 v(xtop.xarray.xr11c7.qb)={vdd}
.ic v(xtop.xarray.xr11c8.q)=0 v(xtop.xarray.xr11c8.qb)={vdd}
.ic v(xtop.xarray.xr11c9.q)=0 v(xtop.xarray.xr11c9.qb)={vdd}
.ic v(xtop.xarray.xr11c10.q)=0 v(xtop.xarray.xr11c10.qb)={vdd}
.ic v(xtop.xarray.xr11c11.q)=0 v(xtop.xarray.xr11c11.qb)={vdd}
.ic v(xtop.xarray.xr11c12.q)=0 v(xtop.xarray.xr11c12.qb)={vdd}
.ic v(xtop.xarray.xr11c13.q)=0 v(xtop.xarray.xr11c13.qb)={vdd}
.ic v(xtop.xarray.xr11c14.q)=0 v(xtop.xarray.xr11c14.qb)={vdd}
.ic v(xtop.xarray.xr11c15.q)=0 v(xtop.xarray.xr11c15.qb)={vdd}
.ic v(xtop.xarray.xr12c0.q)={side==0 ? 0 : vdd} v(xtop.xarray.xr12c0.qb)={side==0 ? vdd : 0}
.ic v(xtop.xarray.xr12c1.q)=0 v(xtop.xarray.xr12c1.qb)={vdd}
.ic v(xtop.xarray.xr12c2.q)=0 v(xtop.xarray.xr12c2.qb)={vdd}
.ic v(xtop.xarray.xr12c3.q)=0 v(xtop.xarray.xr12c3.qb)={vdd}
.ic v(xtop.xarray.xr12c4.q)=0 v(xtop.xarray.xr12c4.qb)={vdd}
.ic v(xtop.xarray.xr12c5.q)=0 v(xtop.xarray.xr12c5.qb)={vdd}
.ic v(xtop.xarray.xr12c6.q)=0 v(xtop.xarray.xr12c6.qb)={vdd}
.ic v(xtop.xarray.xr12c7.q)=0 v(xtop.xarray.xr12c7.qb)={vdd}
.ic v(xtop.xarray.xr12c8.q)=0 v(xtop.xarray.xr12c8.qb)={vdd}
.ic v(xtop.xarray.xr12c9.q)=0 v(xtop.xarray.xr12c9.qb)={vdd}
.ic v(xtop.xarray.xr12c10.q)=0 v(xtop.xarray.xr12c10.qb)={vdd}
.ic v(xtop.xarray.xr12c11.q)=0 v(xtop.xarray.xr12c11.qb)={vdd}
.ic v(xtop.xarray.xr12c12.q)=0 v(xtop.xarray.xr12c12.qb)={vdd}
.ic v(xtop.xarray.xr12c13.q)=0 v(xtop.xarray.xr12c13.qb)={vdd}
.ic v(xtop.xarray.xr12c14.q)=0 v(xtop.xarray.xr12c14.qb)={vdd}
.ic v(xtop.xarray.xr12c15.q)=0 v(xtop.xarray.xr12c15.qb)={vdd}
.ic v(xtop.xarray.xr13c0.q)=0 v(xtop.xarray.xr13c0.qb)={vdd}
.ic v(xtop.xarray.xr13c1.q)=0 v(xtop.xarray.xr13c1.qb)={vdd}
.ic v(xtop.xarray.xr13c2.q)=0 v(xtop.xarray.xr13c2.qb)={vdd}
.ic v(xtop.xarray.xr13c3.q)=0 v(xtop.xarray.xr13c3.qb)={vdd}
.ic v(xtop.xarray.xr13c4.q)=0 v(xtop.xarray.xr13c4.qb)={vdd}
.ic v(xtop.xarray.xr13c5.q)=0 v(xtop.xarray.xr13c5.qb)={vdd}
.ic v(xtop.xarray.xr13c6.q)=0 v(xtop.xarray.xr13c6.qb)={vdd}
.ic v(xtop.xarray.xr13c7.q)=0 v(xtop.xarray.xr13c7.qb)={vdd}
.ic v(xtop.xarray.xr13c8.q)=0 v(xtop.xarray.xr13c8.qb)={vdd}
.ic v(xtop.xarray.xr13c9.q)=0 v(xtop.xarray.xr13c9.qb)={vdd}
.ic v(xtop.xarray.xr13c10.q)=0 v(xtop.xarray.xr13c10.qb)={vdd}
.ic v(xtop.xarray.xr13c11.q)=0 v(xtop.xarray.xr13c11.qb)={vdd}
.ic v(xtop.xarray.xr13c12.q)=0 v(xtop.xarray.xr13c12.qb)={vdd}
.ic v(xtop.xarray.xr13c13.q)=0 v(xtop.xarray.xr13c13.qb)={vdd}
.ic v(xtop.xarray.xr13c14.q)=0 v(xtop.xarray.xr13c14.qb)={vdd}
.ic v(xtop.xarray.xr13c15.q)=0 v(xtop.xarray.xr13c15.qb)={vdd}
.ic v(xtop.xarray.xr14c0.q)=0 v(xtop.xarray.xr14c0.qb)={vdd}
.ic v(xtop.xarray.xr14c1.q)=0 v(xtop.xarray.xr14c1.qb)={vdd}
.ic v(xtop.xarray.xr14c2.q)=0 v(xtop.xarray.xr14c2.qb)={vdd}
.ic v(xtop.xarray.xr14c3.q)=0 v(xtop.xarray.xr14c3.qb)={vdd}
.ic v(xtop.xarray.xr14c4.q)=0 v(xtop.xarray.xr14c4.qb)={vdd}
.ic v(xtop.xarray.xr14c5.q)=0 v(xtop.xarray.xr14c5.qb)={vdd}
.ic v(xtop.xarray.xr14c6.q)=0 v(xtop.xarray.xr14c6.qb)={vdd}
.ic v(xtop.xarray.xr14c7.q)=0 v(xtop.xarray.xr14c7.qb)={vdd}
.ic v(xtop.xarray.xr14c8.q)=0 v(xtop.xarray.xr14c8.qb)={vdd}
.ic v(xtop.xarray.xr14c9.q)=0 v(xtop.xarray.xr14c9.qb)={vdd}
.ic v(xtop.xarray.xr14c10.q)=0 v(xtop.xarray.xr14c10.qb)={vdd}
.ic v(xtop.xarray.xr14c11.q)=0 v(xtop.xarray.xr14c11.qb)={vdd}
.ic v(xtop.xarray.xr14c12.q)=0 v(xtop.xarray.xr14c12.qb)={vdd}
.ic v(xtop.xarray.xr14c13.q)=0 v(xtop.xarray.xr14c13.qb)={vdd}
.ic v(xtop.xarray.xr14c14.q)=0 v(xtop.xarray.xr14c14.qb)={vdd}
.ic v(xtop.xarray.xr14c15.q)=0 v(xtop.xarray.xr14c15.qb)={vdd}
.ic v(xtop.xarray.xr15c0.q)=0 v(xtop.xarray.xr15c0.qb)={vdd}
.ic v(xtop.xarray.xr15c1.q)=0 v(xtop.xarray.xr15c1.qb)={vdd}
.ic v(xtop.xarray.xr15c2.q)=0 v(xtop.xarray.xr15c2.qb)={vdd}
.ic v(xtop.xarray.xr15c3.q)=0 v(xtop.xarray.xr15c3.qb)={vdd}
.ic v(xtop.xarray.xr15c4.q)=0 v(xtop.xarray.xr15c4.qb)={vdd}
.ic v(xtop.xarray.xr15c5.q)=0 v(xtop.xarray.xr15c5.qb)={vdd}
.ic v(xtop.xarray.xr15c6.q)=0 v(xtop.xarray.xr15c6.qb)={vdd}
.ic v(xtop.xarray.xr15c7.q)=0 v(xtop.xarray.xr15c7.qb)={vdd}
.ic v(xtop.xarray.xr15c8.q)=0 v(xtop.xarray.xr15c8.qb)={vdd}
.ic v(xtop.xarray.xr15c9.q)=0 v(xtop.xarray.xr15c9.qb)={vdd}
.ic v(xtop.xarray.xr15c10.q)=0 v(xtop.xarray.xr15c10.qb)={vdd}
.ic v(xtop.xarray.xr15c11.q)=0 v(xtop.xarray.xr15c11.qb)={vdd}
.ic v(xtop.xarray.xr15c12.q)=0 v(xtop.xarray.xr15c12.qb)={vdd}
.ic v(xtop.xarray.xr15c13.q)=0 v(xtop.xarray.xr15c13.qb)={vdd}
.ic v(xtop.xarray.xr15c14.q)=0 v(xtop.xarray.xr15c14.qb)={vdd}
.ic v(xtop.xarray.xr15c15.q)={side==0 ? 0 : vdd} v(xtop.xarray.xr15c15.qb)={side==0 ? vdd : 0}

.control
set wr_singlescale
set wr_vecnames

* r0c0 bl tree
alterparam row=0
alterparam col=0
alterparam side=0
alterparam tree=1
reset
let supply = @vvdd[dc]
let stop = 0.0001 + supply / 50
save v(imon) v(vddc) v(xtop.xarray.xr0c0.q) v(xtop.xarray.xr0c0.qb)
tran 1e-05 $&stop 0 2e-05
linearize
let force = v(imon) / 1e4
wrdata srrv_r0c0_bl_tree.dat v(vddc) force v(xtop.xarray.xr0c0.q) v(xtop.xarray.xr0c0.qb)
destroy all

* r0c0 bl direct
alterparam row=0
alterparam col=0
alterparam side=0
alterparam tree=0
reset
let supply = @vvdd[dc]
let stop = 0.0001 + supply / 50
save v(imon_direct) v(vddc) v(xtop.xarray.xr0c0.q) v(xtop.xarray.xr0c0.qb)
tran 1e-05 $&stop 0 2e-05
linearize
let force = v(imon_direct) / 1e4
wrdata srrv_r0c0_bl_direct.dat v(vddc) force v(xtop.xarray.xr0c0.q) v(xtop.xarray.xr0c0.qb)
destroy all

* r0c0 blc tree
alterparam row=0
alterparam col=0
alterparam side=1
alterparam tree=1
reset
let supply = @vvdd[dc]
let stop = 0.0001 + supply / 50
save v(imon) v(vddc) v(xtop.xarray.xr0c0.qb) v(xtop.xarray.xr0c0.q)
tran 1e-05 $&stop 0 2e-05
linearize
let force = v(imon) / 1e4
wrdata srrv_r0c0_blc_tree.dat v(vddc) force v(xtop.xarray.xr0c0.qb) v(xtop.xarray.xr0c0.q)
destroy all

* r0c0 blc direct
alterparam row=0
alterparam col=0
alterparam side=1
alterparam tree=0
reset
let supply = @vvdd[dc]
let stop = 0.0001 + supply / 50
save v(imon_direct) v(vddc) v(xtop.xarray.xr0c0.qb) v(xtop.xarray.xr0c0.q)
tran 1e-05 $&stop 0 2e-05
linearize
let force = v(imon_direct) / 1e4
wrdata srrv_r0c0_blc_direct.dat v(vddc) force v(xtop.xarray.xr0c0.qb) v(xtop.xarray.xr0c0.q)
destroy all

* r3c7 bl tree
alterparam row=3
alterparam col=7
alterparam side=0
alterparam tree=1
reset
let supply = @vvdd[dc]
let stop = 0.0001 + supply / 50
save v(imon) v(vddc) v(xtop.xarray.xr3c7.q) v(xtop.xarray.xr3c7.qb)
tran 1e-05 $&stop 0 2e-05
linearize
let force = v(imon) / 1e4
wrdata srrv_r3c7_bl_tree.dat v(vddc) force v(xtop.xarray.xr3c7.q) v(xtop.xarray.xr3c7.qb)
destroy all

* r3c7 bl direct
alterparam row=3
alterparam col=7
alterparam side=0
alterparam tree=0
reset
let supply = @vvdd[dc]
let stop = 0.0001 + supply / 50
save v(imon_direct) v(vddc) v(xtop.xarray.xr3c7.q) v(xtop.xarray.xr3c7.qb)
tran 1e-05 $&stop 0 2e-05
linearize
let force = v(imon_direct) / 1e4
wrdata srrv_r3c7_bl_direct.dat v(vddc) force v(xtop.xarray.xr3c7.q) v(xtop.xarray.xr3c7.qb)
destroy all

* r3c7 blc tree
alterparam row=3
alterparam col=7
alterparam side=1
alterparam tree=1
reset
let supply = @vvdd[dc]
let stop = 0.0001 + supply / 50
save v(imon) v(vddc) v(xtop.xarray.xr3c7.qb) v(xtop.xarray.xr3c7.q)
tran 1e-05 $&stop 0 2e-05
linearize
let force = v(imon) / 1e4
wrdata srrv_r3c7_blc_tree.dat v(vddc) force v(xtop.xarray.xr3c7.qb) v(xtop.xarray.xr3c7.q)
destroy all

* r3c7 blc direct
alterparam row=3
alterparam col=7
alterparam side=1
alterparam tree=0
reset
let supply = @vvdd[dc]
let stop = 0.0001 + supply / 50
save v(imon_direct) v(vddc) v(xtop.xarray.xr3c7.qb) v(xtop.xarray.xr3c7.q)
tran 1e-05 $&stop 0 2e-05
linearize
let force = v(imon_direct) / 1e4
wrdata srrv_r3c7_blc_direct.dat v(vddc) force v(xtop.xarray.xr3c7.qb) v(xtop.xarray.xr3c7.q)
destroy all

* r12c0 bl tree
alterparam row=12
alterparam col=0
alterparam side=0
alterparam tree=1
reset
let supply = @vvdd[dc]
let stop = 0.0001 + supply / 50
save v(imon) v(vddc) v(xtop.xarray.xr12c0.q) v(xtop.xarray.xr12c0.qb)
tran 1e-05 $&stop 0 2e-05
linearize
let force = v(imon) / 1e4
wrdata srrv_r12c0_bl_tree.dat v(vddc) force v(xtop.xarray.xr12c0.q) v(xtop.xarray.xr12c0.qb)
destroy all

* r12c0 bl direct
alterparam row=12
alterparam col=0
alterparam side=0
alterparam tree=0
reset
let supply = @vvdd[dc]
let stop = 0.0001 + supply / 50
save v(imon_direct) v(vddc) v(xtop.xarray.xr12c0.q) v(xtop.xarray.xr12c0.qb)
tran 1e-05 $&stop 0 2e-05
linearize
let force = v(imon_direct) / 1e4
wrdata srrv_r12c0_bl_direct.dat v(vddc) force v(xtop.xarray.xr12c0.q) v(xtop.xarray.xr12c0.qb)
destroy all

* r12c0 blc tree
alterparam row=12
alterparam col=0
alterparam side=1
alterparam tree=1
reset
let supply = @vvdd[dc]
let stop = 0.0001 + supply / 50
save v(imon) v(vddc) v(xtop.xarray.xr12c0.qb) v(xtop.xarray.xr12c0.q)
tran 1e-05 $&stop 0 2e-05
linearize
let force = v(imon) / 1e4
wrdata srrv_r12c0_blc_tree.dat v(vddc) force v(xtop.xarray.xr12c0.qb) v(xtop.xarray.xr12c0.q)
destroy all

* r12c0 blc direct
alterparam row=12
alterparam col=0
alterparam side=1
alterparam tree=0
reset
let supply = @vvdd[dc]
let stop = 0.0001 + supply / 50
save v(imon_direct) v(vddc) v(xtop.xarray.xr12c0.qb) v(xtop.xarray.xr12c0.q)
tran 1e-05 $&stop 0 2e-05
linearize
let force = v(imon_direct) / 1e4
wrdata srrv_r12c0_blc_direct.dat v(vddc) force v(xtop.xarray.xr12c0.qb) v(xtop.xarray.xr12c0.q)
destroy all

* r15c15 bl tree
alterparam row=15
alterparam col=15
alterparam side=0
alterparam tree=1
reset
let supply = @vvdd[dc]
let stop = 0.0001 + supply / 50
save v(imon) v(vddc) v(xtop.xarray.xr15c15.q) v(xtop.xarray.xr15c15.qb)
tran 1e-05 $&stop 0 2e-05
linearize
let force = v(imon) / 1e4
wrdata srrv_r15c15_bl_tree.dat v(vddc) force v(xtop.xarray.xr15c15.q) v(xtop.xarray.xr15c15.qb)
destroy all

* r15c15 bl direct
alterparam row=15
alterparam col=15
alterparam side=0
alterparam tree=0
reset
let supply = @vvdd[dc]
let stop = 0.0001 + supply / 50
save v(imon_direct) v(vddc) v(xtop.xarray.xr15c15.q) v(xtop.xarray.xr15c15.qb)
tran 1e-05 $&stop 0 2e-05
linearize
let force = v(imon_direct) / 1e4
wrdata srrv_r15c15_bl_direct.dat v(vddc) force v(xtop.xarray.xr15c15.q) v(xtop.xarray.xr15c15.qb)
destroy all

* r15c15 blc tree
alterparam row=15
alterparam col=15
alterparam side=1
alterparam tree=1
reset
let supply = @vvdd[dc]
let stop = 0.0001 + supply / 50
save v(imon) v(vddc) v(xtop.xarray.xr15c15.qb) v(xtop.xarray.xr15c15.q)
tran 1e-05 $&stop 0 2e-05
linearize
let force = v(imon) / 1e4
wrdata srrv_r15c15_blc_tree.dat v(vddc) force v(xtop.xarray.xr15c15.qb) v(xtop.xarray.xr15c15.q)
destroy all

* r15c15 blc direct
alterparam row=15
alterparam col=15
alterparam side=1
alterparam tree=0
reset
let supply = @vvdd[dc]
let stop = 0.0001 + supply / 50
save v(imon_direct) v(vddc) v(xtop.xarray.xr15c15.qb) v(xtop.xarray.xr15c15.q)
tran 1e-05 $&stop 0 2e-05
linearize
let force = v(imon_direct) / 1e4
wrdata srrv_r15c15_blc_direct.dat v(vddc) force v(xtop.xarray.xr15c15.qb) v(xtop.xarray.xr15c15.q)
destroy all

.endc
.end
