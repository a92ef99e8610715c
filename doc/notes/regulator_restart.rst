Regulator restart after a short reset
=====================================

The logic drives the regulators' ``EN`` from its reset, so every reset of the logic turns the
bias and both regulators off and on again. The regulators bench (``benches/regulators.py``)
settles the bias, ``ldo_osc`` and ``ldo_ref`` with ``EN`` high, each regulator loaded by the mean
current that its load draws at band 14, then holds ``EN`` low for 0.3, 3, 10 or 30 us and
measures the time from ``EN``'s rise until both outputs stay within 2 mV of their settled values.
A cold start from ``EN`` low is run beside them.

Cause
-----

Both leaves started through a one-shot, ``EN`` through a 3 Mohm resistor into 4 pF. A low on
``EN`` shorter than the resistor's time constant did not empty the capacitor far enough, so the
one-shot did not fire again. The regulator's feed-forward capacitor then recharged through the
37 kohm divider, and ``VREF`` recovered through its own 1.25 Mohm filter, whose charge had run
into the idle reference diode while ``EN`` was low. After a longer low the capacitor did empty,
and the bias's start switch closed while ``EN`` was still low and pulled ``VREF`` towards the
idle diode.

The first table gives the bench's figures for the leaves of commit 64e5898 (schematic, the
bench of the working tree run on those leaves), the worse of the two regulators in each cell.

=========  ==============  ============  ============  ============  ============
corner     figure          0.3 us off    3 us off      10 us off     30 us off
=========  ==============  ============  ============  ============  ============
tt         restart         14.36 us      200.88 us     305.63 us     4.97 us
tt         error at 8 us   10.44 mV      33.14 mV      68.76 mV      0.24 mV
tt         VREF sag        0.97 mV       8.65 mV       27.62 mV      275.38 mV
ss_cold    restart         15.14 us      193.31 us     315.91 us     5.03 us
ss_cold    error at 8 us   20.17 mV      47.46 mV      73.10 mV      1.03 mV
ss_cold    VREF sag        0.69 mV       5.92 mV       19.05 mV      203.19 mV
ff_hot     restart         37.07 us      204.27 us     309.87 us     3.83 us
ff_hot     error at 8 us   6.30 mV       32.07 mV      106.66 mV     0.07 mV
ff_hot     VREF sag        1.54 mV       13.66 mV      210.10 mV     392.95 mV
=========  ==============  ============  ============  ============  ============

The error at 8 us is the distance from the settled value 8 us after ``EN`` rises, where the
sequencer's fixed settle ended. The cold start took 6.26, 9.43 and 3.99 us at tt, ss_cold and
ff_hot in the same runs.

Fix
---

======================================  ===================================================
change                                  reason
======================================  ===================================================
an NMOS on each one-shot's capacitor,   the one-shot fires on every enable, after any low
driven from ``EN``'s complement
the bias's start signal is a NOR of     the start switch stays open while ``EN`` is low
the one-shot and ``EN``'s complement
an NMOS in series with the bias's       ``VREF``'s 85 pF holds its charge while ``EN`` is low
1.25 Mohm filter resistor, opened by
``EN``
the bias's start switch is an lvt       at ss_cold the old switch's resistance left a cold
device twice as wide                    ``VREF`` short of its value as the shorter start
                                        phase ended, and the rest decays with the 106 us
                                        filter
