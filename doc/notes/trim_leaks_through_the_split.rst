Trim leaks through the split into the detector clock
====================================================

Seen in ``benches/tb_dline.sp`` at tt, with the trim moved off the detector branch of ``dline``:
the first layout put trim section a on the node one inverter after the split, and ``OUTD``
still moved by -0.29 ps from trim 0 to trim 63, a fifth of a trim step. The trimmed node
couples back onto the split node through that inverter's gate-drain capacitance: a heavier
load slows its swing, which then opposes the split node's own edge less, and both branches
see the earlier edge. The trim sections now sit two and four inverters after the split, on
``b`` and ``o``; ``OUTD`` moves by 0.002 ps over the 64 codes.
