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
(`signoff run signoff/casinj.toml`, SIGNOFF OPEN) on a clean clone of commit f4f5784 on
2026-12-21, unless a line names another run; the commits after it change documents only. The
loop bench's figures equal those of the runs by hand on commit 6a1e175 to the last digit. Each
figure is the worst over the corners and temperatures that its row names. Rows not met, and
the parts not built yet, are on [signoff/pending](signoff/pending) with their reasons.

| row | limit | figure | source | status |
|---|---|---|---|---|
| tuning_low: lowest frequency | at most 700 MHz | 664.9 MHz (ff_hot, 125 C) | dco bench, schematic, 3 corners x 2 temperatures | met |
| tuning_high: highest frequency | at least 800 MHz | 902.6 MHz (ss_cold, -40 C) | dco bench, schematic, 3 corners x 2 temperatures | met |
| band_overlap | at least 20 % | 28.7 % (ss_cold, -40 C) | dco bench, schematic, 3 corners x 2 temperatures | met |
| dtc_range | at least 540 ps | 577.1 ps (ff_hot) | dtc bench, schematic, 3 corners | met |
| dtc_inl | at most 4 ps | 2.09 ps (ff_hot) | dtc bench, schematic, 3 corners | met |
| dtc_inl_mismatch | at most 4 ps | 1.65 ps (tt, sample 10) | dtc bench, schematic, 12 mismatch samples | met |
| count_capture (the project's own row): wrong counts | 0 | 0 at every corner; least margin from the load to the word's change 532.7 ps (ss_cold, stage 2) | cntwin bench, schematic, 3 corners, 16 insertion delays a stage | met |
| logic_reset: unknown outputs after reset | 0 | 0 | logic bench, Icarus | met |
| lock_tt: frequency error, last 20 cycles | at most 100 ppm | 9.81 ppm | loop bench at tt: settling run (behavioural ring and counter), with the transistor run showing the right count and the correction | met |
| power_inj: analog power, locked, injection | at most 20 mW | 5.99 mW | loop bench at tt, transistor run | met |
| lock: the same at every corner | at most 100 ppm | 9.81 ppm (tt); 9.52 ppm at ss_cold, 1.42 ppm at ff_hot | loop bench, 3 corners, as lock_tt | met |
| skew_residual, jitter_inj, jitter_fallback, fallback_bandwidth, spur, coldstart, model_agreement, logic_bench, flow_violations, slack_slow, slack_fast | | not measured | skew bench, model bench, logic bench and flow not built yet | **unmet** |
| goal total_power_mw; stretch rows logic_power, jitter_inj_stretch, ripple_jitter | | not measured | flow, model and ripple bench not built yet | goal open; stretch rows gate nothing |

The closed loop locks at all three corners. Each settling run (the ring and counter
behavioural, fitted at that corner) starts 50 ps past the sampling instant, and its mean
frequency error over four cycles (one fractional pattern) stays within 200 ppm from the first
injected edge (cycle 5) on; the figure is its mean error over its last 20 cycles. Each
transistor run, started in lock on the sampling instant, shows the count right in all ten
cycles and a correction of the right sign:

| corner | settling run: lock error | transistor run: start error | fitted strength (share of beta) | drift over ten cycles | detector decisions, early/late | power |
|---|---|---|---|---|---|---|
| tt | +9.81 ppm | -11.8 ps | 0.651 (1.13) | -70.4 ppm | 10/0 | 5.99 mW |
| ss_cold | +9.52 ppm | -9.4 ps | 0.302 (0.51) | -90.8 ppm | 10/0 | 5.12 mW |
| ff_hot | +1.42 ppm | +1.4 ps | 0.589 (1.19) | -89.4 ppm | 8/2 | 7.61 mW |

Two faults stood between the first transistor runs and lock. cntwin opened the selected
window 256 ps before its ring edge, after the line's trigger, so the switch never fired near
lock; it now opens on the stage's rising edge one period before the edge
([doc/notes/window_opens_after_trigger.rst](doc/notes/window_opens_after_trigger.rst)), 790 to
1005 ps ahead of it over the corners. At ss_cold that window still led the trigger by only
251 ps, and the switch's minimum enable path raised its enable after the trigger and fired
148 ps late, so the injection pushed late edges later (strength 0.14 of beta, four wrong
counts); the enable path is now sized for it
([doc/notes/switch_enable_slower_than_window.rst](doc/notes/switch_enable_slower_than_window.rst)).

Neither run reaches the detector's balance. In the transistor runs the detector reads early
(10 of 10 at tt and ss_cold) and in the settling runs late, and the fine word moves by the
integral step each cycle (the plot below); the injection holds the frequency while the
integral path is still finding the balance, which the calibrated trim leaves within a trim
step or two of the sampling instant. The transistor runs drift 70 to 91 ppm slow over their
ten cycles.

The injection characteristic on the loop's own ring (`model/injection.py`), which sets the
trims:

| corner | beta | hold range | D at trim 32 | sampling instant after the detector clock | calibrated trim |
|---|---|---|---|---|---|
| tt | 0.575 | 2861 ppm | +31.2 ps | 132.9 ps | 26 |
| ss_cold | 0.597 | 2610 ppm | +53.2 ps | 168.5 ps | 21 |
| ff_hot | 0.495 | 1711 ppm | -28.9 ps | 106.1 ps | 41 |

The same characterisation on the settling run's fitted ring gives D = +78.8 ps and beta 0.733
at tt (+194.9 ps and 0.737 at ss_cold, +19.8 ps and 0.695 at ff_hot): its injection grips
harder than the leaf's, so it gets its own trim (22 at tt, 1 at ss_cold, one code from its
rail, and 29 at ff_hot).

