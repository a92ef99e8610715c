v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VREG}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VDD}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -240 0 0 {name=p5 lab=OUT}
C {opin.sym} -400 -200 0 0 {name=p6 lab=TAPC}
C {opin.sym} -400 -160 0 0 {name=p7 lab=TAPD}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=C[4:0]}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=F[7:0]}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=D[3:0]}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.3 W=48 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VREG}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VREG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M2 L=0.3 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
T {ring inverter at l 0.3u against flicker} -150 -120 0 0 0.2 0.2 {}
T {24u and 48u give 762.5 mhz at about 2.2 mw (tt)} -150 -95 0 0 0.2 0.2 {}
T {not starved, the ldo already sets the drive} -150 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -250 0 0 {name=M3 L=2.5 W=4.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -280 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 230 -250 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 270 -220 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 270 -250 0 1 {name=l12 lab=VSS}
T {fixed gate load of 11.5 um2 lowers every band} 200 -180 0 0 0.2 0.2 {}
T {so the bottom band is under 700 mhz at ff_hot} 200 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -300 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l14 lab=OUT}
C {lab_pin.sym} 520 -270 0 1 {name=l15 lab=tapc_b}
C {lab_pin.sym} 520 -300 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l17 lab=tapc_b}
C {lab_pin.sym} 480 -200 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 520 -170 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 520 -200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 650 -300 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 630 -300 0 0 {name=l22 lab=tapc_b}
C {lab_pin.sym} 670 -270 0 1 {name=l23 lab=TAPC}
C {lab_pin.sym} 670 -300 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 650 -200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -230 0 1 {name=l25 lab=TAPC}
C {lab_pin.sym} 630 -200 0 0 {name=l26 lab=tapc_b}
C {lab_pin.sym} 670 -170 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 670 -200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -300 0 0 {name=M8 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l30 lab=OUT}
C {lab_pin.sym} 820 -270 0 1 {name=l31 lab=tapd_b}
C {lab_pin.sym} 820 -300 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l33 lab=tapd_b}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=OUT}
C {lab_pin.sym} 820 -170 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 950 -300 0 0 {name=M10 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -330 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 930 -300 0 0 {name=l38 lab=tapd_b}
C {lab_pin.sym} 970 -270 0 1 {name=l39 lab=TAPD}
C {lab_pin.sym} 970 -300 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 950 -200 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 970 -230 0 1 {name=l41 lab=TAPD}
C {lab_pin.sym} 930 -200 0 0 {name=l42 lab=tapd_b}
C {lab_pin.sym} 970 -170 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 970 -200 0 1 {name=l44 lab=VSS}
T {level-restoring taps on vdd for cntwin (tapc) and clkdrv (tapd)} 500 -120 0 0 0.2 0.2 {}
T {equal on every stage} 500 -95 0 0 0.2 0.2 {}
T {hvt pull-up stays off with the node high at 1.5 v} 500 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 100 0 0 {name=C1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 100 130 0 1 {name=l46 lab=cp0}
C {sky130_fd_pr/nfet_01v8.sym} 80 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 170 0 1 {name=l47 lab=cp0}
C {lab_pin.sym} 60 200 0 0 {name=l48 lab=C[0]}
C {lab_pin.sym} 100 230 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 100 200 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 100 0 0 {name=C2 W=2.2 L=2.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 320 130 0 1 {name=l52 lab=cp1}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l53 lab=cp1}
C {lab_pin.sym} 280 200 0 0 {name=l54 lab=C[1]}
C {lab_pin.sym} 320 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 100 0 0 {name=C3 W=2.2 L=2.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 540 130 0 1 {name=l58 lab=cp2}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l59 lab=cp2}
C {lab_pin.sym} 500 200 0 0 {name=l60 lab=C[2]}
C {lab_pin.sym} 540 230 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 100 0 0 {name=C4 W=2.2 L=2.2 MF=8 spiceprefix=X}
C {lab_pin.sym} 760 70 0 1 {name=l63 lab=OUT}
C {lab_pin.sym} 760 130 0 1 {name=l64 lab=cp3}
C {sky130_fd_pr/nfet_01v8.sym} 740 200 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 170 0 1 {name=l65 lab=cp3}
C {lab_pin.sym} 720 200 0 0 {name=l66 lab=C[3]}
C {lab_pin.sym} 760 230 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 760 200 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 100 0 0 {name=C5 W=2.2 L=2.2 MF=16 spiceprefix=X}
C {lab_pin.sym} 980 70 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 980 130 0 1 {name=l70 lab=cp4}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l71 lab=cp4}
C {lab_pin.sym} 940 200 0 0 {name=l72 lab=C[4]}
C {lab_pin.sym} 980 230 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 980 200 0 1 {name=l74 lab=VSS}
T {coarse units of 2.2u x 2.2u mim (about 11 ff), 1 to 16 a bit} 100 260 0 0 0.2 0.2 {}
T {32 bands for about 3:1 over the corners} 100 285 0 0 0.2 0.2 {}
T {minimum switch because the plate floats when off and its junction bias drifts} 100 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=M17 L=0.57 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l75 lab=OUT}
C {lab_pin.sym} 80 500 0 0 {name=l76 lab=fa0}
C {lab_pin.sym} 120 530 0 1 {name=l77 lab=OUT}
C {lab_pin.sym} 120 500 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=M18 L=0.55 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l79 lab=OUT}
C {lab_pin.sym} 80 600 0 0 {name=l80 lab=fb0}
C {lab_pin.sym} 120 630 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 120 600 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 80 700 0 0 {name=l84 lab=F[0]}
C {lab_pin.sym} 120 730 0 1 {name=l85 lab=fb0}
C {lab_pin.sym} 120 700 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l87 lab=fb0}
C {lab_pin.sym} 80 800 0 0 {name=l88 lab=F[0]}
C {lab_pin.sym} 120 830 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 120 800 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=M21 L=0.15 W=0.44 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 80 900 0 0 {name=l92 lab=fb0}
C {lab_pin.sym} 120 930 0 1 {name=l93 lab=fa0}
C {lab_pin.sym} 120 900 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l95 lab=fa0}
C {lab_pin.sym} 80 1000 0 0 {name=l96 lab=fb0}
C {lab_pin.sym} 120 1030 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 120 1000 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 500 0 0 {name=M23 L=0.59 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 470 0 1 {name=l99 lab=OUT}
C {lab_pin.sym} 340 500 0 0 {name=l100 lab=fa1}
C {lab_pin.sym} 380 530 0 1 {name=l101 lab=OUT}
C {lab_pin.sym} 380 500 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 600 0 0 {name=M24 L=0.55 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 570 0 1 {name=l103 lab=OUT}
C {lab_pin.sym} 340 600 0 0 {name=l104 lab=fb1}
C {lab_pin.sym} 380 630 0 1 {name=l105 lab=OUT}
C {lab_pin.sym} 380 600 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 700 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 670 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 340 700 0 0 {name=l108 lab=F[1]}
C {lab_pin.sym} 380 730 0 1 {name=l109 lab=fb1}
C {lab_pin.sym} 380 700 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l111 lab=fb1}
C {lab_pin.sym} 340 800 0 0 {name=l112 lab=F[1]}
C {lab_pin.sym} 380 830 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 380 800 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 900 0 0 {name=M27 L=0.15 W=0.45 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 870 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 340 900 0 0 {name=l116 lab=fb1}
C {lab_pin.sym} 380 930 0 1 {name=l117 lab=fa1}
C {lab_pin.sym} 380 900 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 1000 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 970 0 1 {name=l119 lab=fa1}
C {lab_pin.sym} 340 1000 0 0 {name=l120 lab=fb1}
C {lab_pin.sym} 380 1030 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 380 1000 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 500 0 0 {name=M29 L=0.63 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 470 0 1 {name=l123 lab=OUT}
C {lab_pin.sym} 600 500 0 0 {name=l124 lab=fa2}
C {lab_pin.sym} 640 530 0 1 {name=l125 lab=OUT}
C {lab_pin.sym} 640 500 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 600 0 0 {name=M30 L=0.55 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l127 lab=OUT}
C {lab_pin.sym} 600 600 0 0 {name=l128 lab=fb2}
C {lab_pin.sym} 640 630 0 1 {name=l129 lab=OUT}
C {lab_pin.sym} 640 600 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 700 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 670 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 600 700 0 0 {name=l132 lab=F[2]}
C {lab_pin.sym} 640 730 0 1 {name=l133 lab=fb2}
C {lab_pin.sym} 640 700 0 1 {name=l134 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l135 lab=fb2}
C {lab_pin.sym} 600 800 0 0 {name=l136 lab=F[2]}
C {lab_pin.sym} 640 830 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 640 800 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 900 0 0 {name=M33 L=0.15 W=0.48 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 870 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 600 900 0 0 {name=l140 lab=fb2}
C {lab_pin.sym} 640 930 0 1 {name=l141 lab=fa2}
C {lab_pin.sym} 640 900 0 1 {name=l142 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1000 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 970 0 1 {name=l143 lab=fa2}
C {lab_pin.sym} 600 1000 0 0 {name=l144 lab=fb2}
C {lab_pin.sym} 640 1030 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 640 1000 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 500 0 0 {name=M35 L=0.71 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 470 0 1 {name=l147 lab=OUT}
C {lab_pin.sym} 860 500 0 0 {name=l148 lab=fa3}
C {lab_pin.sym} 900 530 0 1 {name=l149 lab=OUT}
C {lab_pin.sym} 900 500 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 600 0 0 {name=M36 L=0.55 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l151 lab=OUT}
C {lab_pin.sym} 860 600 0 0 {name=l152 lab=fb3}
C {lab_pin.sym} 900 630 0 1 {name=l153 lab=OUT}
C {lab_pin.sym} 900 600 0 1 {name=l154 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 700 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 670 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 860 700 0 0 {name=l156 lab=F[3]}
C {lab_pin.sym} 900 730 0 1 {name=l157 lab=fb3}
C {lab_pin.sym} 900 700 0 1 {name=l158 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 800 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 770 0 1 {name=l159 lab=fb3}
C {lab_pin.sym} 860 800 0 0 {name=l160 lab=F[3]}
C {lab_pin.sym} 900 830 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 900 800 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 900 0 0 {name=M39 L=0.15 W=0.54 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 860 900 0 0 {name=l164 lab=fb3}
C {lab_pin.sym} 900 930 0 1 {name=l165 lab=fa3}
C {lab_pin.sym} 900 900 0 1 {name=l166 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 1000 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l167 lab=fa3}
C {lab_pin.sym} 860 1000 0 0 {name=l168 lab=fb3}
C {lab_pin.sym} 900 1030 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 900 1000 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 500 0 0 {name=M41 L=0.87 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 470 0 1 {name=l171 lab=OUT}
C {lab_pin.sym} 1120 500 0 0 {name=l172 lab=fa4}
C {lab_pin.sym} 1160 530 0 1 {name=l173 lab=OUT}
C {lab_pin.sym} 1160 500 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 600 0 0 {name=M42 L=0.55 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 570 0 1 {name=l175 lab=OUT}
C {lab_pin.sym} 1120 600 0 0 {name=l176 lab=fb4}
C {lab_pin.sym} 1160 630 0 1 {name=l177 lab=OUT}
C {lab_pin.sym} 1160 600 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 700 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 670 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 1120 700 0 0 {name=l180 lab=F[4]}
C {lab_pin.sym} 1160 730 0 1 {name=l181 lab=fb4}
C {lab_pin.sym} 1160 700 0 1 {name=l182 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 800 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 770 0 1 {name=l183 lab=fb4}
C {lab_pin.sym} 1120 800 0 0 {name=l184 lab=F[4]}
C {lab_pin.sym} 1160 830 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1160 800 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 900 0 0 {name=M45 L=0.15 W=0.66 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 870 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1120 900 0 0 {name=l188 lab=fb4}
C {lab_pin.sym} 1160 930 0 1 {name=l189 lab=fa4}
C {lab_pin.sym} 1160 900 0 1 {name=l190 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1000 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 970 0 1 {name=l191 lab=fa4}
C {lab_pin.sym} 1120 1000 0 0 {name=l192 lab=fb4}
C {lab_pin.sym} 1160 1030 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1160 1000 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M47 L=1.19 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l195 lab=OUT}
C {lab_pin.sym} 1380 500 0 0 {name=l196 lab=fa5}
C {lab_pin.sym} 1420 530 0 1 {name=l197 lab=OUT}
C {lab_pin.sym} 1420 500 0 1 {name=l198 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M48 L=0.55 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l199 lab=OUT}
C {lab_pin.sym} 1380 600 0 0 {name=l200 lab=fb5}
C {lab_pin.sym} 1420 630 0 1 {name=l201 lab=OUT}
C {lab_pin.sym} 1420 600 0 1 {name=l202 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 1380 700 0 0 {name=l204 lab=F[5]}
C {lab_pin.sym} 1420 730 0 1 {name=l205 lab=fb5}
C {lab_pin.sym} 1420 700 0 1 {name=l206 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l207 lab=fb5}
C {lab_pin.sym} 1380 800 0 0 {name=l208 lab=F[5]}
C {lab_pin.sym} 1420 830 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1420 800 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=M51 L=0.15 W=0.91 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 1380 900 0 0 {name=l212 lab=fb5}
C {lab_pin.sym} 1420 930 0 1 {name=l213 lab=fa5}
C {lab_pin.sym} 1420 900 0 1 {name=l214 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l215 lab=fa5}
C {lab_pin.sym} 1380 1000 0 0 {name=l216 lab=fb5}
C {lab_pin.sym} 1420 1030 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 1420 1000 0 1 {name=l218 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 500 0 0 {name=M53 L=1.83 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 470 0 1 {name=l219 lab=OUT}
C {lab_pin.sym} 1640 500 0 0 {name=l220 lab=fa6}
C {lab_pin.sym} 1680 530 0 1 {name=l221 lab=OUT}
C {lab_pin.sym} 1680 500 0 1 {name=l222 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 600 0 0 {name=M54 L=0.55 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 1 {name=l223 lab=OUT}
C {lab_pin.sym} 1640 600 0 0 {name=l224 lab=fb6}
C {lab_pin.sym} 1680 630 0 1 {name=l225 lab=OUT}
C {lab_pin.sym} 1680 600 0 1 {name=l226 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 700 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 670 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 1640 700 0 0 {name=l228 lab=F[6]}
C {lab_pin.sym} 1680 730 0 1 {name=l229 lab=fb6}
C {lab_pin.sym} 1680 700 0 1 {name=l230 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 800 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 770 0 1 {name=l231 lab=fb6}
C {lab_pin.sym} 1640 800 0 0 {name=l232 lab=F[6]}
C {lab_pin.sym} 1680 830 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 1680 800 0 1 {name=l234 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1660 900 0 0 {name=M57 L=0.15 W=1.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 870 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 1640 900 0 0 {name=l236 lab=fb6}
C {lab_pin.sym} 1680 930 0 1 {name=l237 lab=fa6}
C {lab_pin.sym} 1680 900 0 1 {name=l238 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1000 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 970 0 1 {name=l239 lab=fa6}
C {lab_pin.sym} 1640 1000 0 0 {name=l240 lab=fb6}
C {lab_pin.sym} 1680 1030 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 1680 1000 0 1 {name=l242 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 500 0 0 {name=M59 L=3.11 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 470 0 1 {name=l243 lab=OUT}
C {lab_pin.sym} 1900 500 0 0 {name=l244 lab=fa7}
C {lab_pin.sym} 1940 530 0 1 {name=l245 lab=OUT}
C {lab_pin.sym} 1940 500 0 1 {name=l246 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1920 600 0 0 {name=M60 L=0.55 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 570 0 1 {name=l247 lab=OUT}
C {lab_pin.sym} 1900 600 0 0 {name=l248 lab=fb7}
C {lab_pin.sym} 1940 630 0 1 {name=l249 lab=OUT}
C {lab_pin.sym} 1940 600 0 1 {name=l250 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 700 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 670 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 1900 700 0 0 {name=l252 lab=F[7]}
C {lab_pin.sym} 1940 730 0 1 {name=l253 lab=fb7}
C {lab_pin.sym} 1940 700 0 1 {name=l254 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 800 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 770 0 1 {name=l255 lab=fb7}
C {lab_pin.sym} 1900 800 0 0 {name=l256 lab=F[7]}
C {lab_pin.sym} 1940 830 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 1940 800 0 1 {name=l258 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1920 900 0 0 {name=M63 L=0.15 W=2.37 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 870 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 1900 900 0 0 {name=l260 lab=fb7}
C {lab_pin.sym} 1940 930 0 1 {name=l261 lab=fa7}
C {lab_pin.sym} 1940 900 0 1 {name=l262 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1000 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 970 0 1 {name=l263 lab=fa7}
C {lab_pin.sym} 1900 1000 0 0 {name=l264 lab=fb7}
C {lab_pin.sym} 1940 1030 0 1 {name=l265 lab=VSS}
C {lab_pin.sym} 1940 1000 0 1 {name=l266 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=M65 L=0.555 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1070 0 1 {name=l267 lab=OUT}
C {lab_pin.sym} 80 1100 0 0 {name=l268 lab=da0}
C {lab_pin.sym} 120 1130 0 1 {name=l269 lab=OUT}
C {lab_pin.sym} 120 1100 0 1 {name=l270 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=M66 L=0.55 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l271 lab=OUT}
C {lab_pin.sym} 80 1200 0 0 {name=l272 lab=db0}
C {lab_pin.sym} 120 1230 0 1 {name=l273 lab=OUT}
C {lab_pin.sym} 120 1200 0 1 {name=l274 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 80 1300 0 0 {name=l276 lab=D[0]}
C {lab_pin.sym} 120 1330 0 1 {name=l277 lab=db0}
C {lab_pin.sym} 120 1300 0 1 {name=l278 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=M68 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l279 lab=db0}
C {lab_pin.sym} 80 1400 0 0 {name=l280 lab=D[0]}
C {lab_pin.sym} 120 1430 0 1 {name=l281 lab=VSS}
C {lab_pin.sym} 120 1400 0 1 {name=l282 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1500 0 0 {name=M69 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1470 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 80 1500 0 0 {name=l284 lab=db0}
C {lab_pin.sym} 120 1530 0 1 {name=l285 lab=da0}
C {lab_pin.sym} 120 1500 0 1 {name=l286 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1600 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1570 0 1 {name=l287 lab=da0}
C {lab_pin.sym} 80 1600 0 0 {name=l288 lab=db0}
C {lab_pin.sym} 120 1630 0 1 {name=l289 lab=VSS}
C {lab_pin.sym} 120 1600 0 1 {name=l290 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1100 0 0 {name=M71 L=0.555 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1070 0 1 {name=l291 lab=OUT}
C {lab_pin.sym} 340 1100 0 0 {name=l292 lab=da1}
C {lab_pin.sym} 380 1130 0 1 {name=l293 lab=OUT}
C {lab_pin.sym} 380 1100 0 1 {name=l294 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1200 0 0 {name=M72 L=0.55 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=l295 lab=OUT}
C {lab_pin.sym} 340 1200 0 0 {name=l296 lab=db1}
C {lab_pin.sym} 380 1230 0 1 {name=l297 lab=OUT}
C {lab_pin.sym} 380 1200 0 1 {name=l298 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 1300 0 0 {name=M73 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1270 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 340 1300 0 0 {name=l300 lab=D[1]}
C {lab_pin.sym} 380 1330 0 1 {name=l301 lab=db1}
C {lab_pin.sym} 380 1300 0 1 {name=l302 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 1400 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1370 0 1 {name=l303 lab=db1}
C {lab_pin.sym} 340 1400 0 0 {name=l304 lab=D[1]}
C {lab_pin.sym} 380 1430 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 380 1400 0 1 {name=l306 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 1500 0 0 {name=M75 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1470 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 340 1500 0 0 {name=l308 lab=db1}
C {lab_pin.sym} 380 1530 0 1 {name=l309 lab=da1}
C {lab_pin.sym} 380 1500 0 1 {name=l310 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 1600 0 0 {name=M76 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1570 0 1 {name=l311 lab=da1}
C {lab_pin.sym} 340 1600 0 0 {name=l312 lab=db1}
C {lab_pin.sym} 380 1630 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 380 1600 0 1 {name=l314 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1100 0 0 {name=M77 L=0.555 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1070 0 1 {name=l315 lab=OUT}
C {lab_pin.sym} 600 1100 0 0 {name=l316 lab=da2}
C {lab_pin.sym} 640 1130 0 1 {name=l317 lab=OUT}
C {lab_pin.sym} 640 1100 0 1 {name=l318 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1200 0 0 {name=M78 L=0.55 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l319 lab=OUT}
C {lab_pin.sym} 600 1200 0 0 {name=l320 lab=db2}
C {lab_pin.sym} 640 1230 0 1 {name=l321 lab=OUT}
C {lab_pin.sym} 640 1200 0 1 {name=l322 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 1300 0 0 {name=M79 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 600 1300 0 0 {name=l324 lab=D[2]}
C {lab_pin.sym} 640 1330 0 1 {name=l325 lab=db2}
C {lab_pin.sym} 640 1300 0 1 {name=l326 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1400 0 0 {name=M80 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1370 0 1 {name=l327 lab=db2}
C {lab_pin.sym} 600 1400 0 0 {name=l328 lab=D[2]}
C {lab_pin.sym} 640 1430 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} 640 1400 0 1 {name=l330 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 1500 0 0 {name=M81 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1470 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 600 1500 0 0 {name=l332 lab=db2}
C {lab_pin.sym} 640 1530 0 1 {name=l333 lab=da2}
C {lab_pin.sym} 640 1500 0 1 {name=l334 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1600 0 0 {name=M82 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=l335 lab=da2}
C {lab_pin.sym} 600 1600 0 0 {name=l336 lab=db2}
C {lab_pin.sym} 640 1630 0 1 {name=l337 lab=VSS}
C {lab_pin.sym} 640 1600 0 1 {name=l338 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 1100 0 0 {name=M83 L=0.555 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1070 0 1 {name=l339 lab=OUT}
C {lab_pin.sym} 860 1100 0 0 {name=l340 lab=da3}
C {lab_pin.sym} 900 1130 0 1 {name=l341 lab=OUT}
C {lab_pin.sym} 900 1100 0 1 {name=l342 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 1200 0 0 {name=M84 L=0.55 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 1 {name=l343 lab=OUT}
C {lab_pin.sym} 860 1200 0 0 {name=l344 lab=db3}
C {lab_pin.sym} 900 1230 0 1 {name=l345 lab=OUT}
C {lab_pin.sym} 900 1200 0 1 {name=l346 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 1300 0 0 {name=M85 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1270 0 1 {name=l347 lab=VDD}
C {lab_pin.sym} 860 1300 0 0 {name=l348 lab=D[3]}
C {lab_pin.sym} 900 1330 0 1 {name=l349 lab=db3}
C {lab_pin.sym} 900 1300 0 1 {name=l350 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 1400 0 0 {name=M86 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1370 0 1 {name=l351 lab=db3}
C {lab_pin.sym} 860 1400 0 0 {name=l352 lab=D[3]}
C {lab_pin.sym} 900 1430 0 1 {name=l353 lab=VSS}
C {lab_pin.sym} 900 1400 0 1 {name=l354 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 880 1500 0 0 {name=M87 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1470 0 1 {name=l355 lab=VDD}
C {lab_pin.sym} 860 1500 0 0 {name=l356 lab=db3}
C {lab_pin.sym} 900 1530 0 1 {name=l357 lab=da3}
C {lab_pin.sym} 900 1500 0 1 {name=l358 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 1600 0 0 {name=M88 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1570 0 1 {name=l359 lab=da3}
C {lab_pin.sym} 860 1600 0 0 {name=l360 lab=db3}
C {lab_pin.sym} 900 1630 0 1 {name=l361 lab=VSS}
C {lab_pin.sym} 900 1600 0 1 {name=l362 lab=VSS}
T {fine and delta-sigma pairs, binary in the length of the gate on fa} 100 1720 0 0 0.2 0.2 {}
T {the bit drives the gate on fa<k> (l = 0.55u + 2^k x 20 nm) and its inverse the gate on fb<k> (l = 0.55u)} 100 1745 0 0 0.2 0.2 {}
T {a set bit adds the gate of the length difference, about 0.08 ff for f[0]} 100 1770 0 0 0.2 0.2 {}
T {a single minimum device switches about 0.4 ff (five steps), so the step is a difference} 100 1795 0 0 0.2 0.2 {}
T {the pair cancels overlap and junctions, and 0.55u keeps clear of short-channel roll-off and the model bin edge at 0.5u} 100 1820 0 0 0.2 0.2 {}
T {delta-sigma cells take 5 nm, a quarter of f[0]} 100 1845 0 0 0.2 0.2 {}
T {both gates have their own inverter, the one on fa widened with its length, so the node kicks both gates alike} 100 1870 0 0 0.2 0.2 {}
