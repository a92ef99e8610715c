Detector sampling after the injection
=====================================

Seen in the closed loop with behavioural blocks at tt (``benches/loop.py`` with every leaf
behavioural, runs ``beh5`` and ``beh6`` of the bring-up, not kept).

The detector clock was timed, through the replica in the delay line, to the centre of the
injection pulse. In injection mode the detector then samples a node that the pulse has already
pulled up, so it reported "early" in every cycle although the ring ran 3700 ppm slow. The integral
path moved the fine code the wrong way, and the loop would have walked off the channel.

A pull-up switch only moves an edge that is late, so a correctly timed ring edge must coincide
with the instant the switch starts to conduct. The replica now matches the firing delay from
``TRIG`` to the turn-on of the switch, and the detector sees the ring's own edge before the pulse
acts. With injection off (skew calibration) the same timing aligns the start of the pulse with
the node's crossing. After the change the detector reported "late" in every cycle of the same run
and the fine code moved down, towards the channel.
