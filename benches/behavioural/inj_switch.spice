* behavioural stand-in for inj_switch: a 60 ps window starting 40 ps after the rising edge of
* TRIG closes a 300 ohm switch from NODE to VREGR when WIN and INJ_EN are high
.subckt inj_switch VREGR VSS TRIG WIN INJ_EN NODE
tfire TRIG VSS trig40 VSS z0=1k td=40p
rfire trig40 VSS 1k
tend TRIG VSS trig100 VSS z0=1k td=100p
rend trig100 VSS 1k
bswitch NODE VSS i = -(v(VREGR,VSS) - v(NODE,VSS)) / 300
+ * (0.5 + 0.5 * tanh((v(trig40,VSS) - 0.75) / 0.05))
+ * (0.5 - 0.5 * tanh((v(trig100,VSS) - 0.75) / 0.05))
+ * (v(WIN,VSS) > 0.75) * (v(INJ_EN,VSS) > 0.9)
.ends inj_switch
