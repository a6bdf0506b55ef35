v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {word-line boost shifter} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -140 0 0 {name=p2 lab=GATE_N}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p4 lab=VWL}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VNEG}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=VDDH}
C {iopin.sym} -400 -40 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IN_B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {input inverter on VDD} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=IN_B}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 0 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=IN_B}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=A}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=VDD}
T {stage 1, VDD to VNEG: wide short pull-ups overpower the long latch nfets, flip in about 1 ns at sf_hot with VNEG at -0.5 V} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 200 0 0 {name=M4 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 520 230 0 0 {name=l15 lab=B}
C {lab_pin.sym} 520 200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=M5 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=A}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=B}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=VNEG}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=VNEG}
T {latch on VNEG in the isolated p-well; the off one sits at VGS = 0} 1060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=M6 W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l21 lab=B}
C {lab_pin.sym} 980 200 0 0 {name=l22 lab=A}
C {lab_pin.sym} 1020 230 0 0 {name=l23 lab=VNEG}
C {lab_pin.sym} 1020 200 0 0 {name=l24 lab=VNEG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l25 lab=GATE_N}
C {lab_pin.sym} 1480 0 0 0 {name=l26 lab=A}
C {lab_pin.sym} 1520 30 0 0 {name=l27 lab=VNEG}
C {lab_pin.sym} 1520 0 0 0 {name=l28 lab=VNEG}
T {stage 2 input pair, gates swing VNEG to VDD, so the off one sits at VGS = 0; 1.62 V of drive beats the latch pfets at VWL = 2.02 V} 1560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 200 0 0 {name=M8 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l29 lab=D}
C {lab_pin.sym} 1480 200 0 0 {name=l30 lab=B}
C {lab_pin.sym} 1520 230 0 0 {name=l31 lab=VNEG}
C {lab_pin.sym} 1520 200 0 0 {name=l32 lab=VNEG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=M9 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l33 lab=VWL}
C {lab_pin.sym} 1980 0 0 0 {name=l34 lab=D}
C {lab_pin.sym} 2020 30 0 0 {name=l35 lab=GATE_N}
C {lab_pin.sym} 2020 0 0 0 {name=l36 lab=VWL}
T {weak latch on VWL: holds GATE_N at VWL for an unselected row} 2060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 200 0 0 {name=M10 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l37 lab=VWL}
C {lab_pin.sym} 1980 200 0 0 {name=l38 lab=GATE_N}
C {lab_pin.sym} 2020 230 0 0 {name=l39 lab=D}
C {lab_pin.sym} 2020 200 0 0 {name=l40 lab=VWL}
C {sky130_fd_pr/diode.sym} 0 500 0 0 {name=D1 model=diode_pw2nd_05v5 area=80e12 perim="36e6 rs_int=0" spiceprefix=X}
C {lab_pin.sym} 0 530 0 0 {name=l101 lab=VNEG}
C {lab_pin.sym} 0 470 0 0 {name=l102 lab=VDDH}
T {isolated p-well under M5 to M8, 10 by 8 um, to the deep n-well. The kit n-over-p junction model stands in for its parasitic p-well to deep n-well model, whose 0.9 nOhm series resistance between two driven rails broke the current balance in ngspice by microamperes; rs_int=0 as in the pad clamps} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 500 500 0 0 {name=D2 model=model__parasitic__diode_ps2dn area=143e12 perim=48e6 spiceprefix=X}
C {lab_pin.sym} 500 530 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 500 470 0 0 {name=l104 lab=VDDH}
T {deep n-well, 13 by 11 um, to the substrate} 560 490 0 0 0.2 0.2 {}
