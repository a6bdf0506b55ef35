v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pad clamp} -180 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1 model=diode_pw2nd_05v5 area=36e12 perim="24e6 rs_int=0" spiceprefix=X}
T {6 x 6 um: ESD-light clamp with leakage inside its 0.03 nA share} 60 -10 0 0 0.25 0.25 {}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 0 -30 0 0 {name=l2 lab=PAD}
C {sky130_fd_pr/diode.sym} 240 0 0 0 {name=D2 model=diode_pd2nw_05v5 area=36e12 perim="24e6 rs_int=0" spiceprefix=X}
T {6 x 6 um, to the gate rail. rs_int=0: the kit default of 0.6 nOhm, not scaled by area, limits the solved current to about 1 uA near 2 V} 300 -10 0 0 0.25 0.25 {}
C {lab_pin.sym} 240 30 0 0 {name=l3 lab=PAD}
C {lab_pin.sym} 240 -30 0 0 {name=l4 lab=VDDH}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=PAD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VDDH}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VSS}
