v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VREGR}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=TRIG}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=WIN}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=INJ_EN}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=NODE}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNEa L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=enb}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=e_0}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=WIN}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNEb L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 220 -30 0 1 {name=l11 lab=e_0}
C {lab_pin.sym} 220 30 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=INJ_EN}
C {lab_pin.sym} 220 0 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPEa L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 420 -30 0 1 {name=l15 lab=VREGR}
C {lab_pin.sym} 420 30 0 1 {name=l16 lab=enb}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=WIN}
C {lab_pin.sym} 420 0 0 1 {name=l18 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPEb L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 620 -30 0 1 {name=l19 lab=VREGR}
C {lab_pin.sym} 620 30 0 1 {name=l20 lab=enb}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=INJ_EN}
C {lab_pin.sym} 620 0 0 1 {name=l22 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNE L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 820 -30 0 1 {name=l23 lab=ena}
C {lab_pin.sym} 820 30 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 820 0 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPE L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1020 -30 0 1 {name=l27 lab=VREGR}
C {lab_pin.sym} 1020 30 0 1 {name=l28 lab=ena}
C {lab_pin.sym} 980 0 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 1020 0 0 1 {name=l30 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNG1a L=0.15 W=3 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 20 190 0 1 {name=l31 lab=tb}
C {lab_pin.sym} 20 250 0 1 {name=l32 lab=g1_0}
C {lab_pin.sym} -20 220 0 0 {name=l33 lab=TRIG}
C {lab_pin.sym} 20 220 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=MNG1b L=0.15 W=3 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 220 190 0 1 {name=l35 lab=g1_0}
C {lab_pin.sym} 220 250 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 180 220 0 0 {name=l37 lab=ena}
C {lab_pin.sym} 220 220 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=MPG1a L=0.15 W=3 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 420 190 0 1 {name=l39 lab=VREGR}
C {lab_pin.sym} 420 250 0 1 {name=l40 lab=tb}
C {lab_pin.sym} 380 220 0 0 {name=l41 lab=TRIG}
C {lab_pin.sym} 420 220 0 1 {name=l42 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=MPG1b L=0.15 W=3 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 620 190 0 1 {name=l43 lab=VREGR}
C {lab_pin.sym} 620 250 0 1 {name=l44 lab=tb}
C {lab_pin.sym} 580 220 0 0 {name=l45 lab=ena}
C {lab_pin.sym} 620 220 0 1 {name=l46 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=MNS1 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 820 190 0 1 {name=l47 lab=s1}
C {lab_pin.sym} 820 250 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 780 220 0 0 {name=l49 lab=tb}
C {lab_pin.sym} 820 220 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 220 0 0 {name=MPS1 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1020 190 0 1 {name=l51 lab=VREGR}
C {lab_pin.sym} 1020 250 0 1 {name=l52 lab=s1}
C {lab_pin.sym} 980 220 0 0 {name=l53 lab=tb}
C {lab_pin.sym} 1020 220 0 1 {name=l54 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPGDa L=0.15 W=8 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 20 410 0 1 {name=l55 lab=VREGR}
C {lab_pin.sym} 20 470 0 1 {name=l56 lab=gd_0}
C {lab_pin.sym} -20 440 0 0 {name=l57 lab=t}
C {lab_pin.sym} 20 440 0 1 {name=l58 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 200 440 0 0 {name=MPGDb L=0.15 W=8 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 220 410 0 1 {name=l59 lab=gd_0}
C {lab_pin.sym} 220 470 0 1 {name=l60 lab=gdn}
C {lab_pin.sym} 180 440 0 0 {name=l61 lab=tb}
C {lab_pin.sym} 220 440 0 1 {name=l62 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=MNGDa L=0.15 W=4 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 420 410 0 1 {name=l63 lab=gdn}
C {lab_pin.sym} 420 470 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 380 440 0 0 {name=l65 lab=tb}
C {lab_pin.sym} 420 440 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=MNGDb L=0.15 W=4 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 620 410 0 1 {name=l67 lab=gdn}
C {lab_pin.sym} 620 470 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 580 440 0 0 {name=l69 lab=t}
C {lab_pin.sym} 620 440 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=MNG2D L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 820 410 0 1 {name=l71 lab=tapd}
C {lab_pin.sym} 820 470 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 780 440 0 0 {name=l73 lab=tb}
C {lab_pin.sym} 820 440 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 440 0 0 {name=MPG2D L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1020 410 0 1 {name=l75 lab=VREGR}
C {lab_pin.sym} 1020 470 0 1 {name=l76 lab=tapd}
C {lab_pin.sym} 980 440 0 0 {name=l77 lab=tb}
C {lab_pin.sym} 1020 440 0 1 {name=l78 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPY L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 20 630 0 1 {name=l79 lab=VREGR}
C {lab_pin.sym} 20 690 0 1 {name=l80 lab=y}
C {lab_pin.sym} -20 660 0 0 {name=l81 lab=s1}
C {lab_pin.sym} 20 660 0 1 {name=l82 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=MSY L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 220 630 0 1 {name=l83 lab=y}
C {lab_pin.sym} 220 690 0 1 {name=l84 lab=ym}
C {lab_pin.sym} 180 660 0 0 {name=l85 lab=s1}
C {lab_pin.sym} 220 660 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 660 0 0 {name=MIY L=0.5 W=24 nf=4 mult=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 630 0 1 {name=l87 lab=ym}
C {lab_pin.sym} 420 690 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 380 660 0 0 {name=l89 lab=vm}
C {lab_pin.sym} 420 660 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=MCY L=1.0 W=0.5 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 620 630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 620 690 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 580 660 0 0 {name=l93 lab=y}
C {lab_pin.sym} 620 660 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=MNS3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 820 630 0 1 {name=l95 lab=t}
C {lab_pin.sym} 820 690 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 780 660 0 0 {name=l97 lab=y}
C {lab_pin.sym} 820 660 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 660 0 0 {name=MPS3 L=0.15 W=3.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1020 630 0 1 {name=l99 lab=VREGR}
C {lab_pin.sym} 1020 690 0 1 {name=l100 lab=t}
C {lab_pin.sym} 980 660 0 0 {name=l101 lab=y}
C {lab_pin.sym} 1020 660 0 1 {name=l102 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=MNS4 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1220 630 0 1 {name=l103 lab=tu}
C {lab_pin.sym} 1220 690 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1180 660 0 0 {name=l105 lab=y}
C {lab_pin.sym} 1220 660 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 660 0 0 {name=MPS4 L=0.15 W=6.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1420 630 0 1 {name=l107 lab=VREGR}
C {lab_pin.sym} 1420 690 0 1 {name=l108 lab=tu}
C {lab_pin.sym} 1380 660 0 0 {name=l109 lab=y}
C {lab_pin.sym} 1420 660 0 1 {name=l110 lab=VREGR}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 880 0 0 {name=RT L=11.74 model=res_xhigh_po_0p35 mult=1}
C {lab_pin.sym} 0 850 0 1 {name=l111 lab=VREGR}
C {lab_pin.sym} 0 910 0 1 {name=l112 lab=vm}
C {lab_pin.sym} -20 880 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 880 0 0 {name=RB L=10.0 model=res_xhigh_po_0p35 mult=1}
C {lab_pin.sym} 200 850 0 1 {name=l114 lab=vm}
C {lab_pin.sym} 200 910 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 180 880 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 880 0 0 {name=MDEC L=10.0 W=10.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 420 850 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 420 910 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 380 880 0 0 {name=l119 lab=vm}
C {lab_pin.sym} 420 880 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNK1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 20 1070 0 1 {name=l121 lab=c1}
C {lab_pin.sym} 20 1130 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} -20 1100 0 0 {name=l123 lab=tu}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MPK1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 220 1070 0 1 {name=l125 lab=VREGR}
C {lab_pin.sym} 220 1130 0 1 {name=l126 lab=c1}
C {lab_pin.sym} 180 1100 0 0 {name=l127 lab=tu}
C {lab_pin.sym} 220 1100 0 1 {name=l128 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MNGUa L=0.15 W=8 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 420 1070 0 1 {name=l129 lab=gup}
C {lab_pin.sym} 420 1130 0 1 {name=l130 lab=gu_0}
C {lab_pin.sym} 380 1100 0 0 {name=l131 lab=tu}
C {lab_pin.sym} 420 1100 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MNGUb L=0.15 W=8 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 620 1070 0 1 {name=l133 lab=gu_0}
C {lab_pin.sym} 620 1130 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 580 1100 0 0 {name=l135 lab=c1}
C {lab_pin.sym} 620 1100 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1100 0 0 {name=MPGUa L=0.15 W=12 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 820 1070 0 1 {name=l137 lab=VREGR}
C {lab_pin.sym} 820 1130 0 1 {name=l138 lab=gup}
C {lab_pin.sym} 780 1100 0 0 {name=l139 lab=tu}
C {lab_pin.sym} 820 1100 0 1 {name=l140 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=MPGUb L=0.15 W=12 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1020 1070 0 1 {name=l141 lab=VREGR}
C {lab_pin.sym} 1020 1130 0 1 {name=l142 lab=gup}
C {lab_pin.sym} 980 1100 0 0 {name=l143 lab=c1}
C {lab_pin.sym} 1020 1100 0 1 {name=l144 lab=VREGR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1320 0 0 {name=MSWN L=0.15 W=2.0 nf=2 mult=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 20 1290 0 1 {name=l145 lab=NODE}
C {lab_pin.sym} 20 1350 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} -20 1320 0 0 {name=l147 lab=gdn}
C {lab_pin.sym} 20 1320 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1320 0 0 {name=MSWP L=0.15 W=40 nf=8 mult=1 model=pfet_01v8}
C {lab_pin.sym} 220 1290 0 1 {name=l149 lab=VREGR}
C {lab_pin.sym} 220 1350 0 1 {name=l150 lab=NODE}
C {lab_pin.sym} 180 1320 0 0 {name=l151 lab=gup}
C {lab_pin.sym} 220 1320 0 1 {name=l152 lab=VREGR}
T {enables: WIN opens only 250 ps ahead of TRIG at ss_cold, so ena must be up first} -20 45 0 0 0.2 0.2 {}
T {nand n 1.0, ena inverter 1.0/3.0 into the 6u of g1: 158 ps from WIN at ss_cold} -20 70 0 0 0.2 0.2 {}
T {g1 3u: fans out to s1, gd, tap} -20 265 0 0 0.2 0.2 {}
T {4u/8u: drives the pull-down gate} -20 485 0 0 0.2 0.2 {}
T {same load as the replica clock tap} 780 485 0 0 0.2 0.2 {}
T {ramp precharge} -20 705 0 0 0.2 0.2 {}
T {24u x 0.5u lvt near the detector input bias, so the window tracks its sampling delay} 380 705 0 0 0.2 0.2 {}
T {ramp capacitor, about 4 fF} 580 705 0 0 0.2 0.2 {}
T {light load: ends the pull-down} 780 705 0 0 0.2 0.2 {}
T {3u: starts the pull-up} 1180 705 0 0 0.2 0.2 {}
T {vm 0.69 V, near the pair bias} -20 925 0 0 0.2 0.2 {}
T {its delay is the pull-up window} -20 1145 0 0 0.2 0.2 {}
T {8u/12u: drives the 40u switch} 380 1145 0 0 0.2 0.2 {}
T {2u: on-time edge moves 1 ps} -20 1365 0 0 0.2 0.2 {}
T {40u: beta about 0.37} 180 1365 0 0 0.2 0.2 {}
