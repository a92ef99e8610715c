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

RESULTS_TABLE

### How the closed loop is run

The transistor loop has about TRANSISTORS MOS transistors (the nine leaves, the logic's 80 kit
buffers and the clock load's eight kit flip-flops). Timed transistor runs took about
SECONDS_PER_CYCLE s of wall time a reference cycle at tt, so a direct settling run from preset codes
with 20 cycles held would take about DIRECT_MINUTES minutes, over the 30 allowed a corner. The loop
bench (`benches/loop.py`) therefore uses the two-run form of the specification:

1. **Characterisation**, transistors: two short runs with static codes find the coarse band, the
   fine gain and word for 762.5 MHz, the DTC's gain and the delay from REF to each detector
   clock. The preset DTC gain g is the number of codes in a third of the period.
2. **Settling run**: the ring and the counter are behavioural, fitted here to the transistor
   ring's frequency at two fine codes; every other block is transistors (the logic's output
   drivers and the clock load aside, which are behavioural in this run only). It starts from
   the preset codes with the first injected edge 50 ps late, runs until settled and holds 20
   reference cycles. It gives `lock_error_ppm`.
3. **Transistor run**: every block transistors, started in lock from the settled fine word, for
   ten reference cycles after injection starts. It shows the count captured by the delayed
   reference against the expected one, the injection's correction and the detector's decisions,
   and gives `power_mw`.

The loop was first closed with every leaf behavioural (`benches/behavioural/`, with the logic in
d_cosim), and the leaves were then swapped for their transistors one at a time with
`benches/loop.py --bring-up`. The swaps that broke the loop have notes in `doc/notes/`.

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

`make dco` runs the oscillator bench at tt. `.ci/run` builds everything, runs `make test`, prints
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
