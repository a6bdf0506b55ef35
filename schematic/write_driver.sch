v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bit-line write driver} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=BLC}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=WE}
C {ipin.sym} -400 -100 0 0 {name=p4 lab=D}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=D_N}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {weak data inverter, L = 1 um: a slower data edge on the 16 um gate of M3 cut its kick on a held bit-line from 1.915 to 1.841 V in func at tt} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=D_N}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {weak data inverter} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M3 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=D_N}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=BL_TAIL}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VSS}
T {16 um in 4 fingers: in write stress the stack sinks the cell's read current with under 5 mV on the bit-line (2 um: 35 mV at ff_hot)} 1060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=BL_TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=WE}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
T {enable, as M3; the stack keeps leakage low when off} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M5 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l17 lab=BLC}
C {lab_pin.sym} 480 200 0 0 {name=l18 lab=D_SLOW}
C {lab_pin.sym} 520 230 0 0 {name=l19 lab=BLC_TAIL}
C {lab_pin.sym} 520 200 0 0 {name=l20 lab=VSS}
T {as M3} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M6 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l21 lab=BLC_TAIL}
C {lab_pin.sym} 980 200 0 0 {name=l22 lab=WE}
C {lab_pin.sym} 1020 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l24 lab=VSS}
T {as M4} 1060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M7 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=D_N}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=D_SLOW}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=VDD}
T {second weak inverter, so the data edge on the gate of M5 is as slow as on M3} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l29 lab=D_SLOW}
C {lab_pin.sym} 480 400 0 0 {name=l30 lab=D_N}
C {lab_pin.sym} 520 430 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 520 400 0 0 {name=l32 lab=VSS}
