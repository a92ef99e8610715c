Ring slower in the loop than characterised
==========================================

Seen in the loop bench's transistor run at tt, run by hand twice (band 9, fine word 201.0 and
205.9), after the reference placement counted the input buffer.

The fine word comes from the ring's frequency at two fine codes with static codes, taken over
5 ns stretches of the characterisation run. In the transistor run the ring ran 803 to 1025 ppm
slow in every cycle before injection started, with the regulators steady (VREG_O within
0.3 mV, VREG_R within 6 mV of their held values), so its edge walked 16 to 20 ps later a
reference cycle. By the first injected edge it came 270 ps after its detector clock, 123 ps
past the sampling instant against a target of 50 ps past it. There the injection showed no
correction (a shift of +3 to +6 ps on every edge, fitted strength +0.001), the ring ran 1600
to 2400 ppm slow once injection was on, and six of ten counts were wrong. In the
injection characteristic at tt (run by hand on the previous landing's code) an edge 188 ps
past the sampling instant was still moved by -65 ps; in the loop the switch fires only inside
cntwin's window, which opens on the falling edge before
the ring edge, so late edges lose the injection sooner there.

What the loop adds once a reference cycle and the static characterisation leaves out (the
three detectors deciding on the ring nodes, the windows arming the switches, the codes
moving) was not separated.

Fix: each run's start probe now covers two whole reference cycles of the same deck, and its
ring frequency there, against the characterised one at the preset word, moves the fine word
by that ratio before the crystal source is placed. The transistor run, which the
specification starts in lock, puts its first injected edge on the sampling instant; the
settling run keeps its 50 ps start error.
