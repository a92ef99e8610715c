Start-up sequencer
==================

``casinj_seq`` brings the loop from reset to the channel without software. It waits for the
regulators' ready, searches the coarse band, acquires the fine word from the counts, hands
over to the bang-bang loop, calibrates the DTC gain and the stage skew at a companion word,
moves to the channel and turns injection on when the mode bit asks for it. All of it runs on
the rising edge of ``REF``, and the codes it sets are launched on the falling edge with the
rest.

Inputs
------

.. list-table::
   :header-rows: 1

   * - port
     - width
     - content
   * - ``reg_ready``
     - 2
     - the regulators' ready, bit 0 from ``RDY_O`` (ring regulator) and bit 1 from ``RDY_R``
       (reference regulator). With ``EN`` raised after ``VDD`` is within its range, VOUT is
       within 2 mV of its final value when a bit rises. ``casinj_ctrl`` raises ``EN`` 1.5 to
       2.5 cycles of ``REF`` after ``rstn`` is released, so that release must come after
       ``VDD`` is within its range. With ``EN`` rising together with a slowly ramping ``VDD``,
       a bit rises long before ``VREF`` and both outputs have settled (the ldo in
       ``doc/blocks.rst``). It is asynchronous to ``REF``, and ``casinj_ctrl`` takes it through
       two flip-flops

Start options
-------------

``casinj_ctrl`` has a parameter ``PRESET_START``. With its default of 0 the sequencer owns the
band, the fine word's base, the word the modulator runs at, injection, the dither amplitude and
both calibration starts. With ``PRESET_START`` at 1 the sequencer is not built, and the logic
starts from the codes given as reset values or written by software, as in a PLL's manual
mode: two cycles of hold, the count aligned on the third edge and injection from the fourth.
Writes of the word, mode and dither amplitude then act at once, so software turns injection
off before it changes the word. The closed-loop bench (``benches/loop_top.sv``) and the
fixed-ring control bench (``tests/rtl/tb_ctrl_loop.sv``) use this start, since the
specification starts the transistor loop from preset codes.

Normal operation
----------------

.. list-table::
   :header-rows: 1

   * - state
     - code
     - action
   * - settling
     - 0
     - until both ready bits are high, or until 1,000 cycles (20 us, parameter
       ``READY_TIMEOUT``) after reset, when the time-out flag is set and the start goes on. A
       word written now waits for the end
   * - searching
     - 1
     - four probes of 8 counted cycles, then two of 64 cycles over the two bands left; the
       band whose count lies nearest the channel's is kept
   * - choosing
     - 2
     - companion word taken, fine word to mid-range, count realigned
   * - acquiring
     - 3
     - fine word driven by the count error and the detector's sign, in four gears
   * - locking
     - 4
     - bang-bang fallback loop from the acquired word, or after a one-word move, until lock is
       reported
   * - gain calibration
     - 5
     - ``casinj_dtc_cal`` at the companion word, with the 16- and 8-code steps of
       ``casinj_skew_cal`` beside it
   * - skew calibration
     - 6
     - the 4-code steps and the interleaved check of ``casinj_skew_cal``
   * - scaling
     - 7
     - gain multiplied by N_cal/N by long division (33 cycles) beside the move to the channel,
       which starts at once through locking or acquiring; a companion that is the channel waits
       for the division and goes to running
   * - running
     - 8
     - injection on if the mode bit is set and no calibration failed
   * - hopping
     - 9
     - one band over after a rail, then choosing

Each search probe waits four cycles after the band is launched before it counts, since the
retimed snapshot reaches the logic two edges late. A probe keeps its own band at one end of the
remaining interval, so a short count that misreads a band whose centre lies within its
resolution of the channel cannot drop that band.

