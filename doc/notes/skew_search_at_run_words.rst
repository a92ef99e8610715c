Skew search at words that visit each stage in runs
==================================================

Seen in the sequencer's testbench (``tests/rtl/tb_seq.sv``, behavioural ring with the nulls at
29, 36 and 33) at the channel 15 + 1/1024, whose companion is 15 + 86/1024, on commit 0e63e87,
and in the skew calibration's testbench (``tests/rtl/tb_skew_cal.sv``) at 15 + 1/1024 itself.

At 15 + 86/1024 the modulator advances 45 + 258/1024 thirds a cycle. The whole thirds do not
change the stage, so the stage moves on only when the residue wraps, about every fourth cycle,
and the stages are visited in runs of four in the order 0, 2, 1. During a run, each injected
visit pulls the ring edge by beta toward that stage's zero-correction point, so two injected
visits at beta 0.575 take it about 0.8 of the way there. The next stage's run starts from where
the last one left the edge. When that point lies beyond the next stage's own zero-correction
point on the same side, an injected visit of the next stage pulls the edge back, against the
direction it would take from a balanced loop, and the difference between its injected and
skipped tallies vanishes or changes sign.

After the 16-code step of seed 11 the trims were 16, 48 and 48, so stage 2 pulled the edge about
22.5 ps late and stage 1's own point lay 18 ps late. In stage 1's 8-code step its skipped visits
summed to -27 of 32 and its injected ones to -25, so the step went up to 56 against a null at 36.
The 4-, 4- and 2-code steps brought it back to 46, 10 codes off. The check at 42 and 50 found
both differences on the side above the null, the recentred round, 4 codes lower at 42, still did
not bracket it, and the start ended in ``cal_fail``. Five of seeds 11 to 30 failed so, each with
stage 1 at trim 42. At 15 + 1/1024 itself a run lasts about 340 cycles. The loop then sees one
stage at a time, its injected visits hold the edge near their own zero-correction point, the
decisions after a visit read the same way whether it was injected or not, and the steps are
taken mostly on noise, which leaves trims up to 20 codes off in the skew bench.

The search itself is unchanged. Its recentred round is now placed by extrapolation where both
differences give the same side: the null is taken to lie beyond that side by 8 times the nearer
difference over the difference between the two, rounded and limited to 4 codes, and the round is
centred that far plus 4 codes away. A search that ended up to about 12 codes off is then
bracketed, and a null just outside the first check, whose nearer difference is small, is
recentred by only 4 to 5 codes. A fixed move of 8 codes was tried first. It bracketed the
far nulls but lost a stage at 15.5 whose null lay one code inside the check's upper edge and read
as outside it, so it failed there. With extrapolation no start of seeds 11 to 30 at the four
channels ends in ``cal_fail``. At 15 + 1/1024 about a third of the starts still need the
recentred round, which costs about 1,300 cycles.

The gain calibration sees the same runs. Counting its last 32 updates while the coarse skew
steps tallied, rather than after the last of them, ended 2 of 20 starts at 15 + 1/1024 in a
failed gain check, because at such a word the injection pattern that the gain sees changes with
the trims. The gain therefore still takes its last updates after the 8-code step.
