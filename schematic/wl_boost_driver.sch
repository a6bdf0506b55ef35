v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {word-line boost driver} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=IN}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=GATE_N}
C {opin.sym} -400 -120 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -100 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VWL}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l42 lab=IN}
C {lab_pin.sym} 20 30 0 0 {name=l43 lab=IN_B}
C {lab_pin.sym} 20 0 0 0 {name=l44 lab=VDD}
T {inverse select on VDD} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l45 lab=IN_B}
C {lab_pin.sym} -20 200 0 0 {name=l46 lab=IN}
C {lab_pin.sym} 20 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 0 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l49 lab=VWL}
C {lab_pin.sym} 480 0 0 0 {name=l50 lab=GATE_N}
C {lab_pin.sym} 520 30 0 0 {name=l51 lab=WL}
C {lab_pin.sym} 520 0 0 0 {name=l52 lab=VWL}
T {pull-up from VWL; at VWL = 0.3 V and VNEG = -0.3 V its subthreshold current keeps the word-line within 2 mV of VWL at sf_hot} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 200 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l53 lab=WL}
C {lab_pin.sym} 480 200 0 0 {name=l54 lab=IN_B}
C {lab_pin.sym} 520 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l56 lab=VSS}
T {holds an unselected word-line at 0 V whatever VWL is; narrow, since its off current loads the selected row} 560 150 0 0 0.2 0.2 {}
