A replica on VREG_R misses the injection's zero point at ff hot
===============================================================

Seen in ``benches/tb_dline.sp`` at three corners: with ``OUTD`` - ``OUT`` set to 238 ps at
tt (trim 32, dither 4), where the loop bench's offset D is nulled, it reads 213 ps at ff hot
against the 151 ps needed there, so D stays near -62 ps, past the trim's +-50 ps. Between
those corners the zero-correction point moves 87 ps against ``OUT``, but the switch's
boundary (``TRIG`` to ``gdn`` falling, in a copy of ``benches/tb_inj_switch.sp``) moves
only 57 ps (336 ps at tt, 278 at ff hot, 464 at ss cold); the rest is the ring node's own
response. A copy of the switch's ramp in the detector branch, tried in a scratch netlist,
follows the boundary, but ``OUT``'s own chain shrinks 78 ps between tt and ff hot as well:
it gave 231, 193 and 359 ps at tt, ff hot and ss cold, against 238, 213 and 304 for the
fixed replica, and let the trim move ``OUTD`` by 0.18 ps at ss cold. Not fixed in
``dline``: the clock's ring-facing delay has to track the ring on VREG_O, or a coarse trim
has to cover about +-70 ps.
