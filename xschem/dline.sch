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
C {opin.sym} -600 -440 0 0 {name=p5 lab=OUTD}
C {ipin.sym} -600 -400 0 0 {name=p6 lab=CODE[5:0]}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=DITH[2:0]}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPI1 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 220 -30 0 1 {name=l12 lab=VREGR}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 220 0 0 1 {name=l15 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNI3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 420 -30 0 1 {name=l16 lab=a2}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 420 0 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPI3 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 620 -30 0 1 {name=l20 lab=VREGR}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=a2}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 620 0 0 1 {name=l23 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNI4 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 820 -30 0 1 {name=l24 lab=b}
C {lab_pin.sym} 820 30 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=a2}
C {lab_pin.sym} 820 0 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPI4 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1020 -30 0 1 {name=l28 lab=VREGR}
C {lab_pin.sym} 1020 30 0 1 {name=l29 lab=b}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=a2}
C {lab_pin.sym} 1020 0 0 1 {name=l31 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCA0 L=0.15 W=0.85 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1220 -30 0 1 {name=l32 lab=bA0}
C {lab_pin.sym} 1220 30 0 1 {name=l33 lab=bA0}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=b}
C {lab_pin.sym} 1220 0 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MSA0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1420 -30 0 1 {name=l36 lab=bA0}
C {lab_pin.sym} 1420 30 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l38 lab=CODE[0]}
C {lab_pin.sym} 1420 0 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MRA0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1620 -30 0 1 {name=l40 lab=VREGR}
C {lab_pin.sym} 1620 30 0 1 {name=l41 lab=bA0}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=CODE[0]}
C {lab_pin.sym} 1620 0 0 1 {name=l43 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MCA1 L=0.15 W=0.85 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1820 -30 0 1 {name=l44 lab=bA1}
C {lab_pin.sym} 1820 30 0 1 {name=l45 lab=bA1}
C {lab_pin.sym} 1780 0 0 0 {name=l46 lab=b}
C {lab_pin.sym} 1820 0 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MSA1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 20 190 0 1 {name=l48 lab=bA1}
C {lab_pin.sym} 20 250 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} -20 220 0 0 {name=l50 lab=CODE[1]}
C {lab_pin.sym} 20 220 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MRA1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 220 190 0 1 {name=l52 lab=VREGR}
C {lab_pin.sym} 220 250 0 1 {name=l53 lab=bA1}
C {lab_pin.sym} 180 220 0 0 {name=l54 lab=CODE[1]}
C {lab_pin.sym} 220 220 0 1 {name=l55 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MCA2 L=0.15 W=0.85 nf=1 mult=2 model=nfet_01v8}
C {lab_pin.sym} 420 190 0 1 {name=l56 lab=bA2}
C {lab_pin.sym} 420 250 0 1 {name=l57 lab=bA2}
C {lab_pin.sym} 380 220 0 0 {name=l58 lab=b}
C {lab_pin.sym} 420 220 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MSA2 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8}
C {lab_pin.sym} 620 190 0 1 {name=l60 lab=bA2}
C {lab_pin.sym} 620 250 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 580 220 0 0 {name=l62 lab=CODE[2]}
C {lab_pin.sym} 620 220 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 220 0 0 {name=MRA2 L=0.15 W=0.42 nf=1 mult=2 model=pfet_01v8}
C {lab_pin.sym} 820 190 0 1 {name=l64 lab=VREGR}
C {lab_pin.sym} 820 250 0 1 {name=l65 lab=bA2}
C {lab_pin.sym} 780 220 0 0 {name=l66 lab=CODE[2]}
C {lab_pin.sym} 820 220 0 1 {name=l67 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=MCA3 L=0.15 W=0.85 nf=1 mult=4 model=nfet_01v8}
C {lab_pin.sym} 1020 190 0 1 {name=l68 lab=bA3}
C {lab_pin.sym} 1020 250 0 1 {name=l69 lab=bA3}
C {lab_pin.sym} 980 220 0 0 {name=l70 lab=b}
C {lab_pin.sym} 1020 220 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=MSA3 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8}
C {lab_pin.sym} 1220 190 0 1 {name=l72 lab=bA3}
C {lab_pin.sym} 1220 250 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1180 220 0 0 {name=l74 lab=CODE[3]}
C {lab_pin.sym} 1220 220 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 220 0 0 {name=MRA3 L=0.15 W=0.42 nf=1 mult=4 model=pfet_01v8}
C {lab_pin.sym} 1420 190 0 1 {name=l76 lab=VREGR}
C {lab_pin.sym} 1420 250 0 1 {name=l77 lab=bA3}
C {lab_pin.sym} 1380 220 0 0 {name=l78 lab=CODE[3]}
C {lab_pin.sym} 1420 220 0 1 {name=l79 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=MCA4 L=0.15 W=0.85 nf=1 mult=8 model=nfet_01v8}
C {lab_pin.sym} 1620 190 0 1 {name=l80 lab=bA4}
C {lab_pin.sym} 1620 250 0 1 {name=l81 lab=bA4}
C {lab_pin.sym} 1580 220 0 0 {name=l82 lab=b}
C {lab_pin.sym} 1620 220 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=MSA4 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8}
C {lab_pin.sym} 1820 190 0 1 {name=l84 lab=bA4}
C {lab_pin.sym} 1820 250 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1780 220 0 0 {name=l86 lab=CODE[4]}
C {lab_pin.sym} 1820 220 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MRA4 L=0.15 W=0.42 nf=1 mult=8 model=pfet_01v8}
C {lab_pin.sym} 20 410 0 1 {name=l88 lab=VREGR}
C {lab_pin.sym} 20 470 0 1 {name=l89 lab=bA4}
C {lab_pin.sym} -20 440 0 0 {name=l90 lab=CODE[4]}
C {lab_pin.sym} 20 440 0 1 {name=l91 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=MCA5 L=0.15 W=0.85 nf=1 mult=16 model=nfet_01v8}
C {lab_pin.sym} 220 410 0 1 {name=l92 lab=bA5}
C {lab_pin.sym} 220 470 0 1 {name=l93 lab=bA5}
C {lab_pin.sym} 180 440 0 0 {name=l94 lab=b}
C {lab_pin.sym} 220 440 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=MSA5 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8}
C {lab_pin.sym} 420 410 0 1 {name=l96 lab=bA5}
C {lab_pin.sym} 420 470 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 380 440 0 0 {name=l98 lab=CODE[5]}
C {lab_pin.sym} 420 440 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=MRA5 L=0.15 W=0.42 nf=1 mult=16 model=pfet_01v8}
C {lab_pin.sym} 620 410 0 1 {name=l100 lab=VREGR}
C {lab_pin.sym} 620 470 0 1 {name=l101 lab=bA5}
C {lab_pin.sym} 580 440 0 0 {name=l102 lab=CODE[5]}
C {lab_pin.sym} 620 440 0 1 {name=l103 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=MNI5 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 820 410 0 1 {name=l104 lab=x}
C {lab_pin.sym} 820 470 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 780 440 0 0 {name=l106 lab=b}
C {lab_pin.sym} 820 440 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 440 0 0 {name=MPI5 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1020 410 0 1 {name=l108 lab=VREGR}
C {lab_pin.sym} 1020 470 0 1 {name=l109 lab=x}
C {lab_pin.sym} 980 440 0 0 {name=l110 lab=b}
C {lab_pin.sym} 1020 440 0 1 {name=l111 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=MNO1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1220 410 0 1 {name=l112 lab=o}
C {lab_pin.sym} 1220 470 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1180 440 0 0 {name=l114 lab=x}
C {lab_pin.sym} 1220 440 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 440 0 0 {name=MPO1 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1420 410 0 1 {name=l116 lab=VREGR}
C {lab_pin.sym} 1420 470 0 1 {name=l117 lab=o}
C {lab_pin.sym} 1380 440 0 0 {name=l118 lab=x}
C {lab_pin.sym} 1420 440 0 1 {name=l119 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MCB1 L=0.15 W=0.85 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1620 410 0 1 {name=l120 lab=bB1}
C {lab_pin.sym} 1620 470 0 1 {name=l121 lab=bB1}
C {lab_pin.sym} 1580 440 0 0 {name=l122 lab=o}
C {lab_pin.sym} 1620 440 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MSB1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1820 410 0 1 {name=l124 lab=bB1}
C {lab_pin.sym} 1820 470 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1780 440 0 0 {name=l126 lab=CODE[1]}
C {lab_pin.sym} 1820 440 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MRB1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 20 630 0 1 {name=l128 lab=VREGR}
C {lab_pin.sym} 20 690 0 1 {name=l129 lab=bB1}
C {lab_pin.sym} -20 660 0 0 {name=l130 lab=CODE[1]}
C {lab_pin.sym} 20 660 0 1 {name=l131 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 200 660 0 0 {name=MCB2 L=0.15 W=0.85 nf=1 mult=2 model=nfet_01v8}
C {lab_pin.sym} 220 630 0 1 {name=l132 lab=bB2}
C {lab_pin.sym} 220 690 0 1 {name=l133 lab=bB2}
C {lab_pin.sym} 180 660 0 0 {name=l134 lab=o}
C {lab_pin.sym} 220 660 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=MSB2 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8}
C {lab_pin.sym} 420 630 0 1 {name=l136 lab=bB2}
C {lab_pin.sym} 420 690 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 380 660 0 0 {name=l138 lab=CODE[2]}
C {lab_pin.sym} 420 660 0 1 {name=l139 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 660 0 0 {name=MRB2 L=0.15 W=0.42 nf=1 mult=2 model=pfet_01v8}
C {lab_pin.sym} 620 630 0 1 {name=l140 lab=VREGR}
C {lab_pin.sym} 620 690 0 1 {name=l141 lab=bB2}
C {lab_pin.sym} 580 660 0 0 {name=l142 lab=CODE[2]}
C {lab_pin.sym} 620 660 0 1 {name=l143 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=MCB3 L=0.15 W=0.85 nf=1 mult=4 model=nfet_01v8}
C {lab_pin.sym} 820 630 0 1 {name=l144 lab=bB3}
C {lab_pin.sym} 820 690 0 1 {name=l145 lab=bB3}
C {lab_pin.sym} 780 660 0 0 {name=l146 lab=o}
C {lab_pin.sym} 820 660 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 660 0 0 {name=MSB3 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8}
C {lab_pin.sym} 1020 630 0 1 {name=l148 lab=bB3}
C {lab_pin.sym} 1020 690 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 980 660 0 0 {name=l150 lab=CODE[3]}
C {lab_pin.sym} 1020 660 0 1 {name=l151 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 660 0 0 {name=MRB3 L=0.15 W=0.42 nf=1 mult=4 model=pfet_01v8}
C {lab_pin.sym} 1220 630 0 1 {name=l152 lab=VREGR}
C {lab_pin.sym} 1220 690 0 1 {name=l153 lab=bB3}
C {lab_pin.sym} 1180 660 0 0 {name=l154 lab=CODE[3]}
C {lab_pin.sym} 1220 660 0 1 {name=l155 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1400 660 0 0 {name=MCB4 L=0.15 W=0.85 nf=1 mult=8 model=nfet_01v8}
C {lab_pin.sym} 1420 630 0 1 {name=l156 lab=bB4}
C {lab_pin.sym} 1420 690 0 1 {name=l157 lab=bB4}
C {lab_pin.sym} 1380 660 0 0 {name=l158 lab=o}
C {lab_pin.sym} 1420 660 0 1 {name=l159 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 660 0 0 {name=MSB4 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8}
C {lab_pin.sym} 1620 630 0 1 {name=l160 lab=bB4}
C {lab_pin.sym} 1620 690 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 1580 660 0 0 {name=l162 lab=CODE[4]}
C {lab_pin.sym} 1620 660 0 1 {name=l163 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=MRB4 L=0.15 W=0.42 nf=1 mult=8 model=pfet_01v8}
C {lab_pin.sym} 1820 630 0 1 {name=l164 lab=VREGR}
C {lab_pin.sym} 1820 690 0 1 {name=l165 lab=bB4}
C {lab_pin.sym} 1780 660 0 0 {name=l166 lab=CODE[4]}
C {lab_pin.sym} 1820 660 0 1 {name=l167 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MCB5 L=0.15 W=0.85 nf=1 mult=16 model=nfet_01v8}
C {lab_pin.sym} 20 850 0 1 {name=l168 lab=bB5}
C {lab_pin.sym} 20 910 0 1 {name=l169 lab=bB5}
C {lab_pin.sym} -20 880 0 0 {name=l170 lab=o}
C {lab_pin.sym} 20 880 0 1 {name=l171 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=MSB5 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8}
C {lab_pin.sym} 220 850 0 1 {name=l172 lab=bB5}
C {lab_pin.sym} 220 910 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 180 880 0 0 {name=l174 lab=CODE[5]}
C {lab_pin.sym} 220 880 0 1 {name=l175 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 880 0 0 {name=MRB5 L=0.15 W=0.42 nf=1 mult=16 model=pfet_01v8}
C {lab_pin.sym} 420 850 0 1 {name=l176 lab=VREGR}
C {lab_pin.sym} 420 910 0 1 {name=l177 lab=bB5}
C {lab_pin.sym} 380 880 0 0 {name=l178 lab=CODE[5]}
C {lab_pin.sym} 420 880 0 1 {name=l179 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 600 880 0 0 {name=MCBX L=0.15 W=0.85 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 620 850 0 1 {name=l180 lab=bBX}
C {lab_pin.sym} 620 910 0 1 {name=l181 lab=bBX}
C {lab_pin.sym} 580 880 0 0 {name=l182 lab=o}
C {lab_pin.sym} 620 880 0 1 {name=l183 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 880 0 0 {name=MSBX L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 820 850 0 1 {name=l184 lab=bBX}
C {lab_pin.sym} 820 910 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 780 880 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 820 880 0 1 {name=l187 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 880 0 0 {name=MRBX L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1020 850 0 1 {name=l188 lab=VREGR}
C {lab_pin.sym} 1020 910 0 1 {name=l189 lab=bBX}
C {lab_pin.sym} 980 880 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 1020 880 0 1 {name=l191 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1200 880 0 0 {name=MNO2 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1220 850 0 1 {name=l192 lab=OUT}
C {lab_pin.sym} 1220 910 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1180 880 0 0 {name=l194 lab=o}
C {lab_pin.sym} 1220 880 0 1 {name=l195 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 880 0 0 {name=MPO2 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1420 850 0 1 {name=l196 lab=VREGR}
C {lab_pin.sym} 1420 910 0 1 {name=l197 lab=OUT}
C {lab_pin.sym} 1380 880 0 0 {name=l198 lab=o}
C {lab_pin.sym} 1420 880 0 1 {name=l199 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=MNP1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1620 850 0 1 {name=l200 lab=p1}
C {lab_pin.sym} 1620 910 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 1580 880 0 0 {name=l202 lab=a}
C {lab_pin.sym} 1620 880 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 880 0 0 {name=MPP1 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1820 850 0 1 {name=l204 lab=VREGR}
C {lab_pin.sym} 1820 910 0 1 {name=l205 lab=p1}
C {lab_pin.sym} 1780 880 0 0 {name=l206 lab=a}
C {lab_pin.sym} 1820 880 0 1 {name=l207 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MQ1 L=0.15 W=2.4 nf=1 mult=8 model=nfet_01v8}
C {lab_pin.sym} 20 1070 0 1 {name=l208 lab=VSS}
C {lab_pin.sym} 20 1130 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} -20 1100 0 0 {name=l210 lab=p1}
C {lab_pin.sym} 20 1100 0 1 {name=l211 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MNP2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 220 1070 0 1 {name=l212 lab=p2}
C {lab_pin.sym} 220 1130 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 180 1100 0 0 {name=l214 lab=p1}
C {lab_pin.sym} 220 1100 0 1 {name=l215 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MPP2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 420 1070 0 1 {name=l216 lab=VREGR}
C {lab_pin.sym} 420 1130 0 1 {name=l217 lab=p2}
C {lab_pin.sym} 380 1100 0 0 {name=l218 lab=p1}
C {lab_pin.sym} 420 1100 0 1 {name=l219 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MQ2 L=0.15 W=2.5 nf=1 mult=8 model=nfet_01v8}
C {lab_pin.sym} 620 1070 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 620 1130 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 580 1100 0 0 {name=l222 lab=p2}
C {lab_pin.sym} 620 1100 0 1 {name=l223 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MNP3 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 820 1070 0 1 {name=l224 lab=p}
C {lab_pin.sym} 820 1130 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 780 1100 0 0 {name=l226 lab=p2}
C {lab_pin.sym} 820 1100 0 1 {name=l227 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=MPP3 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1020 1070 0 1 {name=l228 lab=VREGR}
C {lab_pin.sym} 1020 1130 0 1 {name=l229 lab=p}
C {lab_pin.sym} 980 1100 0 0 {name=l230 lab=p2}
C {lab_pin.sym} 1020 1100 0 1 {name=l231 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MNR1 L=0.15 W=2.6 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1220 1070 0 1 {name=l232 lab=d}
C {lab_pin.sym} 1220 1130 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 1180 1100 0 0 {name=l234 lab=p}
C {lab_pin.sym} 1220 1100 0 1 {name=l235 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1100 0 0 {name=MPR1 L=0.15 W=5.2 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1420 1070 0 1 {name=l236 lab=VREGR}
C {lab_pin.sym} 1420 1130 0 1 {name=l237 lab=d}
C {lab_pin.sym} 1380 1100 0 0 {name=l238 lab=p}
C {lab_pin.sym} 1420 1100 0 1 {name=l239 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MCD0 L=0.15 W=0.68 nf=1 mult=2 model=nfet_01v8}
C {lab_pin.sym} 1620 1070 0 1 {name=l240 lab=bD0}
C {lab_pin.sym} 1620 1130 0 1 {name=l241 lab=bD0}
C {lab_pin.sym} 1580 1100 0 0 {name=l242 lab=d}
C {lab_pin.sym} 1620 1100 0 1 {name=l243 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MSD0 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8}
C {lab_pin.sym} 1820 1070 0 1 {name=l244 lab=bD0}
C {lab_pin.sym} 1820 1130 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 1780 1100 0 0 {name=l246 lab=DITH[0]}
C {lab_pin.sym} 1820 1100 0 1 {name=l247 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MRD0 L=0.15 W=0.42 nf=1 mult=2 model=pfet_01v8}
C {lab_pin.sym} 20 1290 0 1 {name=l248 lab=VREGR}
C {lab_pin.sym} 20 1350 0 1 {name=l249 lab=bD0}
C {lab_pin.sym} -20 1320 0 0 {name=l250 lab=DITH[0]}
C {lab_pin.sym} 20 1320 0 1 {name=l251 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 200 1320 0 0 {name=MCD1 L=0.15 W=0.68 nf=1 mult=4 model=nfet_01v8}
C {lab_pin.sym} 220 1290 0 1 {name=l252 lab=bD1}
C {lab_pin.sym} 220 1350 0 1 {name=l253 lab=bD1}
C {lab_pin.sym} 180 1320 0 0 {name=l254 lab=d}
C {lab_pin.sym} 220 1320 0 1 {name=l255 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1320 0 0 {name=MSD1 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8}
C {lab_pin.sym} 420 1290 0 1 {name=l256 lab=bD1}
C {lab_pin.sym} 420 1350 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 380 1320 0 0 {name=l258 lab=DITH[1]}
C {lab_pin.sym} 420 1320 0 1 {name=l259 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1320 0 0 {name=MRD1 L=0.15 W=0.42 nf=1 mult=4 model=pfet_01v8}
C {lab_pin.sym} 620 1290 0 1 {name=l260 lab=VREGR}
C {lab_pin.sym} 620 1350 0 1 {name=l261 lab=bD1}
C {lab_pin.sym} 580 1320 0 0 {name=l262 lab=DITH[1]}
C {lab_pin.sym} 620 1320 0 1 {name=l263 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 800 1320 0 0 {name=MCD2 L=0.15 W=0.68 nf=1 mult=8 model=nfet_01v8}
C {lab_pin.sym} 820 1290 0 1 {name=l264 lab=bD2}
C {lab_pin.sym} 820 1350 0 1 {name=l265 lab=bD2}
C {lab_pin.sym} 780 1320 0 0 {name=l266 lab=d}
C {lab_pin.sym} 820 1320 0 1 {name=l267 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1320 0 0 {name=MSD2 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8}
C {lab_pin.sym} 1020 1290 0 1 {name=l268 lab=bD2}
C {lab_pin.sym} 1020 1350 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 980 1320 0 0 {name=l270 lab=DITH[2]}
C {lab_pin.sym} 1020 1320 0 1 {name=l271 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1320 0 0 {name=MRD2 L=0.15 W=0.42 nf=1 mult=8 model=pfet_01v8}
C {lab_pin.sym} 1220 1290 0 1 {name=l272 lab=VREGR}
C {lab_pin.sym} 1220 1350 0 1 {name=l273 lab=bD2}
C {lab_pin.sym} 1180 1320 0 0 {name=l274 lab=DITH[2]}
C {lab_pin.sym} 1220 1320 0 1 {name=l275 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1320 0 0 {name=MNR2 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1420 1290 0 1 {name=l276 lab=r}
C {lab_pin.sym} 1420 1350 0 1 {name=l277 lab=VSS}
C {lab_pin.sym} 1380 1320 0 0 {name=l278 lab=d}
C {lab_pin.sym} 1420 1320 0 1 {name=l279 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1320 0 0 {name=MPR2 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1620 1290 0 1 {name=l280 lab=VREGR}
C {lab_pin.sym} 1620 1350 0 1 {name=l281 lab=r}
C {lab_pin.sym} 1580 1320 0 0 {name=l282 lab=d}
C {lab_pin.sym} 1620 1320 0 1 {name=l283 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1320 0 0 {name=MNRG1a L=0.15 W=3 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1820 1290 0 1 {name=l284 lab=Rtb}
C {lab_pin.sym} 1820 1350 0 1 {name=l285 lab=rg1_0}
C {lab_pin.sym} 1780 1320 0 0 {name=l286 lab=r}
C {lab_pin.sym} 1820 1320 0 1 {name=l287 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MNRG1b L=0.15 W=3 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 20 1510 0 1 {name=l288 lab=rg1_0}
C {lab_pin.sym} 20 1570 0 1 {name=l289 lab=VSS}
C {lab_pin.sym} -20 1540 0 0 {name=l290 lab=VREGR}
C {lab_pin.sym} 20 1540 0 1 {name=l291 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1540 0 0 {name=MPRG1a L=0.15 W=3 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 220 1510 0 1 {name=l292 lab=VREGR}
C {lab_pin.sym} 220 1570 0 1 {name=l293 lab=Rtb}
C {lab_pin.sym} 180 1540 0 0 {name=l294 lab=r}
C {lab_pin.sym} 220 1540 0 1 {name=l295 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 400 1540 0 0 {name=MPRG1b L=0.15 W=3 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 420 1510 0 1 {name=l296 lab=VREGR}
C {lab_pin.sym} 420 1570 0 1 {name=l297 lab=Rtb}
C {lab_pin.sym} 380 1540 0 0 {name=l298 lab=VREGR}
C {lab_pin.sym} 420 1540 0 1 {name=l299 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 600 1540 0 0 {name=MNRS1 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 620 1510 0 1 {name=l300 lab=Rs1}
C {lab_pin.sym} 620 1570 0 1 {name=l301 lab=VSS}
C {lab_pin.sym} 580 1540 0 0 {name=l302 lab=Rtb}
C {lab_pin.sym} 620 1540 0 1 {name=l303 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1540 0 0 {name=MPRS1 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 820 1510 0 1 {name=l304 lab=VREGR}
C {lab_pin.sym} 820 1570 0 1 {name=l305 lab=Rs1}
C {lab_pin.sym} 780 1540 0 0 {name=l306 lab=Rtb}
C {lab_pin.sym} 820 1540 0 1 {name=l307 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1540 0 0 {name=MPRGDa L=0.15 W=8 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1020 1510 0 1 {name=l308 lab=VREGR}
C {lab_pin.sym} 1020 1570 0 1 {name=l309 lab=rgd_0}
C {lab_pin.sym} 980 1540 0 0 {name=l310 lab=VSS}
C {lab_pin.sym} 1020 1540 0 1 {name=l311 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1540 0 0 {name=MPRGDb L=0.15 W=8 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1220 1510 0 1 {name=l312 lab=rgd_0}
C {lab_pin.sym} 1220 1570 0 1 {name=l313 lab=rg}
C {lab_pin.sym} 1180 1540 0 0 {name=l314 lab=Rtb}
C {lab_pin.sym} 1220 1540 0 1 {name=l315 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1540 0 0 {name=MNRGDa L=0.15 W=4 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1420 1510 0 1 {name=l316 lab=rg}
C {lab_pin.sym} 1420 1570 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 1380 1540 0 0 {name=l318 lab=Rtb}
C {lab_pin.sym} 1420 1540 0 1 {name=l319 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1540 0 0 {name=MNRGDb L=0.15 W=4 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1620 1510 0 1 {name=l320 lab=rg}
C {lab_pin.sym} 1620 1570 0 1 {name=l321 lab=VSS}
C {lab_pin.sym} 1580 1540 0 0 {name=l322 lab=VSS}
C {lab_pin.sym} 1620 1540 0 1 {name=l323 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1540 0 0 {name=MRSW L=0.15 W=2.0 nf=2 mult=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 1820 1510 0 1 {name=l324 lab=VSS}
C {lab_pin.sym} 1820 1570 0 1 {name=l325 lab=VSS}
C {lab_pin.sym} 1780 1540 0 0 {name=l326 lab=rg}
C {lab_pin.sym} 1820 1540 0 1 {name=l327 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MRS2N L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 20 1730 0 1 {name=l328 lab=VSS}
C {lab_pin.sym} 20 1790 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} -20 1760 0 0 {name=l330 lab=Rs1}
C {lab_pin.sym} 20 1760 0 1 {name=l331 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1760 0 0 {name=MRS2P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 220 1730 0 1 {name=l332 lab=VREGR}
C {lab_pin.sym} 220 1790 0 1 {name=l333 lab=VREGR}
C {lab_pin.sym} 180 1760 0 0 {name=l334 lab=Rs1}
C {lab_pin.sym} 220 1760 0 1 {name=l335 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 400 1760 0 0 {name=MNR3 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 420 1730 0 1 {name=l336 lab=ck0}
C {lab_pin.sym} 420 1790 0 1 {name=l337 lab=VSS}
C {lab_pin.sym} 380 1760 0 0 {name=l338 lab=Rtb}
C {lab_pin.sym} 420 1760 0 1 {name=l339 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1760 0 0 {name=MPR3 L=0.15 W=6.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 620 1730 0 1 {name=l340 lab=VREGR}
C {lab_pin.sym} 620 1790 0 1 {name=l341 lab=ck0}
C {lab_pin.sym} 580 1760 0 0 {name=l342 lab=Rtb}
C {lab_pin.sym} 620 1760 0 1 {name=l343 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 800 1760 0 0 {name=MNR4 L=0.15 W=6.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 820 1730 0 1 {name=l344 lab=ck1}
C {lab_pin.sym} 820 1790 0 1 {name=l345 lab=r4_0}
C {lab_pin.sym} 780 1760 0 0 {name=l346 lab=ck0}
C {lab_pin.sym} 820 1760 0 1 {name=l347 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1760 0 0 {name=MPR4 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1020 1730 0 1 {name=l348 lab=VREGR}
C {lab_pin.sym} 1020 1790 0 1 {name=l349 lab=ck1}
C {lab_pin.sym} 980 1760 0 0 {name=l350 lab=ck0}
C {lab_pin.sym} 1020 1760 0 1 {name=l351 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1760 0 0 {name=MNR4E L=0.15 W=6.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1220 1730 0 1 {name=l352 lab=r4_0}
C {lab_pin.sym} 1220 1790 0 1 {name=l353 lab=VSS}
C {lab_pin.sym} 1180 1760 0 0 {name=l354 lab=dl3}
C {lab_pin.sym} 1220 1760 0 1 {name=l355 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1760 0 0 {name=MPR4E L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1420 1730 0 1 {name=l356 lab=VREGR}
C {lab_pin.sym} 1420 1790 0 1 {name=l357 lab=ck1}
C {lab_pin.sym} 1380 1760 0 0 {name=l358 lab=dl3}
C {lab_pin.sym} 1420 1760 0 1 {name=l359 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1760 0 0 {name=MNR5 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1620 1730 0 1 {name=l360 lab=OUTD}
C {lab_pin.sym} 1620 1790 0 1 {name=l361 lab=VSS}
C {lab_pin.sym} 1580 1760 0 0 {name=l362 lab=ck1}
C {lab_pin.sym} 1620 1760 0 1 {name=l363 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1760 0 0 {name=MPR5 L=0.15 W=8.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1820 1730 0 1 {name=l364 lab=VREGR}
C {lab_pin.sym} 1820 1790 0 1 {name=l365 lab=OUTD}
C {lab_pin.sym} 1780 1760 0 0 {name=l366 lab=ck1}
C {lab_pin.sym} 1820 1760 0 1 {name=l367 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MNDL1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 20 1950 0 1 {name=l368 lab=dl1}
C {lab_pin.sym} 20 2010 0 1 {name=l369 lab=VSS}
C {lab_pin.sym} -20 1980 0 0 {name=l370 lab=ck0}
C {lab_pin.sym} 20 1980 0 1 {name=l371 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1980 0 0 {name=MPDL1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 220 1950 0 1 {name=l372 lab=VREGR}
C {lab_pin.sym} 220 2010 0 1 {name=l373 lab=dl1}
C {lab_pin.sym} 180 1980 0 0 {name=l374 lab=ck0}
C {lab_pin.sym} 220 1980 0 1 {name=l375 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 400 1980 0 0 {name=MNDL2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 420 1950 0 1 {name=l376 lab=dl2}
C {lab_pin.sym} 420 2010 0 1 {name=l377 lab=VSS}
C {lab_pin.sym} 380 1980 0 0 {name=l378 lab=dl1}
C {lab_pin.sym} 420 1980 0 1 {name=l379 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1980 0 0 {name=MPDL2 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 620 1950 0 1 {name=l380 lab=VREGR}
C {lab_pin.sym} 620 2010 0 1 {name=l381 lab=dl2}
C {lab_pin.sym} 580 1980 0 0 {name=l382 lab=dl1}
C {lab_pin.sym} 620 1980 0 1 {name=l383 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 800 1980 0 0 {name=MNDL3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 820 1950 0 1 {name=l384 lab=dl3}
C {lab_pin.sym} 820 2010 0 1 {name=l385 lab=VSS}
C {lab_pin.sym} 780 1980 0 0 {name=l386 lab=dl2}
C {lab_pin.sym} 820 1980 0 1 {name=l387 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1980 0 0 {name=MPDL3 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1020 1950 0 1 {name=l388 lab=VREGR}
C {lab_pin.sym} 1020 2010 0 1 {name=l389 lab=dl3}
C {lab_pin.sym} 980 1980 0 0 {name=l390 lab=dl2}
C {lab_pin.sym} 1020 1980 0 1 {name=l391 lab=VREGR}
T {1u/2u: one load on IN, drives both branches} -20 45 0 0 0.2 0.2 {}
T {1u/2u buffer: trim one stage after a moved OUTD 0.3 ps through this gate} 380 45 0 0 0.2 0.2 {}
T {1u/2u: sets the step of trim a} 780 45 0 0 0.2 0.2 {}
T {0.85u unit: 1.90 ps a step, 1.96 at ss cold} 1180 45 0 0 0.2 0.2 {}
T {minimum switch} 1380 45 0 0 0.2 0.2 {}
T {bottom plate high when off, never floating} 1580 45 0 0 0.2 0.2 {}
T {b and o both fall on a rising edge: a unit is worth the same on either} 180 485 0 0 0.2 0.2 {}
T {1u/2u: little fixed load on b} 780 485 0 0 0.2 0.2 {}
T {1u/2u: trim b steps as trim a} 1180 485 0 0 0.2 0.2 {}
T {0.85u as a0} 1580 485 0 0 0.2 0.2 {}
T {each bit split over b and o, so the step stays smooth} -20 925 0 0 0.2 0.2 {}
T {off unit: b and o carry 32 each} 580 925 0 0 0.2 0.2 {}
T {2u/4u: 55 ps edges on TRIG and the REFD wire} 1180 925 0 0 0.2 0.2 {}
T {1u/2u as i3, so the branches track} 1580 925 0 0 0.2 0.2 {}
T {2.4u unit: 21 ps at tt; eight, with p2's eight: OUTD - OUT 293 ps at trim 32, dither 4, the zero point less the detector's sampling delay} -20 1145 0 0 0.2 0.2 {}
T {1u/2u as i4} 180 1145 0 0 0.2 0.2 {}
T {2.5u unit: 14 ps at tt} 580 1145 0 0 0.2 0.2 {}
T {1u/2u as i5} 780 1145 0 0 0.2 0.2 {}
T {2.6u/5.2u: dither step 1.3 ps} 1180 1145 0 0 0.2 0.2 {}
T {two 0.68u units a dither step} 1580 1145 0 0 0.2 0.2 {}
T {2u/4u as o2, so the replica sees TRIG's edge} 1380 1365 0 0 0.2 0.2 {}
T {replica of the firing path} 1780 1365 0 0 0.2 0.2 {}
T {pull-down gate load} 1780 1585 0 0 0.2 0.2 {}
T {window ramp as load} -20 1805 0 0 0.2 0.2 {}
T {same size as the tap load in inj_switch} 380 1805 0 0 0.2 0.2 {}
T {r3, r4 (a NAND, 6u in series) and r5 set the sampling instant on the boundary} 780 1805 0 0 0.2 0.2 {}
T {r4 is a NAND with ck0 delayed: OUTD is a pulse of about 1 ns, so the detector is reset, and loads the ring node the same, for the rest of the cycle} 1180 1805 0 0 0.2 0.2 {}
T {dl1 minimum size, to spare ck0; dl2, dl3 0.5u channels: a pulse of 0.93 ns at tt, 1.13 ns at ss cold, 0.79 ns at ff hot, past the comparator's regeneration} -20 2025 0 0 0.2 0.2 {}
