v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bit-line precharge} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=BLC}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=PRE_BL_N}
C {ipin.sym} -400 -100 0 0 {name=p4 lab=PRE_BLC_N}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_BL_N}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {restores the bit-line in a few ns, long for off current while released} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M2 W=1.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=PRE_BLC_N}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=BLC}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VDD}
T {as M1} 560 -50 0 0 0.2 0.2 {}
