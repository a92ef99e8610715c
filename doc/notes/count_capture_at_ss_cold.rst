Count capture at ss_cold
========================

Seen in the cntwin bench at ss_cold under the sign-off header
(``signoff sim signoff/casinj.toml cntwin --corner ss_cold``), where one capture of 48 read the
wrong count.

Cause
-----

CNT's registers were clocked by the arm flip-flop itself, which samples REFD on the falling edge
of ``CK[STG]``. The load therefore came one flip-flop delay after that edge, 315 to 380 ps at
ss_cold, and the count latch had to hold still until then. When REFD lands near the arm
flip-flop's decision point (about 174 ps ahead of the falling edge at ss_cold), its master node
is only part charged when the clock closes it, and the output settles late. In the failing
capture (stage 1, 174 ps) the registers were clocked 819 ps after the edge, 56 ps after the
latch had moved on to the next count, and CNT read 5 where 4 was right. The nearest counter
increment was 7 ps from a stage 2 load. Swept in 2 ps steps over that region, the load came up
to 1309 ps after the edge, and 2 of 40 captures were wrong.

Fix
---

A copy register of six TSPC flip-flops takes the count on every falling edge of ``CK[STG]``,
from a clock that does not depend on REFD. The arm flip-flop's output is retimed by a
rising-edge flip-flop on ``CK[STG]``, and that flip-flop clocks CNT's registers, which load the
copy. The arm now has half a period to settle. The copy holds for a whole period around the
load, so a late arm can delay the load by about 500 ps before it meets the copy's next change,
and past that the load takes the next edge's count, which is a valid answer for a REFD that
close to the edge. In 2 ps sweeps at ss_cold the arm settled up to 200 ps after the rising edge
(stage 2), and the load still came within 1080 ps of the falling edge.

CNT and SNAP keep their meaning. CNT is loaded about 0.7 ns later than before, so its last
change comes 7.4 ns after REF at ss_cold (6.8 ns before), well ahead of the next REF edge on
which the logic reads it. SNAP is unchanged.

The changes to ``xschem/cntwin.sch`` are listed below. The block grows from 463 to 530
transistors.

========================  ==================================================  ==============================
Instance                  Connection                                          Size
========================  ==================================================  ==============================
``xcp0`` to ``xcp5``      count latch, now from ``q``, out ``cpb``            unchanged
``xcopy0`` to ``xcopy5``  ``cntwin_dff``, ``cpb`` on ``cpck``, out ``cp``     leaf sizes
``MNcpck``, ``MPcpck``    ``cpck`` from ``cksb``                              1.5/3, six copy clocks
``MNarm``, ``MParm``      ``arm`` from ``armb``                               minimum, one flip-flop input
``xretime``               ``cntwin_dff``, ``arm`` on ``cksb``, out ``takeb``  leaf sizes
``MNtake``, ``MPtake``    ``take`` from ``takeb``                             unchanged, six register clocks
========================  ==================================================  ==============================

The copy register is clocked every period, which adds about 0.16 mW at tt.

Results
-------

Sign-off run: ``signoff sim signoff/casinj.toml cntwin --corner tt,ss_cold,ff_hot -j 3`` on
this schematic. Before: the same bench deck with the sign-off headers and ngspice start-up file
on the parent commit (at ss_cold the sign-off command gave the same figures). The load margin is
the bench's distance from the CNT load to the nearest change of the word it loads, now the copy.
The copy margin is the distance from the copy clock to the nearest change of the latch output it
samples. It comes from the bench's deck run by hand with the sign-off headers and start-up file
and the copy's nets saved, whose bench figures equal the sign-off run's. The power is the mean
supply power of the block over each run.

=====================  =======  =======  =======
Figure                 tt       ss_cold  ff_hot
=====================  =======  =======  =======
wrong counts, before   0        1        0
wrong counts           0        0        0
load margin, before    385 ps   56 ps    396 ps
load margin, stage 0   584 ps   614 ps   533 ps
load margin, stage 1   624 ps   537 ps   578 ps
load margin, stage 2   619 ps   532 ps   581 ps
copy margin            397 ps   390 ps   413 ps
power, before          0.54 mW  0.47 mW  0.68 mW
power                  0.70 mW  0.60 mW  0.87 mW
wall time              483 s    471 s    505 s
=====================  =======  =======  =======

The bench's ``increment_margin_ps`` (69, 65 and 52 ps) now measures the CNT load against the
counter's increments, which the load no longer samples, so it bears on nothing. Stage 0 loads
on the rising edge of ``CK[0]``, close to where the counter moves.

The 2 ps sweeps near the arm's decision point ran the bench's deck by hand under the sign-off
headers, 40 or 42 positions of REFD against the target edge.

=========================  ===============  ===============  ======================
Sweep                      Wrong, before    Wrong            Worst load margin
=========================  ===============  ===============  ======================
ss_cold, stage 1           2 of 40          0 of 40          15 ps before, 537 ps
ss_cold, stages 0 and 2    not run          0 of 80          528 ps
tt, stage 1                0 of 42          0 of 42          50 ps before, 621 ps
ff_hot, stage 1            0 of 42          0 of 42          206 ps before, 577 ps
=========================  ===============  ===============  ======================

Notes
-----

Run by hand, the bench needs signoff's ngspice start-up file (``set ngbehavior=hsa``). Without
it the parent commit gave 0 wrong counts and a 107 ps margin at ss_cold.

CNT's registers have no defined state until their first load, and the bench's stage 3 cycle
reads them right after the operating point. In one run of this circuit with its devices listed
in another order, CNT[4] started at 0.38 V at ff_hot and crossed mid-rail 14.1 ns in, which the
hold check counts as a wrong capture. The netlist that xschem writes starts at the rails at
every corner.
