Event-driven instances slow the transient
=========================================

Seen while timing the loop bench's decks for the CI budget, on 15 ns of the transistor run's
deck at tt (schematic, scratch runs of the deck of the CI run of commit 9d16d14, one ngspice
process each, ngspice 45).

With the logic in ``d_cosim`` and its bridges, the deck took 1045 accepted and 307 rejected time
points (81 s of analysis). With every event-driven instance taken out and the logic's outputs
held by sources, it took 793 accepted and 13 rejected (60 s). The rejections do not follow the
logic's events: taking the detector outputs, the counts or the reference away from the logic's
inputs left 307 rejected, and a single ``adc_bridge`` on a constant level, with no ``d_cosim`` at
all, gave 1021 and 300 (85 s), as did ``d_cosim`` alone with no bridges. Any event-driven
instance in a deck changes how ngspice steps the analog solution, by about a third more time
points and a fifth of them rejected; a larger ``.tran`` maximum step did not help (40 ps in
place of 20 ps gave 1039 and 407).

Cause: the simulator's handling of a deck that holds event-driven instances, not the logic's
activity. The settling and transistor runs need the logic during the run, so they keep it.

Fix: the characterisation runs (band, fine word, the ring fit's two runs) hold their codes still
but for one step, which sources on the logic's output nets give through the same kit buffers;
the step comes ``CODE_LAG`` (0.3 ns) after the crystal source's edge, about when the logic's
clock input sees it. On the same machine at tt, the band run saved 1255 time points against
1597, and the fine-word run gave a fine word of 147.53, a DTC step of 1.614 ps, a trim step of
1.932 ps, windows of 3.988 ns and a reference lag of 297.7 ps, against 147.97, 1.607 ps,
1.940 ps, 3.986 ns and 297.3 ps with the logic in the CI run of commit 9d16d14. Half a fine code
is 60 ppm, which each run's start probe takes up from the ring's loaded frequency.