The dco bench prints the ring's supply gain at the band for 762.5 MHz: 1886 and 1125 MHz/V at
tt (-40 and 125 C), 1965 and 1195 MHz/V at ss_cold, 1812 and 1031 MHz/V at ff_hot.

![lock transient](doc/lock_transient.png)

The plot is the lock transient at tt of the run by hand on commit 6a1e175 (the same figures as
the CI run): DCO frequency a reference cycle, the selected detector's decision and the fine
word, for the settling run (left) and the transistor run (right); the red line is the first
injected edge, and the shaded cycles are the last 20, over which the lock error is taken.

### How the closed loop is run

The transistor loop has 2044 MOS transistors (the nine leaves, the kit buffers between the
logic and the analog pins, the clock input buffer and the clock load's eight kit flip-flops).
At about 6 s of wall time a nanosecond (the transistor run: 310 ns in 32 minutes), a direct
settling run from preset codes (about 32 reference cycles) would take over 60 minutes a corner, so the loop bench (`benches/loop.py`)
uses the two-run form of the specification. At each corner it runs:

1. **Regulator state**: the running ring and the reference path together (ring, both
   regulators, bias, the DTC and the three injection paths, the path seeing two reference
   edges), with an ammeter of the bench between each regulator and its load; then the bias
   and both regulators' operating point under those mean currents as direct-current loads.
   Every later run holds those nodes at the start, since the ring moves 0.3 to 0.5 % for 2 mV
   of its regulator and the regulators' own loops take about 300 ns to settle.
2. **Band**, transistors, static codes, from the state at band 14: the ring's frequency at
   two coarse bands gives the band for 762.5 MHz; the regulator state is then taken again at
   that band.
3. **Characterisation**, transistors, static codes, regulators settled: the fine word for
   762.5 MHz, the DTC's gain (codes in a third of the period), the delay from the crystal
   source to REF (the clock input buffer) and from REF to each detector clock, and the lines'
   trim step (the three lines carry trims 0, 63 and 32). A fine word within 4 codes of a rail
   takes the next band, as the sequencer's band hop does. The bench's windows follow the
   slowest detector clock.
4. **Injection characteristic** (`model/injection.py`), on the loop's own ring with cntwin,
   clkdrv and all three paths attached, the windows driven through kit buffers: the shift that
   one injection gives a ring edge, and the detector's decision, against the edge's natural
   offset from its detector clock. A coarse sweep finds the zero-correction point and the
   detector's balance point. The fine sweep then puts every stage at the same two offsets 20 ps
   either side of the zero point, in the stage orders 0, 2, 1 and 1, 2, 0 (an edge read late in
   a run sits a few ps later than one read early), which gives each stage's own zero point,
   beside six offsets around the balance point; two rounds with every stage 6 and 2.5 ps either
   side of the balance point follow. It prints `beta`, `hold_range_ppm`, `d_ps` (at trim 32),
   the sampling instant, the largest corrections of both signs and every point. Each stage's
   trim is set so that the three trims' mean puts the zero point on the sampling instant, as
   skew calibration does, and each stage moves by its own zero point's offset from the three's
   mean; a trim beyond the trim's reach stops the bench.
5. **Behavioural ring fit.** The settling run's ring (`benches/behavioural/dco_stage.spice`) is
   fitted to the transistor ring's injection, not only to its frequency. Its node's capacitance
   and drive are scaled together, which keeps the frequency and sets the injection's strength,
   and its ratio of pull-down to pull-up current, as a share of the leaf's measured ratio of
   rise to fall time, moves the zero-correction point; at each shape the drive and fine
   capacitance are fitted to the transistor ring's frequency at two fine codes and the
   injection is characterised as in step 4. Newton steps on beta and D follow from a first shape
   found at tt, up to the number of shapes that `--fit-points` allows. The bench prints
   `fitted_beta`, `fitted_d_ps`, `leaf_beta`, `leaf_d_ps` and their differences, and
   `ring_fit_held`, which is 1 where beta lies within 0.05 of the leaf's and D within one trim
   step. One shape is tried by default (`--fit-points 1`), since each further shape adds a
   characterisation to the settling run's critical path and the Newton steps have not brought
   D within tolerance.
6. **Settling run** (behavioural ring and counter, every other block transistors) and
   **transistor run** (every block transistors), side by side. The logic runs at its reset
   loop gain and dither registers (integral step 1/256 fine code, dither amplitude 2); in place
   of what the cold start would reach, the band, the fine word, the DTC gain (the third of a
   period over the measured code step) and the trims are preset. The bench starts the logic past
   its reset synchroniser and first hold cycle, with the counter released, as the reset ends
   (`START_ALIGNING` in `benches/loop_top.sv`): the count captured after the first reference
   edge is aligned on the second and the third is injected, where the reset start injected the
   sixth. Each run starts with a probe of its own deck over two reference cycles, its logic in
   fallback mode so that nothing is injected, which gives the ring's first edges and its
   frequency as the loop loads it; the fine word is moved by the ratio of that frequency to the
   characterised one, and the crystal source is placed so that the first injected edge comes
   50 ps after the sampling instant in the settling run and on it in the transistor run. The
   settling run's trims are the transistor ring's mean with the fitted ring's own stage
   offsets. The settling run gives the mean frequency error over its last 20 cycles and, over
   the same cycles, `early_share` (the share of early decisions), `fine_motion` (the slope of
   the fine word, in codes a cycle), whether the decisions took both signs, and from the fitted
   ring's characteristic the kick a cycle at the detector's balance (`balance_kick_ps`) and the
   fine word's distance to it (`balance_distance_codes`); the four-cycle pattern of each
   stage's ring edges (`model/pattern.py`: `pattern_ps`, `pattern_spur_dbc`, the line, the
   shape and the part that does not repeat). The transistor run gives the count check over its
   ten cycles after the first injected edge, the fitted injection strength, its drift and
   `power_mw`. `lock_error_ppm` is printed only where the transistor run shows no count error and a
   fitted strength of at least a quarter of the characterised beta.
   The bench prints each stage's wall minutes (first start to last end) and core-minutes.

