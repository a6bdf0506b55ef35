v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate level shifter} -180 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {input inverter} 60 -10 0 0 0.25 0.25 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IN_B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=IN_B}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 0 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {wide short pull-downs: 1.62 V of gate drive must beat the latch pfets 2 to 1 at fs_cold} 300 -10 0 0 0.25 0.25 {}
C {lab_pin.sym} 260 -30 0 0 {name=l9 lab=ON_B}
C {lab_pin.sym} 220 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 260 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 260 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 200 0 0 {name=M4 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l13 lab=ON}
C {lab_pin.sym} 220 200 0 0 {name=l14 lab=IN_B}
C {lab_pin.sym} 260 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 260 200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 0 0 0 {name=M5 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {minimum width, L = 4 um: weak latch pfets slow the switch gate edges, which cut the make kick on a held bit-line from 1.885 to 1.845 V in func at tt; ON crosses its half level 16 to 41 ns after the input (lshift, corners and crossings)} 780 -10 0 0 0.25 0.25 {}
C {lab_pin.sym} 740 30 0 0 {name=l17 lab=ON_B}
C {lab_pin.sym} 700 0 0 0 {name=l18 lab=ON}
C {lab_pin.sym} 740 -30 0 0 {name=l19 lab=VDDH}
C {lab_pin.sym} 740 0 0 0 {name=l20 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 200 0 0 {name=M6 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l21 lab=ON}
C {lab_pin.sym} 700 200 0 0 {name=l22 lab=ON_B}
C {lab_pin.sym} 740 170 0 0 {name=l23 lab=VDDH}
C {lab_pin.sym} 740 200 0 0 {name=l24 lab=VDDH}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {opin.sym} -200 -180 0 0 {name=p2 lab=ON}
C {opin.sym} -200 -160 0 0 {name=p3 lab=ON_B}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
