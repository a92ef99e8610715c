# casinj

casinj is a fractional-N clock multiplier IP for the transmit side of a 1.4 to 1.6 Gb/s serial
link, on SKY130 at 1.8 V. It multiplies a 50 MHz crystal clock by 14.0 to 16.0 in steps of 1/1024
(48.8 kHz) and delivers 700 to 800 MHz to a half-rate serializer. A three-stage ring DCO is
re-aligned every reference cycle by a DTC-delayed reference edge injected at the stage whose rising
edge comes next, so the DTC spans only a third of the DCO period. Each stage's injection path has
its own delay line and bang-bang detector. The line's trim moves the injection branch alone, and
skew calibration sets it where an injection leaves the detector's later decisions unchanged, so
the injection's offset D from the detector lies inside a loop; a uniform xorshift dither on the
detector branch breaks up the periodic pattern. With injection off, the same
DTC, detectors and PI filter close a bang-bang loop, kept as a fallback mode.

```
 REF 50 MHz ─┬──────────────────────────────────────────► logic (clocked by REF)
             │                                   det, CNT, SNAP ▲        │ codes on REF falling
             └► dtc ─┬► dline ─┬─► pulse ─► inj_switch ─► ring node s   │
          (VREG_R)   │ (x3)    └─► dither + replica ─► bbpd (samples node s)
                     └────────────────────────► cntwin (TSPC, VDD) ◄─────┘ ─► WIN
 bias ─► ldo_osc ─► VREG_O ─► ring: dco_stage x3 ─► tap buffers ─► cntwin, clkdrv ─► serializer
      └► ldo_ref ─► VREG_R (dtc, delay lines, pulse generators, detectors)
```

The blocks, their ports and the timing of a reference cycle are in
[doc/blocks.rst](doc/blocks.rst); the design review and the test or run that covers each of its
faults are in [doc/design_review.rst](doc/design_review.rst). The start-up sequencer, its
states and registers, and the parameter that keeps the preset start are in
[doc/sequencer.rst](doc/sequencer.rst).

## Results

All figures are from the schematic (no layout is drawn yet), from one run of `.ci/run`
(`signoff run signoff/casinj.toml`) on a clean clone of commit 478bea1 on 2026-12-22, unless a
line names another run. Each figure is the worst over the corners and temperatures that its row
names. Rows not met, and the parts not built yet, are on [signoff/pending](signoff/pending) with
their reasons.