The companion word is a word whose thirds increment, frac(3·N), lies in 0.25..0.75, at least
0.05 from 1/2, with its low five bits not all zero. The last rule asks for a thirds pattern of
64 cycles or longer, since at a shorter one (15.25 repeats every four cycles) each stage sees a
fixed residue and the gain settles on the stages' detector offsets. The nearer of the two
candidates either side of the channel is taken where the fine word reaches it with margin
(within 192 words of the frequency the band's long count read at mid-range), otherwise the one
on the side of the band's centre. A word at the edge of the 14.0 to 16.0 range is searched on
the side that stays inside it. The companion lies within 171 words (8.3 MHz) of the channel,
and a channel that qualifies is its own companion (15.25 calibrates at 15 + 255/1024).

The acquisition uses the count error in half cycles, twice the count error plus the detector's
sign, through a proportional and an integral path. The first gear (16 and 1/4 fine codes a half
cycle) runs until the count error has been zero for 16 cycles, then gears of 8 and 1/8, 2 and
1/32, and 1 and 1/128 run for 64, 128 and 128 cycles. Only the integral is handed to the
filter, which then runs on its own gains from that base.

Calibration
-----------

Once the loop locks at the companion, the gain calibration and the skew search start together.
The search's 16- and 8-code steps run beside the gain's adaptation, which holds its last 32
updates and both of its checks until those steps are done, because the steps' kicks lean on the
gain and the checks' offset gain (6.25 % either side) would swamp the steps' tallies. The search
then waits, injecting at the 8-code step's result, until the gain calibration has converged. Its
4-, 4- and 2-code steps and its check follow in the skew calibration state. The detector's dither
amplitude is lowered to 0 in both calibration states, since only the signs of the tallies count.

Each step of the search changes the trims, so it changes the mean kick of the injected visits.
``casinj_skew_cal`` gives the sequencer that change as ``kick`` (from beta, the trim step and the
fine step, parameters ``BETA``, ``TRIM_PS`` and ``FINE_PS``, and each stage's visits over the last
64 cycles), and the sequencer adds it to the loop filter's base, so that the integral needs only
the remainder. Tallies start only once a 32-cycle window of decisions after the last change holds
12 to 20 early decisions, and gain updates are made only while the last 32 hold 10 to 22. The
gain takes steps of (512 - r)/2 units of 1/128 code for its first 64 updates and (512 - r)/8
after, and skips residues of exactly 1/2.

The search ends with one check at c - 4 and c + 4. Each injected visit goes to one side by a
second xorshift bit, and both sides share the skipped tally, which takes twice the visits. Each
side takes 96 injected visits (parameter ``CHECK_PAIRS``), so that the interpolated null rests on
more than the 85 pairs the last bits need. A stage passes when the two differences have opposite
signs and together reach three eighths of the skipped visits, so that the differences of a dead
pulse generator, which are noise alone, seldom pass. It keeps the nearest code to
c - 4 + 8·below/(below + above). A stage that fails is checked once more, recentred on its
interpolated null. Where both differences give the same side, the null lies beyond it, and the
round is centred 4 codes plus an extrapolated distance toward that side: 8 times the nearer
difference over the difference between the two, rounded and limited to 4 codes. A search that
ended up to about 12 codes off is then still bracketed. A stage that fails again sets its bit in
``failed`` and raises ``cal_fail``.

When the companion is the channel, the sequencer goes from scaling to running once the gain is
scaled. Otherwise the modulator moves to the channel while the division runs. A move of one word
(15.25 calibrates at 15 + 255/1024) changes the word under the tracking loop, which follows a step
of 64 ppm by itself, and clears the lock detector, so that lock is reported afresh from two passing
windows before injection turns on. A longer move keeps the companion's integral as the fine word:
a move of 8 words or less takes the last acquisition gear alone, a longer one every gear from that
integral. In injection mode the gain calibration keeps following the DTC: it records each
stage's mean decision over 128 informative edges after injection turns on, then steps by
(512 - r)/64 units times each decision less its stage's mean, so fixed detector offsets cancel
while a drift of the DTC's delay a code is followed. It never acts with ``PRESET_START`` set.

Special cases
-------------

A fine word held at either rail for 32 cycles, in acquisition or afterwards, hops the band by
one (toward a faster band at the bottom rail) with injection off, and the fine word is acquired
again from mid-range. A count error held for 16 cycles after the hand-over, or a lock loss
whose window also failed on frequency, starts a new acquisition at the same band. A loss on
phase balance alone is left to the loop, because the count still holds. Lock not reported
within 2048 cycles of the hand-over or of a one-word move restarts the band search.

``cal_fail`` is raised when the gain calibration ends without converging (which covers a
railed gain and its time-out), when the skew calibration times out, when a stage fails its check
after the recentred round, and when a trim ends within two codes of either end. The sequencer
then keeps fallback mode until a new word is written.

Every restart (a word write, a lock time-out, a slipped count, a band hop or a failed gain
calibration) pulses ``cal_abort``, which returns both calibrations to idle. The search injects
only in the sequencer's two calibration states.

Writes
------

A write of the word turns injection off on the next launch, stops any calibration under way and
starts a new band search, with the gain reloaded from its register. A write of the mode bit or the
dither amplitude turns injection off for four cycles. The amplitude reaches the skew
calibration only while injection is off, and the mode bit takes effect when the pause ends.
Out-of-range words and amplitudes are still refused by the register file and raise no pulse.

Registers
---------

.. list-table::
   :header-rows: 1

   * - address
     - name
     - content
   * - 0x0a
     - status
     - bit 0 word refused, bit 1 amplitude refused, bit 2 count aligned, bit 3 tracking, bit 4
       ready time-out, set when the settle ends on ``READY_TIMEOUT``. Bits 0, 1 and 4 are kept
       until a one is written to them
   * - 0x15
     - sequence
     - bits 3:0 state (0xf with ``PRESET_START`` set), bit 4 ``cal_fail``, bits 12:8 band
   * - 0x16
     - companion
     - companion word (the channel word with ``PRESET_START`` set)

Verification
------------

``tests/rtl/tb_seq.sv`` runs ``casinj_ctrl`` with ``PRESET_START`` at 0 against a behavioural
ring of 32 bands 2.75 % apart with band 16 centred on 747 MHz, a fine code of 150 ppm of the
period (29 % overlap of adjacent bands) and the counter's capture and snapshot. Its injection,
trims and detector follow the closed loop of ``tb_ctrl_loop`` and ``tb_skew_cal``. Note that
this ring spans about 490 to 1180 MHz, wider than the transistor ring's 665 to 900 MHz, so
that the overlap and fine step match the transistor ring's.

The testbench raises both ready bits 362 reference cycles after EN (parameter
``READY_CYCLES``, 7.24 us, the slowest ready of the regulators bench, at ss_cold, schematic). It also
raises the reference regulator's bit at 300 cycles and the ring's at 600, after which the start
waits for both with no time-out flagged, and holds both low, after which the time-out is flagged
at 1,000 cycles and the start goes on.

The testbench also writes a new word in each state, after which no visit of the old search is
injected and the new word reaches running, plants a dead pulse generator on stage 1, which ends
in ``cal_fail`` with fallback mode kept, and holds injection for 600 cycles after the one-word
move at 15.25.

Cold start
----------

The cold start is timed by the same testbench (``+sweep=word``, RTL against the behavioural
ring above with beta 0.575, 2 ps of detector dither a code, 1 ps of detector noise and 0.5 ps of
walk a cycle, the trims' nulls at 29, 36 and 33) from the release of reset to the first injected
launch in running, over seeds 11 to 30. Each seed's ring phase is taken at its own reset. Each
state's cycles are the mean over the seeds, and the states at the channel after the calibration
are listed as the move. The table gives the figures of the working tree with both ready bits
raised 362 cycles after EN, where no start ends in ``cal_fail``.

.. list-table::
   :header-rows: 1

   * - channel
     - companion (distance)
     - median
     - worst
     - trims more than 1 code off (worst)
     - settling
     - searching
     - acquiring
     - locking
     - gain calibration
     - skew calibration
     - scaling
     - move: acquiring
     - move: locking
   * - 15 + 256/1024
     - 15 + 255/1024 (1 word)
     - 4,298
     - 5,708
     - 6 of 60 (2 codes)
     - 366
     - 190
     - 391
     - 322
     - 734
     - 2,397
     - 1
     - 0
     - 131
   * - 15 + 1/1024
     - 15 + 86/1024 (85 words)
     - 4,567.5
     - 5,908
     - 7 of 60 (2 codes)
     - 366
     - 190
     - 449
     - 175
     - 726
     - 2,106
     - 1
     - 377
     - 258
   * - 15 + 341/1024
     - 15 + 255/1024 (86 words)
     - 4,870
     - 6,281
     - 6 of 60 (2 codes)
     - 366
     - 190
     - 391
     - 322
     - 734
     - 2,397
     - 1
     - 381
     - 322
   * - 15 + 512/1024
     - 15 + 494/1024 (18 words)
     - 4,514
     - 4,569
     - 0 of 60 (1 code)
     - 366
     - 190
     - 433
     - 149
     - 709
     - 2,003
     - 1
     - 340
     - 312

The specification allows 80 us (4,000 cycles), and no channel meets it. The calibrations take
2,710 to 3,130 cycles on average at the companions. The skew calibration's check alone takes
about 1,380 of them at 15 + 255/1024, since it waits for 96 injected visits at each side and 192
skipped ones on all three stages, and each stage is visited once in three cycles. The 4-, 4- and
2-code steps take about 650 more, each with a balanced 32-cycle window before its tallies. The
gain calibration runs beside the coarse steps, and about 235 cycles of it (its last 32 updates
and its two checks) follow them. A stage that needs the recentred round adds about 1,300 cycles,
which happens in 2 of the 20 starts at 15 + 1/1024, whose companion visits the stages in runs of
four (``doc/notes/skew_tallies_at_revisiting_words.rst``), in 4 at 15.25 and 15 + 341/1024, which
share the companion 15 + 255/1024, and in none at 15.5. It sets the worst case wherever it
happens. A companion more than 8 words away costs a move through
every gear and a second lock, 620 to 720 cycles.

Four schedules have been timed so far, each over seeds 11 to 30. The first (commit 383c8ec)
settled 100 cycles and checked on 40 injected visits a side. The second (commit 0e63e87) settled
400 cycles for the redesigned regulators and checked on 96 visits a side, which cut the trims
more than 1 code off from 16 to 4 of the 60 starts at 15.25, 15 + 341/1024 and 15.5. Until
commit f82f3f4 a seed's ring phase depended on how long the seed before it had run, so the second
schedule is also given as rerun with the phase taken at each reset. The third (commit f82f3f4)
recentres a failed check by extrapolation, which removes the false ``cal_fail`` at
15 + 1/1024, scales the gain beside the move, and leaves a one-word move to the tracking loop.
The fourth (working tree) waits for the regulators' ready, raised 362 cycles after EN, in place
of the fixed settle, and leaves the second decision after a visit out of the coarse skew steps'
tallies when the visit between was injected. Each entry gives the median and the worst start in cycles, and the false ``cal_fail`` among the
20 starts.

.. list-table::
   :header-rows: 1

   * - schedule
     - 15 + 256/1024
     - 15 + 1/1024
     - 15 + 341/1024
     - 15 + 512/1024
   * - first (383c8ec)
     - 3,359, 3,423, 0
     - 3,612, 4,215, 2
     - 3,816, 4,420, 0
     - 3,706, 4,345, 0
   * - second (0e63e87)
     - 4,417, 5,805, 0
     - 4,640, 5,888, 5
     - 4,866, 4,991, 0
     - 4,537, 4,720, 0
   * - second, phase at each reset
     - 4,417, 4,485, 0
     - 4,628, 5,888, 5
     - 4,853.5, 4,991, 0
     - 4,537, 5,959, 0
   * - third (f82f3f4)
     - 4,253, 4,321, 0
     - 4,649, 5,988, 0
     - 4,824.5, 4,895, 0
     - 4,504, 5,990, 0
   * - fourth (working tree)
     - 4,298, 5,708, 0
     - 4,567.5, 5,908, 0
     - 4,870, 6,281, 0
     - 4,514, 4,569, 0

The worst case of a schedule with false ``cal_fail`` is taken over the other starts. The first
schedule met 3,600 cycles at 15.25 alone, with trims up to 3 codes off in the sequencer's starts
and 2.85 codes in the skew bench. Four more changes were tried for the third and dropped. A
window of 16 decisions after a step in place of 32 ended 3 of the 20 starts at 15.25 in
``cal_fail`` and left 5 trims more than 1 code off. Counting the gain calibration's last 32
updates while the coarse steps tallied, to start its checks as soon as those steps ended, ended 2
of the 20 starts at 15 + 1/1024 in a failed gain check. Ending the last acquisition gear only on a
balanced window of 32 decisions, for up to 128 cycles more, cut the lock at 15 + 255/1024 from
293 to 268 cycles on average (in seed 11 the gear's slow integral had overshot by about two thirds
of a fine code when it handed over, and the loop read late for some 170 cycles), but the acquisition
grew by 12 cycles, 4 of the 20 starts at 15.25 then needed the recentred round (worst 5,697)
and one at 15 + 1/1024 ended in ``cal_fail``. The check at c - 4 and c + 4 straight after
the 4-code steps, without the 2-code step, saved about 200 cycles a start but needed the
recentred round in 8 of the first 15 starts at 15.25 and left 50 of the 60 trims at
15 + 1/1024 more than 1 code off. Taking 86 visits a side, the least above 85, would save about
125 cycles at 15 + 255/1024 with the trims as close in this testbench, at about 6 % more
placement noise, and was not taken.

The fourth schedule settles 36 cycles less, but the ring's phase and the noise at each later
state move with it, so a few cycles of ready time change which starts need the recentred round.
With both bits raised at 360 cycles in place of 362 the medians were 4,290, 4,526, 4,868 and
4,416 cycles and the worst 5,708, 5,864, 6,281 and 5,754. With the ready wait at 360 cycles and
the earlier tallies, the medians were 4,290, 4,533, 4,858.5 and 4,416 cycles and the worst cases
the same but 6,217 at 15 + 341/1024, with the recentred round in 4 starts at 15 + 1/1024. The
changed tallies cut the last to 2.

What remains is the skew calibration. Its check is bound by the visits that 85 pairs or more
need, about 1,100 cycles with the wait for the last of its nine tallies, and its steps by their
balanced windows and tallies. The settle, which now lasts as long as the regulators take to
start, the search, the acquisition and the locks do not depend on the calibration. Adding the
states above with such a check gives about 3,930 cycles at 15.25 and 4,310 to 4,510 where the
companion is far, so 80 us needs more pairs a cycle (each stage is visited once in three), a
faster start of the regulators, or a lock that is reported sooner.

After injection is turned on the lock detector's phase balance can fail for two windows while
the integral takes up the proportional step that injection mode drops, so ``locked`` falls for
about 130 cycles without any loss of count or frequency.
