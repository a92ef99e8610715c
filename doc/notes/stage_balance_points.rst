Detector balance points that differ between stages
==================================================

Found in the loop bench's injection characteristic at ss_cold (schematic, run of commit
4409f1f), by reading each record's decision stage by stage rather than against the three
stages' common threshold.

On the transistor ring the detector of stage 1 turns from early to late at 179.1 ps after its
clock, those of stages 0 and 2 at 137.1 and 139.1 ps, while the three stages' zero-correction
points lie within 4 ps of each other (185.2, 188.6 and 184.7 ps in the CI run of 65aee56). The
fitted behavioural ring shows the same order at a third of the spread: 116.9, 128.1 and
120.6 ps. Stage 1 reads early up to 174 ps whether it is visited first or last in a run, so the
difference is not the run's position effect that the swapped stage order cancels.

The bench gives each stage its trim from its own zero point against the common sampling
instant, whereas skew calibration nulls each stage's own D. Stage 1 therefore runs in the
transistor and settling runs some 40 ps from where the calibration would put it, which fits the
loop's missing balance (``early_share`` 0.00) and part of the four-cycle pattern. The common
threshold is also what makes the fitted ring's D move with the sweep: the fewest-misread cut
lands between the stages' own thresholds, at +40.4 ps after the whole sweep (CI run of
65aee56, tt) and +15.4 ps after the sweep centred on the leaf's points (run of commit 7441447,
tt).

The CI run of commit 9d16d14 prints the stage balances at each corner: 155.5, 146.2 and
145.3 ps at tt, 137.1, 179.1 and 139.1 ps at ss_cold, 140.3, 157.3 and 141.9 ps at ff_hot (the
fitted ring: 136.8, 147.8 and 137.1; 116.9, 128.1 and 120.6; stage 0 unbracketed, 100.6 and
141.4). Each comes from the few points of that stage near the common threshold, so a stage's
figure is good to the spacing of those points, some 5 to 20 ps. The odd stage is stage 1 at
ss_cold and ff_hot but stage 0 at tt.

Which part of a stage's path sets it apart is not yet found: the ring, the three injection paths
and their loads are drawn alike, and the counter loads stage 0's trigger, not stage 1's. The
bench now prints ``stage_balance_ps`` and ``fitted_stage_balance_ps`` at each corner; the
stage-by-stage trims that the calibration would reach, and the cause, are open.

The characterisation of commit 478bea1 packs its rounds after the coarse sweep into fewer runs:
each stage is read at the zero point's two offsets in one run, in both stage orders, with the
fine sweep's points between, and the round about the balance point holds four offsets in two
runs. In its CI run the stage balances read 165.1, 126.4 and 141.4 ps at tt, 168.3, 188.3 and
142.6 ps at ss_cold and 120.5, 145.9 and 145.3 ps at ff_hot, while the zero points moved by 2 to
3 ps. The common threshold moved with them, from 148.7 to 130.9 ps at tt and from 137.7 to
167.9 ps at ss_cold, and the leaf's D from -3.6 to +16.1 ps and from +50.8 to +23.9 ps. A stage's
balance point, and the common threshold most of all, depends on where in its runs and at which
offsets the sweep reads it; the odd stage is now stage 1 at tt and ss_cold and stage 0 at
ff_hot. Each stage's own balance, found from points placed about it alike in every run, is the
measure that the trims need.
