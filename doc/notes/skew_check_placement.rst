Skew check placement and the stage that fails at 15 + 86/1024
=============================================================

Seen in the skew calibration's testbench (``tests/rtl/tb_skew_cal.sv``) and the sequencer's
(``tests/rtl/tb_seq.sv``), both RTL against their behavioural rings, on commit 846f493 with
``CHECK_PAIRS`` set to 40, 96 and 192, and on commit 0e63e87.

The interleaved check at c - 4 and c + 4 places the null by interpolation. With 40 injected
visits a side, the skew bench (beta 0.35, 2 ps of detector noise, 1 ps of walk a cycle) left 30
of the seed sweep's 72 trims more than 1 code from the planted null, 2.85 codes at worst. The
same runs with 96 visits a side left 16 (worst 2.69), and with 192 left 10 (worst 1.86), while 5
of the 24 runs then ended in ``cal_fail``. The misplacement shrinks as the visits grow, so it is
mostly tally noise. By the estimate sigma·sqrt(2/M)/(0.8·beta), every trim within 1 code at that
noise needs over 1,000 visits a side, which the cold start cannot afford. The check now takes
96 visits a side. In the sequencer's bench, whose noise is lower, that leaves 4 of the 60 starts
at 15.25, 15 + 341/1024 and 15.5 with a trim more than 1 code off (2 at worst), against 16 (3 at
worst) with 40.

With 96 visits a side, the rule that the two differences span a quarter of the skipped visits let
the sequencer bench's dead pulse generator on stage 1 pass its check at trim 14, since a sum of
noise grows only as the root of the visits. The span is now three eighths of the skipped visits,
and the same start ends in ``cal_fail``.

At the channel 15 + 1/1024 the companion is 15 + 86/1024. There stage 1 ends at trim 42 against
a null planted at 36, fails its check and its recentred round, and raises ``cal_fail`` in 5 of
seeds 11 to 30, with 40 visits a side as with 96. The trim is the same in every failing seed, so
the search steps before the check are misled the same way each time, most likely by the four-visit
runs of one stage at that word, which let a visit's kick reach the next visit of the same stage.
The same mechanism at 15 + 1/1024 itself, where the runs last about 340 cycles, leaves the search
up to 20 codes off in the skew bench. The mechanism and the recentred round that now brackets
the sequencer's case are described in ``skew_search_at_run_words.rst``.
