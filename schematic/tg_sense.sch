v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense switch} -180 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {narrow and long: sense carries no current, so width buys only load and leakage; L = 2 um halves its off current} 60 -10 0 0 0.25 0.25 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ON}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M2 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {matched to the nfet; GIDL kept small} 60 190 0 0 0.25 0.25 {}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=B}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ON_B}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=A}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VDDH}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=ON}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=ON_B}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
