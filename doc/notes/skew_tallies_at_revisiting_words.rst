Skew tallies at words that revisit a stage
==========================================

Seen in the skew calibration's testbench (``tests/rtl/tb_skew_cal.sv``, RTL against its
behavioural loop with beta 0.35, 2 ps of detector noise and 1 ps of walk a cycle) at
15 + 86/1024, the companion the sequencer takes for the channel 15 + 1/1024, over seeds 11 to
30. The figures below are from the RTL of commit 64e5898 (before) and the working tree (after),
both run with the working tree's testbench.

Cause
-----

Each visit's tally is the sum of the two decisions after it. The second decision comes after the
next visit, so when that visit was injected it carries that visit's kick too. At 15 + 86/1024 the
modulator advances 45 + 258/1024 thirds a cycle, the stage moves on only when the residue wraps,
and the stages are visited in runs of four, so the visit between is most often the same stage's.

The kick between does not move the difference's zero. Where the edge sits at the stage's
zero-correction point, an injected visit leaves it where a skipped one does, so everything after
it is the same either way, the same stage's later injections included. It matters in the 16- and
8-code steps, where the trims lie up to 24 codes (36 ps) from their nulls and the kick between is
as large as the tallied visit's own. In a run of four the edge is pulled toward one stage's
zero-correction point several times before the next run starts, the decisions sit on one side of
the detector's balance, and the second decision adds the kick between and little else. With the
nulls at 30.3, 33.6 and 31.8, stage 1's 8-code step in seed 11 tallied -28 after 32 injected and
-28 after 32 skipped visits, stepped up to 56 on the tie's random bit against a null at 33.6, and
the later steps brought it back only to 46. Neither that check nor the recentred one at 38
bracketed the null, and the start ended in ``cal_fail``.

Fix
---

In the 16- and 8-code steps, when the visit after the tallied one was injected, the first decision
after the tallied visit counts twice and the second is left out. The first decision is taken before
the next visit's pulse, so the tally then carries its own visit's kick alone. The 4- and 2-code
steps and the check keep both decisions, since their trims lie within a few codes of the nulls,
where the kick between is small and the second decision halves the noise. No visit is dropped, so
the search takes as long as before.

Tallying only the visits whose next two visits were not injected leaves a quarter of the visits,
and every start of seeds 11 to 30 then timed out at 8,192 cycles, at 15 + 86/1024 as at
15 + 255/1024. The same rule applied to the same stage's visits alone took 5,626 cycles on average
at 15 + 86/1024 against 3,121 and still ended 2 of the 20 starts in ``cal_fail``. Counting the first
decision twice in every step and in the check ended 1 of 40 starts at 15 + 255/1024 (seeds 11 to
50) in ``cal_fail`` and left 27 of the 120 trims more than 1 LSB off, against 0 and 19. These three
were run on the working tree with the testbench's word sweep alone.

Results
-------

False ``cal_fail`` and trims more than 1 LSB off in the 20 starts of seeds 11 to 30, nulls spread
over the range unless given.

.. list-table::
   :header-rows: 1

   * - word
     - false ``cal_fail`` before
     - after
     - trims off before
     - after
   * - 15 + 255/1024
     - 0
     - 0
     - 10 of 60
     - 10 of 60
   * - 15 + 1/1024
     - 9
     - 9
     - 37 of 60
     - 42 of 60
   * - 15 + 86/1024
     - 0
     - 0
     - 21 of 60
     - 19 of 60
   * - 15 + 86/1024, nulls 30.3, 33.6 and 31.8
     - 7
     - 0
     - 28 of 60
     - 21 of 60

With the nulls at 30.3, 33.6 and 31.8 over seeds 31 to 50 the count went from 4 to 0. In the
sequencer's testbench (``tests/rtl/tb_seq.sv``, nulls at 29, 36 and 33, ready 360 cycles after EN,
working tree) the starts at 15 + 1/1024 that need the recentred check round went from 4 to 2 of
20.

At 15 + 1/1024 itself a run lasts about 340 cycles. The injected visits then hold the edge near
their stage's zero-correction point, the decisions after a visit read the same way whether it was
injected or not, and no tally rule recovers the sign. The sequencer never calibrates there, since
the word's thirds increment of 3/1024 lies outside 0.25 to 0.75.

The trims left more than 1 LSB off come from the check's placement noise with 96 visits a side.
The same noise decides two single runs at 15.25. The run with planted skews of +20 and -10 ps now
ends within 1 LSB, and the run frozen in injection mode now ends at 29 against a null at 30.5,
from the same check centre of 30 as before.
