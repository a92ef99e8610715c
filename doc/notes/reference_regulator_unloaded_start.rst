Reference regulator started unloaded
====================================

Seen in the loop bench's transistor run at tt, run by hand once both regulators' nodes were
held at their operating point (the fix of ``reference_regulator_start.rst``).

With ``ldo_ref`` solved under no load, its pass device starts nearly off. Once the DTC, the
lines, the pulse generators and the detectors began to switch, VREG_R fell from 1.490 V to
1.418 V within 60 ns and was still only 1.465 V at 300 ns; it had fallen 22 mV when the
operating point was left to the whole deck. The ring ran 786 to 1139 ppm slow in the cycles
before injection and 1375 to 2063 ppm slow after, against the frequency characterised in
the first nanoseconds, so its edge walked 40 to 50 ps later a cycle. The first injected edge
came 96 ps after the sampling instant, the line's trigger 558 ps ahead of it, and no
injection showed (shift +4 to +6 ps, of the wrong sign, in all ten cycles; fitted strength
-0.001); six of the ten counts were wrong. How VREG_R reaches the ring's frequency was not
isolated: the detectors and the switches on each ring node run from it.

Fix: the supply deck (``model/supplies.py``, ``regulator_loads``) now runs the ring and the
reference path together, the path seeing two reference edges (one in the dco bench since
commit b55936b, whose path load then reads 0.6 to 0.9 % higher) with the DTC at mid-code and
the lines at trim 32, and measures each regulator's mean current with an ammeter of the
bench (at tt: 1.473 mA for the ring, 0.628 mA for the reference path). Both regulators are
solved under those currents as direct-current loads and held; at tt VREG_R then starts at
1.4909 V.
