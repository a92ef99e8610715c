The detector reads the edge the injection has moved
===================================================

Seen in the loop bench's injection characteristic (``model/injection.py``) at tt, ss cold and
ff hot, over three settings of the line's fixed replica (``OUTD`` - ``OUT`` at trim 32,
dither 4: 373, 215 and 293 ps at tt).

The first setting put the injection's zero-correction point 135 ps (tt) and 172 ps (ff hot)
before the detector's balance point. Shortening the replica by the same amounts, on the
assumption that D moves one for one with the replica and the trim, overshot: at 215 ps D
read +148 ps at tt and +222 ps at ss cold, and every trim railed. The detector samples the
ring node after the pulse has acted, so it reads the moved edge, and its balance point on
the natural edge lies where that edge (offset plus correction) meets its sampling instant.
In the linear part of the correction, D is then the distance from the zero point to the
sampling instant divided by 1 - beta, about twice what the replica moves. The sampling
instant itself held still against the clock: 133 ps after it at tt and 119 ps at ff hot,
from both settings.

The bench now finds the sampling instant from the balance point and the correction there,
and takes the trim that puts the zero-correction point on it; D is then nulled. From the
zero point (438 ps after ``OUT`` at tt, 350 at ff hot, 571 at ss cold) less the sampling
instant, the replica is set to 293 ps at tt. The characteristic on that line (the loop
bench's model stage, run by hand at each corner) gives the calibrated trims 29 (tt), 21 (ss
cold) and 40 (ff hot), with D at trim 32 of +19, +52 and -27 ps: at least 21 codes to
spare at every corner, before mismatch.

A fixed replica on VREG_R still moves less than the zero point between corners (1.10 times
from ff hot to tt against 1.32). A copy of the switch's ramp in the detector branch, tried
in a scratch netlist, tracked the switch's boundary (336 ps at tt, 278 at ff hot, 464 at ss
cold, from ``TRIG``) but not the ring node's own response, and was not kept. A coarse trim
or a replica that tracks the ring remains the way to more margin.
