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
C {ipin.sym} -400 -180 0 0 {name=p_CKB lab=CKB}
C {opin.sym} 2000 -150 0 0 {name=p_Q lab=Q}
T {master, open while CK is low} -40 0 0 0 0.3 0.3 {}
T {minimum: samples once a reference cycle} -40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 125 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 40 125 0 0 {name=l1 lab=D}
C {lab_pin.sym} 80 95 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 80 155 0 1 {name=l3 lab=p1}
C {lab_pin.sym} 80 125 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 125 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 240 125 0 0 {name=l5 lab=CK}
C {lab_pin.sym} 280 95 0 1 {name=l6 lab=p1}
C {lab_pin.sym} 280 155 0 1 {name=l7 lab=m}
C {lab_pin.sym} 280 125 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 125 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 440 125 0 0 {name=l9 lab=CKB}
C {lab_pin.sym} 480 95 0 1 {name=l10 lab=m}
C {lab_pin.sym} 480 155 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 480 125 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 125 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 640 125 0 0 {name=l13 lab=D}
C {lab_pin.sym} 680 95 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 680 155 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 680 125 0 1 {name=l16 lab=VSS}
T {slave, open while CK is high} -40 235 0 0 0.3 0.3 {}
T {p 1.68, n 0.84: drives the register clock buffer} -40 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 360 0 0 {name=MP3 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 40 360 0 0 {name=l17 lab=m}
C {lab_pin.sym} 80 330 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 80 390 0 1 {name=l19 lab=p2}
C {lab_pin.sym} 80 360 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 360 0 0 {name=MP4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 240 360 0 0 {name=l21 lab=CKB}
C {lab_pin.sym} 280 330 0 1 {name=l22 lab=p2}
C {lab_pin.sym} 280 390 0 1 {name=l23 lab=Q}
C {lab_pin.sym} 280 360 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 360 0 0 {name=MN3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 440 360 0 0 {name=l25 lab=CK}
C {lab_pin.sym} 480 330 0 1 {name=l26 lab=Q}
C {lab_pin.sym} 480 390 0 1 {name=l27 lab=n2}
C {lab_pin.sym} 480 360 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 360 0 0 {name=MN4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 640 360 0 0 {name=l29 lab=m}
C {lab_pin.sym} 680 330 0 1 {name=l30 lab=n2}
C {lab_pin.sym} 680 390 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 680 360 0 1 {name=l32 lab=VSS}
