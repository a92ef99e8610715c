Reference regulator's operating point
=====================================

Seen in the loop bench's fine characterisation at ff_hot, once it started from the ring
regulator's settled nodes.

With the nodes of ``ldo_osc`` held by ``.ic`` and 1 Tohm from every node to ground for the
operating point, the operating point at ff_hot put VREG_R near 3.0 V, above the 1.89 V supply,
and the transient only walked it down slowly: the DTC's step and the lines' trim step read
1.84 and 1.20 ps there against 1.19 and 1.72 ps in a run from the plain operating point, and
every preset that followed was wrong. At tt the same start gave VREG_R at 1.491 V, which then
sagged 22 mV over the first 20 ns as the reference path began to switch, so ``ldo_ref`` is not
settled at the start either.

Fix: the regulator deck solves the bias and both regulators together and every run holds the
nodes of all three; the deck refuses a regulator output outside the supply. Solved unloaded,
the reference regulator then sagged further (``reference_regulator_unloaded_start.rst``), so
both are solved under their loads' measured mean currents.