| row | limit | figure | source | status |
|---|---|---|---|---|
| tuning_low: lowest frequency | at most 700 MHz | 660.4 MHz (ff_hot, 125 C) | dco bench, schematic, 3 corners x 2 temperatures | met |
| tuning_high: highest frequency | at least 800 MHz | 893.4 MHz (ss_cold, -40 C) | dco bench, schematic, 3 corners x 2 temperatures | met |
| band_overlap | at least 20 % | 29.26 % (ss_cold, -40 C) | dco bench, schematic, 3 corners x 2 temperatures | met |
| dtc_range | at least 540 ps | 577.1 ps (ff_hot) | dtc bench, schematic, 3 corners, DTC on an ideal 1.5 V source through 10 ohm, 50 fF in place of the three delay lines | met |
| dtc_inl | at most 4 ps | 2.09 ps (ff_hot) | dtc bench, schematic, 3 corners, DTC on an ideal 1.5 V source through 10 ohm, 50 fF in place of the three delay lines | met |
| dtc_inl_mismatch | at most 4 ps | 1.65 ps (tt, sample 10) | dtc bench, schematic, 12 mismatch samples, DTC on an ideal 1.5 V source through 10 ohm, 50 fF in place of the three delay lines | met |
| count_capture (the project's own row): wrong counts | 0 | 0 at every corner; least margin from the load to the word's change 531.7 ps (ff_hot) | cntwin bench, schematic, 3 corners, 16 insertion delays a stage | met |
| logic_reset: unknown outputs after reset | 0 | 0 | logic bench, Icarus | met |
| logic_bench: failed checks of the logic bench | 0 | 2 of 28 | logic bench, cocotb on Icarus around the plant model | **unmet** |
| lock_tt: frequency error, last 20 cycles | at most 100 ppm | 4.81 ppm | loop bench at tt: settling run (behavioural ring and counter), with the transistor run showing the right count and the correction | met |
| power_inj: analog power, locked, injection | at most 20 mW | 6.16 mW | loop bench at tt, transistor run | met |
| lock: the same at every corner | at most 100 ppm | 4.81 ppm (tt), 5.33 ppm (ss_cold), 0.99 ppm (ff_hot) | loop bench, 3 corners, as lock_tt | met |
| skew_residual, jitter_inj, jitter_fallback, fallback_bandwidth, spur, coldstart, model_agreement, flow_violations, slack_slow, slack_fast | | not measured | skew bench, model bench and flow not built yet | **unmet** |
| goal total_power_mw; stretch rows logic_power, jitter_inj_stretch, ripple_jitter | | not measured | flow, model and ripple bench not built yet | goal open; stretch rows gate nothing |

Both runs of the loop bench run at the logic's reset loop gain (integral step 1/256 fine code)
and dither amplitude 2, and each line has its own trim from its own zero-correction point.
Each settling run starts 50 ps past the fitted ring's sampling instant as its rounds up to its
stage zero points give it; each transistor run starts in lock on the leaf's and shows the count
right in all ten cycles after its first injected edge and a correction of the right sign:

| corner | settling run: lock error | early_share, fine_motion (codes a cycle) | distance to balance, kick a cycle there | transistor run: start error | fitted strength (share of beta) | drift over ten cycles | decisions early/late | power |
|---|---|---|---|---|---|---|---|---|
| tt | +4.81 ppm | 0.00, -0.0052 | +2.5 codes, -7.2 ps | -1.8 ps | 0.681 (1.14) | +17.9 ppm | 8/2 | 6.16 mW |
| ss_cold | +5.33 ppm | 0.00, -0.0039 | -5.8 codes, +19.9 ps | -0.1 ps | 0.475 (0.80) | -69.9 ppm | 6/4 | 5.21 mW |
| ff_hot | +0.99 ppm | 0.00, -0.0036 | -9.2 codes, +22.8 ps | +4.5 ps | 0.584 (1.13) | -1.4 ppm | 2/8 | 7.92 mW |

No settling run reaches the detector's balance within its 29 cycles: every decision over
the last 20 is late, and the fine word walks at the 1/256 step, so the lock figure is the
injection's hold, not the loop's balance. The fitted ring does not match the leaf's offset D:

| corner | leaf beta | leaf D at trim 32 | leaf stage trims | stage balance points | fitted ring beta | fitted ring D | fit held |
|---|---|---|---|---|---|---|---|
| tt | 0.599 | +16.1 ps | 30, 29, 30 | 165.1, 126.4, 141.4 ps | 0.605 | +0.6 ps | no (D 15.5 ps off, one trim step 1.93 ps) |
| ss_cold | 0.592 | +23.9 ps | 27, 26, 27 | 168.3, 188.3, 142.6 ps | 0.536 | +76.9 ps | no (D 53.0 ps off, beta 0.056) |
| ff_hot | 0.516 | -51.1 ps | 45, 45, 45 | 120.5, 145.9, 145.3 ps | 0.589 | -18.0 ps | no (D 33.1 ps off, beta 0.074) |

The leaf's hold range is 2775 ppm at tt, 2774 ppm at ss_cold and 1611 ppm at ff_hot. The
characterisation now packs its rounds after the coarse sweep into fewer runs, and the common
balance point moved with it: at tt from 148.7 to 130.9 ps (D from -3.6 to +16.1 ps) and at
ss_cold from 137.7 to 167.9 ps against the CI run of 9d16d14, while the zero points moved by 2
to 3 ps. The detectors' own balance points differ between stages by 25 to 46 ps, and the
common threshold falls between them where the points happen to lie
([doc/notes/stage_balance_points.rst](doc/notes/stage_balance_points.rst),
[doc/notes/fitted_ring_injection.rst](doc/notes/fitted_ring_injection.rst)). At ss_cold the
fitted ring's balance point lay beyond its fine sweep about the leaf's, and the one run more
a sweep's width further found it.

The four-cycle pattern of the settling run at 15.25 was 5.5 ps at 12.5 MHz (-37.5 dBc) in the
CI run of d3eed2a. It came from unequal zero-correction points under one trim, 4.9 ps of it
from the behavioural counter's missing load on line 0
([doc/notes/four_cycle_pattern.rst](doc/notes/four_cycle_pattern.rst)). With a trim a line and
that load, `pattern_ps` was 3.87 ps (-40.7 dBc) at tt, 3.63 ps (-41.2 dBc) at ss_cold and
3.50 ps (-41.5 dBc) at ff_hot in the CI run of 9d16d14; in the CI run of 478bea1 it is 3.15 ps
(-42.4 dBc) at tt, 4.42 ps (-39.5 dBc) at ss_cold and 3.94 ps (-40.5 dBc) at ff_hot. What
remains follows the fitted ring's residual offset, whose steady kick the run carries (+17.2 ps
at ss_cold, +15.9 ps at ff_hot, -4.7 ps at tt).

