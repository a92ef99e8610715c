Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and worked
concrete cases by hand: headroom, range, stability and start-up at the worst corner, the logic's
sequences, and the CPU time of the longest run. A second reading of the plan later added R12 to
R15. A review of the first closed loop at tt added R16 to R21, and a review of R16's fix added
R22 to R26. A review of the loop locked at three corners, with the sequencer, both calibrations
and lock detection in RTL, added R27 to R34, and a reading of their fixes against the RTL's
parameters added R35 to R39. A review of those repairs, which ran the regulators through a short
reset and read the skew calibration, the injection characteristic and the settling run, added
R40 to R44. Each fault below is one that held; its fix is in the design or in the plan. The last
column names the test or run that covers it and says whether that exists yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At N = 15.25 a DTC code of g·r delays the reference towards an edge that has already
       passed (328, 219 and 109 ps in the first three cycles), so no fractional channel locks.
     - high
     - Aim at the next third: code = round(g·(1 - r)), code 0 when r = 0; the gain LMS takes the
       same residue.
     - Logic known-answer case at 15.25, 15 + 1/1024 and 16.0 (exists). The gain LMS on the
       same residue: ``tests/rtl/tb_dtc_cal.sv`` and the closed mode of
       ``tests/rtl/tb_ctrl_loop.sv`` (exist).
   * - R2
     - The detector sampled a buffered tap while the switch acts on the node after the pulse
       generator fires, so 3 to 4 gate delays (about 120 ps at ss_cold) and the extra tap load
       of stage 0 stayed outside the calibration loop: a 50 MHz sawtooth near -26 dBc and a
       ±13 ps pattern at 762.5 MHz.
     - high
     - The detector samples the node itself, clocked through a replica of the pulse generator's
       firing delay; cntwin and clkdrv get their own tap buffers; every stage carries equal load.
     - The skew bench and the model's term D (both later). The loop bench's injection
       characteristic gives D on the loop's own ring at every corner (exists: +31.0, +52.8 and
       -29.1 ps at trim 32 at tt, ss_cold and ff_hot in the CI run of b31830a), and the runs
       start from the trim that nulls it.
   * - R3
     - After band search 4 to 17 MHz of error remain; a bang-bang detector pulls in over 0.1 to
       1.4 ms against the 80 us cold-start row.
     - high
     - Count-driven acquisition: the multi-bit count error drives the PI filter and hands over to
       the bang-bang gains below about 100 kHz.
     - Logic cold starts in ``tb_seq``, hand-over within 1.5 fine codes and lock (exist); model
       cold starts (later).
   * - R4
     - A count sampled after the undelayed reference reads C or C+1 by insertion delay at 1/64
       and 1/1024, so every window shows an error and lock is never declared.
     - high
     - Capture the count on the selected stage's falling edge, half a period from any increment,
       and compare it exactly; keep a reference snapshot for frequency counts summed over 64
       cycles within ±1.
     - ``benches/tb_cntwin.sp`` at tt (exists); logic lock runs at 1/64, 1/4 and 1/1024 with
       the insertion delay swept over a DCO period, ``tests/rtl/tb_lock.sv`` (exists); model
       lock runs (later).
   * - R5
     - At 15 + 1/1024 one stage stays selected for 341 cycles, so skew calibration random-walks
       for about 470 us and a stage may never be visited; at 341/1024 the gain LMS learns once
       per 20.5 us.
     - high
     - Calibrate at a companion word within 10 MHz whose thirds increment lies in 0.25 to 0.75,
       scale g by N_cal/N, keep the trims and move to the channel; each calibration ends on a
       count of updates per stage.
     - Logic cold start at 15 + 1/1024 with both calibrations at its companion word and the gain
       scaled, and companion known answers, in ``tb_seq`` (exist); model cold starts at
       near-integer channels (later).
   * - R6
     - One MIM unit switches about 2.5 fF (3.3 MHz) where a fine step must be about 0.11 fF, so a
       MIM fine bank walks 87 ps a cycle (-24 dBc) and adds 25 ps of fallback jitter.
     - high
     - MIM for the coarse bank only; fine and delta-sigma cells of small switched MOS capacitors.
     - The dco bench prints the fine LSB and delta-sigma cell in Hz (exists).
   * - R7
     - SKY130 gates are slower cold than hot, so the plan's slow-hot and fast-cold corners miss
       the extremes; the ring needs about 3:1 of range and a DTC sized cold falls short hot.
     - high
     - Corners ss_cold (ss, 1.71 V, -40 C) and ff_hot (ff, 1.89 V, 125 C); range at least 3:1; DTC
       full scale sized at ff_hot; ss hot and ff cold checked as crossings.
     - The dco rows at both temperatures of every corner and the dtc rows at every corner
       (exist); the crossings outside CI (later).
   * - R8
     - With the dither after the trim on a line shared by detector and switch, the paper's
       full-scale dither puts 18 ps rms on the output.
     - high
     - Dither only on the detector branch after the split; the injection branch carries the same
       load at mid-dither; trims frozen in injection mode.
     - Model at maximum dither, on and off (later).
   * - R9
     - With 2.4 % band steps, ±2.5 % fine span and an 8-cycle count, the search can end one band
       low and the fine code rails; a lock with 0.6 MHz to spare is lost on warming.
     - high
     - 64-cycle counts in the last two steps, end on the nearest band centre, fine span at least
       1.25 band steps, a fine code at its rail hops one band with injection off.
     - The dco band overlap row and the logic band search and rail hop in ``tb_seq``, with
       channels 0.1 to 0.9 of a band step above a centre (exist); model band sweeps (later).
   * - R10
     - With stage 0 held at mid-code a (+S, -S/2, -S/2) skew needs 1.5·S of trim; a dither
       amplitude written directly can wrap a trim by 60 to 120 ps.
     - medium
     - Hold the mean of the three trims at mid-code; dither off the line; range-check the
       amplitude, apply it through the sequencer, saturate every sum.
     - Logic register and skew calibration cases, and amplitude writes through the sequencer in
       ``tb_seq`` (exist); the skew bench with a planted pattern (later).
   * - R11
     - About 1,500 devices at 114k points take 19 minutes or more for the transistor loop, on top
       of characterisation, against a 30-minute CI aim.
     - medium
     - Count devices and time a five-cycle run first; above 30 minutes a corner the two-run form
       replaces the direct run; bench wall times recorded.
     - The device count and the timed transistor runs that chose the two-run form, and the
       bench wall times, in the README (exist).
   * - R12
     - A count captured in a window that the count itself opens always reads zero error, and
       cntwin had no reference input, so a cold start never acquires.
     - high
     - cntwin captures the count on the first falling edge of the selected stage after the
       delayed reference (REFD), independent of the window; SNAP comes from a REF input.
     - ``benches/tb_cntwin.sp`` at tt and the count alignment in the logic tests (exist); the
       count check of the loop bench's transistor run (exists).
   * - R13
     - Injection had no enable of its own, so the detectors could not run with injection off;
       fallback, gain calibration and skew calibration were impossible.
     - high
     - inj_switch takes INJ_EN, combined with WIN for the pulse only; the detector enable stays
       on WIN.
     - ``benches/tb_inj_switch.sp`` with either enable low, and the first cycles of every loop
       run, in which windows and detectors work while INJ_EN is still low (exist).
   * - R14
     - Codes clocked by the same reference edge that enters the DTC reach the analog pins about
       1 ns later, while that edge is still in flight, so an edge can see an old or mixed code.
     - high
     - Every analog-bound code is launched on the falling edge of the reference.
     - The logic test of the launch edge (exists); routed minimum and maximum delays in the loop
       bench (later, with the flow).
   * - R15
     - At N = 14.5 or 15.5 the companion word is the channel itself, the phase alternates between
       two stages, and calibration waits for ever on the third stage's update count.
     - high
     - The companion word's fraction must also lie at least 0.05 from 1/2, and a calibration
       timeout raises cal_fail.
     - Logic restart at N = 15.5 in ``tb_seq``, calibrated at 15 + 494/1024 (exists); model cold
       start at N = 15.5 (later).
   * - R16
     - The detector's clock and the injection switch's boundary came from different circuits
       after a trimmed split, so a trim moved both and no loop saw their offset D. On the loop's
       ring at tt the injected edge sat 330 to 370 ps after the detector clock, the detector
       read late in every cycle and lock_tt read 121.7 ppm.
     - high
     - The trim acts on the injection branch alone; the detector branch carries the dither and
       a fixed replica. The loop bench characterises the injection on the loop's own ring
       (correction and decision against the ring edge's offset: beta, hold range, D, and the
       detector's sampling instant on the moved edge) and starts from the trim that puts the
       zero-correction point on that instant, which nulls D and is where the skew calibration
       settles.
       casinj_skew_cal measures the injection's own effect on the detector decisions.
     - The injection characteristic printed by the loop bench at every corner (exists); the
       calibration's logic cases (exist, one listed miss); the skew bench (later). The
       characteristic drives the switches' windows itself, so it missed that cntwin opened them
       after the line's trigger, and that the switch's enable was too slow for cntwin's window at
       ss_cold (``doc/notes/window_opens_after_trigger.rst`` and
       ``switch_enable_slower_than_window.rst``, both fixed); the lock rows at every corner
       (exist, met).
   * - R17
     - The transistor run started from the operating point with one ring stage held, so the
       ring's regulator drifted 1.8 mV over 280 ns and the ring 0.3 to 0.5 %, beyond what the
       injection holds; the fitted strength read -0.011.
     - high
     - The ring's and the reference path's mean currents are measured on their own regulators,
       the bias and both regulators' operating point under those currents is solved, and every
       run of the loop bench starts from it with the ring running; each run's start probe
       gives the ring's frequency over two reference cycles, which sets the fine word, and the
       crystal source is placed with the input buffer's delay.
     - The transistor run prints its drift over ten cycles, the fitted strength and the count
       check (exists; -70 to -91 ppm, 0.51 to 1.19 of beta and no wrong count at the three
       corners, runs by hand on commit 6a1e175).
   * - R18
     - At ss_cold the reference reaches the detectors 2.5 ns after REF and, at 256 DTC codes,
       after the loop bench's window closes, so the lock row stopped in characterisation.
     - high
     - The bench's windows follow the measured reference path (the slowest detector clock plus a
       third of a period plus 1.5 ns).
     - The lock row at ss_cold (exists).
   * - R19
     - At ff_hot the transistor run's count check missed in 6 of 10 cycles.
     - high
     - The count capture is checked with the insertion delay swept over a DCO period at every
       corner.
     - ``benches/cntwin.py`` at tt, ss_cold and ff_hot, as the row count_capture (exists; met
       since the count is copied on the selected falling edge and loaded on the next rising
       edge), and the lock row at ff_hot (exists; no wrong count of 10 at any corner since the
       window opens one period before its edge, runs by hand on commit 6a1e175).
   * - R20
     - One CI run took 74.5 minutes on one machine and 121 on another of the same kind, with half
       the benches still missing.
     - high
     - The transistor run starts settled and in lock (ten cycles), so it runs beside the settling
       run after one characterisation; each bench's wall time is recorded.
     - CI's wall time and the table of bench wall times in the README (exist).
   * - R21
     - 1.8 mV on VREG_O moves the ring by 0.3 to 0.5 %, more than the injection holds in a cycle.
     - medium
     - The dco bench prints the ring's supply gain; the model carries each regulator's noise and
       rejection through it; the ripple bench shows what remains.
     - The dco bench's supply gain (exists: ``ring_supply_gain_mhz_per_v`` at each corner and
       temperature, 1886 and 1125 MHz/V at tt, -40 and 125 C, under ``signoff sim``), the model's
       supply terms (exist, without block-simulation parameters) and the ripple bench (later).
   * - R22
     - Alternating a stage's visits on and off locks to the modulator's pattern: at 15.25 stage 0
       always injects at 328 ps and skips at 0 ps, so a DTC gain error moves the null by 1.7
       times its delay error.
     - high
     - Each stage's own xorshift bit decides injection, and skew calibration starts after the DTC
       gain has settled.
     - The calibration's logic cases at 15.25 (exist); the logic bench with a planted DTC gain
       error (later).
   * - R23
     - A kick is still whole at the next two decisions, which belong to other stages; at 15.25
       skews of +20 and -10 ps leave stage 2 about 10 ps off.
     - high
     - Independent bits per stage turn the cross terms into noise, which R25's pair count covers.
     - The logic case with skews of opposite sign on two stages at 15.25 (exists).
   * - R24
     - The visit's own decision sees only the pulse before its sample, so from D = +30 ps on the
       difference has zero mean, and a blind search misses a dead pulse generator 97 % of the
       time.
     - high
     - Tally the two decisions after the visit; end by finding differences of opposite sign 2
       LSB either side of the result, else cal_fail.
     - The logic cases with a dead pulse generator and with D beyond the trim's range (exist);
       the seed sweep over 24 runs is a listed miss (one trim 1.10 LSB off, one false cal_fail).
   * - R25
     - 32 to 64 pairs a bit leave 3 ps of estimate noise against a 1.5 ps share, and 64 pairs a
       bit take 61 us at 15.25.
     - high
     - Sum the two decisions after a visit, give the last two steps 85 pairs or more behind one
       redundant step, and budget the search at the companion word's visit rate. As built, the
       walk takes steps of 16, 8, 4 and 4 codes on 32 pairs, and up to three rounds of checks
       2 LSB either side (128 pairs, then 256) interpolate the null and carry the last two
       bits (``doc/sequencer.rst``); the budget is not met (13,135 cycles at 15.25).
     - The logic case that counts pairs per step (exists); model cold start and skew residual
       (later).
   * - R26
     - Six bits of 1 ps span 63 ps, while D was 330 to 370 ps, mostly the ring node's own
       response, and a replica on VREG_R moves about 80 ps over temperature at ss.
     - high
     - A fixed replica on the detector branch puts the zero-correction point near the
       detector's sampling instant at trim 32 at tt; the trim step is about 1.9 ps (2.0 at
       ss_cold); no mid-code mean of the three trims; a coarse trim where the skew bench needs
       one.
     - D at every corner in the loop bench (exists); the skew bench at three corners and both
       temperatures (later).
   * - R27
     - The cold start as built spends 100 cycles settling, 190 searching, 339 or more acquiring
       and 129 or more locking (twice), 672 in the gain calibration and about 6,400 in the skew
       search with its fixed 128-cycle settles, so its floor is about 8,300 cycles (167 us)
       against 80 us; the sequencer's bench read 250 us.
     - high
     - One interleaved check round; the 16- and 8-code skew steps beside the gain calibration;
       the gain calibration from hand-over with a large step for its first 64 updates; the
       companion's integral kept for the move to the channel, which is skipped where the
       companion is the channel.
     - The cold-start table of ``tests/rtl/tb_seq.sv`` over seeds 11 to 30 at four channels, each
       state's cycles (exists, RTL with its behavioural ring; ``doc/sequencer.rst``); the
       model's cold start (later).
   * - R28
     - A word written during the skew search restarts the band search but leaves the search
       running, so from the next hand-over it injects on half the visits with trims up to 16
       codes off, through lock and the gain calibration, until the time-out.
     - high
     - Every restart (word write, lock time-out, band hop) returns both calibrations to idle, and
       only the skew calibration's own state injects.
     - ``tb_seq`` writes a new word in each of six states and checks that no visit of the old search
       is injected and that the new word reaches running (exists).
   * - R29
     - A thirds fraction of exactly 1/4 or 3/4 repeats every four cycles, so at 15.25 the gain LMS
       balances detector 0 against detector 2 and settles 2.6 % off at one sigma of detector
       offset, which its own check passes; its fixed step leaves a 5 ps sawtooth.
     - high
     - A calibration word needs a thirds pattern of 64 cycles or longer (15.25 calibrates at
       15 + 255/1024); updates of zero weight are skipped; a small step after convergence, kept
       running in injection mode against each stage's mean at turn-on (R39).
     - ``tb_dtc_cal`` with detector offsets of +4 and -4 ps on stages 0 and 2 at 15.25 and at its
       companion 15 + 255/1024 (exists); the model's gain as the LMS reaches it, ``lms_gain``
       in ``model/loop_model.py`` (exists, without its bench).
   * - R30
     - A stage whose null the check never bracketed still gets injection; with a dead pulse
       generator about 85 % of parts would run injection mode with a stage that never injects.
     - high
     - A failed check raises cal_fail and keeps fallback mode after one recentred round.
     - ``tb_skew_cal`` with a dead pulse generator on one stage and with an offset beyond the trim's
       reach, and its false cal_fail count over seeds 11 to 30; ``tb_seq`` with a dead pulse
       generator (exist).
   * - R31
     - The settling run's fitted ring grips harder than the leaf (beta 0.733 against 0.575 at tt)
       and runs at its own trim (1 at ss_cold, inside the logic's rail test); both runs use an
       integral step of 1/8 fine code where the logic resets to 1/256; the 100 ppm row is met by
       the hold range alone while the detector reads one way every cycle.
     - medium
     - The behavioural ring fitted to the leaf's injection characteristic (beta within 0.05, D
       within one trim code) and run at the leaf's trim; the register values used are named
       beside the row; the loop bench prints the share of early decisions and the fine word's
       motion over the last 20 cycles, and the balance.
     - The loop bench's fitted and leaf beta and D, ``early_share`` and ``fine_motion`` at every
       corner (exist).
   * - R32
     - The jitter budget has no line for VREG_O, which the ring's supply gain turns into about
       1.9 ps rms for every 10 nV/sqrt(Hz) white; the LDO as built gives 68 nV/sqrt(Hz) at
       1 MHz and 58 at 10 MHz, about 10 ps at tt by itself.
     - high
     - A 2.5 ps budget line (10 nV/sqrt(Hz) white, 1/f corner at or below 1 MHz); the LDO
       redesigned; its .noise in the dco bench with the supply gain and beta.
     - The dco bench's ``vrego_noise_nv``, ``vrego_corner_khz`` and ``vrego_jitter_ps`` at tt
       (exist); the model bench's ring supply term (later).
       ``doc/notes/ring_regulator_noise.rst``.
   * - R33
     - The benches still to come (model, skew, logic, flow) would take CI to about 96 minutes on
       eight cores at today's rates.
     - high
     - Core-minutes recorded beside wall times and budgeted a bench; the transistor run starts
       past the logic's reset and count alignment.
     - The README's table of wall times and core-minutes, and the core-minutes that ``.ci/run``
       prints (exist).
   * - R34
     - The settled loop at 15.25 carries a pattern that repeats every four reference cycles,
       about 5.5 ps at 12.5 MHz, a -37.5 dBc fractional spur and 3.5 to 3.9 ps rms in band.
     - high
     - The loop bench prints the pattern and its spur at every corner; its source is found with
       the model and removed; the model's jitter adds its in-band lines to the noise.
     - The loop bench's ``pattern_ps`` and ``pattern_spur_dbc`` at every corner, with one trim a
       stage from each stage's own zero point (exist); ``doc/notes/four_cycle_pattern.rst``;
       the model's in-band lines (later).
   * - R35
     - Search steps of 16, 8, 4 and 4 codes end on 32 plus a multiple of 8, so a check at c ± 2
       brackets only half of the nulls; 23 % of parts (44 % with step noise) would fail a stage.
     - high
     - A 2-code step after the 4-code steps, then the check at c - 4 and c + 4 with the null
       interpolated between its two differences, so the null lies 2 codes inside the check.
     - The false cal_fail counts of ``tb_skew_cal`` over seeds 11 to 30 at 15 + 255/1024 and 15 +
       1/1024 (exist).
   * - R36
     - The 16-code step moves the mean kick by about 8.7 ps a cycle, which the 1/256 integral
       takes some 600 cycles to absorb, so the gain calibration beside it reads one-sided
       decisions and both of its checks fail.
     - high
     - No gain update, check or tally until a 32-cycle window of decisions is balanced; the
       integral preloaded with each step's expected kick; the gain calibration holds its last
       updates and both checks until the coarse skew steps have finished, since its checks move
       each visit by up to 27 ps.
     - ``tb_dtc_cal`` with the coarse skew steps beside it (exists);
       ``doc/notes/gain_checks_beside_skew_steps.rst``.
   * - R37
     - The companion 171 words above the channel at 15.25 cannot be reached by the last
       acquisition gear alone: lock slips and acquisition restarts, about 370 cycles more.
     - high
     - The nearer companion wherever the band's count leaves fine margin; every gear from the
       kept integral for a far one.
     - ``tb_seq`` cold starts at 15 + 1/1024, 15 + 341/1024 and 15.5, whose companions lie 18 to 86
       words away (exist).
   * - R38
     - Recounted from the RTL with the R27 fixes, the cold start is 3,800 to 3,920 cycles (76 to
       78 us), 104 us with a second check round.
     - high
     - Settles gated on balance, tally noise lowered while calibrating, tallies budgeted at their
       95th percentile; the cycles of each state printed over seeds.
     - The cycles of each state in ``tb_seq`` over seeds 11 to 30 (exist); the model's cold start
       (later).
   * - R39
     - A gain frozen in injection mode leaves a sawtooth that reaches -32 dBc after a 42 C
       warm-up, since the DTC's delay a code moves about 0.18 % a degree.
     - high
     - The small-step LMS keeps running in injection mode on each stage's decisions less that
       stage's mean at turn-on.
     - ``tb_dtc_cal`` with a DTC whose delay a code drifts 7 % over an injection-mode run (exists).
   * - R40
     - The regulators' start one-shot does not fire again after a short low on EN, and VREF's
       filter sags while EN is low: after 3 or 10 us low both LDOs take 191 to 314 us to come
       within 2 mV, so a reset of the logic hands band search a supply 31 to 76 mV short after
       the fixed 400-cycle settle.
     - high
     - The one-shot is reset whenever EN is low, so it fires on every enable; VREF's filter
       stays charged while EN is low; each LDO gives a ready output (VOUT within 2 mV) and the
       sequencer waits on both, with a time-out that sets a status flag.
     - The regulators bench (``benches/regulators.py``) re-enables both regulators after EN low for
       0.3, 3, 10 and 30 us at three corners and prints ``ldo_restart_us``,
       ``ldo_ready_error_mv`` and ``ldo_pm_deg``, judged by the project's rows ``ldo_restart``,
       ``ldo_ready_error`` and ``ldo_pm``; ``tb_seq`` with ready late and ready never (exist).
       ``doc/notes/regulator_restart.rst``.
   * - R41
     - The settling runs end 2.5 to 9.2 fine codes from the detector's balance with every
       decision of one sign, so the lock rows show the injection's hold, not the loop.
     - high
     - The settling run starts from codes preset at the balance that its own ring's
       characteristic gives, with a phase error only; the lock rows keep their definition.
     - The loop bench prints the settling run's ``early_share`` and ``fine_motion`` over its
       last 20 cycles at every corner (exists). The preset at balance is not built, and the
       figures stay on the pending list as ``loop_balance``.
   * - R42
     - The injection characteristic hands each stage a different third of its sweep, reads the
       detector after the pulse has moved the edge and fires events 5 ns apart, so the stages'
       balance points and D move with the sweep's packing (D from -3.6 to +16.1 ps at tt).
     - high
     - The detector's balance swept with injection off against the node's measured crossing,
       the zero point in its own sweep, every stage at the same offsets in both orders, one
       event per 20 ns, and the balance from fits on six or more points within 10 ps of it.
     - A reversed and a repacked sweep at tt that agree within 2 ps (not built yet). The loop
       bench prints each stage's balance point at every corner (exists), and the figures stay
       on the pending list as ``stage_balance``.
   * - R43
     - The skew tallies count decisions that the stage's own later injection has moved at words
       that revisit a stage, so 9 of 20 seeds end in a false cal_fail at 15 + 1/1024.
     - high
     - In the 16- and 8-code steps, where the trims lie far from their nulls, the first decision
       after a visit counts twice when the visit between was injected; near the null an
       injected revisit does not move the difference's zero. Tallying only visits whose next
       two visits were not injected timed out every start.
     - ``tb_skew_cal`` at 15 + 86/1024 with nulls near mid-range (7 of 20 false ``cal_fail``
       before, 0 after) and with spread nulls, and at 15 + 1/1024, seeds 11 to 30 (exist);
       the false ``cal_fail`` at 15 + 1/1024 itself stays a listed miss.
       ``doc/notes/skew_tallies_at_revisiting_words.rst``.
   * - R44
     - The cold start runs its states in series and cannot come under 80 us: 4,262 cycles on
       average and 4,321 at worst at 15.25 against 4,000, after three recorded schedules.
     - high
     - Once the rest of the specification is built, the states overlap: the ready bit for the
       settle, both calibrations from the first balanced window after acquisition, skew steps of
       4, 4 and 2 codes from a start predicted by the characteristic with the check tallied in
       injection mode, and the move from the predicted fine word (about 2,120 cycles).
     - The cycles of each state in ``tb_seq`` over seeds 11 to 30 (exists); the model's cold
       start (later). The row stays on the pending list.
