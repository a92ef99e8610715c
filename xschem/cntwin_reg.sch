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
C {opin.sym} 2000 -180 0 0 {name=p_Q lab=Q}
C {cntwin_dff.sym} 100 70 0 0 {name=x1}
C {lab_pin.sym} 20 40 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 80 0 0 {name=l3 lab=D}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=CK}
C {lab_pin.sym} 180 40 0 1 {name=l5 lab=qb}
T {output buffer} -40 190 0 0 0.3 0.3 {}
T {minimum: one buf_2 input and its wire} -40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 315 0 0 {name=MNq L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 40 315 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 80 285 0 1 {name=l7 lab=Q}
C {lab_pin.sym} 80 345 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 80 315 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 315 0 0 {name=MPq L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 240 315 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 280 285 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 280 345 0 1 {name=l12 lab=Q}
C {lab_pin.sym} 280 315 0 1 {name=l13 lab=VDD}
T {low keeper} -40 425 0 0 0.3 0.3 {}
T {qb floats for half a reference cycle, and a low qb leaks up 0.3 V in 10 ns at ff_hot} -40 465 0 0 0.2 0.2 {}
T {l 0.5: weak enough for the output stage to overwrite} -40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 575 0 0 {name=MNk L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 40 575 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 80 545 0 1 {name=l15 lab=qb}
C {lab_pin.sym} 80 605 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 80 575 0 1 {name=l17 lab=VSS}
