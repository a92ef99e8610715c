Detector clock ahead of the injection boundary
==============================================

Seen in the loop bench's settling run at tt (behavioural ring and counter, every other block
transistors), once the ring held its frequency between injections.

The ring injection-locks: from the first injected edge on, the selected node's rising edge
crosses mid-supply 330 to 370 ps after its detector's clock in every cycle, and the frequency
error over the last 20 cycles is 121.7 ppm, against 100. The push-pull switch holds the node
low until about 200 to 250 ps after the detector clock and then pulls it up, so the injected
edge sits on the switch's boundary, not on the detector's sampling instant. The detector
therefore reads "late" in every cycle, and the integral keeps raising the ring's frequency by
its step (1/8 fine LSB a cycle) without ever balancing; the lock error is that pull-in. Left
alone, the ring's own edge would end well ahead of the boundary and the injection would
correct a large error every cycle.

The line's detector branch was built to reach the boundary through a replica of the switch's
firing path, and the injection path bench, on a stand-in ring, had the two within 29 ps. On
the loop's ring the boundary comes about 250 ps later than that replica.

One trial, not a design: the same settling run with the detector branch 272 ps longer (a
280 fF load inside the line, 488 ps from ``OUT`` to ``OUTD`` in ``benches/tb_dline.sp``) gave
340 ppm. The detectors then read "early" until the injected edge lay 160 to 200 ps after the
new clock, and "late" after that, and the integral swung the ring between the two over the
whole run. So on this ring the detector's effective sampling instant lies well after its clock
edge, and the alignment has to be set on the detector's decision against the injected edge,
with the ring's own load, not on clock edges.

The fix puts that offset inside a loop. The line's trim now moves the injection branch
alone, with the dither and a fixed replica on the detector branch, so skew calibration can
null the offset D; the loop bench measures the injection's correction and the detector's
decision against the ring edge's offset on the loop's own ring, and starts each run from the
trim that nulls D (``doc/notes/detector_replica_misses_zero_point.rst``).
