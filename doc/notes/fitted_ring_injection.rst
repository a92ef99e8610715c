Fitted ring grips harder than the leaf
======================================

Seen in the loop bench's settling runs at tt, ss_cold and ff_hot (CI run of commit f4f5784,
schematic). The behavioural ring, fitted to the transistor ring's frequency at two fine codes,
gave an injection strength of 0.733, 0.737 and 0.695 against the leaf's 0.575, 0.597 and 0.495,
and an offset D at trim 32 of +78.8, +194.9 and +19.8 ps against +31.2, +53.2 and -28.9 ps.
Calibration then settled on trims 22, 1 and 29 for the fitted ring where the leaf needs 26, 21
and 41, and trim 1 lies below the logic's own rail test. The settling runs therefore showed
lock on a ring that grips harder than the product's, at trims that the logic would not run.

The behavioural stage's node is now scaled, its capacitance and drive together, and its edge
shape is set by the ratio of pull-down to pull-up current, as a share of the leaf's measured
ratio of rise to fall time. Trial shapes at tt gave these injection characteristics, with the
zero-correction point and the detector's balance point given against the detector clock
(schematic; the first row from the CI run of f4f5784, the rows at vw 0.5 and 0.6 with the
measured ratio from the loop bench's run of commit 7aa923f, the others from scratch runs of
the bench's own characterisation on that code, the leaf's from both):

=====  ==============  =====  =====  ===============  ==================  ======
scale  vw (V)          ratio  beta   zero point (ps)  balance point (ps)  D (ps)
=====  ==============  =====  =====  ===============  ==================  ======
1.0    0.1             2.21   0.733  ..               ..                  +78.8
1.3    0.1             2.21   0.657  165.5            79.8                +85.7
1.0    0.2             2.21   0.727  163.2            98.8                +64.3
1.0    0.1 (vsat 0.5)  2.21   0.735  165.1            84.5                +80.6
1.58   0.5             2.21   0.569  165.5            111.6               +53.8
2.08   0.6             2.21   0.490  166.9            109.5               +57.4
1.58   0.5             1.0    0.455  153.9            113.1               +40.8
1.58   0.5             1.5    0.508  158.6            98.9                +59.7
1.58   0.5             3.2    0.614  172.6            54.1                +118.5
leaf   ..              2.21   0.575  144.7            113.5               +31.2
=====  ==============  =====  =====  ===============  ==================  ======

The scale sets the strength, about -0.29 for each unit of ln(scale). Neither the scale, vw nor
vsat moves the zero-correction point, which stays 20 to 22 ps after the leaf's, while the
ratio moves it by about 16 ps for each unit of ln(ratio) and the strength with it. The bench
therefore fits ln(scale) and ln(ratio) by Newton steps from a first shape predicted at tt, and
prints ``ring_fit_held``, which is 1 where the strength lies within 0.05 of the leaf's and D
within one trim step.

The detector's balance point scatters by stage. With every stage at the same offsets (scratch
run of the characterisation of commit 9958ce3 on the fitted ring of the run of 7aa923f), stage
1's detector read early 102 to 105 ps after its clock where stages 0 and 2 read late from
85 ps, so the balance point of all three stages together, and D with it, moves by 10 to 20 ps
between shapes that differ little. The characterisation now adds two rounds with every stage
either side of the balance point after its fine sweep, and sweeps every stage at the same
offsets either side of the zero point, which gives each stage's own zero point for its trim.

The fit is not closed. In the loop bench's run at tt of commit 0a48992 (schematic, the
quieter regulator, one shape) the first shape gave a strength of 0.613 against the leaf's
0.598, within its tolerance, but D of +40.4 ps against the leaf's -3.7 ps, 44 ps apart where
one trim step is 1.94 ps. The remaining gap lies in the detector's decisions on the behavioural
node, whose sampling instant falls 6.6 ps before the leaf's and scatters by stage. The settling
run is made at the leaf's trims all the same, so it carries the fitted ring's residual offset
(14.5 ps there) as a steady kick, and ``ring_fit_held`` stays 0 until a stage model that
reproduces the detector's view of the node is found.

In the CI run of commit 478bea1, whose characterisation packs its rounds into fewer runs, the
leaf's balance point at ss_cold read 167.9 ps where the fitted ring's lies near 126 ps (its
zero point less its D): every
point of the fitted ring's fine sweep, centred on the leaf's, read late. One run of the fine
sweep's six points a sweep's width earlier now follows in that case, in place of the whole
sweep; it found the point there. The fitted ring gave beta 0.605, 0.536 and 0.589 and D +0.6,
+76.9 and -18.0 ps against the leaf's 0.599, 0.592 and 0.516 and +16.1, +23.9 and -51.1 ps at
tt, ss_cold and ff_hot. The fitted ring's probe and its round about the zero points now run
before the settling run, whose trims they set, and its round about the balance point beside
the settling and transistor runs.
