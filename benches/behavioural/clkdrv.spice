* behavioural stand-in for clkdrv: a buffer with 60 ohm output
.subckt clkdrv VDD VSS IN OUT
bdrive x VSS v = v(VDD,VSS) * (0.5 + 0.5 * tanh((v(IN,VSS) - 0.5 * v(VDD,VSS)) / 0.05))
rout x OUT 60
.ends clkdrv
