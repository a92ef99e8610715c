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
At about 4 s of wall time a nanosecond, a direct settling run from preset codes (about 32
reference cycles) would take over 40 minutes a corner, so the loop bench (`benches/loop.py`)
uses the two-run form of the specification. At each corner it runs:

1. **Characterisation**, transistors, static codes: the coarse band and fine word for
   762.5 MHz, the DTC's gain (codes in a third of the period), the delay from REF to each
   detector clock, and the lines' trim step (the three lines carry trims 0, 63 and 32). The
   bench's windows follow the slowest detector clock.
2. **Regulator state**: the running ring's mean current from its regulator (ring, regulator,
   bias and the idle injection paths, with an ammeter of the bench), and the regulator's
   operating point under that current as a direct-current load. Every later run starts from
   that point with the ring running, so the ring does not drift while its regulator's slow
   loop settles.
3. **Injection characteristic** (`model/injection.py`), on the loop's own ring with cntwin,
   clkdrv and all three paths attached, the windows driven through kit buffers: the shift
   that one injection gives a ring edge, and the detector's decision, against the edge's
   natural offset from its detector clock, over a coarse sweep and a fine one around the two
   points. It prints `beta`, `hold_range_ppm` and `d_ps` (the offset D between the
   injection's zero-correction point and the detector's balance point, at trim 32), the
   largest corrections of both signs, and every point. The trim that nulls D is where skew
   calibration settles, and both runs below start from it; where D lies beyond the trim's
   reach the bench stops, since calibration would end in cal_fail.
4. **Settling run** (behavioural ring and counter, every other block transistors; the ring's
   current and fine capacitance fitted to the transistor ring's frequency at two fine codes,
   its steady load the measured current) and **transistor run** (every block transistors,
   ten reference cycles after the first injected edge), side by side. Both place the
   reference from the ring's first edges and its characterised frequency, so that the first
   injected edge comes 50 ps after the detector's balance point. The settling run gives
   `lock_error_ppm`, the size of the mean frequency error over its last 20 cycles. The
   transistor run gives the count check, the fitted injection strength (positive for a
   correction of the right sign), its drift over the ten cycles and `power_mw`.

WALLTIMES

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
| `spice/` | the levels above: ring, injpath, casinj_core and casinj_analog |
| `rtl/` | the logic that acts during the run |
| `benches/` | bench scripts and decks, measurement code, behavioural stand-ins used to bring the loop up |
| `model/` | the injection characteristic and the regulator's settled state, which the loop bench takes and the loop model will |
| `tests/` | unit tests, logic testbenches |
| `signoff/` | sign-off configuration, the equal copy of the locked limits, the pending list |
| `doc/` | block reference, design review, design notes, plots |
