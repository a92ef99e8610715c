Four-cycle pattern from unequal zero points
==========================================

Seen in the settling runs of the loop bench (CI run of commit d3eed2a, schematic, N = 15.25,
noiseless): each stage's rising edges over the last 20 reference cycles, less a straight line,
repeat every four cycles with +4.7, -2.1, -5.2 and +2.6 ps at tt. That is a line of 5.5 ps at
12.5 MHz and only 0.25 ps at 25 MHz, a fractional spur of -37.5 dBc.

At 15.25 the modulator visits stages 0, 2, 1 and 0 with DTC codes 0, 68, 136 and 204, so
stage 0 injects on two adjacent cycles of every four. A zero-correction point of stage 0 that
sits d away from those of stages 1 and 2 enters the loop as (d, 0, 0, d). This has a line of
0.707 d at f_ref/4 and none at f_ref/2, and the injection's memory passes
beta/|1 + j (1 - beta)| of it, 0.53 at beta 0.575. The pattern is measured by
``model/pattern.py`` and the loop is run term by term with ``model/loop_model_time.py``
(``simulate`` at the bench's preset gain word, noise off).

Cause
-----

The bench presets one trim for all three lines, while the three zero points differ. Put in
the modulator's order (the last 20 cycles start at stage 1, code 136), the measured shape is
reproduced by stage zero points of -9.7, +3.9 and +5.9 ps (stages 0, 1 and 2, mean removed)
at beta 0.575, within 0.06 ps rms. No other candidate has this signature. A DTC gain error
gives a ramp over the four codes, whose 25 MHz line is about a third of its 12.5 MHz line.

In the settling deck, the behavioural counter puts no load on ``REFD``, which is ``TRIG0``.
Line 0's output then carries 10 fF of wire, against 12 fF on lines 1 and 2, whose extra
2 fF stands for the counter's input. Stage 0 therefore fires 4.9 ps earlier than stages 1
and 2. The injection characterisation runs with the transistor counter, so it never sees
this. A sweep that places every stage at the same offsets puts stage 0's zero point 7.5 ps
ahead of the mean of stages 1 and 2, of which the trigger accounts for about 5 ps. That sweep
was made on the default behavioural ring at trim 26. A run of the same deck with the loop's
own cadence, an injection every 20 ns in the stage order 0, 2, 1, 0, reads stage 0 about 8 ps
ahead as well, so its two adjacent injections leave no memory of their own. The remainder of the 11 to 15 ps that the shape asks for (at beta 0.733 to
0.575) was not located on the fitted ring.

.. list-table:: Each term alone, 12.5 MHz line and spur (model at tt, beta 0.575)
   :header-rows: 1

   * - term
     - amplitude
     - spur
   * - DTC gain as preset (word 34857) or as the sign-LMS reaches it (34897)
     - 0.31 ps
     - -63 dBc
   * - DTC INL at codes 68, 136 and 204 (+0.97, +1.08, +0.43 ps)
     - 0.31 ps
     - -63 dBc
   * - DTC and line code errors in the loop's loads (trigger, detector clock)
     - 0.49, 0.66 ps
     - -59, -56 dBc
   * - bank dither, fine words 128.0 to 128.9
     - 0.16 to 0.34 ps
     - -62 dBc or lower
   * - stage 0's trigger 4.9 ps early
     - 2.05 ps
     - -46 dBc
   * - zero points -5.0, +4.0, +1.1 ps (sweep)
     - 3.04 ps
     - -43 dBc
   * - zero points -9.7, +3.9, +5.9 ps (fitted to the run)
     - 5.67 ps
     - -37 dBc

The model takes beta 0.575, a hold range of 2861 ppm and the trim step of 1.9 ps from the CI
run of commit f4f5784 at tt, and the integral step of 1/8 fine code and dither amplitude 2
that the bench runs. The DTC's delay at every code comes from the dtc bench at tt on this
branch. The ``VREG_R`` ripple that the DTC's code-dependent charge leaves is about 1 mV (scratch
deck), which moves the path by under 1 ps. The DTC's preset gain, its INL and the bank dither
each stay below 0.4 ps, so none of them needs a change.

The figures other than the model's come from scratch decks on the schematic netlists at tt,
one ngspice process each: the DTC, lines, bias and reference regulator under the code pattern
(12.2 minutes), and the per-stage sweeps on the core with the behavioural ring and counter, run
in both stage orders because a run's third event reads about 3.7 ps later than its first
(4.9 and 4.4 minutes), and the run with the loop's cadence (12.5 minutes).

Fix
---

Each line gets its own trim, which puts its own zero-correction point on the sampling
instant, and each zero point is measured on the deck of the run that it presets, with the
counter's input load on ``REFD`` in the behavioural counter. Skew calibration does the same
in the product, so the fix is in the bench's presets only. With equal zero points the model
leaves 0.5 to 0.9 ps at 12.5 MHz (-59 to -53 dBc, beta 0.575 to 0.733), which are the DTC's
and the lines' own code errors. A trim that rounds by half a step the wrong way on each
stage raises this to at most 1.4 ps (-50 dBc) at beta 0.575. These figures are the model's.

In the CI run of commit 65aee56 (loop bench, schematic, a trim a line and the counter's load on
line 0, the quieter regulator, integral step 1/256) the settling run's pattern is 3.61 ps at
12.5 MHz (-41.3 dBc) at tt and 3.16 ps (-42.4 dBc) at ss_cold, against 5.5 ps (-37.5 dBc)
before. The fitted ring's own stage zero points there lie within 1.2 ps of each other at tt,
so unequal zero points no longer explain what remains. The fitted ring's D misses the leaf's
by 44 ps, and the settling run, made at the leaf's trims, carries a residual offset of about
14.5 ps as a steady kick. That kick is the likeliest remaining source, which the model has not
yet been run on.

In the CI run of commit 478bea1, whose characterisation packs its rounds into fewer runs and
moved the leaf's common balance point by 18 to 30 ps, the pattern is 3.15 ps (-42.4 dBc) at
tt, 4.42 ps (-39.5 dBc) at ss_cold and 3.94 ps (-40.5 dBc) at ff_hot, with residual offsets of
-4.7, +17.2 and +15.9 ps: the corners with the larger residual offset carry the larger
pattern, as the kick explanation has it.
