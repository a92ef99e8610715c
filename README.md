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
(`signoff run signoff/casinj.toml`, SIGNOFF OPEN) on a clean clone of commit b31830a on
2026-12-21, unless a line names another run; the commits after it change documents and
reasons on the pending list only. The loop bench's figures at tt equal those of the run by
hand on commit 35cdea4 to the last digit. Each figure is the worst over the corners and
temperatures that its row names. Rows not met, and the parts not built yet, are
on [signoff/pending](signoff/pending) with their reasons.

| row | limit | figure | source | status |
|---|---|---|---|---|
| tuning_low: lowest frequency | at most 700 MHz | 664.9 MHz (ff_hot, 125 C) | dco bench, schematic, 3 corners x 2 temperatures | met |
| tuning_high: highest frequency | at least 800 MHz | 902.6 MHz (ss_cold, -40 C) | dco bench, schematic, 3 corners x 2 temperatures | met |
| band_overlap | at least 20 % | 28.7 % (ss_cold, -40 C) | dco bench, schematic, 3 corners x 2 temperatures | met |
| dtc_range | at least 540 ps | 577.1 ps (ff_hot) | dtc bench, schematic, 3 corners | met |
| dtc_inl | at most 4 ps | 2.09 ps (ff_hot) | dtc bench, schematic, 3 corners | met |
| dtc_inl_mismatch | at most 4 ps | 1.65 ps (tt, sample 10) | dtc bench, schematic, 12 mismatch samples | met |
| count_capture (the project's own row): wrong counts | 0 | 0 at every corner; least margin from the load to the word's change 532.0 ps (ss_cold, stage 2) | cntwin bench, schematic, 3 corners, 16 insertion delays a stage | met |
| logic_reset: unknown outputs after reset | 0 | 0 | logic bench, Icarus | met |
| lock_tt: frequency error, last 20 cycles | at most 100 ppm | no figure: the transistor run shows no correction (strength +0.001, 0.002 of beta); the settling run alone gives 45.9 ppm | loop bench at tt | **unmet** |
| power_inj: analog power, locked, injection | at most 20 mW | 5.95 mW (the transistor run, injection on but not correcting) | loop bench at tt, transistor run | met |
| lock: the same at every corner | at most 100 ppm | no figure at any corner: the transistor runs show strengths of 0.001 (tt), 0.003 (ss_cold) and 0.000 (ff_hot), and 2 wrong counts at ss_cold and at ff_hot; the settling runs give 45.9 ppm (tt), -5574 ppm (ss_cold, never settled) and +0.96 ppm (ff_hot) | loop bench | **unmet** |
| skew_residual, jitter_inj, jitter_fallback, fallback_bandwidth, spur, coldstart, model_agreement, logic_bench, flow_violations, slack_slow, slack_fast | | not measured | skew bench, loop model, logic bench and flow not built yet | **unmet** |
| goal total_power_mw; stretch rows logic_power, jitter_inj_stretch, ripple_jitter | | not measured | flow, model and ripple bench not built yet | goal open; stretch rows gate nothing |

lock_tt is not met. In the transistor run at tt the ring now starts where the bench means it
to: within 148 ppm of 762.5 MHz before injection (the start probe read the ring 908 ppm slow at
the characterised word and moved the fine word from 206.0 to 199.8), its first injected edge
124 ps after the detector clock, 8.9 ps ahead of the sampling instant, and the count right in
all ten cycles. The injection still does not act: every injected edge comes 4.1 to 4.9 ps later than
the ring's own, the fitted strength is +0.001, and the ring then runs 574 to 1415 ppm slow.
cntwin opens the selected stage's window 256 ps before the ring's rising edge, while the
line's trigger, which fires the switch only inside the window, comes 415 ps before an edge on
the sampling instant; only edges more than 157 ps ahead of the sampling instant are injected
at all ([doc/notes/window_opens_after_trigger.rst](doc/notes/window_opens_after_trigger.rst)).
The fix, a window opened on the stage's rising edge one period before the targeted edge, is
not made. The settling run, whose behavioural counter opens its windows from the logic, held
45.9 ppm over its last 20 cycles, settled from cycle 11; its detector read late in every cycle
after injection began and its fine word was still falling (205.5 to 202.5), so the integral
path had not found the detector's balance either. The lock figure now stands only where the transistor run's fitted strength is at
least a quarter of the characterised beta, since a strength of +0.001 with one shift on
every edge is no correction.

The faults found on the way to this run, each with its note in `doc/notes/`: the reference
placed without the clock input buffer's 297 ps; the band searched before the regulator
settled (ss_cold needed a fine word of -46.5; it now takes band 4 at 135.0); the reference
regulator solved above the supply at ff_hot and, once held, started unloaded (a 70 mV sag at
tt); and the ring 803 to 1025 ppm slower in the loop than characterised, now measured over
two whole reference cycles in each run's start probe.

The injection characteristic on the loop's own ring (`model/injection.py`), which sets the
trims:

| corner | run | beta | hold range | D at trim 32 | sampling instant after the detector clock | calibrated trim |
|---|---|---|---|---|---|---|
| tt | CI run of b31830a | 0.575 | 2859 ppm | +31.0 ps | 132.7 ps | 26 |
| ss_cold | CI run of b31830a | 0.596 | 2610 ppm | +52.8 ps | 168.4 ps | 21 |
| ff_hot | CI run of b31830a | 0.497 | 1709 ppm | -29.1 ps | 105.8 ps | 41 |

The same characterisation on the settling run's fitted ring gives D = +113.2 ps and beta 0.736
at tt (+192.2 ps at ss_cold, +20.5 ps at ff_hot, same run): its injection grips harder than the
leaf's, so it gets its own trim (16 at tt).

![lock transient](doc/lock_transient.png)

The plot is the lock transient at tt of the run by hand on commit 35cdea4 (the same figures as
the CI run): DCO frequency a
reference cycle, the selected detector's decision and the fine word, for the settling run
(left) and the transistor run (right), where the ring slows from the cycle injection is
enabled.

### How the closed loop is run

The transistor loop has 2011 MOS transistors (the nine leaves, the kit buffers between the
logic and the analog pins, the clock input buffer and the clock load's eight kit flip-flops).
At about 4 s of wall time a nanosecond, a direct settling run from preset codes (about 32
reference cycles) would take over 40 minutes a corner, so the loop bench (`benches/loop.py`)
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
   clkdrv and all three paths attached, the windows driven through kit buffers: the shift
   that one injection gives a ring edge, and the detector's decision, against the edge's
   natural offset from its detector clock, over a coarse sweep and a fine one around the two
   points. The detector reads the edge after the injection has moved it, so the balance point
   and the correction there give the detector's sampling instant. It prints `beta`,
   `hold_range_ppm` and `d_ps` (the offset D between the injection's zero-correction point
   and the detector's balance point, at trim 32), the largest corrections of both signs, and
   every point. The trim that puts the zero-correction point on the sampling instant nulls D;
   it is where skew calibration settles. Where it lies beyond the trim's reach the bench
   stops, since calibration would end in cal_fail and keep fallback mode.
5. **Settling run** (behavioural ring and counter, every other block transistors; the ring's
   current and fine capacitance fitted to the transistor ring's frequency at two fine codes,
   its steady load the measured current, its taps' edges 66 ps and not fitted, its own
   injection characterised as in step 4 for its trim) and **transistor run** (every block transistors, ten reference cycles after the
   first injected edge), side by side. Each starts with a probe of its own deck over two
   whole reference cycles (the transistor run's beside the injection characteristic that sets
   its trim: before injection starts the line's trim bears on nothing the ring sees), which
   gives the ring's first edges and its frequency as the loop loads it; the fine word is moved
   by the ratio of that frequency to the characterised one,
   and the crystal source is placed from those edges and the measured path from the source to
   the detector clock, so that the first injected edge comes 50 ps after the sampling instant
   in the settling run and on it in the transistor run, which starts in lock. The
   settling run gives the mean frequency error over its last 20 cycles. The transistor run
   gives the count check, the fitted injection strength (positive for a
   correction of the right sign), its drift over the ten cycles and `power_mw`.
   `lock_error_ppm` is printed only where the transistor run shows no count error and a
   fitted strength of at least a quarter of the characterised beta.

Wall times of the CI run of b31830a on this eight-core machine, with signoff running up to
eight simulations at a time and `make test` beside it. signoff starts the benches in the
order of the specification's rows, so the loop bench's corners start only once the dco and
dtc runs have left slots free, 11 minutes in.

| bench | runs | wall time a run |
|---|---|---|
| dco | 3 corners x 2 temperatures | 362 to 394 s |
| dtc | 3 corners and 12 mismatch samples | 237 to 312 s |
| cntwin | 3 corners | 545 to 587 s |
| logic | 1 | under 1 s |
| loop | tt, ss_cold, ff_hot, each whole | 3699 s, 3635 s, 3658 s |
| faults | 2, each on its row's corners | 214 s in all |
| `make test` | 104 tests | 357 s |

The whole `.ci/run` took 4595 s (77 minutes), over the 60 minutes it has to stay under and
longer than the 4033 s of commit 71de88b: every corner of the loop bench now runs whole, and
each run adds a start probe of two reference cycles. The loop bench is the critical path;
inside it the transistor and settling runs took 33 to 34 minutes each, the start probes 6 and
2.5, and the characterisations before them about 20.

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
| `model/` | the injection characteristic and the regulator's settled state, which the loop bench takes and the loop model will |
| `tests/` | unit tests, logic testbenches |
| `signoff/` | sign-off configuration, the equal copy of the locked limits, the pending list |
| `doc/` | block reference, design review, design notes, plots |
