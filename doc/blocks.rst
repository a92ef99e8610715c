Blocks and ports
================

The analog part of casinj is nine leaf cells drawn in xschem (``xschem/``) and three
SPICE levels above them (``spice/``). Every leaf is netlisted by ``make netlists`` into
``build/xschem/CELL.spice``; the SPICE port order is the order of the ports below.

Supplies and levels
-------------------

=========  ========  =====================================================================
net        nominal   feeds
=========  ========  =====================================================================
VDD        1.8 V     bias, both LDOs, cntwin, clkdrv, level-restoring tap buffers, logic
VREG_O     1.5 V     the ring (ldo instance ``ldo_osc``)
VREG_R     1.5 V     DTC, delay lines, pulse generators, detectors (instance ``ldo_ref``)
VSS        0 V       everything
=========  ========  =====================================================================

Code bits come from the logic at VDD levels through kit buffers
(``sky130_fd_sc_hd__buf_2``) and may drive gates in either regulated domain directly.
Every signal that crosses from a regulated domain into VDD logic passes a
level-restoring stage on VDD.

Sense of the codes
------------------

* ``C``, ``F`` and ``D``: a set bit adds capacitance to the ring node, so frequency falls as
  the code rises. ``C`` and ``F`` are binary weighted; each of the four ``D`` cells is a
  quarter of the ``F[0]`` step.
* DTC ``CODE``: delay rises with the code; code 0 is the intrinsic delay.
* Delay-line ``CODE`` (trim) and ``DITH``: delay rises with the code. ``CODE`` acts on
  ``OUT`` only, ``DITH`` on ``OUTD`` only.
* ``WIN``, ``INJ_EN``, ``EN`` are active high; ``RSTN`` is active low.
* Detector ``Q`` is high when the ring node was above its mid level at the rising edge of
  ``CLK``, that is when the ring edge came early.

Ring phases
-----------

The ring has three inverting stages; stage *s* drives node ``N<s>``. The rising edges of
the three nodes fall a third of a period apart in the order 0, 2, 1: with stage 0 rising at
0, stage 2 rises at T/3 and stage 1 at 2T/3. The reference is always aimed at a rising edge
of the selected stage, so the DTC spans one third of the period.

Leaf cells
----------

=============  ==============================================================================
leaf           ports
=============  ==============================================================================
bias           VDD VSS EN VBN VBP VREF
ldo            VDD VSS EN VREF VBN VOUT RDY
dco_stage      VREG VSS VDD IN OUT TAPC TAPD C[4:0] F[7:0] D[3:0]
inj_switch     VREGR VSS TRIG WIN INJ_EN NODE
dtc            VREGR VSS IN OUT CODE[8:0]
dline          VREGR VSS IN OUT OUTD CODE[5:0] DITH[2:0]
bbpd           VREGR VSS CLK NODE EN Q QB
cntwin         VDD VSS CK[2:0] REF REFD PCW[5:0] STG[1:0] RSTN WIN[2:0] CNT[5:0] SNAP[5:0]
clkdrv         VDD VSS IN OUT
=============  ==============================================================================

bias
   Beta multiplier with a kit poly resistor and a start-up branch. ``VBN`` and ``VBP`` are
   mirror gate voltages for the LDO amplifiers; ``VREF`` is about 0.75 V.

   While ``EN`` is low the core is off, and ``VREF``'s 85 pF is held behind a switch in series
   with its 1.25 Mohm filter resistor. On every rise of ``EN`` a one-shot shorts the filter
   resistor for 3.6 to 6.1 us over the corners, so that a cold ``VREF`` charges from the
   reference diode and a held one returns to it. The one-shot's capacitor is emptied while
   ``EN`` is low, so it fires after any low, and the short stays open while ``EN`` is low.

