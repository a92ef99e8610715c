Start-up sequencer
==================

``casinj_seq`` brings the loop from reset to the channel without software. It waits for the
bias and regulators, searches the coarse band, acquires the fine word from the counts, hands
over to the bang-bang loop, calibrates the DTC gain and the stage skew at a companion word,
moves to the channel and turns injection on when the mode bit asks for it. All of it runs on
the rising edge of ``REF``, and the codes it sets are launched on the falling edge with the
rest.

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
     - 100 cycles (2 us) for bias and regulators; a word written now waits for the end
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
     - bang-bang fallback loop from the acquired word until lock is reported
   * - gain calibration
     - 5
     - ``casinj_dtc_cal`` at the companion word
   * - skew calibration
     - 6
     - ``casinj_skew_cal`` at the companion word
   * - scaling
     - 7
     - gain multiplied by N_cal/N by long division (33 cycles), then the move to the channel
       through choosing, acquiring and locking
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

The companion word is the nearest word whose thirds increment, frac(3·N), lies in 0.25..0.75
and at least 0.05 from 1/2, searched on the side of the chosen band's centre so that the fine
word stays away from its rails. A word at the edge of the 14.0 to 16.0 range is searched on
the side that stays inside it. The companion lies within 171 words (8.3 MHz) of the channel,
and a channel that qualifies is its own companion.

The acquisition uses the count error in half cycles, twice the count error plus the detector's
sign, through a proportional and an integral path. The first gear (16 and 1/4 fine codes a half
cycle) runs until the count error has been zero for 16 cycles, then gears of 8 and 1/8, 2 and
1/32, and 1 and 1/128 run for 64, 128 and 128 cycles. Only the integral is handed to the
filter, which then runs on its own gains from that base.

Special cases
-------------

A fine word held at either rail for 32 cycles, in acquisition or afterwards, hops the band by
one (toward a faster band at the bottom rail) with injection off, and the fine word is acquired
again from mid-range. A count error held for 16 cycles after the hand-over, or a lock loss
whose window also failed on frequency, starts a new acquisition at the same band. A loss on
phase balance alone is left to the loop, because the count still holds. Lock not reported
within 2048 cycles of the hand-over restarts the band search.

``cal_fail`` is raised when the gain calibration ends without converging (which covers a
railed gain and its time-out) and when the skew calibration times out or leaves a trim within
two codes of either end. The sequencer then moves to the channel and keeps fallback mode until
a new word is written. A skew calibration that fails only its null checks is reported in its
own status and does not block injection, because those checks can miss by one LSB.

The skew calibration searches every stage's trim in steps of 16, 8, 4 and 4 codes on 32 pairs a
step, then checks 2 codes either side of the result in rounds: the first on 128 pairs, up to two
more on 256. Each round places the null by interpolating its two differences and centres the next
round there. A stage passes once a 256-pair round finds differences of opposite sign that together
reach 3/8 of the pair count, and it keeps the interpolated code. A stage not bracketed after the
third round sets its bit in ``failed``. The search takes 8,760 to 13,320 cycles at 15.25.

Writes
------

A write of the word turns injection off on the next launch and starts a new band search and
both calibrations, with the gain reloaded from its register. A write of the mode bit or the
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

From a cold start at 15 + 1/1024 the testbench reaches running about 12,500 cycles (250 us)
after the gain calibration begins, most of it in the skew calibration (about 10,200 cycles). The
sequencer's own steps take about 100 cycles of settling, 190 of search, 350 of acquisition and
200 to 320 of lock at each of the two words. After injection is turned on the lock detector's
phase balance can fail for two windows while the integral takes up the proportional step
that injection mode drops, so ``locked`` falls for about 130 cycles without any loss of count
or frequency.
