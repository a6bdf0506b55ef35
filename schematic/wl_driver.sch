v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {word-line driver} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -140 0 0 {name=p2 lab=WL}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p4 lab=VWL}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=IN_N}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {input inverter on VDD} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=IN_N}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {input inverter on VDD} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M3 W=3.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VWL}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=IN_N}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=WL}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VWL}
T {drives 32 access gates; long for off current; well on VWL so a low VWL sees no body effect} 1060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=WL}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=IN_N}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
T {holds the word-line low against bit-line coupling} 60 150 0 0 0.2 0.2 {}
