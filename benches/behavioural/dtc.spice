* behavioural stand-in for the dtc: a 1 V/ns ramp started by the rising edge of IN crosses a
* threshold set by the code; delay = 150 ps + 1.5 ps x code
.subckt dtc VREGR VSS IN OUT k8 k7 k6 k5 k4 k3 k2 k1 k0
.param t0=150p lsb=1.5p
bramp ramp VSS i = v(IN,VSS) > 0.9 ? (v(ramp,VSS) < 2 ? -1m : 0) : v(ramp,VSS) * 10m
cramp ramp VSS 1p
rleak ramp VSS 1g
bout OUT VSS v = v(VREGR,VSS) * (0.5 + 0.5 * tanh((v(ramp,VSS) - 1e9 * (t0 + lsb * ((v(k8) > 0.9) * 256
+ + (v(k7) > 0.9) * 128 + (v(k6) > 0.9) * 64 + (v(k5) > 0.9) * 32 + (v(k4) > 0.9) * 16
+ + (v(k3) > 0.9) * 8 + (v(k2) > 0.9) * 4 + (v(k1) > 0.9) * 2 + (v(k0) > 0.9)))) / 0.01))
.ends dtc