ldo
   PMOS pass device with a two-stage Miller error amplifier, poly feedback divider and an
   output capacitance of about 590 pF (MIM and MOS). ``VOUT`` is twice ``VREF``. One
   instance feeds the ring (1.3 to 1.6 mA at the channel's band), the other the reference
   path (about 0.6 mA), both at tt.

   The regulator is sized for its noise, since the ring moves 1.1 to 2.0 GHz/V with
   ``VREG_O``. ``VREF`` comes through the bias's 1.5 kHz filter, the input pair is 160/1 um
   on a 56 uA tail, ``VBN`` is filtered above 400 kHz inside the leaf, and 54 pF across the
   divider's upper resistor brings the noise gain to one above 160 kHz. The loop's unity
   gain is 1.9 to 21 MHz with 47.5 to 59.6 degrees of phase margin by Tian's method over the
   three corners at loads of 0.1 and 3 mA (regulators bench, schematic, commit 845cf2b). The
   second stage sinks more than the tail, so that the tail's current through the Miller
   capacitor cannot lift the pass gate during a load step.
   On every rise of ``EN``, for 3.6 to 6 us over the corners, a second divider of 9.25 kohm
   a side charges the feed-forward capacitor through one switch at the feedback node, which
   opens before the divider's own switches. While ``EN`` is low an NMOS empties ``VOUT``.

   ``RDY`` is a CMOS output on ``VDD``. It is low while ``EN`` is low and falls within a gate
   delay of ``EN``. It rises once a timer from ``EN`` has run and a comparator on 1.2 uA finds
   the feedback node within 30 to 45 mV of ``VREF``, 5.7, 7.2 and 4.4 us after ``EN`` at tt,
   ss_cold and ff_hot. With ``EN`` raised after ``VDD`` is up, both outputs then lie within
   0.78 mV of their settled values, after a cold start and after ``EN`` low for 0.3 to 30 us
   (regulators bench, schematic, commit 845cf2b). The restart and its fix are in
   ``doc/notes/regulator_restart.rst``.

   ``EN`` must rise after ``VDD`` is within its range, so it must not be tied to ``VDD`` or
   taken from a reset that is released while the supply ramps. The comparator measures against
   ``VREF`` itself, so ``RDY`` does not follow ``VREF``'s own settling. If ``EN`` rises with a
   slowly ramping ``VDD``, the bias's one-shot ends before the reference diode is up, ``VREF``
   then charges through its 1.25 Mohm filter (a time constant of about 100 us), and ``RDY``
   rises long before ``VREF`` and both outputs have settled. No bench of the project ramps
   ``VDD`` with ``EN`` high.

   ==========================  ============  ============
   VREG_O noise (dco bench)    tt, -40 C     tt, 125 C
   ==========================  ============  ============
   10 kHz                      66.7 nV       87.4 nV
   1 MHz                       9.2 nV        13.0 nV
   10 MHz                      9.1 nV        12.2 nV
   fitted white level          7.9 nV        10.5 nV
   fitted 1/f corner           558 kHz       587 kHz
   ==========================  ============  ============

   Densities are per square root of hertz, from the schematic at commit 681d559. The cause
   and the fix are in ``doc/notes/ring_regulator_noise.rst``.

dco_stage
   One ring inverter (nfet_01v8_lvt and pfet_01v8) with its coarse MIM bank and its fine
   and delta-sigma banks of small switched MOS capacitors. ``TAPC`` and ``TAPD`` are
   level-restoring buffers on VDD, one for cntwin and one for clkdrv (or a dummy), so every
   stage carries the same load.

inj_switch
   Fired by the rising edge of ``TRIG`` when ``WIN`` and ``INJ_EN`` are both high, it pulls
   ``NODE`` down for a short window before a boundary instant and up for a short window after
   it, so an early edge is held back and a late one is pulled forward. The boundary comes from
   a ramp biased near the detector's input level, so that it tracks the detector's sampling
   delay over the corners. ``INJ_EN`` is steady around the edge of ``TRIG``; cntwin raises
   ``WIN`` about 250 ps before it at ss_cold, and the enable follows ``WIN`` within 160 ps
   (``doc/notes/switch_enable_slower_than_window.rst``).

dtc
   Inverter into a switched MIM bank with a restoring output. The rising edge of ``IN``
   gives the rising edge of ``OUT`` after the intrinsic delay plus the code delay.

dline
   Switched-load line split after its input inverter. ``OUT`` fires the injection switch
   through the 6-bit trim (about 1.9 ps a step at tt), so the trim moves the injection against
   the detector and skew calibration can null the offset D between the injection's
   zero-correction point and the detector's balance point. ``OUTD`` clocks the detector
   through a fixed replica delay (293 ps after ``OUT`` at trim 32, dither 4, at tt), the
   3-bit dither load and a replica of the switch's firing path. ``OUTD`` is a pulse of about
   1 ns, so the detector returns to reset, and loads the ring node as it does in reset, for
   the rest of the cycle (``doc/notes/detector_loads_the_ring.rst``).

bbpd
   StrongARM comparator that samples the ring node itself against its mid level on the
   rising edge of ``CLK`` while ``EN`` is high, then an SR latch that holds ``Q`` and
   ``QB`` until the next enabled edge. It evaluates while ``CLK`` is high and is in reset
   while it is low. ``Q`` is at VREG_R levels; the logic's input cell on
   VDD restores it.

cntwin
   TSPC logic on VDD, clocked by the ring through ``CK[2:0]`` (the ``TAPC`` outputs).

   * The 6-bit counter increments on each rising edge of ``CK[0]``.
   * Window: a flag set on the falling edge of ``CK[0]`` while the count equals ``PCW`` is
     re-timed on the falling edge of ``CK[s]`` for stages 1 and 2, and opens ``WIN[s]`` for
     the stage ``s = STG`` on the next rising edge of ``CK[s]``, for one period. The window so
     opens one ring period before the targeted edge, the rising edge of stage ``s`` in the
     counter cycle ``PCW + 2``, and shuts on it, each plus the flip-flop and output delay
     (in the cntwin bench of commit 33bc92c, schematic, 788 to 1005 ps ahead of the edge and
     378 to 613 ps after it over the three corners, at its 50 ps time step, which carries up to
     about 11 ps of step error): the line's trigger comes about 415 ps before an edge on the
     detector's sampling instant, and has to find the window open
     (``doc/notes/window_opens_after_trigger.rst``).
   * ``CNT``: the counter value at the first falling edge of ``CK[STG]`` after the rising
     edge of ``REFD``, whatever the windows do. ``REFD`` is the output of stage 0's trimmed
     line (``TRIG`` of its injection path), which leads the injected ring edge by the
     switch's firing delay only. For ``STG`` 1 and 2 the counter is read through a latch that
     is open while ``CK[0]`` is low, so that no capture falls near an increment. A copy
     register takes the count on every falling edge of ``CK[STG]``, an arm flip-flop samples ``REFD`` on the same
     edge, and its output, retimed on the next rising edge of ``CK[STG]``, loads ``CNT`` from
     the copy. The arm so has half a period to settle. In lock ``CNT`` equals ``PCW + 2``.
   * ``STG`` = 3 opens no window and holds ``CNT``.
   * ``SNAP``: the counter value at the first falling edge of ``CK[0]`` after the rising
     edge of ``REF``, for frequency counts.
   * ``RSTN`` low clears the counter and the windows.

clkdrv
   Inverter chain into the serializer clock: eight kit flip-flop clock pins and 150 fF of
   wire.

Levels above
------------

``spice/ring.spice``
   Three ``dco_stage`` cells in a loop, the estimated wire loads of the ring nodes, and the
   dummy loads on the unused ``TAPD`` outputs.

``spice/injpath.spice``
   One injection path: ``dline``, ``inj_switch`` and ``bbpd`` for one stage. Its port ``TRIG``
   brings the line's output out for the counter.

``spice/casinj_analog.spice``
   ``casinj_core`` (bias, both LDOs, the ring, the DTC, three injection paths and clkdrv) and
   cntwin, with the estimated wire loads of every net longer than one cell. The core brings
   the windows out, so the injection characterisation can drive them while cntwin stays
   attached as the ring's load. Both carry the regulators' ready outputs out as their last
   ports, ``RDY_O`` from ``ldo_osc`` and ``RDY_R`` from ``ldo_ref``.

Timing of one reference cycle
-----------------------------

The logic is clocked by the rising edge of ``REF``. It reads the detector outputs and the
captured counts on that edge and launches every code bound for the analog blocks (DTC code,
trims, dither, ``F``, ``D``, ``PCW``, ``STG``, ``INJ_EN``) on the falling edge of ``REF``.
The delayed reference edge travels through the DTC, a line and a detector in about 2 ns
after the rising edge, so no code moves while an edge it controls is in flight.
