Switch enable slower than the window
====================================

Seen in the loop bench's transistor run at ss_cold (schematic, run by hand on commit 2d8e5a6),
the first run with cntwin's window armed one period before its edge. At tt the same code
locked (strength 1.11 of beta, no wrong count); at ss_cold the fitted strength was 0.14 of
beta, four counts of ten were wrong and the ring drifted 2002 ppm slow.

The selected window rose 251 ps before the line's trigger (cycle 5: ``WIN0`` at 106.875 ns,
``TRIG0`` at 107.126 ns). An edge 12 ps ahead of the sampling instant was held back 92.6 ps,
where the injection characteristic, taken with windows opened 2 ns before the trigger, gives
about 8 ps. The switch's enable is a minimum NAND of ``WIN`` and ``INJ_EN`` and a minimum
inverter that drives the 6 um of the firing gate ``g1``; sized for a static enable, it raised
``ena`` 324 ps after ``WIN``, after the trigger, so ``g1`` fell 148 ps late and the ramp that
sets the switch's boundary started as late (the switch alone at ss_cold, ``WIN`` 250 ps before
``TRIG``); with ``WIN`` 2 ns ahead, as in the characterisation, ``g1`` fell on time.

Fix: the NAND's n devices at 1.0 um and the enable inverter at 1.0/3.0 um. ``ena`` now rises
158 ps after ``WIN`` and ``g1`` falls within 1 ps of its settled time with ``WIN`` 250 ps ahead
(the switch alone at ss_cold). The enable's own pull-ups stay minimum: ``enb`` rises when the
window shuts, after the injection.