The quieter ring regulator ([doc/notes/ring_regulator_noise.rst](doc/notes/ring_regulator_noise.rst))
gives these figures in the dco bench at tt, with the supply gain and the injection strength
measured in the same run:

| temperature | VREG_O white | 1/f corner | at 10 kHz, 100 kHz, 1 MHz, 10 MHz | supply gain | beta | `vrego_jitter_ps` |
|---|---|---|---|---|---|---|
| -40 C | 7.92 nV/sqrt(Hz) | 558 kHz | 66.7, 23.2, 9.2, 9.1 | 1947 MHz/V | 0.634 | 1.62 ps |
| 125 C | 10.46 nV/sqrt(Hz) | 586 kHz | 87.4, 30.5, 13.0, 12.2 | 1146 MHz/V | 0.582 | 1.37 ps |

The leaf as it was gave 58 nV/sqrt(Hz) at 10 MHz and about 10 ps by the same equations. The
ring's supply gain at the band for 762.5 MHz is 1947 and 1146 MHz/V at tt (-40 and 125 C), 2017
MHz/V at ss_cold (-40 C) and 1068 MHz/V at ff_hot (125 C).

The cold start in the sequencer's RTL bench and its cycles by state are in
[doc/sequencer.rst](doc/sequencer.rst): at worst 4,321 reference cycles at 15 + 256/1024 and
5,988 at 15 + 1/1024 (commit f82f3f4, seeds 11 to 30), against the 4,000 of the 80 us row.

The logic bench ([doc/logic_bench.rst](doc/logic_bench.rst)) closes casinj_ctrl's loops under
cocotb around a plant model whose parameters are set for one part at tt; of its 28 checks, 2
fail at commit 4409f1f (the gain 1.2 % short after a planted 10 % DTC error, and lock lost at
15 + 1/1024 with a stage 5.7 ps off).

![lock transient](doc/lock_transient.png)

The plot is the lock transient at tt of the CI run of 478bea1 (4.81 ppm): DCO frequency a
reference cycle,
the selected detector's decision and the fine word, for the settling run (left) and the
transistor run (right); the red line is the first injected edge, and the shaded cycles are the
last 20, over which the lock error is taken.

### How the closed loop is run

