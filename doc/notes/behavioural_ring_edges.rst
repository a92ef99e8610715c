Behavioural ring with the wrong edges
=====================================

Seen in the loop bench's settling run at tt, with the ring and counter behavioural and every
other block transistors.

The behavioural stage was a resistor switched between its regulator and ground. Fitted to the
transistor ring's frequency at two fine codes, it ran at the right frequency, but its nodes
swung only from 0.3 to 1.2 V with slow, symmetric ramps, where the transistor stage swings from
rail to rail with a 121 ps fall and a 267 ps rise (20 to 80 %). The push-pull injection drives
the node to its rails, so every injection changed the behavioural ring's swing, and the ring
then ran up to 7 % slow for the next ten periods while the swing recovered. With the
detector's load (``detector_loads_the_ring.rst``) the ring lost about 280 ps every reference
cycle; the transistor ring, in the same deck, lost about 150 ps, all of it the detector's.

The behavioural stage is now a pair of saturating current sources that fade out near their
rails, so the node swings from rail to rail. The loop bench sets the ratio of pull-down to
pull-up current to the transistor ring's ratio of rise to fall time, measured in the same
characterisation run, and then fits the current and the fine capacitance to the frequencies
at two fine codes, as before.
