v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=VREGR}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=NODE}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=EN}
C {opin.sym} -600 -400 0 0 {name=p6 lab=Q}
C {opin.sym} -600 -360 0 0 {name=p7 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MEN L=0.15 W=12.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=tl}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MCK L=0.15 W=8.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 220 -30 0 1 {name=l12 lab=tail}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=tl}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 220 0 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MIP L=0.5 W=8.0 nf=2 mult=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 -30 0 1 {name=l16 lab=dp}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=NODE}
C {lab_pin.sym} 420 0 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MIN L=0.5 W=8.0 nf=2 mult=1 model=nfet_01v8_lvt}
C {lab_pin.sym} 620 -30 0 1 {name=l20 lab=dn}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 620 0 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MXP L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 820 -30 0 1 {name=l24 lab=xp}
C {lab_pin.sym} 820 30 0 1 {name=l25 lab=dp}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=xn}
C {lab_pin.sym} 820 0 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MXN L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1020 -30 0 1 {name=l28 lab=xn}
C {lab_pin.sym} 1020 30 0 1 {name=l29 lab=dn}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=xp}
C {lab_pin.sym} 1020 0 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MLP L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 20 190 0 1 {name=l32 lab=VREGR}
C {lab_pin.sym} 20 250 0 1 {name=l33 lab=xp}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=xn}
C {lab_pin.sym} 20 220 0 1 {name=l35 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MLN L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 220 190 0 1 {name=l36 lab=VREGR}
C {lab_pin.sym} 220 250 0 1 {name=l37 lab=xn}
C {lab_pin.sym} 180 220 0 0 {name=l38 lab=xp}
C {lab_pin.sym} 220 220 0 1 {name=l39 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=MRXP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 420 190 0 1 {name=l40 lab=VREGR}
C {lab_pin.sym} 420 250 0 1 {name=l41 lab=xp}
C {lab_pin.sym} 380 220 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 420 220 0 1 {name=l43 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 600 220 0 0 {name=MRXN L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 620 190 0 1 {name=l44 lab=VREGR}
C {lab_pin.sym} 620 250 0 1 {name=l45 lab=xn}
C {lab_pin.sym} 580 220 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 620 220 0 1 {name=l47 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 800 220 0 0 {name=MRDP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 820 190 0 1 {name=l48 lab=VREGR}
C {lab_pin.sym} 820 250 0 1 {name=l49 lab=dp}
C {lab_pin.sym} 780 220 0 0 {name=l50 lab=CLK}
C {lab_pin.sym} 820 220 0 1 {name=l51 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 1000 220 0 0 {name=MRDN L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1020 190 0 1 {name=l52 lab=VREGR}
C {lab_pin.sym} 1020 250 0 1 {name=l53 lab=dn}
C {lab_pin.sym} 980 220 0 0 {name=l54 lab=CLK}
C {lab_pin.sym} 1020 220 0 1 {name=l55 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNQa L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 20 410 0 1 {name=l56 lab=Q}
C {lab_pin.sym} 20 470 0 1 {name=l57 lab=q_0}
C {lab_pin.sym} -20 440 0 0 {name=l58 lab=xp}
C {lab_pin.sym} 20 440 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=MNQb L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 220 410 0 1 {name=l60 lab=q_0}
C {lab_pin.sym} 220 470 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 180 440 0 0 {name=l62 lab=QB}
C {lab_pin.sym} 220 440 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 440 0 0 {name=MPQa L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 420 410 0 1 {name=l64 lab=VREGR}
C {lab_pin.sym} 420 470 0 1 {name=l65 lab=Q}
C {lab_pin.sym} 380 440 0 0 {name=l66 lab=xp}
C {lab_pin.sym} 420 440 0 1 {name=l67 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=MPQb L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 620 410 0 1 {name=l68 lab=VREGR}
C {lab_pin.sym} 620 470 0 1 {name=l69 lab=Q}
C {lab_pin.sym} 580 440 0 0 {name=l70 lab=QB}
C {lab_pin.sym} 620 440 0 1 {name=l71 lab=VREGR}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=MNQBa L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 820 410 0 1 {name=l72 lab=QB}
C {lab_pin.sym} 820 470 0 1 {name=l73 lab=qb_0}
C {lab_pin.sym} 780 440 0 0 {name=l74 lab=xn}
C {lab_pin.sym} 820 440 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 440 0 0 {name=MNQBb L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 1020 410 0 1 {name=l76 lab=qb_0}
C {lab_pin.sym} 1020 470 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 980 440 0 0 {name=l78 lab=Q}
C {lab_pin.sym} 1020 440 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=MPQBa L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1220 410 0 1 {name=l80 lab=VREGR}
C {lab_pin.sym} 1220 470 0 1 {name=l81 lab=QB}
C {lab_pin.sym} 1180 440 0 0 {name=l82 lab=xn}
C {lab_pin.sym} 1220 440 0 1 {name=l83 lab=VREGR}
C {sky130_fd_pr/pfet_01v8.sym} 1400 440 0 0 {name=MPQBb L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8}
C {lab_pin.sym} 1420 410 0 1 {name=l84 lab=VREGR}
C {lab_pin.sym} 1420 470 0 1 {name=l85 lab=QB}
C {lab_pin.sym} 1380 440 0 0 {name=l86 lab=Q}
C {lab_pin.sym} 1420 440 0 1 {name=l87 lab=VREGR}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 660 0 0 {name=RT L=40.0 model=res_high_po_1p41 mult=1}
C {lab_pin.sym} 0 630 0 1 {name=l88 lab=VREGR}
C {lab_pin.sym} 0 690 0 1 {name=l89 lab=ref}
C {lab_pin.sym} -20 660 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 660 0 0 {name=RB L=40.0 model=res_high_po_1p41 mult=1}
C {lab_pin.sym} 200 630 0 1 {name=l91 lab=ref}
C {lab_pin.sym} 200 690 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 180 660 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=MDEC L=10.0 W=20.0 nf=1 mult=1 model=nfet_01v8}
C {lab_pin.sym} 420 630 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 420 690 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 380 660 0 0 {name=l96 lab=ref}
C {lab_pin.sym} 420 660 0 1 {name=l97 lab=VSS}
T {no tail current while EN is low} -20 45 0 0 0.2 0.2 {}
T {8u x 0.5u: pair sigma 3.9 mV (pelgrom)} 380 45 0 0 0.2 0.2 {}
T {precharge} 380 265 0 0 0.2 0.2 {}
T {2u: drives the logic buffers} -20 485 0 0 0.2 0.2 {}
T {1.41u x 40u poly: ratio sigma 0.4%} -20 705 0 0 0.2 0.2 {}
T {about 1.7 pF against kickback} 380 705 0 0 0.2 0.2 {}
