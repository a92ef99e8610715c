v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p2 lab=IN}
C {opin.sym} -600 120 0 0 {name=p3 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M2 W=1.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p4 lab=stage1}
C {lab_pin.sym} -20 0 0 0 {name=p5 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=p6 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=p7 lab=VDD}
T {p/n 2.6 for even duty} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p8 lab=stage1}
C {lab_pin.sym} -20 300 0 0 {name=p9 lab=IN}
C {lab_pin.sym} 20 330 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=p11 lab=VSS}
T {input load near one inv_1} -40 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4 W=6.8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=p12 lab=stage2}
C {lab_pin.sym} 380 0 0 0 {name=p13 lab=stage1}
C {lab_pin.sym} 420 -30 0 1 {name=p14 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=p15 lab=VDD}
T {fan-out 4} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M3 W=2.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=p16 lab=stage2}
C {lab_pin.sym} 380 300 0 0 {name=p17 lab=stage1}
C {lab_pin.sym} 420 330 0 1 {name=p18 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=p19 lab=VSS}
T {fan-out 4} 360 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M6 W=27.2 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=p20 lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=p21 lab=stage2}
C {lab_pin.sym} 820 -30 0 1 {name=p22 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=p23 lab=VDD}
T {fan-out 4 into 165 ff, 60 ps edges} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M5 W=10.4 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=p24 lab=OUT}
C {lab_pin.sym} 780 300 0 0 {name=p25 lab=stage2}
C {lab_pin.sym} 820 330 0 1 {name=p26 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=p27 lab=VSS}
T {fan-out 4} 760 345 0 0 0.2 0.2 {}
T {three stages, OUT is IN inverted} -600 500 0 0 0.25 0.25 {}
