v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {force switch, level 1 and level 2} -180 -200 0 0 0.4 0.4 {}
T {L = 2 um halves the off current per W/L against 1 um (stretch leakage row); W = 12 um keeps the path near 2.6 kOhm at ss, 85 C and 1.98 V, its slowest case; two fingers as drawn} 60 -80 0 0 0.25 0.25 {}
T {narrow pfet, well at VDDH: small GIDL, little conductance} 60 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -60 0 0 {name=M1 W=12 L=2 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=ON}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 60 0 0 {name=M2 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=A}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=ON_B}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=B}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VDDH}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -100 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=ON}
C {ipin.sym} -200 -60 0 0 {name=p4 lab=ON_B}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -200 -20 0 0 {name=p6 lab=VSS}
