v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bit-line sense amplifier} -400 -260 0 0 0.4 0.4 {}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=BL}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=BLC}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=SAE}
C {opin.sym} -400 -100 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {tail, wide for a fast decision} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=INPUT_BL}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=BL}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {input pair, wider than minimum for offset} 560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=INPUT_BLC}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=BLC}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VSS}
T {input pair, as M2} 1060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=LATCH_BL}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=LATCH_BLC}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=INPUT_BL}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
T {latch nfet} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l17 lab=LATCH_BLC}
C {lab_pin.sym} 480 200 0 0 {name=l18 lab=LATCH_BL}
C {lab_pin.sym} 520 230 0 0 {name=l19 lab=INPUT_BLC}
C {lab_pin.sym} 520 200 0 0 {name=l20 lab=VSS}
T {latch nfet} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 980 200 0 0 {name=l22 lab=LATCH_BLC}
C {lab_pin.sym} 1020 230 0 0 {name=l23 lab=LATCH_BL}
C {lab_pin.sym} 1020 200 0 0 {name=l24 lab=VDD}
T {latch pfet, off with no drain bias in reset} 1060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=LATCH_BL}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=LATCH_BLC}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=VDD}
T {latch pfet, as M6} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} 520 430 0 0 {name=l31 lab=LATCH_BL}
C {lab_pin.sym} 520 400 0 0 {name=l32 lab=VDD}
T {reset, minimum size} 560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 1020 430 0 0 {name=l35 lab=LATCH_BLC}
C {lab_pin.sym} 1020 400 0 0 {name=l36 lab=VDD}
T {reset, minimum size} 1060 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 20 630 0 0 {name=l39 lab=INPUT_BL}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=VDD}
T {reset of the input drain to avoid memory between reads} 60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 520 630 0 0 {name=l43 lab=INPUT_BLC}
C {lab_pin.sym} 520 600 0 0 {name=l44 lab=VDD}
T {as M10} 560 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M12 W=1.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l46 lab=LATCH_BL}
C {lab_pin.sym} 1020 630 0 0 {name=l47 lab=OUT}
C {lab_pin.sym} 1020 600 0 0 {name=l48 lab=VDD}
T {output inverter, long pfet since it is off in reset} 1060 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l49 lab=OUT}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=LATCH_BL}
C {lab_pin.sym} 20 830 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l52 lab=VSS}
T {output inverter, drives one gate load} 60 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=M14 W=1.0 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 480 800 0 0 {name=l54 lab=LATCH_BLC}
C {lab_pin.sym} 520 830 0 0 {name=l55 lab=OUT_BALANCE}
C {lab_pin.sym} 520 800 0 0 {name=l56 lab=VDD}
T {copy of M12 so both latch nodes see the same load} 560 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l57 lab=OUT_BALANCE}
C {lab_pin.sym} 980 800 0 0 {name=l58 lab=LATCH_BLC}
C {lab_pin.sym} 1020 830 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l60 lab=VSS}
T {copy of M13} 1060 750 0 0 0.2 0.2 {}
