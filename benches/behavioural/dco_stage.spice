* behavioural stand-in for dco_stage: an inverter of two saturating current sources into a
* node whose banks are ideal switches to fixed capacitors; a set bit adds capacitance, as in the
* leaf. The pull-down is stronger than the pull-up, as in the leaf; both fade out within vsat of
* their rail, so the node swings from rail to rail like the transistor stage. The switching
* current is not drawn from VREG: the regulator sees a steady load of iavg a stage instead, the
* transistor ring's mean current (2.18 mW from 1.49 V in the dco bench at tt), so that it starts
* settled and does not drift while the loop settles.
.subckt dco_stage VREG VSS VDD IN OUT TAPC TAPD c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 d3 d2 d1 d0
.param idrive=1m ratio=2.5 vsat=0.3 vw=0.1 cbase=215f ccoarse=8f cfine=0.12f cdsm=0.03f
.param iavg=0.49m
bup VSS OUT i = idrive * (0.5 - 0.5 * tanh((v(IN,VSS) - 0.5 * v(VREG,VSS)) / vw)) * tanh(v(VREG,OUT) / vsat)
bdn OUT VSS i = idrive * ratio * (0.5 + 0.5 * tanh((v(IN,VSS) - 0.5 * v(VREG,VSS)) / vw)) * tanh(v(OUT,VSS) / vsat)
iavg VREG VSS {iavg}
cbase OUT VSS {cbase}
cc0 OUT c0_b {ccoarse * 1}
sc0 c0_b VSS c0 VSS bank_switch
cc1 OUT c1_b {ccoarse * 2}
sc1 c1_b VSS c1 VSS bank_switch
cc2 OUT c2_b {ccoarse * 4}
sc2 c2_b VSS c2 VSS bank_switch
cc3 OUT c3_b {ccoarse * 8}
sc3 c3_b VSS c3 VSS bank_switch
cc4 OUT c4_b {ccoarse * 16}
sc4 c4_b VSS c4 VSS bank_switch
cf0 OUT f0_b {cfine * 1}
sf0 f0_b VSS f0 VSS bank_switch
cf1 OUT f1_b {cfine * 2}
sf1 f1_b VSS f1 VSS bank_switch
cf2 OUT f2_b {cfine * 4}
sf2 f2_b VSS f2 VSS bank_switch
cf3 OUT f3_b {cfine * 8}
sf3 f3_b VSS f3 VSS bank_switch
cf4 OUT f4_b {cfine * 16}
sf4 f4_b VSS f4 VSS bank_switch
cf5 OUT f5_b {cfine * 32}
sf5 f5_b VSS f5 VSS bank_switch
cf6 OUT f6_b {cfine * 64}
sf6 f6_b VSS f6 VSS bank_switch
cf7 OUT f7_b {cfine * 128}
sf7 f7_b VSS f7 VSS bank_switch
cd0 OUT d0_b {cdsm * 1}
sd0 d0_b VSS d0 VSS bank_switch
cd1 OUT d1_b {cdsm * 1}
sd1 d1_b VSS d1 VSS bank_switch
cd2 OUT d2_b {cdsm * 1}
sd2 d2_b VSS d2 VSS bank_switch
cd3 OUT d3_b {cdsm * 1}
sd3 d3_b VSS d3 VSS bank_switch
.model bank_switch sw(vt=0.9 vh=0.05 ron=10 roff=1g)
* level-restoring taps: 1.5 k into 20 fF gives a 66 ps 10-90 % edge (neither edge nor delay is
* fitted to the leaf's tap buffers); a 2 ps edge made the simulator take 1 to 5 ps steps on every
* tap, and the first 110 ns of the settling run at tt take 328 s against 244 s
btapc tc VSS v = v(VDD,VSS) * (0.5 + 0.5 * tanh((v(OUT,VSS) - 0.5 * v(VREG,VSS)) / 0.04))
rtapc tc TAPC 1.5k
ctapc TAPC VSS 20f
btapd td VSS v = v(VDD,VSS) * (0.5 + 0.5 * tanh((v(OUT,VSS) - 0.5 * v(VREG,VSS)) / 0.04))
rtapd td TAPD 1.5k
ctapd TAPD VSS 20f
.ends dco_stage
