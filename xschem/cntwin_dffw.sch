v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p_D lab=D}
C {ipin.sym} -400 -210 0 0 {name=p_CK lab=CK}
C {opin.sym} 2000 -180 0 0 {name=p_QB lab=QB}
T {window flip-flop: cntwin_dff with a stronger output p} -40 -80 0 0 0.3 0.3 {}
T {input latch} -40 0 0 0 0.3 0.3 {}
T {p 0.84: settles within half a period at ss_cold} -40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 125 0 0 {name=MP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 40 125 0 0 {name=l1 lab=D}
C {lab_pin.sym} 80 95 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 80 155 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 80 125 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 125 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 240 125 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 280 95 0 1 {name=l6 lab=s1}
C {lab_pin.sym} 280 155 0 1 {name=l7 lab=x}
C {lab_pin.sym} 280 125 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 125 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 440 125 0 0 {name=l9 lab=D}
C {lab_pin.sym} 480 95 0 1 {name=l10 lab=x}
C {lab_pin.sym} 480 155 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 480 125 0 1 {name=l12 lab=VSS}
T {evaluate} -40 235 0 0 0.3 0.3 {}
T {n 1.0: discharges y ahead of the output stack} -40 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 360 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 40 360 0 0 {name=l13 lab=CK}
C {lab_pin.sym} 80 330 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 80 390 0 1 {name=l15 lab=y}
C {lab_pin.sym} 80 360 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 360 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 240 360 0 0 {name=l17 lab=x}
C {lab_pin.sym} 280 330 0 1 {name=l18 lab=y}
C {lab_pin.sym} 280 390 0 1 {name=l19 lab=s2}
C {lab_pin.sym} 280 360 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 360 0 0 {name=MN3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 440 360 0 0 {name=l21 lab=CK}
C {lab_pin.sym} 480 330 0 1 {name=l22 lab=s2}
C {lab_pin.sym} 480 390 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 480 360 0 1 {name=l24 lab=VSS}
T {output latch} -40 470 0 0 0.3 0.3 {}
T {p 1.68: opens the window, into the window inverter's n 1.68 and p 1.26} -40 510 0 0 0.2 0.2 {}
T {n 0.64: weaker than the evaluate stack, so the clock-edge dip stays small} -40 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 620 0 0 {name=MP4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 40 620 0 0 {name=l25 lab=y}
C {lab_pin.sym} 80 590 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 80 650 0 1 {name=l27 lab=QB}
C {lab_pin.sym} 80 620 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 620 0 0 {name=MN4 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 240 620 0 0 {name=l29 lab=CK}
C {lab_pin.sym} 280 590 0 1 {name=l30 lab=QB}
C {lab_pin.sym} 280 650 0 1 {name=l31 lab=s3}
C {lab_pin.sym} 280 620 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 620 0 0 {name=MN5 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 440 620 0 0 {name=l33 lab=y}
C {lab_pin.sym} 480 590 0 1 {name=l34 lab=s3}
C {lab_pin.sym} 480 650 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 480 620 0 1 {name=l36 lab=VSS}
