Reference placed without the input buffer's delay
=================================================

Seen in the loop bench's transistor run at tt (CI run of commit 71de88b, read from its
files).

The transistor and settling runs place the crystal source so that the first injected edge
comes 50 ps after the detector's sampling instant, from the ring's first edges, its
characterised frequency and the REF-to-detector-clock delay measured in the fine
characterisation. That delay is measured from the buffered REF, while the placement counts it
from the crystal source, so the 297 ps of the clock input buffer (source at 4.000 ns, REF at
4.297 ns at tt) are left out; with the ring 580 ppm fast over the five cycles before injection
starts, the first injected edge came 169 ps before the detector clock, 310 ps before the
sampling instant. The injection does not reach an edge that far ahead (the correction is nil
for edges more than about 150 ps before the detector clock), so the edge stayed there: every
decision read early and the fitted strength was 0.000, although the count was right in all
ten cycles.

Fix: the fine characterisation measures the lag from the crystal source to REF (297.1 ps at
tt, 375.2 ps at ss_cold, runs by hand of the loop bench), and the placement counts it
(``extrapolate_reference``, tested in ``tests/test_loop_placement.py``). In the next run by
hand at tt the first injected edge of the transistor run came 238 ps after its detector
clock against a target of 197 ps: 41 ps late, where it had been 366 ps early. That run then
met the unloaded reference regulator (``reference_regulator_unloaded_start.rst``).
