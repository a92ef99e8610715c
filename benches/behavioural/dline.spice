* behavioural stand-in for dline: trim 1 ps a code on both outputs; OUTD adds the dither
* (1 ps a code, about mid-dither on OUT) and the 40 ps to the start of the injection pulse
.subckt dline VREGR VSS IN OUT OUTD t5 t4 t3 t2 t1 t0 h2 h1 h0
.param tbase=80p lsb=1p hlsb=1p replica=40p
bramp ramp VSS i = v(IN,VSS) > 0.75 ? (v(ramp,VSS) < 2 ? -1m : 0) : v(ramp,VSS) * 10m
cramp ramp VSS 1p
rleak ramp VSS 1g
btrim trim VSS v = 1e9 * (tbase + lsb * ((v(t5) > 0.9) * 32 + (v(t4) > 0.9) * 16 + (v(t3) > 0.9) * 8
+ + (v(t2) > 0.9) * 4 + (v(t1) > 0.9) * 2 + (v(t0) > 0.9)))
bout OUT VSS v = v(VREGR,VSS) * (0.5 + 0.5 * tanh((v(ramp,VSS) - v(trim,VSS) - 1e9 * 3.5 * hlsb) / 0.01))
boutd OUTD VSS v = v(VREGR,VSS) * (0.5 + 0.5 * tanh((v(ramp,VSS) - v(trim,VSS) - 1e9 * (replica
+ + hlsb * ((v(h2) > 0.9) * 4 + (v(h1) > 0.9) * 2 + (v(h0) > 0.9)))) / 0.01))
.ends dline