one-shots of 2.4 Mohm into 4 pF         both start phases end 3.6 to 6.1 us after ``EN``
                                        over the three corners (schematic runs of the
                                        bench's deck on the working tree)
the start divider (9.25 kohm a side)    its own switches then open with the node already
reaches the feedback node through one   isolated. The old switches left about 110 fC on
lvt NMOS that opens first               the 54 pF feed-forward capacitor at tt, which moved
                                        the output by up to 3.9 mV for about 2 us (a
                                        schematic run of the bench's deck with only the
                                        one-shot and filter changes above)
the start divider's switches are five   their drops differ by under 10 ohm at every corner,
times wider and open over 200 ns        and the divider's 80 uA leaves the output gently
a ready output ``RDY``                  the sequencer waits for the regulators in place of
                                        a fixed count
======================================  ===================================================

``RDY`` is high when ``EN`` is high, a third 2.9 Mohm and 4 pF timer from ``EN`` has run, and a
comparator finds the feedback node no more than 32 to 43 mV below ``VREF`` over the three corners
(a direct-current sweep of the comparator's input, schematic, working tree). The comparator runs
on a quarter of a bias unit, 1.2 uA at tt. The logic is a NAND of the three and an inverter,
with no stored state, so the operating point has one solution and ``RDY`` falls within a gate
delay of ``EN``. At ss_cold and 40 mA of load, where the output falls to 1.2 V, ``RDY`` stays
low (an operating point, schematic, working tree).

While the start divider is idle, 100 kohm from the output holds its nodes. Left floating, they
made the operating point depend on the solver's path, and a trial version of this leaf found
its output at 1.78 V in the ldo testbench at 3 mA.

Result
------

The second table gives the same figures for the working tree (schematic), with the ready
output's delay from ``EN`` and the worse regulator's distance from its settled value as it rises.

=========  ================  ============  ============  ============  ============  ============
corner     figure            0.3 us off    3 us off      10 us off     30 us off     cold start
=========  ================  ============  ============  ============  ============  ============
tt         restart           3.25 us       3.52 us       3.52 us       3.52 us       4.02 us
tt         error at 8 us     0.06 mV       0.08 mV       0.08 mV       0.08 mV       0.13 mV
tt         ready             5.68 us       5.68 us       5.68 us       5.68 us       5.68 us
tt         error at ready    0.66 mV       0.61 mV       0.61 mV       0.61 mV       0.47 mV
tt         VREF sag          11.83 mV      21.04 mV      21.14 mV      20.99 mV
ss_cold    restart           4.10 us       4.40 us       4.39 us       4.39 us       5.28 us
ss_cold    error at 8 us     0.16 mV       0.13 mV       0.13 mV       0.13 mV       0.10 mV
ss_cold    ready             7.24 us       7.24 us       7.24 us       7.24 us       7.24 us
ss_cold    error at ready    0.73 mV       0.69 mV       0.69 mV       0.69 mV       0.45 mV
ss_cold    VREF sag          9.31 mV       20.09 mV      19.10 mV      20.20 mV
ff_hot     restart           2.81 us       3.02 us       3.02 us       3.02 us       3.35 us
ff_hot     error at 8 us     0.14 mV       0.18 mV       0.18 mV       0.18 mV       0.24 mV
ff_hot     ready             4.36 us       4.36 us       4.36 us       4.36 us       4.36 us
ff_hot     error at ready    0.42 mV       0.53 mV       0.53 mV       0.53 mV       0.78 mV
ff_hot     VREF sag          16.60 mV      26.12 mV      26.58 mV      26.65 mV
=========  ================  ============  ============  ============  ============  ============

``VREF`` now sags only once ``EN`` is high again, when the start switch joins the held filter to
the diode while the bias core's current builds, and it recovers with the start switch closed.
``RDY`` falls 0.11 to 0.24 ns after ``EN``. Most of the error at ready comes from the start
divider's current leaving the output near the time ``RDY`` rises.

The loop's phase margin by Tian's method, at the amplifier's input, is unchanged by the fix.

=========  ================  ================  ==================  =================
corner     margin, 0.1 mA    margin, 3 mA      unity gain, 0.1 mA  unity gain, 3 mA
=========  ================  ================  ==================  =================
tt         50.87 deg         57.00 deg         1.88 MHz            20.65 MHz
ss_cold    55.45 deg         58.09 deg         1.90 MHz            18.64 MHz
ff_hot     47.46 deg         59.58 deg         1.97 MHz            20.78 MHz
=========  ================  ================  ==================  =================

The leaves of commit 64e5898 gave 50.87 and 57.00, 55.45 and 58.09, and 47.46 and 59.57
degrees in the same bench.

The ldo testbench at tt (schematic, working tree) reads a quiescent power of 0.268 mW against
0.267 mW before, the comparator's 1.2 uA being the difference, and a supply rejection at 1 MHz
of 38.4 and 37.7 dB at 2 and 3 mA against 38.6 and 37.9 dB. The old start divider, tied to
the feedback node through its resistors, carried a little of the supply into that node in the
opposite sense and lifted the rejection by about 0.2 dB (the old leaf with and without its
start divider in an ac run at tt, schematic). The idle divider is now cut off from the node.
