# casinj

casinj is a fractional-N clock multiplier IP for the transmit side of a 1.4 to 1.6 Gb/s serial
link, on SKY130 at 1.8 V. It multiplies a 50 MHz crystal clock by 14.0 to 16.0 in steps of 1/1024
(48.8 kHz) and delivers 700 to 800 MHz to a half-rate serializer. A three-stage ring DCO is
re-aligned every reference cycle by a DTC-delayed reference edge injected at the stage whose rising
edge comes next, so the DTC spans only a third of the DCO period. Each stage's injection path has
its own trimmed delay line and bang-bang detector; skew calibration trims the lines, and a uniform
xorshift dither on the detector branch breaks up the periodic pattern. With injection off, the same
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
faults are in [doc/design_review.rst](doc/design_review.rst).

## Results

All figures below are from the schematic (no layout is drawn yet), from one run of `.ci/run`
(`signoff run signoff/casinj.toml`) on a clean clone, on 2026-12-20, of commit 47eae78; the
commit after it changed documents, the pending list's reasons and one error message of the
loop bench. Each figure is the worst over the corners and temperatures that its row names.
Rows not met, and the parts not built yet, are on [signoff/pending](signoff/pending) with
their reasons.

| row | limit | figure | source | status |
|---|---|---|---|---|
| tuning_low: lowest frequency | at most 700 MHz | 664.9 MHz (ff_hot, 125 C) | dco bench, schematic, 3 corners x 2 temperatures | met |
| tuning_high: highest frequency | at least 800 MHz | 902.6 MHz (ss_cold, -40 C) | dco bench, schematic, 3 corners x 2 temperatures | met |
| band_overlap | at least 20 % | 28.7 % (ss_cold, -40 C) | dco bench, schematic, 3 corners x 2 temperatures | met |
| dtc_range | at least 540 ps | 577.1 ps (ff_hot) | dtc bench, schematic, 3 corners | met |
| dtc_inl | at most 4 ps | 2.09 ps (ff_hot) | dtc bench, schematic, 3 corners | met |
| dtc_inl_mismatch | at most 4 ps | 1.65 ps (tt, sample 10) | dtc bench, schematic, 12 mismatch samples | met |
| lock_tt: frequency error, last 20 cycles | at most 100 ppm | 121.7 ppm (+121.7) | loop bench at tt, settling run (behavioural ring and counter, the rest schematic) | **unmet** |
| power_inj: analog power, locked, injection | at most 20 mW | 5.78 mW | loop bench at tt, transistor run (schematic) | met |
| logic_reset: unknown outputs after reset | 0 | 0 | logic bench, Icarus | met |
| lock: the same at every corner | at most 100 ppm | tt 121.7 ppm; ff_hot 17.1 ppm; ss_cold none, the bench stops in its characterisation | loop bench, settling run | **unmet** |
| skew_residual, jitter_inj, jitter_fallback, fallback_bandwidth, spur, coldstart, model_agreement, logic_bench, flow_violations, slack_slow, slack_fast | | not measured | skew bench, loop model, logic bench and flow not built yet | **unmet** |
| goal total_power_mw; stretch rows logic_power, jitter_inj_stretch, ripple_jitter | | not measured | flow, model and ripple bench not built yet | goal open; stretch rows gate nothing |

lock_tt is not met. The ring injection-locks, but the injected edge sits about 330 ps after
its detector's clock, where the push-pull switch's boundary lies, so the detector always reads
late and the integral is still pulling in at the end of the settling run; at ff_hot the
injection holds the edge still and the error is small. The detector has to be brought onto
the boundary ([doc/notes/detector_clock_before_boundary.rst](doc/notes/detector_clock_before_boundary.rst)).

The loop bench also prints, in the same run: the transistor count (`transistors`), the count
check, the injection's correction and the detector's decisions of the transistor run; they are
quoted in the closed-loop section below.

![lock transient](doc/lock_transient.png)

The plot is the same run's lock transient at tt: DCO frequency a reference cycle, the selected
detector's decision and the fine word, for the settling run (left) and the transistor run
(right).

### How the closed loop is run

The transistor loop has 1944 MOS transistors (the nine leaves, the kit buffers between the
logic and the analog pins, the clock input buffer and the clock load's eight kit flip-flops).
Before the bench was written, timed runs of the whole transistor deck at tt took about 4.3 s of wall time a
nanosecond with static codes, about 90 s a reference cycle, so a direct settling run from
preset codes, with the cycles before injection starts, the settling and 20 cycles held (32
reference cycles), would take about 45 minutes at tt, over the 30 allowed a corner. The loop
bench (`benches/loop.py`) therefore uses the two-run form of the specification. In the CI run
named above, at tt, the transistor run found no count error (the count captured by the delayed
reference equalled PCW + 1 in all ten injected cycles) and drew 5.78 mW, but it started 244 ps
early, its ring drifted 0.3 % slow over the run (`transistor_error_ppm` = -3550) while its
regulator was still settling, and the injection's fitted correction was -0.011, about none:
it does not yet show a correction of the right sign (`signoff/pending`: `regulator_settling`).

1. **Characterisation**, transistors: two short runs with static codes find the coarse band, the
   fine gain and word for 762.5 MHz, the DTC's gain, the delay from REF to each detector
   clock, and the ratio of the ring node's rise and fall times. The preset DTC gain g is the
   number of codes in a third of the period.
2. **Settling run**: the ring and the counter are behavioural. The ring's stages are saturating
   current sources whose pull-down to pull-up ratio is the transistor ring's, and whose current
   and fine capacitance are fitted here to the transistor ring's frequency at two fine codes;
   the regulator sees the transistor ring's mean current as a steady load. Every other block is
   transistors (the logic's output drivers and the clock load aside, which are behavioural in
   this run only). A run of the same deck up to the first injected edge places the reference
   so that this edge starts 50 ps late; the run then starts from the preset codes, settles and
   holds 20 reference cycles. It gives `lock_error_ppm`, the size of the mean frequency error
   over those 20 cycles (its sign is printed beside it).
3. **Transistor run**: every block transistors, started in lock from the settled fine word,
   for ten reference cycles after injection starts. A run up to the first injected edge would
   take a quarter of an hour here, so the reference is placed from the ring's first edges and
   its characterised frequency, aiming at no phase error; the start error is printed. It shows the count captured by the delayed reference against the expected one, the
   injection's correction and the detector's decisions, and gives `power_mw`.

Wall times in the same CI run, with eight simulations at a time on an eight-core machine: the
dco bench 220 to 242 s for each corner and temperature, the dtc bench 139 to 177 s for each
corner or mismatch sample, the logic bench a few seconds, and the loop bench 77 minutes at tt (settling run 27 minutes, transistor run 32 minutes) and
75 minutes at ff_hot; at ss_cold it stopped after 7 minutes (see the lock row).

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

`make dco` runs the oscillator bench at tt. A whole `.ci/run` took about 90 minutes on 2026-12-20,
over the 30 that CI aims at, because the loop bench runs 77 minutes at tt. `.ci/run` builds everything, runs `make test`, prints
signoff/pending and runs `signoff run signoff/casinj.toml`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the nine leaf cells |
| `spice/` | the levels above: ring, injpath, casinj_analog |
| `rtl/` | the logic that acts during the run |
| `benches/` | bench scripts and decks, measurement code, behavioural stand-ins used to bring the loop up |
| `tests/` | unit tests, logic testbenches |
| `signoff/` | sign-off configuration, the equal copy of the locked limits, the pending list |
| `doc/` | block reference, design review, design notes, plots |
