v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p_P lab=P}
C {ipin.sym} -400 -210 0 0 {name=p_Q lab=Q}
C {ipin.sym} -400 -180 0 0 {name=p_QB lab=QB}
C {opin.sym} 2000 -150 0 0 {name=p_EQ lab=EQ}
T {pass P when Q is set, its inverse otherwise} -40 0 0 0 0.3 0.3 {}
T {the count drives gates only, so a PCW change shares no charge with its dynamic node} -40 40 0 0 0.2 0.2 {}
T {inverter 0.84/1.68 and gates 0.84/1.26: the compare sets the hit setup margin} -40 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 150 0 0 {name=MNpb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 40 150 0 0 {name=l1 lab=P}
C {lab_pin.sym} 80 120 0 1 {name=l2 lab=pb}
C {lab_pin.sym} 80 180 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 80 150 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 150 0 0 {name=MPpb L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 240 150 0 0 {name=l5 lab=P}
C {lab_pin.sym} 280 120 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 280 180 0 1 {name=l7 lab=pb}
C {lab_pin.sym} 280 150 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 150 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 440 150 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 480 120 0 1 {name=l10 lab=EQ}
C {lab_pin.sym} 480 180 0 1 {name=l11 lab=P}
C {lab_pin.sym} 480 150 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 660 150 0 0 {name=MP1 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 640 150 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 680 120 0 1 {name=l14 lab=P}
C {lab_pin.sym} 680 180 0 1 {name=l15 lab=EQ}
C {lab_pin.sym} 680 150 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 860 150 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 840 150 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 880 120 0 1 {name=l18 lab=EQ}
C {lab_pin.sym} 880 180 0 1 {name=l19 lab=pb}
C {lab_pin.sym} 880 150 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 150 0 0 {name=MP2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1040 150 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 1080 120 0 1 {name=l22 lab=pb}
C {lab_pin.sym} 1080 180 0 1 {name=l23 lab=EQ}
C {lab_pin.sym} 1080 150 0 1 {name=l24 lab=VDD}
