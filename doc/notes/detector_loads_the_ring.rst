Detector state loads the ring node
==================================

Seen in the loop bench's settling run at tt, and again with the transistor ring in its place:
the loop never locked (``lock_error_ppm`` = -13204), and the fine word stayed where it was
preset.

Before injection was enabled the ring ran within 1500 ppm of 762.5 MHz. Once it was enabled
the ring ran 0.6 to 0.8 % slow *between* injections, in two steps a reference cycle: about
1324 ps a period while the delayed reference was high and 1316 ps while it was low, against
1312 to 1315 ps before. Each injection put the edge back on the boundary, and the ring then
slipped 150 ps or more before the next one, out of the injection's reach.

The detector samples the ring node itself (R2), with an 8 um x 0.5 um input device, about
34 fF of gate. Its clock was the line's output, high for the ten nanoseconds that the
reference is high. After a decision the comparator stays in its evaluated state for all that
time: its input device then has a channel to a discharged drain, and its gate capacitance on
the ring node is larger than in reset. The ring node's load thus changed with the detector's
state for half of every reference cycle. Two short transistor runs of the same deck showed
the cause: with a minimum-size input device the periods did not move at all; with the
detector's clock cut to a pulse they moved only in the period that holds the injection.

The line's detector output (``OUTD`` of ``dline``) is now a pulse of about 1 ns (0.94 ns at
tt, 1.33 ns at ss cold, 0.75 ns at ff hot in ``benches/tb_dline.sp``): its last NAND takes
the line's edge and a copy delayed by three inverters. The comparator decides within the
pulse, its latch holds the decision, and it is back in reset, loading the node the same,
for the rest of the cycle. The sampling instant is where it was (``OUTD`` - ``OUT`` 212 ps,
216 ps before), and the input device keeps its size for the detector's offset.