Wall times of the CI run of f4f5784 on this eight-core machine, with signoff running up to
eight simulations at a time and `make test` beside it. signoff starts the benches in the
order of the specification's rows, so the loop bench's corners start only once the dco and
dtc runs have left slots free, 7 minutes in.

| bench | runs | wall time a run |
|---|---|---|
| dco | 3 corners x 2 temperatures | 319 to 336 s |
| dtc | 3 corners and 12 mismatch samples | 101 to 148 s |
| cntwin | 3 corners | 476 to 541 s |
| logic | 1 | under 1 s |
| loop | tt, ss_cold, ff_hot, each whole | 3045 s, 3012 s, 3132 s |
| faults | 2, each on its row's corners | 235 s in all |
| `make test` | 156 tests | 267 s |

The whole `.ci/run` took 3845 s (64 minutes), down from 4595 s for commit b31830a but still
over the 60 minutes it has to stay under. The loop bench is the critical path: at tt its
regulator state, band and characterisation took 8 minutes, the injection characteristic on
two workers beside the transistor run's start probe 10.6 minutes, and the transistor run 32
minutes (the settling branch, the fitted ring, its characteristic, its probe and a 23-minute
settling run, ends earlier). The gains came from the DTC bench (each code's run ends at its
edge, and only the codes the gain fit reaches are swept: 101 to 148 s a run against 237 to
312 s), the settling run's behavioural taps (23 minutes against 34), the start probes beside
the characterisation, and keeping only the vectors that the loop decks write, which also holds
each transistor deck near the 1.5 GB of its models: with every vector kept, a run of the three
corners at once beside other simulations ran out of the machine's 24 GB. A third of the transistor run, five reference cycles,
passes before the first injected edge while the logic's reset synchroniser, hold and count
alignment run.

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
