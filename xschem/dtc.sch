v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VREGR}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=IN}
C {opin.sym} -600 -480 0 0 {name=p4 lab=OUT}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=CODE[8:0]}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRE L=0.15 W=80 nf=4 mult=1 model=pfet_01v8}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=shut}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VREGR}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=top}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VREGR}
T {w 80u: top back at VREGR within 10 ns at ss_cold} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 0 0 0 {name=RSRC L=10.9 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=top}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=VSS}
T {poly resistor sets the ramp: less spread than a mosfet, no VREGR gain} 380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MSW L=0.15 W=40 nf=8 mult=1 model=nfet_01v8}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=go}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 220 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l11 lab=VSS}
T {w 40u: ramp switch under the resistor, full gate drive} 180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CFIX W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l12 lab=top}
C {lab_pin.sym} 600 30 0 0 {name=l13 lab=VSS}
T {fixed load: every code ramps slowly, keeps inl low} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CDEC W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l14 lab=VREGR}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
T {local decoupling} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=CB0 W=1.5 L=1.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l16 lab=top}
C {lab_pin.sym} 0 250 0 0 {name=l17 lab=bot0}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=MBN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 80 220 0 0 {name=l18 lab=CODE[0]}
C {lab_pin.sym} 120 190 0 1 {name=l19 lab=bot0}
C {lab_pin.sym} 120 250 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 120 220 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 220 0 0 {name=MBR0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 230 220 0 0 {name=l22 lab=shut}
C {lab_pin.sym} 270 190 0 1 {name=l23 lab=pre0}
C {lab_pin.sym} 270 250 0 1 {name=l24 lab=bot0}
C {lab_pin.sym} 270 220 0 1 {name=l25 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 250 120 0 0 {name=MBP0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 230 120 0 0 {name=l26 lab=CODE[0]}
C {lab_pin.sym} 270 90 0 1 {name=l27 lab=VREGR}
C {lab_pin.sym} 270 150 0 1 {name=l28 lab=pre0}
C {lab_pin.sym} 270 120 0 1 {name=l29 lab=VREGR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 220 0 0 {name=CB1 W=1.5 L=1.5 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 190 0 0 {name=l30 lab=top}
C {lab_pin.sym} 400 250 0 0 {name=l31 lab=bot1}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8}
C {lab_pin.sym} 480 220 0 0 {name=l32 lab=CODE[1]}
C {lab_pin.sym} 520 190 0 1 {name=l33 lab=bot1}
C {lab_pin.sym} 520 250 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 520 220 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 220 0 0 {name=MBR1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 630 220 0 0 {name=l36 lab=shut}
C {lab_pin.sym} 670 190 0 1 {name=l37 lab=pre1}
C {lab_pin.sym} 670 250 0 1 {name=l38 lab=bot1}
C {lab_pin.sym} 670 220 0 1 {name=l39 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 650 120 0 0 {name=MBP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 630 120 0 0 {name=l40 lab=CODE[1]}
C {lab_pin.sym} 670 90 0 1 {name=l41 lab=VREGR}
C {lab_pin.sym} 670 150 0 1 {name=l42 lab=pre1}
C {lab_pin.sym} 670 120 0 1 {name=l43 lab=VREGR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 220 0 0 {name=CB2 W=1.5 L=1.5 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l44 lab=top}
C {lab_pin.sym} 800 250 0 0 {name=l45 lab=bot2}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8}
C {lab_pin.sym} 880 220 0 0 {name=l46 lab=CODE[2]}
C {lab_pin.sym} 920 190 0 1 {name=l47 lab=bot2}
C {lab_pin.sym} 920 250 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 920 220 0 1 {name=l49 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 220 0 0 {name=MBR2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1030 220 0 0 {name=l50 lab=shut}
C {lab_pin.sym} 1070 190 0 1 {name=l51 lab=pre2}
C {lab_pin.sym} 1070 250 0 1 {name=l52 lab=bot2}
C {lab_pin.sym} 1070 220 0 1 {name=l53 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 1050 120 0 0 {name=MBP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1030 120 0 0 {name=l54 lab=CODE[2]}
C {lab_pin.sym} 1070 90 0 1 {name=l55 lab=VREGR}
C {lab_pin.sym} 1070 150 0 1 {name=l56 lab=pre2}
C {lab_pin.sym} 1070 120 0 1 {name=l57 lab=VREGR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=CB3_0 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l58 lab=top}
C {lab_pin.sym} 1500 230 0 0 {name=l59 lab=bot3}
C {sky130_fd_pr/nfet_01v8.sym} 100 540 0 0 {name=MBN3 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8}
C {lab_pin.sym} 80 540 0 0 {name=l60 lab=CODE[3]}
C {lab_pin.sym} 120 510 0 1 {name=l61 lab=bot3}
C {lab_pin.sym} 120 570 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 120 540 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 540 0 0 {name=MBR3 L=0.15 W=0.42 nf=1 mult=2 model=pfet_01v8}
C {lab_pin.sym} 230 540 0 0 {name=l64 lab=shut}
C {lab_pin.sym} 270 510 0 1 {name=l65 lab=pre3}
C {lab_pin.sym} 270 570 0 1 {name=l66 lab=bot3}
C {lab_pin.sym} 270 540 0 1 {name=l67 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 250 440 0 0 {name=MBP3 L=0.15 W=0.42 nf=1 mult=2 model=pfet_01v8}
C {lab_pin.sym} 230 440 0 0 {name=l68 lab=CODE[3]}
C {lab_pin.sym} 270 410 0 1 {name=l69 lab=VREGR}
C {lab_pin.sym} 270 470 0 1 {name=l70 lab=pre3}
C {lab_pin.sym} 270 440 0 1 {name=l71 lab=VREGR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=CB4_0 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l72 lab=top}
C {lab_pin.sym} 1500 330 0 0 {name=l73 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 300 0 0 {name=CB4_1 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1560 270 0 0 {name=l74 lab=top}
C {lab_pin.sym} 1560 330 0 0 {name=l75 lab=bot4}
C {sky130_fd_pr/nfet_01v8.sym} 500 540 0 0 {name=MBN4 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8}
C {lab_pin.sym} 480 540 0 0 {name=l76 lab=CODE[4]}
C {lab_pin.sym} 520 510 0 1 {name=l77 lab=bot4}
C {lab_pin.sym} 520 570 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 520 540 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 540 0 0 {name=MBR4 L=0.15 W=0.42 nf=1 mult=4 model=pfet_01v8}
C {lab_pin.sym} 630 540 0 0 {name=l80 lab=shut}
C {lab_pin.sym} 670 510 0 1 {name=l81 lab=pre4}
C {lab_pin.sym} 670 570 0 1 {name=l82 lab=bot4}
C {lab_pin.sym} 670 540 0 1 {name=l83 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 650 440 0 0 {name=MBP4 L=0.15 W=0.42 nf=1 mult=4 model=pfet_01v8}
C {lab_pin.sym} 630 440 0 0 {name=l84 lab=CODE[4]}
C {lab_pin.sym} 670 410 0 1 {name=l85 lab=VREGR}
C {lab_pin.sym} 670 470 0 1 {name=l86 lab=pre4}
C {lab_pin.sym} 670 440 0 1 {name=l87 lab=VREGR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=CB5_0 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l88 lab=top}
C {lab_pin.sym} 1500 430 0 0 {name=l89 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 400 0 0 {name=CB5_1 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=l90 lab=top}
C {lab_pin.sym} 1560 430 0 0 {name=l91 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 400 0 0 {name=CB5_2 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l92 lab=top}
C {lab_pin.sym} 1620 430 0 0 {name=l93 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 400 0 0 {name=CB5_3 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 370 0 0 {name=l94 lab=top}
C {lab_pin.sym} 1680 430 0 0 {name=l95 lab=bot5}
C {sky130_fd_pr/nfet_01v8.sym} 900 540 0 0 {name=MBN5 L=0.15 W=0.42 nf=1 mult=32 model=nfet_01v8}
C {lab_pin.sym} 880 540 0 0 {name=l96 lab=CODE[5]}
C {lab_pin.sym} 920 510 0 1 {name=l97 lab=bot5}
C {lab_pin.sym} 920 570 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 920 540 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 540 0 0 {name=MBR5 L=0.15 W=0.42 nf=1 mult=8 model=pfet_01v8}
C {lab_pin.sym} 1030 540 0 0 {name=l100 lab=shut}
C {lab_pin.sym} 1070 510 0 1 {name=l101 lab=pre5}
C {lab_pin.sym} 1070 570 0 1 {name=l102 lab=bot5}
C {lab_pin.sym} 1070 540 0 1 {name=l103 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 1050 440 0 0 {name=MBP5 L=0.15 W=0.42 nf=1 mult=8 model=pfet_01v8}
C {lab_pin.sym} 1030 440 0 0 {name=l104 lab=CODE[5]}
C {lab_pin.sym} 1070 410 0 1 {name=l105 lab=VREGR}
C {lab_pin.sym} 1070 470 0 1 {name=l106 lab=pre5}
C {lab_pin.sym} 1070 440 0 1 {name=l107 lab=VREGR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=CB6_0 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l108 lab=top}
C {lab_pin.sym} 1500 530 0 0 {name=l109 lab=bot6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 500 0 0 {name=CB6_1 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1560 470 0 0 {name=l110 lab=top}
C {lab_pin.sym} 1560 530 0 0 {name=l111 lab=bot6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 500 0 0 {name=CB6_2 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l112 lab=top}
C {lab_pin.sym} 1620 530 0 0 {name=l113 lab=bot6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 500 0 0 {name=CB6_3 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 470 0 0 {name=l114 lab=top}
C {lab_pin.sym} 1680 530 0 0 {name=l115 lab=bot6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 500 0 0 {name=CB6_4 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1740 470 0 0 {name=l116 lab=top}
C {lab_pin.sym} 1740 530 0 0 {name=l117 lab=bot6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 500 0 0 {name=CB6_5 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l118 lab=top}
C {lab_pin.sym} 1800 530 0 0 {name=l119 lab=bot6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 500 0 0 {name=CB6_6 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1860 470 0 0 {name=l120 lab=top}
C {lab_pin.sym} 1860 530 0 0 {name=l121 lab=bot6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 500 0 0 {name=CB6_7 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1920 470 0 0 {name=l122 lab=top}
C {lab_pin.sym} 1920 530 0 0 {name=l123 lab=bot6}
C {sky130_fd_pr/nfet_01v8.sym} 100 860 0 0 {name=MBN6 L=0.15 W=0.42 nf=1 mult=64 model=nfet_01v8}
C {lab_pin.sym} 80 860 0 0 {name=l124 lab=CODE[6]}
C {lab_pin.sym} 120 830 0 1 {name=l125 lab=bot6}
C {lab_pin.sym} 120 890 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 120 860 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 860 0 0 {name=MBR6 L=0.15 W=0.42 nf=1 mult=16 model=pfet_01v8}
C {lab_pin.sym} 230 860 0 0 {name=l128 lab=shut}
C {lab_pin.sym} 270 830 0 1 {name=l129 lab=pre6}
C {lab_pin.sym} 270 890 0 1 {name=l130 lab=bot6}
C {lab_pin.sym} 270 860 0 1 {name=l131 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 250 760 0 0 {name=MBP6 L=0.15 W=0.42 nf=1 mult=16 model=pfet_01v8}
C {lab_pin.sym} 230 760 0 0 {name=l132 lab=CODE[6]}
C {lab_pin.sym} 270 730 0 1 {name=l133 lab=VREGR}
C {lab_pin.sym} 270 790 0 1 {name=l134 lab=pre6}
C {lab_pin.sym} 270 760 0 1 {name=l135 lab=VREGR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=CB7_0 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l136 lab=top}
C {lab_pin.sym} 1500 630 0 0 {name=l137 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 600 0 0 {name=CB7_1 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l138 lab=top}
C {lab_pin.sym} 1560 630 0 0 {name=l139 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 600 0 0 {name=CB7_2 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l140 lab=top}
C {lab_pin.sym} 1620 630 0 0 {name=l141 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 600 0 0 {name=CB7_3 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 0 {name=l142 lab=top}
C {lab_pin.sym} 1680 630 0 0 {name=l143 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 600 0 0 {name=CB7_4 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1740 570 0 0 {name=l144 lab=top}
C {lab_pin.sym} 1740 630 0 0 {name=l145 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=CB7_5 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l146 lab=top}
C {lab_pin.sym} 1800 630 0 0 {name=l147 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 600 0 0 {name=CB7_6 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1860 570 0 0 {name=l148 lab=top}
C {lab_pin.sym} 1860 630 0 0 {name=l149 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 600 0 0 {name=CB7_7 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l150 lab=top}
C {lab_pin.sym} 1920 630 0 0 {name=l151 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 600 0 0 {name=CB7_8 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1980 570 0 0 {name=l152 lab=top}
C {lab_pin.sym} 1980 630 0 0 {name=l153 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 600 0 0 {name=CB7_9 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2040 570 0 0 {name=l154 lab=top}
C {lab_pin.sym} 2040 630 0 0 {name=l155 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=CB7_10 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l156 lab=top}
C {lab_pin.sym} 2100 630 0 0 {name=l157 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 600 0 0 {name=CB7_11 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2160 570 0 0 {name=l158 lab=top}
C {lab_pin.sym} 2160 630 0 0 {name=l159 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 600 0 0 {name=CB7_12 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l160 lab=top}
C {lab_pin.sym} 2220 630 0 0 {name=l161 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 600 0 0 {name=CB7_13 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2280 570 0 0 {name=l162 lab=top}
C {lab_pin.sym} 2280 630 0 0 {name=l163 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 600 0 0 {name=CB7_14 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2340 570 0 0 {name=l164 lab=top}
C {lab_pin.sym} 2340 630 0 0 {name=l165 lab=bot7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=CB7_15 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l166 lab=top}
C {lab_pin.sym} 2400 630 0 0 {name=l167 lab=bot7}
C {sky130_fd_pr/nfet_01v8.sym} 500 860 0 0 {name=MBN7 L=0.15 W=0.42 nf=1 mult=128 model=nfet_01v8}
C {lab_pin.sym} 480 860 0 0 {name=l168 lab=CODE[7]}
C {lab_pin.sym} 520 830 0 1 {name=l169 lab=bot7}
C {lab_pin.sym} 520 890 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 520 860 0 1 {name=l171 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 860 0 0 {name=MBR7 L=0.15 W=0.42 nf=1 mult=32 model=pfet_01v8}
C {lab_pin.sym} 630 860 0 0 {name=l172 lab=shut}
C {lab_pin.sym} 670 830 0 1 {name=l173 lab=pre7}
C {lab_pin.sym} 670 890 0 1 {name=l174 lab=bot7}
C {lab_pin.sym} 670 860 0 1 {name=l175 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 650 760 0 0 {name=MBP7 L=0.15 W=0.42 nf=1 mult=32 model=pfet_01v8}
C {lab_pin.sym} 630 760 0 0 {name=l176 lab=CODE[7]}
C {lab_pin.sym} 670 730 0 1 {name=l177 lab=VREGR}
C {lab_pin.sym} 670 790 0 1 {name=l178 lab=pre7}
C {lab_pin.sym} 670 760 0 1 {name=l179 lab=VREGR}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 700 0 0 {name=CB8_0 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 670 0 0 {name=l180 lab=top}
C {lab_pin.sym} 1500 730 0 0 {name=l181 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 700 0 0 {name=CB8_1 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1560 670 0 0 {name=l182 lab=top}
C {lab_pin.sym} 1560 730 0 0 {name=l183 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 700 0 0 {name=CB8_2 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l184 lab=top}
C {lab_pin.sym} 1620 730 0 0 {name=l185 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 700 0 0 {name=CB8_3 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 670 0 0 {name=l186 lab=top}
C {lab_pin.sym} 1680 730 0 0 {name=l187 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 700 0 0 {name=CB8_4 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1740 670 0 0 {name=l188 lab=top}
C {lab_pin.sym} 1740 730 0 0 {name=l189 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 700 0 0 {name=CB8_5 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 670 0 0 {name=l190 lab=top}
C {lab_pin.sym} 1800 730 0 0 {name=l191 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 700 0 0 {name=CB8_6 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1860 670 0 0 {name=l192 lab=top}
C {lab_pin.sym} 1860 730 0 0 {name=l193 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 700 0 0 {name=CB8_7 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1920 670 0 0 {name=l194 lab=top}
C {lab_pin.sym} 1920 730 0 0 {name=l195 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 700 0 0 {name=CB8_8 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1980 670 0 0 {name=l196 lab=top}
C {lab_pin.sym} 1980 730 0 0 {name=l197 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 700 0 0 {name=CB8_9 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2040 670 0 0 {name=l198 lab=top}
C {lab_pin.sym} 2040 730 0 0 {name=l199 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 700 0 0 {name=CB8_10 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 670 0 0 {name=l200 lab=top}
C {lab_pin.sym} 2100 730 0 0 {name=l201 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 700 0 0 {name=CB8_11 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2160 670 0 0 {name=l202 lab=top}
C {lab_pin.sym} 2160 730 0 0 {name=l203 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 700 0 0 {name=CB8_12 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2220 670 0 0 {name=l204 lab=top}
C {lab_pin.sym} 2220 730 0 0 {name=l205 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 700 0 0 {name=CB8_13 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2280 670 0 0 {name=l206 lab=top}
C {lab_pin.sym} 2280 730 0 0 {name=l207 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 700 0 0 {name=CB8_14 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2340 670 0 0 {name=l208 lab=top}
C {lab_pin.sym} 2340 730 0 0 {name=l209 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 700 0 0 {name=CB8_15 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 670 0 0 {name=l210 lab=top}
C {lab_pin.sym} 2400 730 0 0 {name=l211 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=CB8_16 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l212 lab=top}
C {lab_pin.sym} 1500 830 0 0 {name=l213 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 800 0 0 {name=CB8_17 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1560 770 0 0 {name=l214 lab=top}
C {lab_pin.sym} 1560 830 0 0 {name=l215 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 800 0 0 {name=CB8_18 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l216 lab=top}
C {lab_pin.sym} 1620 830 0 0 {name=l217 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 800 0 0 {name=CB8_19 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1680 770 0 0 {name=l218 lab=top}
C {lab_pin.sym} 1680 830 0 0 {name=l219 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 800 0 0 {name=CB8_20 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1740 770 0 0 {name=l220 lab=top}
C {lab_pin.sym} 1740 830 0 0 {name=l221 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 800 0 0 {name=CB8_21 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l222 lab=top}
C {lab_pin.sym} 1800 830 0 0 {name=l223 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 800 0 0 {name=CB8_22 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1860 770 0 0 {name=l224 lab=top}
C {lab_pin.sym} 1860 830 0 0 {name=l225 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 800 0 0 {name=CB8_23 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1920 770 0 0 {name=l226 lab=top}
C {lab_pin.sym} 1920 830 0 0 {name=l227 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 800 0 0 {name=CB8_24 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1980 770 0 0 {name=l228 lab=top}
C {lab_pin.sym} 1980 830 0 0 {name=l229 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 800 0 0 {name=CB8_25 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2040 770 0 0 {name=l230 lab=top}
C {lab_pin.sym} 2040 830 0 0 {name=l231 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 800 0 0 {name=CB8_26 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l232 lab=top}
C {lab_pin.sym} 2100 830 0 0 {name=l233 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 800 0 0 {name=CB8_27 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2160 770 0 0 {name=l234 lab=top}
C {lab_pin.sym} 2160 830 0 0 {name=l235 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 800 0 0 {name=CB8_28 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l236 lab=top}
C {lab_pin.sym} 2220 830 0 0 {name=l237 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 800 0 0 {name=CB8_29 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2280 770 0 0 {name=l238 lab=top}
C {lab_pin.sym} 2280 830 0 0 {name=l239 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 800 0 0 {name=CB8_30 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2340 770 0 0 {name=l240 lab=top}
C {lab_pin.sym} 2340 830 0 0 {name=l241 lab=bot8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 800 0 0 {name=CB8_31 W=1.5 L=1.5 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2400 770 0 0 {name=l242 lab=top}
C {lab_pin.sym} 2400 830 0 0 {name=l243 lab=bot8}
C {sky130_fd_pr/nfet_01v8.sym} 900 860 0 0 {name=MBN8 L=0.15 W=0.42 nf=1 mult=256 model=nfet_01v8}
C {lab_pin.sym} 880 860 0 0 {name=l244 lab=CODE[8]}
C {lab_pin.sym} 920 830 0 1 {name=l245 lab=bot8}
C {lab_pin.sym} 920 890 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 920 860 0 1 {name=l247 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1050 860 0 0 {name=MBR8 L=0.15 W=0.42 nf=1 mult=64 model=pfet_01v8}
C {lab_pin.sym} 1030 860 0 0 {name=l248 lab=shut}
C {lab_pin.sym} 1070 830 0 1 {name=l249 lab=pre8}
C {lab_pin.sym} 1070 890 0 1 {name=l250 lab=bot8}
C {lab_pin.sym} 1070 860 0 1 {name=l251 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 1050 760 0 0 {name=MBP8 L=0.15 W=0.42 nf=1 mult=64 model=pfet_01v8}
C {lab_pin.sym} 1030 760 0 0 {name=l252 lab=CODE[8]}
C {lab_pin.sym} 1070 730 0 1 {name=l253 lab=VREGR}
C {lab_pin.sym} 1070 790 0 1 {name=l254 lab=pre8}
C {lab_pin.sym} 1070 760 0 1 {name=l255 lab=VREGR}
T {bank: bit k is 2^k identical 1.5 x 1.5 units} 1480 950 0 0 0.2 0.2 {}
T {first cut: binary-weighted bits, switches shared by mult,} 1480 980 0 0 0.2 0.2 {}
T {caps in groups of 8 units (one mismatch draw per group);} 1480 1010 0 0 0.2 0.2 {}
T {the plan is 3 binary lsbs + 63 thermometer units of 8} 1480 1040 0 0 0.2 0.2 {}
T {w 0.42u a unit: rc about 6 ps} 80 1000 0 0 0.2 0.2 {}
T {reset pair a 4 units: off unit floats in the ramp, back at VREGR in 10 ns} 80 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 1650 0 0 {name=MD1P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} -820 1650 0 0 {name=l256 lab=IN}
C {lab_pin.sym} -780 1620 0 1 {name=l257 lab=VREGR}
C {lab_pin.sym} -780 1680 0 1 {name=l258 lab=inb}
C {lab_pin.sym} -780 1650 0 1 {name=l259 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} -650 1650 0 0 {name=MD1N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} -670 1650 0 0 {name=l260 lab=IN}
C {lab_pin.sym} -630 1620 0 1 {name=l261 lab=inb}
C {lab_pin.sym} -630 1680 0 1 {name=l262 lab=VSS}
C {lab_pin.sym} -630 1650 0 1 {name=l263 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 1650 0 0 {name=MD2P L=0.15 W=16 nf=3 mult=1 model=pfet_01v8}
C {lab_pin.sym} -520 1650 0 0 {name=l264 lab=inb}
C {lab_pin.sym} -480 1620 0 1 {name=l265 lab=VREGR}
C {lab_pin.sym} -480 1680 0 1 {name=l266 lab=shut}
C {lab_pin.sym} -480 1650 0 1 {name=l267 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} -350 1650 0 0 {name=MD2N L=0.15 W=8 nf=2 mult=1 model=nfet_01v8}
C {lab_pin.sym} -370 1650 0 0 {name=l268 lab=inb}
C {lab_pin.sym} -330 1620 0 1 {name=l269 lab=shut}
C {lab_pin.sym} -330 1680 0 1 {name=l270 lab=VSS}
C {lab_pin.sym} -330 1650 0 1 {name=l271 lab=VSS}
T {shut: reset and precharge off first} -820 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1650 0 0 {name=MG1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} -120 1650 0 0 {name=l272 lab=inb}
C {lab_pin.sym} -80 1620 0 1 {name=l273 lab=VREGR}
C {lab_pin.sym} -80 1680 0 1 {name=l274 lab=g1}
C {lab_pin.sym} -80 1650 0 1 {name=l275 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 50 1650 0 0 {name=MG1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 30 1650 0 0 {name=l276 lab=inb}
C {lab_pin.sym} 70 1620 0 1 {name=l277 lab=g1}
C {lab_pin.sym} 70 1680 0 1 {name=l278 lab=VSS}
C {lab_pin.sym} 70 1650 0 1 {name=l279 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1650 0 0 {name=MG2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 180 1650 0 0 {name=l280 lab=g1}
C {lab_pin.sym} 220 1620 0 1 {name=l281 lab=VREGR}
C {lab_pin.sym} 220 1680 0 1 {name=l282 lab=g2}
C {lab_pin.sym} 220 1650 0 1 {name=l283 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 350 1650 0 0 {name=MG2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 330 1650 0 0 {name=l284 lab=g1}
C {lab_pin.sym} 370 1620 0 1 {name=l285 lab=g2}
C {lab_pin.sym} 370 1680 0 1 {name=l286 lab=VSS}
C {lab_pin.sym} 370 1650 0 1 {name=l287 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 1650 0 0 {name=MG3P L=0.15 W=8 nf=2 mult=1 model=pfet_01v8}
C {lab_pin.sym} 480 1650 0 0 {name=l288 lab=g2}
C {lab_pin.sym} 520 1620 0 1 {name=l289 lab=VREGR}
C {lab_pin.sym} 520 1680 0 1 {name=l290 lab=go}
C {lab_pin.sym} 520 1650 0 1 {name=l291 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 650 1650 0 0 {name=MG3N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 630 1650 0 0 {name=l292 lab=g2}
C {lab_pin.sym} 670 1620 0 1 {name=l293 lab=go}
C {lab_pin.sym} 670 1680 0 1 {name=l294 lab=VSS}
C {lab_pin.sym} 670 1650 0 1 {name=l295 lab=VSS}
T {go: ramp starts two stages after shut} -120 1695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1250 0 0 {name=MI1P L=0.15 W=8 nf=2 mult=1 model=pfet_01v8}
C {lab_pin.sym} -20 1250 0 0 {name=l296 lab=inb}
C {lab_pin.sym} 20 1220 0 1 {name=l297 lab=VREGR}
C {lab_pin.sym} 20 1280 0 1 {name=l298 lab=a1}
C {lab_pin.sym} 20 1250 0 1 {name=l299 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 150 1250 0 0 {name=MI1N L=0.15 W=8 nf=2 mult=1 model=nfet_01v8}
C {lab_pin.sym} 130 1250 0 0 {name=l300 lab=top}
C {lab_pin.sym} 170 1220 0 1 {name=l301 lab=a1}
C {lab_pin.sym} 170 1280 0 1 {name=l302 lab=VSS}
C {lab_pin.sym} 170 1250 0 1 {name=l303 lab=VSS}
T {pseudo-nmos first stage: trip follows vth, load on only in the ramp} -20 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1250 0 0 {name=MI2P L=0.15 W=6 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 380 1250 0 0 {name=l304 lab=a1}
C {lab_pin.sym} 420 1220 0 1 {name=l305 lab=VREGR}
C {lab_pin.sym} 420 1280 0 1 {name=l306 lab=a2}
C {lab_pin.sym} 420 1250 0 1 {name=l307 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 550 1250 0 0 {name=MI2N L=0.15 W=3 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 530 1250 0 0 {name=l308 lab=a1}
C {lab_pin.sym} 570 1220 0 1 {name=l309 lab=a2}
C {lab_pin.sym} 570 1280 0 1 {name=l310 lab=VSS}
C {lab_pin.sym} 570 1250 0 1 {name=l311 lab=VSS}
T {restores a1 to full swing} 380 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1250 0 0 {name=MI3P L=0.15 W=30 nf=6 mult=1 model=pfet_01v8}
C {lab_pin.sym} 780 1250 0 0 {name=l312 lab=a2}
C {lab_pin.sym} 820 1220 0 1 {name=l313 lab=VREGR}
C {lab_pin.sym} 820 1280 0 1 {name=l314 lab=OUT}
C {lab_pin.sym} 820 1250 0 1 {name=l315 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 950 1250 0 0 {name=MI3N L=0.15 W=15 nf=3 mult=1 model=nfet_01v8}
C {lab_pin.sym} 930 1250 0 0 {name=l316 lab=a2}
C {lab_pin.sym} 970 1220 0 1 {name=l317 lab=OUT}
C {lab_pin.sym} 970 1280 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} 970 1250 0 1 {name=l319 lab=VSS}
T {w 30u: sharp rising edge into 50 fF} 780 1295 0 0 0.2 0.2 {}
