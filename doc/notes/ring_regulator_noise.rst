Ring regulator noise
====================

Seen in a ``.noise`` run of the ldo leaf with its bias at tt and 27 C, loaded by 1.49 mA for the
ring (schematic netlists of commit d3eed2a, default solver). VREG_O carried 404 nV/sqrt(Hz) at
10 kHz, 164 at 100 kHz, 68 at 1 MHz, 58 at 10 MHz and 52 at 25 MHz. The ring moves 1.1 to
2.0 GHz/V with its supply, so this noise alone came to about 10 ps rms of injection jitter from
10 kHz to 25 MHz, over the specification's 9 ps for everything.

The run's own noise contributions gave three causes:

* The flicker noise of the bias core and of its reference diode reached the error amplifier
  through a VREF filter whose pole sat near 440 kHz, and the divider doubled it: about
  370 nV/sqrt(Hz) at 10 kHz.
* The input pair ran on a 10 uA tail, and each of its devices gave 30 nV/sqrt(Hz) at the output.
  The loop's unity gain lay near 20 MHz, so this white noise reached the ring unfiltered over
  the whole jitter band.
* The 18.5 kohm divider added 25 nV/sqrt(Hz), and the noise of VBN reached the output through
  the tail and the second stage's sink.

Fix
---

=======================================  ===================================================
change                                   reason
=======================================  ===================================================
VREF filter of 1.25 Mohm and 85 pF in    pole near 1.5 kHz, so the bias's flicker noise is
the bias                                 filtered at 10 kHz; it sits in the bias because its
                                         capacitor must charge from the reference diode
start switch across that resistor for    the filter then charges through the diode's own
the first 6 us after EN                  impedance, so VREF still settles in 2.2 us
input pair 160/1 um, 56 uA tail          lower channel noise and flicker
PMOS load 40/2 um                        its transconductance a third of the pair's
54 pF across the divider's upper         unity noise gain and a quiet divider above 160 kHz
resistor, divider 37 kohm a side
200 kohm and 2 pF on VBN                 VBN's noise is filtered above 400 kHz
290 pF of MOS capacitance on VOUT        the amplifier's noise falls above the loop's
                                         unity gain, now 14 MHz at the ring's load
24 pF and 4.9 kohm Miller network        phase margin with the larger pair
second stage sink 82 uA                  it must outsink the tail, or a load step slews the
                                         pass gate up through the Miller capacitor
a second 18.5 kohm divider for the       the feed-forward capacitor charges in 0.5 us rather
first 6 us after EN                      than 2 us, so VOUT settles soon after VREF
an NMOS that empties VOUT while EN is    the output capacitance would otherwise hold VOUT for
low                                      tens of microseconds through the divider
=======================================  ===================================================

The load step of the ldo testbench showed the need for the larger sink: with a 75 uA tail
against a 41 uA sink, the tail's current through the Miller capacitor lifted the pass gate
during a 2.5 mA step and VOUT fell by more than 2 V. The start-up divider's two switches open
together (the NMOS through one more inverter), because a slow NMOS edge left the feed-forward
capacitor 18 mV off.

Result
------

The dco bench at tt (commit 681d559, schematic) measures the regulators' noise under the
currents that the ring and the reference path draw at the channel's band, the ring's supply gain
and the injection strength on the loop's ring, then takes VREG_O's share of the injection jitter
through the loop model's ring-supply term.

=============================  ===========  ===========
figure                         -40 C        125 C
=============================  ===========  ===========
VREG_O at 10 kHz               66.7 nV      87.4 nV
VREG_O at 100 kHz              23.2 nV      30.5 nV
VREG_O at 1 MHz                9.2 nV       13.0 nV
VREG_O at 10 MHz               9.1 nV       12.2 nV
VREG_O at 25 MHz               6.3 nV       7.3 nV
fitted white level             7.9 nV       10.5 nV
fitted 1/f corner              558 kHz      587 kHz
ring supply gain               1946 MHz/V   1150 MHz/V
injection strength             0.634        0.584
VREG_O's injection jitter      1.62 ps      1.37 ps
=============================  ===========  ===========

Densities are per square root of hertz. The white level at 125 C is above the budget's
10 nV/sqrt(Hz), but the jitter that the budget protects stays under its 2.5 ps at both
temperatures, because the supply gain falls as the noise rises.

The ldo testbench at tt and 27 C (commit 681d559, schematic) compares the regulator with the
one before, each on its own bias.

=====================================  ============  ============
figure                                 before        after
=====================================  ============  ============
VOUT at 0.5 mA                         1.4909 V      1.4870 V
PSRR at 1 MHz and 3 mA                 30.7 dB       37.9 dB
quiescent power                        0.163 mW      0.267 mW
undershoot of a 2.5 mA step            75.7 mV       59.1 mV
settling to 2 mV after EN, 1 kohm      2.5 us        6.4 us
output noise at 1 MHz                  69.3 nV       10.7 nV
=====================================  ============  ============

The regulator now settles 4 us later after EN than before, since VREF must first charge the
bias's 85 pF through the reference diode.

The bench takes the injection strength from a reduced sweep rather than the full
characteristic, so it reads a few hundredths away from the loop bench's figure. Since commit
b55936b that sweep is a probe and one run of three events at -56, 0 and +84 ps about the zero
point, with a further run only where the zero is not bracketed or lies over 5 ps from the
centre; at tt it read 0.633 at -40 C and 0.581 at 125 C (``signoff sim`` of b55936b, schematic),
against 0.634 and 0.584 from the probe with six coarse and three fine offsets before it.
