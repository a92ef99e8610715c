Logic bench
===========

The logic bench runs ``casinj_ctrl`` in Icarus Verilog under cocotb 2.1.0 with its default cold
start (``PRESET_START`` at 0) and closes every loop of the logic around a plant model in Python
(``model/plant.py``). On each rising edge of ``REF`` the plant reads the codes that the logic
launched on the falling edge before it, moves the ring, and 3.5 ns later drives ``CNT``, ``SNAP``
and the three detector decisions back, as ``cntwin`` and the detector latches would. The host
side uses the register port alone. The bench (``benches/logic.py``, bench ``logic``) also runs the
reset test, which prints ``reset_unknown_outputs`` for the row ``logic_reset``.

Plant
-----

The ring's period follows the launched band, fine code and quarter cells. The DTC delays the
reference by its code times its step, and the step can carry a planted error. The detector of the
stage that ``STG`` selects reads early when the ring's edge comes before the delayed reference,
shifted by its own offset, its dither code and its noise, and it decides only when the captured
count opens its window. With ``INJ_EN`` set, the injection moves the ring's edge toward its
zero-correction point by beta of the distance, within the switch's corrections. That point lies D
past the detector's balance, and the stage's trim moves it by one trim step a code. The residual
skew of a stage is its D at the trim the logic ends on. All noise comes from one fixed-seed
generator a case.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - bands
     - 32, 2.75 % apart, band 16 centred on 747 MHz
   * - fine code, quarter cell
     - 150 ppm and 37.5 ppm of the period
   * - DTC
     - 400 ps start, 1.708 ps a code (a third over 256 codes at 762.5 MHz)
   * - detector
     - dither 2 ps a code about code 3.5, noise 1 ps rms, offsets +2, -3 and +1 ps
   * - injection
     - beta 0.6, corrections within +-55 ps (2,750 ppm), trim step 1.9 ps
   * - ring walk
     - 0.5 ps rms a cycle

Cases
-----

Each case resets the logic, writes the channel while the supplies settle and runs the sequencer
to its end. Every check prints a PASS or FAIL line with its figures, and the bench prints
``failures``, the count of failed checks. It exits non-zero only when a case cannot run to its
end, a check does not report or a line does not parse.

.. list-table::
   :header-rows: 1

   * - case
     - planted
     - checks
   * - cold start at 15 + 256/1024
     - nothing
     - injection on with no ``cal_fail``; after 600 cycles lock flagged, no loss, every launch
       injected and the ring within 100 ppm of the channel
   * - refused writes (on that loop)
     - FCW words 14335 and 16385 (one step outside 14.0 and 16.0), dither amplitude 4
     - each refused and flagged, the old value read back, injection kept
   * - mode round trip (on that loop)
     - mode 0, then mode 1
     - no injected launch in 300 cycles of fallback with lock held, injection back, lock flagged,
       trims unchanged
   * - loss within the hold range (on that loop)
     - ring 0.2 % slow
     - loss flagged, then lock and injection again, and held for 600 cycles
   * - loss beyond the hold range (on that loop)
     - ring a further 1 % slow
     - as above
   * - offset past code 0, offset past code 63, dead pulse
     - D of +90 ps on stage 1, D of -70 ps on stage 2, no pulse on stage 1
     - ``cal_fail`` raised, fallback kept for 300 cycles with lock flagged, no trim step over
       32 codes in the whole run
   * - gain error and skews at 15.25
     - DTC step 10 % long, D of +20 ps on stage 1 and -10 ps on stage 2
     - injection on, the gain's error over a third within 5 ps, every residual skew within 5 ps
   * - D at +30 ps
     - D of +30 ps on every stage
     - injection on, every residual skew within 5 ps
   * - cold start at 15 + 1/1024, 15 + 341/1024 and 15.5
     - nothing
     - as the first case

Results
-------

Run of the working tree after commit 845cf2b, bench ``logic`` run by hand, RTL against the plant
model (no process corner bears on it), both regulators' ready bits raised 362 reference cycles
after EN (7.24 us, the slowest ready of the regulators bench, at ss_cold, schematic): 28 checks,
1 failed, ``reset_unknown_outputs`` 0. The closed-loop cases took 24 s of wall time on one core.
The failed check remains in the bench and holds the row ``logic_bench`` open. The first run of
the bench (commit 4373e77) also failed the loss beyond the hold range, where the sticky loss bit
was never set (``doc/notes/slipped_count_not_flagged.rst``). The run of commit 4409f1f, with the
fixed 400-cycle settle, also failed the gain after a planted 10 % error (-1.2 %, -5.36 ps over a
third).

.. list-table::
   :header-rows: 1

   * - check
     - figure
     - result
   * - cold start at 15 + 256/1024
     - injection on at 4,386 cycles, residual skews +3.8, +0.0 and +1.9 ps, lock flagged
     - pass
   * - refused writes, mode round trip
     - old values kept, injection back 7 cycles after the write
     - pass
   * - loss within the hold range
     - loss flagged after 155 cycles, lock again at 3,482 cycles with injection throughout
     - pass
   * - loss beyond the hold range
     - the count slipped, loss flagged after 24 cycles, the sequencer acquired again and
       injection was back at 725 cycles
     - pass
   * - offset past code 0
     - ``cal_fail`` with stage 1 flagged, trims 36, 0 and 35
     - pass
   * - offset past code 63
     - ``cal_fail`` with stage 2 flagged, trim 63
     - pass
   * - dead pulse
     - ``cal_fail`` with stage 1 flagged, trims 34, 42 and 32
     - pass
   * - gain error and skews at 15.25
     - gain word 29,600 against 29,789 (-2.77 ps over a third); residual skews +3.8, -0.9 and
       +1.4 ps
     - pass
   * - D at +30 ps
     - trims 17, 15 and 16, residual skews +1.5, -2.3 and -0.4 ps
     - pass
   * - cold start at 15 + 1/1024
     - injection on at 4,629 cycles; stage 0 left at +5.7 ps, the last window's balance 34,
       lock lost
     - **fail** (lock)
   * - cold start at 15 + 341/1024 and 15.5
     - injection on at 4,625 and 4,292 cycles, lock flagged
     - pass

Running
-------

``make setup rtl`` installs cocotb into ``build/venv`` from ``requirements.txt``. The bench runs
with ``build/venv/bin/python benches/logic.py`` from the project's root and keeps its build, the
cocotb log and the check lines in ``build/logic/``. The cases are in ``tests/cocotb/test_logic.py``,
and the parsing of their output is tested in ``tests/test_logic_bench.py``.
