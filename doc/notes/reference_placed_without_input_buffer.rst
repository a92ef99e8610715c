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

The fix is to count the measured REF lag in the placement (the first REF edge of the fine
characterisation less its source delay); not made yet.
