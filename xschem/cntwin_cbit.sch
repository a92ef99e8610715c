v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p_C lab=C}
C {ipin.sym} -400 -210 0 0 {name=p_CB lab=CB}
C {ipin.sym} -400 -180 0 0 {name=p_CK lab=CK}
C {ipin.sym} -400 -150 0 0 {name=p_RSTN lab=RSTN}
C {opin.sym} 2000 -120 0 0 {name=p_Q lab=Q}
C {opin.sym} 2000 -90 0 0 {name=p_QB lab=QB}
T {toggle when the carry is set} -40 0 0 0 0.3 0.3 {}
T {minimum: a full period to settle} -40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 125 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 40 125 0 0 {name=l1 lab=C}
C {lab_pin.sym} 80 95 0 1 {name=l2 lab=d}
C {lab_pin.sym} 80 155 0 1 {name=l3 lab=QB}
C {lab_pin.sym} 80 125 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 125 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 240 125 0 0 {name=l5 lab=CB}
C {lab_pin.sym} 280 95 0 1 {name=l6 lab=QB}
C {lab_pin.sym} 280 155 0 1 {name=l7 lab=d}
C {lab_pin.sym} 280 125 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 125 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 440 125 0 0 {name=l9 lab=CB}
C {lab_pin.sym} 480 95 0 1 {name=l10 lab=d}
C {lab_pin.sym} 480 155 0 1 {name=l11 lab=Q}
C {lab_pin.sym} 480 125 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 660 125 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 640 125 0 0 {name=l13 lab=C}
C {lab_pin.sym} 680 95 0 1 {name=l14 lab=Q}
C {lab_pin.sym} 680 155 0 1 {name=l15 lab=d}
C {lab_pin.sym} 680 125 0 1 {name=l16 lab=VDD}
C {cntwin_dffr.sym} 100 315 0 0 {name=x1}
C {lab_pin.sym} 20 275 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 20 295 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 20 315 0 0 {name=l19 lab=d}
C {lab_pin.sym} 20 335 0 0 {name=l20 lab=CK}
C {lab_pin.sym} 20 355 0 0 {name=l21 lab=RSTN}
C {lab_pin.sym} 180 275 0 1 {name=l22 lab=QB}
T {count output} -40 445 0 0 0.3 0.3 {}
T {0.84/1.68: compare, carry, snapshot and count latch loads} -40 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 570 0 0 {name=MNq L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 40 570 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 80 540 0 1 {name=l24 lab=Q}
C {lab_pin.sym} 80 600 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 80 570 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 570 0 0 {name=MPq L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 240 570 0 0 {name=l27 lab=QB}
C {lab_pin.sym} 280 540 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 280 600 0 1 {name=l29 lab=Q}
C {lab_pin.sym} 280 570 0 1 {name=l30 lab=VDD}
