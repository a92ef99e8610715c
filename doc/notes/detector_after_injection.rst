Detector sampling after the injection
=====================================

In injection mode the detector samples a node that the injection switch has already moved, so
its decision is biased by the injection itself and the integral path settles away from the
ring's own lock point.

The loop with behavioural blocks at tt (bring-up runs, not kept) first showed it. The switch
there only pulled up, and the detector clock was timed to the centre of the pulse. The detector
reported "early" in every cycle although the ring ran 3700 ppm slow, and the integral path moved
the fine code the wrong way. With the detector clock moved to the instant the pull-up starts,
the same run reported "late" in every cycle and the fine code moved towards the channel.

The transistor injection switch pulls down before the boundary and up after it, which keeps the
injection strength near 0.35 for early and late edges and moves an on-time edge by about 1 ps at
tt. The detector samples at the boundary, after the pull-down has acted. On a stand-in ring at
tt the detector balances when the ring's own edge is 29 ps early, and the injection then moves the
edge about 9 ps every cycle. The loop still locks, but that 9 ps pattern is a reference spur that
the calibration could not see. The calibration now sees it: the trim moves the injection
branch alone, and skew calibration tallies the detector's decisions after injected and skipped
visits, so it settles where the injection's zero-correction point meets the detector's
sampling instant on the moved edge (``doc/notes/detector_replica_misses_zero_point.rst``).
