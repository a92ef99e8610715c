.subckt ring VREG VSS VDD N0 N1 N2 TAPC0 TAPC1 TAPC2 TAPD0 TAPD1 TAPD2
+ C[4] C[3] C[2] C[1] C[0]
+ F[7] F[6] F[5] F[4] F[3] F[2] F[1] F[0]
+ D[3] D[2] D[1] D[0]

* stage s drives N<s> from N<s-1>, so the rising edges run 0, 2, 1
xstage0 VREG VSS VDD N2 N0 TAPC0 TAPD0
+ C[4] C[3] C[2] C[1] C[0]
+ F[7] F[6] F[5] F[4] F[3] F[2] F[1] F[0]
+ D[3] D[2] D[1] D[0] dco_stage
xstage1 VREG VSS VDD N0 N1 TAPC1 TAPD1
+ C[4] C[3] C[2] C[1] C[0]
+ F[7] F[6] F[5] F[4] F[3] F[2] F[1] F[0]
+ D[3] D[2] D[1] D[0] dco_stage
xstage2 VREG VSS VDD N1 N2 TAPC2 TAPD2
+ C[4] C[3] C[2] C[1] C[0]
+ F[7] F[6] F[5] F[4] F[3] F[2] F[1] F[0]
+ D[3] D[2] D[1] D[0] dco_stage

* estimated wire load, 15 fF a ring node
cwire0 N0 VSS 15f
cwire1 N1 VSS 15f
cwire2 N2 VSS 15f

* clkdrv loads TAPD0 from outside, and the same input stands as a dummy on TAPD1 and TAPD2
xdummyp1 dummy1 TAPD1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.7 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 mult=1 m=1
xdummyn1 dummy1 TAPD1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=1 m=1
xdummyp2 dummy2 TAPD2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.7 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 mult=1 m=1
xdummyn2 dummy2 TAPD2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=1 m=1
.ends ring
