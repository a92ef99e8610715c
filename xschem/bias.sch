v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p2 lab=EN}
C {opin.sym} -600 120 0 0 {name=p3 lab=VBN}
C {opin.sym} -600 160 0 0 {name=p4 lab=VBP}
C {opin.sym} -600 200 0 0 {name=p5 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 W=20 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p6 lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=p7 lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=p8 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=p9 lab=VDD}
T {l 1 for supply rejection, w 20 keeps vbp up at ss_cold} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4 W=20 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=p10 lab=VBP}
C {lab_pin.sym} 380 0 0 0 {name=p11 lab=VBP}
C {lab_pin.sym} 420 -30 0 1 {name=p12 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=p13 lab=VDD}
T {matches m3} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 W=2 L=2 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p14 lab=VBN}
C {lab_pin.sym} -20 300 0 0 {name=p15 lab=VBN}
C {lab_pin.sym} 20 330 0 1 {name=p16 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=p17 lab=VSS}
T {5 units of w 2 l 2, vbn 0.76 v at 25 ua} -40 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M2 W=2 L=2 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=p18 lab=VBP}
C {lab_pin.sym} 380 300 0 0 {name=p19 lab=VBN}
C {lab_pin.sym} 420 330 0 1 {name=p20 lab=degen}
C {lab_pin.sym} 420 300 0 1 {name=p21 lab=VSS}
T {4 x m1} 360 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 550 0 0 {name=R1 L=2.6 mult=1 model=res_high_po_0p35}
C {lab_pin.sym} 420 520 0 1 {name=p22 lab=degen}
C {lab_pin.sym} 420 580 0 1 {name=p23 lab=VSS}
C {lab_pin.sym} 400 550 0 0 {name=p24 lab=VSS}
T {2.8 kohm sets 25 ua and a flat vbn} 380 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M5 W=20 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=p25 lab=diode}
C {lab_pin.sym} 780 0 0 0 {name=p26 lab=VBP}
C {lab_pin.sym} 820 -30 0 1 {name=p27 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=p28 lab=VDD}
T {copy of the core current} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M6 W=2 L=2 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=p29 lab=diode}
C {lab_pin.sym} 780 300 0 0 {name=p30 lab=diode}
C {lab_pin.sym} 820 330 0 1 {name=p31 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=p32 lab=VSS}
T {6 units set vref to 0.745 v} 760 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 0 0 0 {name=R2 L=170 mult=1 model=res_xhigh_po_0p35}
C {lab_pin.sym} 1200 -30 0 1 {name=p33 lab=filter_in}
C {lab_pin.sym} 1200 30 0 1 {name=p34 lab=VREF}
C {lab_pin.sym} 1180 0 0 0 {name=p35 lab=VSS}
T {1.25 mohm, pole near 1.5 khz for the ldo noise} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=M15 W=5 L=5 nf=1 mult=400 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} 1180 300 0 0 {name=p70 lab=VREF}
C {lab_pin.sym} 1220 330 0 1 {name=p37 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=p71 lab=VSS}
T {85 pf in inversion at 0.75 v} 1160 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M7 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=p38 lab=startup}
C {lab_pin.sym} 1580 0 0 0 {name=p39 lab=enable_n}
C {lab_pin.sym} 1620 -30 0 1 {name=p40 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=p41 lab=VDD}
T {weak pull-up, about 1.4 ua} 1560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M8 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=p42 lab=startup}
C {lab_pin.sym} 1580 300 0 0 {name=p43 lab=VBN}
C {lab_pin.sym} 1620 330 0 1 {name=p44 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=p45 lab=VSS}
T {outpulls m7 once vbn is up} 1560 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M9 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p46 lab=VBP}
C {lab_pin.sym} 1980 0 0 0 {name=p47 lab=startup}
C {lab_pin.sym} 2020 30 0 1 {name=p48 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=p49 lab=VSS}
T {pulls vbp low until the core runs} 1960 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=p50 lab=startup}
C {lab_pin.sym} 1980 300 0 0 {name=p51 lab=enable_n}
C {lab_pin.sym} 2020 330 0 1 {name=p52 lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=p53 lab=VSS}
T {start-up off while disabled} 1960 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=p54 lab=enable_n}
C {lab_pin.sym} 2380 0 0 0 {name=p55 lab=EN}
C {lab_pin.sym} 2420 -30 0 1 {name=p56 lab=VDD}
C {lab_pin.sym} 2420 0 0 1 {name=p57 lab=VDD}
T {minimum inverter} 2360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=p58 lab=enable_n}
C {lab_pin.sym} 2380 300 0 0 {name=p59 lab=EN}
C {lab_pin.sym} 2420 330 0 1 {name=p60 lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=p61 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=p62 lab=VBP}
C {lab_pin.sym} 2780 0 0 0 {name=p63 lab=EN}
C {lab_pin.sym} 2820 -30 0 1 {name=p64 lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=p65 lab=VDD}
T {vbp to vdd when off} 2760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=p66 lab=VBN}
C {lab_pin.sym} 2780 300 0 0 {name=p67 lab=enable_n}
C {lab_pin.sym} 2820 330 0 1 {name=p68 lab=VSS}
C {lab_pin.sym} 2820 300 0 1 {name=p69 lab=VSS}
T {vbn to vss when off} 2760 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=M16 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=p72 lab=diode}
C {lab_pin.sym} 3180 0 0 0 {name=p73 lab=start}
C {lab_pin.sym} 3220 30 0 1 {name=p74 lab=VREF}
C {lab_pin.sym} 3220 0 0 1 {name=p75 lab=VSS}
T {shorts r2 while starting, lvt and w 4 for ss_cold} 3160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3200 300 0 0 {name=R3 L=330 mult=1 model=res_xhigh_po_0p35}
C {lab_pin.sym} 3200 270 0 1 {name=p76 lab=EN}
C {lab_pin.sym} 3200 330 0 1 {name=p77 lab=enable_slow}
C {lab_pin.sym} 3180 300 0 0 {name=p78 lab=VSS}
T {2.4 mohm} 3160 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 0 0 0 {name=C2 W=30 L=33 MF=2 model=cap_mim_m3_1}
C {lab_pin.sym} 3600 -30 0 1 {name=p79 lab=enable_slow}
C {lab_pin.sym} 3600 30 0 1 {name=p80 lab=VSS}
T {4 pf, start ends 3.6 to 6.1 us after en, once a cold vref has charged} 3560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 300 0 0 {name=M17 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 330 0 1 {name=p81 lab=start_pullup}
C {lab_pin.sym} 3580 300 0 0 {name=p82 lab=enable_slow}
C {lab_pin.sym} 3620 270 0 1 {name=p83 lab=VDD}
C {lab_pin.sym} 3620 300 0 1 {name=p84 lab=VDD}
T {l 1 limits the current on the slow edge} 3560 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 300 0 0 {name=M18 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 270 0 1 {name=p85 lab=start}
C {lab_pin.sym} 3980 300 0 0 {name=p86 lab=enable_slow}
C {lab_pin.sym} 4020 330 0 1 {name=p87 lab=VSS}
C {lab_pin.sym} 4020 300 0 1 {name=p88 lab=VSS}
T {l 1 limits the current on the slow edge} 3960 345 0 0 0.2 0.2 {}
T {mirror units at tt: nfet_01v8 W=2 L=2 on VBN gives 4.9 uA (Vds >= 0.2 V), pfet_01v8 W=20 L=1 on VBP gives 25 uA} -600 700 0 0 0.25 0.25 {}
T {both follow the core current, about 0.7 x at ss_cold and 1.55 x at ff_hot} -600 740 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=p89 lab=start}
C {lab_pin.sym} -20 1000 0 0 {name=p90 lab=enable_n}
C {lab_pin.sym} 20 970 0 1 {name=p91 lab=start_pullup}
C {lab_pin.sym} 20 1000 0 1 {name=p92 lab=VDD}
T {nor with m17, start only while en is high} -40 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=p93 lab=start}
C {lab_pin.sym} 380 1000 0 0 {name=p94 lab=enable_n}
C {lab_pin.sym} 420 1030 0 1 {name=p95 lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=p96 lab=VSS}
T {holds start low while en is low} 360 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=p97 lab=enable_slow}
C {lab_pin.sym} 780 1000 0 0 {name=p98 lab=enable_n}
C {lab_pin.sym} 820 1030 0 1 {name=p99 lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=p100 lab=VSS}
T {empties c2 while en is low} 760 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=M22 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=p101 lab=diode}
C {lab_pin.sym} 1180 1000 0 0 {name=p102 lab=EN}
C {lab_pin.sym} 1220 1030 0 1 {name=p103 lab=filter_in}
C {lab_pin.sym} 1220 1000 0 1 {name=p104 lab=VSS}
T {holds vref while en is low, wide so the filter is as it was} 1160 1045 0 0 0.2 0.2 {}
