Loop bench out of memory
========================

Seen in a whole ``.ci/run`` on a clean clone of commit 8d98f9b, with every sign-off run started
at once (``-j 32``) and the leaf's injection characterisation six runs wide.

With the kit's devices each instance carries its own model card, so a run of the transistor
deck holds 1.56 GB and a run of the injection deck 1.25 GB, where the kit's header alone holds
18 MB. Six runs of the leaf's characterisation beside the start probe and the ring fit, at three
corners at once, asked for over 30 GB of the machine's 23 GB; the kernel killed five ngspice
runs, and the loop bench stopped at all three corners.

The characterisation now runs two wide and the fitted ring's two wide, and the transistor run's
start probe, the ring fit and the fitted ring's and settling run's probes go one after another
in a single chain beside the leaf's characterisation, so that a corner holds about three
processes. In the CI run of commit 478bea1 the machine's memory in use peaked at 17.8 GB (a
sample every 10 s), with the other benches beside the loop. The other benches' decks hold
far less, being a leaf or the ring alone. The wider characterisation had shortened the bench
only where cores were idle, which they are not in CI.