The transistor loop has 1936 MOS transistors (the nine leaves, the kit buffers between the
logic and the analog pins for every code that the loop moves and for the logic's inputs, the
clock input buffer and the clock load's eight kit flip-flops). At about 5.5 s of wall time a
nanosecond (the transistor run at tt: 250 ns in 22.8 minutes in CI), a direct settling run from
preset codes (about 32 reference cycles) would take about an hour a corner, so the loop bench
(`benches/loop.py`) uses the two-run form of the specification. At each corner it runs:

1. **Regulator state**: the running ring and the reference path together (ring, both
   regulators, bias, the DTC and the three injection paths, the path seeing two reference
   edges), with an ammeter of the bench between each regulator and its load; then the bias
   and both regulators' operating point under those mean currents as direct-current loads.
   Every later run holds those nodes at the start, since the ring moves 0.3 to 0.5 % for 2 mV
   of its regulator and the regulators' own loops take about 300 ns to settle.
2. **Band**, transistors, static codes, from the state at band 14 (its path current from one
   reference edge): the ring's frequency at two coarse bands gives the band for 762.5 MHz; the
   regulator state is then taken again at that band, with two edges.
3. **Characterisation**, transistors, static codes, regulators settled: the fine word for
   762.5 MHz, the DTC's gain (codes in a third of the period), the delay from the crystal
   source to REF (the clock input buffer) and from REF to each detector clock, and the lines'
   trim step (the three lines carry trims 0, 63 and 32). A fine word within 4 codes of a rail
   takes the next band, as the sequencer's band hop does. The bench's windows follow the
   slowest detector clock. Steps 2 and 3 and the ring fit of step 5 step their codes from
   sources that follow the reference, through the same kit buffers, in place of the logic:
   any event-driven instance in a deck makes ngspice take about a third more time points and
   reject about a fifth of them (15 ns of the transistor deck at tt: 1021 accepted and 300
   rejected with one adc_bridge on a constant level, 793 and 13 without it).
4. **Injection characteristic** (`model/injection.py`), on the loop's own ring with cntwin,
   clkdrv and all three paths attached, the windows driven through kit buffers and the static
   codes by levels behind a buffer's output resistance of 1.5 kohm: the shift that
   one injection gives a ring edge, and the detector's decision, against the edge's natural
   offset from its detector clock. A coarse sweep finds the zero-correction point and the
   detector's balance point. The fine sweep then puts every stage at the same two offsets 20 ps
   either side of the zero point, in the stage orders 0, 2, 1 and 1, 2, 0 (an edge read late in
   a run sits a few ps later than one read early), which gives each stage's own zero point,
   beside six offsets around the balance point; a round with every stage 6 and 2 ps either
   side of the balance point follows. The coarse sweep runs three events a run; the later
   rounds, whose events are placed with the predicted corrections, pack both stage orders into
   one run (nine events, then six), so that each stage sits as early in its run at either
   offset: nine runs in all, five one after another at two side by side. Where every point
   of the fine sweep reads one way, one run of its points a sweep's width further on that side
   follows. It prints `beta`, `hold_range_ppm`, `d_ps` (at trim 32), the sampling instant,
   the largest corrections of both signs and every point. Each stage's
   trim is set so that the three trims' mean puts the zero point on the sampling instant, as
   skew calibration does, and each stage moves by its own zero point's offset from the three's
   mean; a trim beyond the trim's reach stops the bench.
5. **Behavioural ring fit.** The settling run's ring (`benches/behavioural/dco_stage.spice`) is
   fitted to the transistor ring's injection, not only to its frequency. Its node's capacitance
   and drive are scaled together, which keeps the frequency and sets the injection's strength,
   and its ratio of pull-down to pull-up current, as a share of the leaf's measured ratio of
   rise to fall time, moves the zero-correction point; at each shape the drive and fine
   capacitance are fitted to the transistor ring's frequency at two fine codes, beside step 4,
   and the injection is characterised as in step 4 but with its sweep centred on the leaf's
   zero and balance points, without the coarse sweep (five runs in place of nine). Newton
   steps on beta and D follow from a first shape found at tt, up to the number of shapes that
   `--fit-points` allows. The bench prints
   `fitted_beta`, `fitted_d_ps`, `leaf_beta`, `leaf_d_ps` and their differences, and
   `ring_fit_held`, which is 1 where beta lies within 0.05 of the leaf's and D within one trim
   step. One shape is tried by default (`--fit-points 1`). Its probe runs beside step 4, its
   round about the zero points once the leaf's points are known, and its round about the
   balance point beside both runs of step 6. Each further shape puts a whole characterisation
   before the settling run, and the Newton steps have not brought D within tolerance.
6. **Settling run** (behavioural ring and counter, every other block transistors) and
   **transistor run** (every block transistors), side by side. The logic runs at its reset
   loop gain and dither registers (integral step 1/256 fine code, dither amplitude 2); in place
   of what the cold start would reach, the band, the fine word, the DTC gain (the third of a
   period over the measured code step) and the trims are preset. The bench starts the logic past
   its reset synchroniser and first hold cycle, with the counter released, as the reset ends
   (`START_ALIGNING` in `benches/loop_top.sv`): the count captured after the first reference
   edge is aligned on the second and the third is injected, where the reset start injected the
   sixth. Each run starts with a probe of its own deck over one reference cycle, its logic in
   fallback mode so that nothing is injected, which gives the ring's first edges and its
   frequency as the loop loads it; the fine word is moved by the ratio of that frequency to the
   characterised one, and the crystal source is placed so that the first injected edge comes
   50 ps after the sampling instant in the settling run (as the fitted ring's rounds up to its
   stage zero points give it) and on it in the transistor run. The settling run's trims are the
   transistor ring's mean with the fitted ring's own stage offsets. In the transistor run the
   band and the trims, which nothing writes in injection mode, reach the core as levels behind
   a buffer's output resistance, as in step 4, and the run fails if the logic's own outputs for
   them move; every code that the loop moves goes through a kit buffer. The settling run gives
   the mean frequency error over its last 20 cycles and, over
   the same cycles, `early_share` (the share of early decisions), `fine_motion` (the slope of
   the fine word, in codes a cycle), whether the decisions took both signs, and from the fitted
   ring's characteristic the kick a cycle at the detector's balance (`balance_kick_ps`) and the
   fine word's distance to it (`balance_distance_codes`); the four-cycle pattern of each
   stage's ring edges (`model/pattern.py`: `pattern_ps`, `pattern_spur_dbc`, the line, the
   shape and the part that does not repeat). The transistor run gives the count check over its
   ten cycles after the first injected edge, the fitted injection strength, its drift and
   `power_mw`. `lock_error_ppm` is printed only where the transistor run shows no count error and a
   fitted strength of at least a quarter of the characterised beta.
   The bench prints each stage's wall minutes (first start to last end) and core-minutes, the
   processor time that the kernel gives for each of its ngspice runs.

