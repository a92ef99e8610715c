* behavioural stand-in for cntwin: the counter runs in the loop's d_cosim instance
* (benches/behavioural/cntwin.sv); this cell only hands its nets to the top level
.global cw_ck0 cw_ck1 cw_ck2 cw_refd cw_win0 cw_win1 cw_win2
.subckt cntwin VDD VSS CK2 CK1 CK0 REF REFD p5 p4 p3 p2 p1 p0 s1 s0 RSTN WIN2 WIN1 WIN0
+ c5 c4 c3 c2 c1 c0 n5 n4 n3 n2 n1 n0
rck0 CK0 cw_ck0 1
rck1 CK1 cw_ck1 1
rck2 CK2 cw_ck2 1
rrefd REFD cw_refd 1
rwin0 cw_win0 WIN0 1
rwin1 cw_win1 WIN1 1
rwin2 cw_win2 WIN2 1
rc5 c5 VSS 1
rc4 c4 VSS 1
rc3 c3 VSS 1
rc2 c2 VSS 1
rc1 c1 VSS 1
rc0 c0 VSS 1
rn5 n5 VSS 1
rn4 n4 VSS 1
rn3 n3 VSS 1
rn2 n2 VSS 1
rn1 n1 VSS 1
rn0 n0 VSS 1
* the leaf's REFD input inverter, so that line 0's trigger carries the leaf's load
xmnrefdb refdb REFD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856
+ pd=1.86 ps=1.86 nrd=0.453 nrs=0.453 sa=0 sb=0 sd=0 mult=1 m=1
xmprefdb refdb REFD VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436
+ pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
.ends cntwin
