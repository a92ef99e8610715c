v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p2 lab=EN}
C {ipin.sym} -600 120 0 0 {name=p3 lab=VREF}
C {ipin.sym} -600 160 0 0 {name=p4 lab=VBN}
C {opin.sym} -600 200 0 0 {name=p5 lab=VOUT}
C {opin.sym} -600 240 0 0 {name=p400 lab=RDY}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 W=40 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p6 lab=diode}
C {lab_pin.sym} -20 0 0 0 {name=p7 lab=diode}
C {lab_pin.sym} 20 -30 0 1 {name=p8 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=p9 lab=VDD}
T {l 2 for low flicker, its gm a third of the pair's} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4 W=40 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=p10 lab=stage1}
C {lab_pin.sym} 380 0 0 0 {name=p11 lab=diode}
C {lab_pin.sym} 420 -30 0 1 {name=p12 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=p13 lab=VDD}
T {matches m3} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M1 W=20 L=1 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p14 lab=diode}
C {lab_pin.sym} 780 0 0 0 {name=p15 lab=VREF}
C {lab_pin.sym} 820 30 0 1 {name=p16 lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=p17 lab=VSS}
T {160 um wide for gm/id near 20 and low flicker} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M2 W=20 L=1 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p18 lab=stage1}
C {lab_pin.sym} 1180 0 0 0 {name=p19 lab=feedback}
C {lab_pin.sym} 1220 30 0 1 {name=p20 lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=p21 lab=VSS}
T {matches m1} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 W=2 L=2 nf=1 mult=18 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p22 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=p23 lab=vbn_filtered}
C {lab_pin.sym} 1620 30 0 1 {name=p24 lab=tail_off}
C {lab_pin.sym} 1620 0 0 1 {name=p25 lab=VSS}
T {18 bias units, 56 ua tail sets the pair's noise} 1560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p26 lab=tail_off}
C {lab_pin.sym} 1980 0 0 0 {name=p27 lab=EN}
C {lab_pin.sym} 2020 30 0 1 {name=p28 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=p29 lab=VSS}
T {enable switch} 1960 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7 W=2.5 L=0.5 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=p30 lab=gate}
C {lab_pin.sym} -20 300 0 0 {name=p31 lab=stage1}
C {lab_pin.sym} 20 270 0 1 {name=p32 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=p33 lab=VDD}
T {l 0.5 brings its vsg to m3's} -40 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M8 W=2 L=2 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=p34 lab=gate}
C {lab_pin.sym} 380 300 0 0 {name=p35 lab=vbn_filtered}
C {lab_pin.sym} 420 330 0 1 {name=p36 lab=sink_off}
C {lab_pin.sym} 420 300 0 1 {name=p37 lab=VSS}
T {outsinks the tail, so slewing through c1 cannot lift the gate} 360 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M9 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=p38 lab=sink_off}
C {lab_pin.sym} 780 300 0 0 {name=p39 lab=EN}
C {lab_pin.sym} 820 330 0 1 {name=p40 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=p41 lab=VSS}
T {enable switch} 760 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M10 W=800 L=0.25 nf=80 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=p42 lab=VOUT}
C {lab_pin.sym} 1180 300 0 0 {name=p43 lab=gate}
C {lab_pin.sym} 1220 270 0 1 {name=p44 lab=VDD}
C {lab_pin.sym} 1220 300 0 1 {name=p45 lab=VDD}
T {3 ma at 1.71 v and -40 c, l 0.25 for psrr} 1160 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=p46 lab=gate}
C {lab_pin.sym} 1580 300 0 0 {name=p47 lab=EN}
C {lab_pin.sym} 1620 270 0 1 {name=p48 lab=VDD}
C {lab_pin.sym} 1620 300 0 1 {name=p49 lab=VDD}
T {pass gate to vdd when off} 1560 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=C1 W=20 L=25 MF=24 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=p50 lab=stage1}
C {lab_pin.sym} 2000 330 0 1 {name=p51 lab=zero}
T {24 pf miller cap for the larger pair} 1960 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 600 0 0 {name=R1 L=4.5 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=p52 lab=gate}
C {lab_pin.sym} 0 570 0 1 {name=p53 lab=zero}
C {lab_pin.sym} -20 600 0 0 {name=p54 lab=VSS}
T {4.9 kohm zero, unity gain near 14 mhz} -40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 600 0 0 {name=R2 L=34 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 400 630 0 1 {name=p55 lab=feedback}
C {lab_pin.sym} 400 570 0 1 {name=p56 lab=VOUT}
C {lab_pin.sym} 380 600 0 0 {name=p57 lab=VSS}
T {37 kohm, vout = 2 vref, 20 ua} 360 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 600 0 0 {name=R3 L=34 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=p58 lab=VSS}
C {lab_pin.sym} 800 570 0 1 {name=p59 lab=feedback}
C {lab_pin.sym} 780 600 0 0 {name=p60 lab=VSS}
T {matches r2} 760 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C3 W=30 L=30 MF=30 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=p61 lab=VOUT}
C {lab_pin.sym} 1200 630 0 1 {name=p62 lab=feedback}
T {54 pf, unity noise gain and a quiet divider above 160 khz} 1160 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C2 W=30 L=30 MF=165 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=p63 lab=VOUT}
C {lab_pin.sym} 1600 630 0 1 {name=p64 lab=VSS}
T {300 pf holds the load pulses} 1560 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M12 W=5 L=5 nf=1 mult=1400 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=p65 lab=VSS}
C {lab_pin.sym} 1980 600 0 0 {name=p66 lab=VOUT}
C {lab_pin.sym} 2020 630 0 1 {name=p67 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=p68 lab=VSS}
T {290 pf more filters the amplifier above its 10 mhz bandwidth} 1960 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 900 0 0 {name=R4 L=27 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 930 0 1 {name=p69 lab=vbn_filtered}
C {lab_pin.sym} 0 870 0 1 {name=p70 lab=VBN}
C {lab_pin.sym} -20 900 0 0 {name=p71 lab=VSS}
T {200 kohm, pole near 400 khz with m13} -40 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 900 0 0 {name=M13 W=5 L=5 nf=1 mult=10 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=p72 lab=VSS}
C {lab_pin.sym} 380 900 0 0 {name=p73 lab=vbn_filtered}
C {lab_pin.sym} 420 930 0 1 {name=p74 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=p75 lab=VSS}
T {2 pf, settles in 2 us} 360 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=p76 lab=enable_n}
C {lab_pin.sym} 780 900 0 0 {name=p77 lab=EN}
C {lab_pin.sym} 820 870 0 1 {name=p78 lab=VDD}
C {lab_pin.sym} 820 900 0 1 {name=p79 lab=VDD}
T {minimum inverter} 760 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=p80 lab=enable_n}
C {lab_pin.sym} 1180 900 0 0 {name=p81 lab=EN}
C {lab_pin.sym} 1220 930 0 1 {name=p82 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=p83 lab=VSS}
T {minimum inverter} 1160 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=p84 lab=VOUT}
C {lab_pin.sym} 1580 900 0 0 {name=p85 lab=enable_n}
C {lab_pin.sym} 1620 930 0 1 {name=p86 lab=VSS}
C {lab_pin.sym} 1620 900 0 1 {name=p87 lab=VSS}
T {empties the 590 pf output when off} 1560 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 900 0 0 {name=R5 L=330 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 2000 930 0 1 {name=p88 lab=enable_slow}
C {lab_pin.sym} 2000 870 0 1 {name=p89 lab=EN}
C {lab_pin.sym} 1980 900 0 0 {name=p90 lab=VSS}
T {2.4 mohm} 1960 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C4 W=30 L=33 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=p91 lab=enable_slow}
C {lab_pin.sym} 0 1230 0 1 {name=p92 lab=VSS}
T {4 pf, start ends 3.6 to 6 us after en, with the bias's} -40 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M17 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=p93 lab=start}
C {lab_pin.sym} 380 1200 0 0 {name=p94 lab=enable_slow}
C {lab_pin.sym} 420 1170 0 1 {name=p95 lab=VDD}
C {lab_pin.sym} 420 1200 0 1 {name=p96 lab=VDD}
T {l 1 limits the current on the slow edge} 360 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M18 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=p97 lab=start}
C {lab_pin.sym} 780 1200 0 0 {name=p98 lab=enable_slow}
C {lab_pin.sym} 820 1230 0 1 {name=p99 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=p100 lab=VSS}
T {l 1 limits the current on the slow edge} 760 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=p101 lab=start_n}
C {lab_pin.sym} 1180 1200 0 0 {name=p102 lab=start}
C {lab_pin.sym} 1220 1170 0 1 {name=p103 lab=VDD}
C {lab_pin.sym} 1220 1200 0 1 {name=p104 lab=VDD}
T {minimum inverter} 1160 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=p105 lab=start_n}
C {lab_pin.sym} 1580 1200 0 0 {name=p106 lab=start}
C {lab_pin.sym} 1620 1230 0 1 {name=p107 lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=p108 lab=VSS}
T {minimum inverter} 1560 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=M19 W=200 L=0.15 nf=10 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=p109 lab=divider_top}
C {lab_pin.sym} 1980 1200 0 0 {name=p110 lab=start_late_n}
C {lab_pin.sym} 2020 1170 0 1 {name=p111 lab=VOUT}
C {lab_pin.sym} 2020 1200 0 1 {name=p112 lab=VDD}
T {25 ohm, so its drop and m20's differ by under 10 ohm at every corner} 1960 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1500 0 0 {name=R6 L=8.5 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 1 {name=p113 lab=divider_mid}
C {lab_pin.sym} 0 1470 0 1 {name=p114 lab=divider_top}
C {lab_pin.sym} -20 1500 0 0 {name=p115 lab=VSS}
T {9.25 kohm, c3 then charges in 0.4 us while starting} -40 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1500 0 0 {name=R7 L=8.5 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 400 1530 0 1 {name=p116 lab=divider_bottom}
C {lab_pin.sym} 400 1470 0 1 {name=p117 lab=divider_mid}
C {lab_pin.sym} 380 1500 0 0 {name=p118 lab=VSS}
T {matches r6} 360 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=p119 lab=start_fast}
C {lab_pin.sym} 780 1500 0 0 {name=p120 lab=start_n}
C {lab_pin.sym} 820 1470 0 1 {name=p121 lab=VDD}
C {lab_pin.sym} 820 1500 0 1 {name=p122 lab=VDD}
T {minimum inverter} 760 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=p123 lab=start_fast}
C {lab_pin.sym} 1180 1500 0 0 {name=p124 lab=start_n}
C {lab_pin.sym} 1220 1530 0 1 {name=p125 lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=p126 lab=VSS}
T {minimum inverter} 1160 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M20 W=36 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=p127 lab=divider_bottom}
C {lab_pin.sym} 1580 1500 0 0 {name=p128 lab=start_late}
C {lab_pin.sym} 1620 1530 0 1 {name=p129 lab=VSS}
C {lab_pin.sym} 1620 1500 0 1 {name=p130 lab=VSS}
T {matches m19's drop} 1560 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1800 0 0 {name=M25 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=p131 lab=divider_mid}
C {lab_pin.sym} 380 1800 0 0 {name=p132 lab=start_fast}
C {lab_pin.sym} 420 1830 0 1 {name=p133 lab=feedback}
C {lab_pin.sym} 420 1800 0 1 {name=p134 lab=VSS}
T {lvt for 0.77 v at ss_cold, no pmos whose well would couple vdd in} 360 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=p135 lab=enable_slow}
C {lab_pin.sym} 780 1800 0 0 {name=p136 lab=enable_n}
C {lab_pin.sym} 820 1830 0 1 {name=p137 lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=p138 lab=VSS}
T {empties c4 while en is low} 760 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=M27 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=p139 lab=start_late_n}
C {lab_pin.sym} 1180 1800 0 0 {name=p140 lab=start_fast}
C {lab_pin.sym} 1220 1770 0 1 {name=p141 lab=VDD}
C {lab_pin.sym} 1220 1800 0 1 {name=p142 lab=VDD}
T {weak, so m19 opens slowly with c6} 1160 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=M28 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=p143 lab=start_late_n}
C {lab_pin.sym} 1580 1800 0 0 {name=p144 lab=start_fast}
C {lab_pin.sym} 1620 1830 0 1 {name=p145 lab=VSS}
C {lab_pin.sym} 1620 1800 0 1 {name=p146 lab=VSS}
T {closes m19 at once} 1560 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 3300 0 0 {name=R10 L=13.6 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 400 3270 0 1 {name=p147 lab=VOUT}
C {lab_pin.sym} 400 3330 0 1 {name=p148 lab=divider_top}
C {lab_pin.sym} 380 3300 0 0 {name=p149 lab=VSS}
T {100 kohm holds the idle divider at vout, so its operating point is defined} 360 3345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3000 0 0 {name=C6 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 2970 0 1 {name=p150 lab=start_late_n}
C {lab_pin.sym} 2000 3030 0 1 {name=p151 lab=VSS}
T {1 pf, so m19 opens over 200 ns} 1960 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=p152 lab=start_late}
C {lab_pin.sym} 1980 1800 0 0 {name=p153 lab=start_late_n}
C {lab_pin.sym} 2020 1770 0 1 {name=p154 lab=VDD}
C {lab_pin.sym} 2020 1800 0 1 {name=p155 lab=VDD}
T {minimum inverter} 1960 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M30 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=p156 lab=start_late}
C {lab_pin.sym} -20 2100 0 0 {name=p157 lab=start_late_n}
C {lab_pin.sym} 20 2130 0 1 {name=p158 lab=VSS}
C {lab_pin.sym} 20 2100 0 1 {name=p159 lab=VSS}
T {l 10, so m20 also opens slowly} -40 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 2100 0 0 {name=R8 L=395 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 400 2070 0 1 {name=p160 lab=EN}
C {lab_pin.sym} 400 2130 0 1 {name=p161 lab=ready_slow}
C {lab_pin.sym} 380 2100 0 0 {name=p162 lab=VSS}
T {2.9 mohm} 360 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2100 0 0 {name=C5 W=30 L=33 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 2070 0 1 {name=p163 lab=ready_slow}
C {lab_pin.sym} 800 2130 0 1 {name=p164 lab=VSS}
T {4 pf, ready 4.4 to 7.2 us after en} 760 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=p165 lab=ready_slow}
C {lab_pin.sym} 1180 2100 0 0 {name=p166 lab=enable_n}
C {lab_pin.sym} 1220 2130 0 1 {name=p167 lab=VSS}
C {lab_pin.sym} 1220 2100 0 1 {name=p168 lab=VSS}
T {empties c5 while en is low} 1160 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2100 0 0 {name=M32 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 1 {name=p169 lab=timer_n}
C {lab_pin.sym} 1580 2100 0 0 {name=p170 lab=ready_slow}
C {lab_pin.sym} 1620 2070 0 1 {name=p171 lab=VDD}
C {lab_pin.sym} 1620 2100 0 1 {name=p172 lab=VDD}
T {l 1 limits the current on the slow edge} 1560 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=M33 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=p173 lab=timer_n}
C {lab_pin.sym} 1980 2100 0 0 {name=p174 lab=ready_slow}
C {lab_pin.sym} 2020 2130 0 1 {name=p175 lab=VSS}
C {lab_pin.sym} 2020 2100 0 1 {name=p176 lab=VSS}
T {l 1 limits the current on the slow edge} 1960 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=p177 lab=timer_done}
C {lab_pin.sym} -20 2400 0 0 {name=p178 lab=timer_n}
C {lab_pin.sym} 20 2370 0 1 {name=p179 lab=VDD}
C {lab_pin.sym} 20 2400 0 1 {name=p180 lab=VDD}
T {minimum inverter} -40 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=p181 lab=timer_done}
C {lab_pin.sym} 380 2400 0 0 {name=p182 lab=timer_n}
C {lab_pin.sym} 420 2430 0 1 {name=p183 lab=VSS}
C {lab_pin.sym} 420 2400 0 1 {name=p184 lab=VSS}
T {minimum inverter} 360 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2400 0 0 {name=M36 W=1 L=1 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=p185 lab=compare_out}
C {lab_pin.sym} 780 2400 0 0 {name=p186 lab=feedback}
C {lab_pin.sym} 820 2430 0 1 {name=p187 lab=compare_tail}
C {lab_pin.sym} 820 2400 0 1 {name=p188 lab=VSS}
T {twice m37, so it trips 30 to 45 mv below vref} 760 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2400 0 0 {name=M37 W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=p189 lab=compare_mirror}
C {lab_pin.sym} 1180 2400 0 0 {name=p190 lab=VREF}
C {lab_pin.sym} 1220 2430 0 1 {name=p191 lab=compare_tail}
C {lab_pin.sym} 1220 2400 0 1 {name=p192 lab=VSS}
T {1 um2, so the comparator loads the feedback node and vref little} 1160 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=M38 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2430 0 1 {name=p193 lab=compare_mirror}
C {lab_pin.sym} 1580 2400 0 0 {name=p194 lab=compare_mirror}
C {lab_pin.sym} 1620 2370 0 1 {name=p195 lab=VDD}
C {lab_pin.sym} 1620 2400 0 1 {name=p196 lab=VDD}
T {mirror load} 1560 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=M39 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 1 {name=p197 lab=compare_out}
C {lab_pin.sym} 1980 2400 0 0 {name=p198 lab=compare_mirror}
C {lab_pin.sym} 2020 2370 0 1 {name=p199 lab=VDD}
C {lab_pin.sym} 2020 2400 0 1 {name=p200 lab=VDD}
T {matches m38} 1960 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=M40 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=p201 lab=compare_tail}
C {lab_pin.sym} -20 2700 0 0 {name=p202 lab=vbn_filtered}
C {lab_pin.sym} 20 2730 0 1 {name=p203 lab=VSS}
C {lab_pin.sym} 20 2700 0 1 {name=p204 lab=VSS}
T {quarter bias unit, 1.2 ua at tt} -40 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2700 0 0 {name=M41 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2730 0 1 {name=p205 lab=regulating}
C {lab_pin.sym} 380 2700 0 0 {name=p206 lab=compare_out}
C {lab_pin.sym} 420 2670 0 1 {name=p207 lab=VDD}
C {lab_pin.sym} 420 2700 0 1 {name=p208 lab=VDD}
T {minimum inverter} 360 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2700 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2670 0 1 {name=p209 lab=regulating}
C {lab_pin.sym} 780 2700 0 0 {name=p210 lab=compare_out}
C {lab_pin.sym} 820 2730 0 1 {name=p211 lab=VSS}
C {lab_pin.sym} 820 2700 0 1 {name=p212 lab=VSS}
T {minimum inverter} 760 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2700 0 0 {name=M43 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2730 0 1 {name=p213 lab=ready_n}
C {lab_pin.sym} 1180 2700 0 0 {name=p214 lab=EN}
C {lab_pin.sym} 1220 2670 0 1 {name=p215 lab=VDD}
C {lab_pin.sym} 1220 2700 0 1 {name=p216 lab=VDD}
T {nand3, rdy falls with en} 1160 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2700 0 0 {name=M44 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2730 0 1 {name=p217 lab=ready_n}
C {lab_pin.sym} 1580 2700 0 0 {name=p218 lab=timer_done}
C {lab_pin.sym} 1620 2670 0 1 {name=p219 lab=VDD}
C {lab_pin.sym} 1620 2700 0 1 {name=p220 lab=VDD}
T {nand3} 1560 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2700 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2730 0 1 {name=p221 lab=ready_n}
C {lab_pin.sym} 1980 2700 0 0 {name=p222 lab=regulating}
C {lab_pin.sym} 2020 2670 0 1 {name=p223 lab=VDD}
C {lab_pin.sym} 2020 2700 0 1 {name=p224 lab=VDD}
T {nand3} 1960 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=M46 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=p225 lab=ready_n}
C {lab_pin.sym} -20 3000 0 0 {name=p226 lab=EN}
C {lab_pin.sym} 20 3030 0 1 {name=p227 lab=ready_stack1}
C {lab_pin.sym} 20 3000 0 1 {name=p228 lab=VSS}
T {three wide for the stack} -40 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3000 0 0 {name=M47 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=p229 lab=ready_stack1}
C {lab_pin.sym} 380 3000 0 0 {name=p230 lab=timer_done}
C {lab_pin.sym} 420 3030 0 1 {name=p231 lab=ready_stack2}
C {lab_pin.sym} 420 3000 0 1 {name=p232 lab=VSS}
T {nand3} 360 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3000 0 0 {name=M48 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2970 0 1 {name=p233 lab=ready_stack2}
C {lab_pin.sym} 780 3000 0 0 {name=p234 lab=regulating}
C {lab_pin.sym} 820 3030 0 1 {name=p235 lab=VSS}
C {lab_pin.sym} 820 3000 0 1 {name=p236 lab=VSS}
T {nand3} 760 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3000 0 0 {name=M49 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3030 0 1 {name=p237 lab=RDY}
C {lab_pin.sym} 1180 3000 0 0 {name=p238 lab=ready_n}
C {lab_pin.sym} 1220 2970 0 1 {name=p239 lab=VDD}
C {lab_pin.sym} 1220 3000 0 1 {name=p240 lab=VDD}
T {drives the wire to the logic} 1160 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3000 0 0 {name=M50 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 1 {name=p241 lab=RDY}
C {lab_pin.sym} 1580 3000 0 0 {name=p242 lab=ready_n}
C {lab_pin.sym} 1620 3030 0 1 {name=p243 lab=VSS}
C {lab_pin.sym} 1620 3000 0 1 {name=p244 lab=VSS}
T {drives the wire to the logic} 1560 3045 0 0 0.2 0.2 {}
T {m25 opens as start ends, before m19 and m20, so the start divider's current stops with the feedback node already isolated} -600 3300 0 0 0.25 0.25 {}
T {rdy rises once en is high, the ready timer has run and the comparator sees the feedback node within 30 to 45 mv of vref} -600 3340 0 0 0.25 0.25 {}