Wall times of the CI run of 478bea1 on this eight-core machine. Sign-off starts every run at
once (`-j 32`); the dco, dtc and cntwin benches and `make test` run at nice 10 and fill the cores
that the loop leaves, so their wall times say little of their cost. Each loop corner runs about
three ngspice processes at a time, since a run of the transistor deck holds 1.3 to 1.6 GB
([doc/notes/loop_bench_out_of_memory.rst](doc/notes/loop_bench_out_of_memory.rst)); the
machine's memory in use peaked at 17.8 GB of 23 GB in that run. The processor times of the
single-process benches are from `signoff sim` runs of earlier code with the machine otherwise
lightly loaded (the dtc bench's from commit 9d16d14; its sweep past the first, which the DTC
with a planted fault needs, now runs three ways).

| bench | runs | wall time a run in CI | core-minutes |
|---|---|---|---|
| dco | 3 corners x 2 temperatures | 33 to 38 minutes, niced beside the loop | 3.5 to 3.9 a run at ss_cold and ff_hot, 7.6 and 8.8 at tt |
| dtc | 3 corners and 12 mismatch samples | 20 to 28 minutes, niced | at most 3 a run |
| cntwin | 3 corners | 29 to 30 minutes, niced | about 3 a corner |
| logic | 1 | about 1 minute | about 1 |
| loop | tt, ss_cold, ff_hot | 44.3, 43.5 and 43.1 minutes (48.8, 48.4 and 46.8 in the run of 9740843) | 79.8, 79.6 and 77.5 (91.6, 89.6 and 88.0), the bench's own sum over its ngspice runs |
| faults | 2, each on its row's corners | 140 s in all, both caught | |
| `make test` | 321 tests (311 passed, 10 listed misses) | 36.0 minutes, niced beside sign-off | |

