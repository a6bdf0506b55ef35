v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T SRAM cell} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=BLC}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -100 0 0 {name=p4 lab=VDDC}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {pull-down stronger than the long access for read stability} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=QB}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {pull-down, as M1} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M3 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VDDC}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDDC}
T {narrow long pull-up, weaker than the access for writes and low off current} 1060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M4 W=0.42 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=VDDC}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VDDC}
T {pull-up, as M3} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M5 W=0.42 L=0.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l17 lab=BL}
C {lab_pin.sym} 480 200 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 520 230 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 520 200 0 0 {name=l20 lab=VSS}
T {access between pull-up and pull-down strength, long to keep the read current inside the SMU range} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M6 W=0.42 L=0.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l21 lab=BLC}
C {lab_pin.sym} 980 200 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 1020 230 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 1020 200 0 0 {name=l24 lab=VSS}
T {access, as M5} 1060 150 0 0 0.2 0.2 {}
