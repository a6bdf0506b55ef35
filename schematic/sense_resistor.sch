v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense series resistor} -180 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1 L=8.5 model=res_high_po_1p41 spiceprefix=X mult=1}
T {about 2 kOhm: limits clamp current into the sense tree} 60 -10 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=B}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=B}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VSS}