At tt the loop bench's stages took (wall minutes / core-minutes): regulator state 5.2 / 2.9
(its span holds the band search), band 2.1 / 2.1, characterisation 2.6 / 2.6, the leaf's and
the fitted ring's injection characteristics 19.6 / 27.9, the ring fit 4.1 / 2.8, the start
probes 11.2 / 4.2, the settling run 17.4 / 16.5 and the transistor run 22.8 / 20.9. Against
the CI run of 9d16d14, the injection characteristics run nine runs and five in place of
fifteen and eleven, the characterisation runs and the ring fit take their codes from sources
in place of the logic ([doc/notes/event_instances_slow_the_transient.rst](doc/notes/event_instances_slow_the_transient.rst)),
the transistor run holds the band and trims as levels (1936 transistors in place of 2074),
and the settling run starts once the fitted ring's stage zero points are known, beside the
round about its balance point.

The whole `.ci/run` took 2834 s (47.2 minutes) with 338.2 core-minutes of its child processes
(`.ci/run` prints both), against 3699 s and 405.1 core-minutes for 9d16d14, 50 minutes and
8 x 50 core-minutes. A second run on a clean clone of commit 9740843, which changes only this
README, the pending list and notes, took 3108 s (51.8 minutes) and 370.7 core-minutes with the
same figures: its transistor and settling runs at tt took 28.2 and 22.9 minutes against 22.8
and 17.4, and `make test` 39.1 minutes against 36.0; the niced dco runs ended 35 to 41
minutes in against 33 to 37, deeper into the loop's last runs. The 50 minutes are therefore not
held run to run, and signoff/pending carries the row. The loop's three corners take 237 to 269 core-minutes, seven tenths of the whole.

The loop was first closed with every leaf behavioural (`benches/behavioural/`, with the logic in
d_cosim), and the leaves were then swapped for their transistors one at a time with
`benches/loop.py --bring-up`. The failures met on the way, in the swaps and in the loop bench,
have notes in `doc/notes/`.

## Tools

The project needs, on PATH: ngspice (45, with d_cosim and Icarus support), xschem, Icarus Verilog,
Yosys with read_slang, Python 3 with venv, make, and `signoff`, the sign-off command. The SKY130
kit is read from `$PDK_ROOT/sky130A`. `signoff run signoff/casinj.toml` judges every row of the
specification; its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means every failing item is on [signoff/pending](signoff/pending) with its reason.

## Commands

On a fresh machine, each of these does all of its own set-up:

```
make loop     # the closed loop at tt; writes doc/lock_transient.png
make test     # the unit and logic tests
```

`make dco` runs the oscillator bench at tt and `make cntwin` the counter bench at all three
corners side by side. `benches/loop.py --model`, run with signoff's variables, stops the loop
bench after the characterisation and prints the injection characteristic. `.ci/run` builds
everything, prints signoff/pending and runs `signoff run signoff/casinj.toml` with `make test`
beside it (its output is printed after sign-off's, and either failing fails CI); its wall
time is given under Results.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the nine leaf cells |
| `spice/` | the levels above: ring, injpath, casinj_core and casinj_analog |
| `rtl/` | the logic that acts during the run |
| `benches/` | bench scripts and decks, measurement code, behavioural stand-ins used to bring the loop up |
| `model/` | the injection characteristic and the regulators' settled state, which the loop bench takes, and the loop model's equations (z-domain and one step a reference cycle), whose bench is not built yet |
| `tests/` | unit tests, logic testbenches |
| `signoff/` | sign-off configuration, the equal copy of the locked limits, the pending list |
| `doc/` | block reference, design review, design notes, plots |
