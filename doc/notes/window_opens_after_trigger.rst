Window opens after the trigger
==============================

Seen in the loop bench's transistor run at tt, run by hand with the fine word from the start
probe (band 9, fine word 199.8), the regulators settled under their loads and the reference
placed with the input buffer's delay.

Before injection the ring ran within 148 ppm of 762.5 MHz, the first injected edge came 124 ps
after its detector clock, 8.9 ps ahead of the sampling instant (132.7 ps), and all ten counts
were right. The injection still showed no correction: every injected edge was 4.1 to 4.9 ps
later than the ring's own, whatever its offset (119 to 328 ps after the clock), the fitted
strength was +0.001, and the ring then ran 574 to 1415 ppm slow.

cntwin opens the selected stage's window at the falling edge of that stage before its rising
edge, and after the tap buffer and the TSPC stages ``WIN`` rose 256 to 260 ps before the
ring's rising edge (cycles 5 to 9). The line's trigger, which fires the switch only while
``WIN`` is high, came 282 ps before the detector clock, 415 ps before an edge on the sampling
instant, and 146 ps before the window opened (cycle 5). The switch's zero-correction point
lies 427 ps after the trigger (144.4 ps after the detector clock), so with this window only
edges that come more than about 24 ps before the detector clock, 157 ps ahead of the sampling
instant, are injected at all.

The injection characteristic drives the windows from kit buffers, opened 0.3 ns before each
reference edge (``model/injection.py``), with cntwin attached as the ring's load only, so it
never met this.

Fix: the window has to open at least the trigger's lead plus the largest late
offset held before the targeted edge, about 600 ps at tt, and stay open past it. Opening
``WIN[s]`` on the rising edge of ``CK[s]`` one period before the targeted edge, with the
count compared one cycle earlier, gives [-910, +400] ps around it. The characterisation must
then take its windows from cntwin, or check them against the trigger. Built: a rising-edge
TSPC flip-flop for each stage, clocked by ``CK[s]`` directly, re-times the hit flag (through
``h1`` and ``h2`` for stages 1 and 2) and drives ``WIN[s]`` through an inverter and the output
NOR, whose p went from 3.0 to 6.0; the logic sends ``PCW`` two counts before the targeted edge
(``expected - 2``). With the ring nodes through the bench's tap buffers, ``WIN`` (at
mid-supply) rises 905 to 955 ps before the ring node's rising edge (at mid-swing) and falls
432 to 486 ps after it at tt, 790 to 852 ps and 537 to 613 ps at ss_cold, 963 to 1005 ps and
380 to 425 ps at ff_hot, with no wrong window and no wrong count over 16 insertion delays a
stage (cntwin bench, schematic, signoff sim at tt, ss_cold and ff_hot). The characterisation
still drives its windows from kit buffers.

In the loop bench's transistor runs with this cntwin (runs by hand on commit 2d8e5a6) the
window rose before the trigger in every injected cycle; at tt the loop locked (fitted
strength 1.11 of beta, no wrong count), while at ss_cold the window led the trigger by only
251 ps, which the switch's minimum enable path did not follow
(``switch_enable_slower_than_window.rst``). With that path sized, all three corners lock
(runs by hand on commit 6a1e175). The characterisation's kit-buffer windows open about
2 ns before the trigger and cntwin's 250 ps or more before it; with the enable sized, the
switch fires on the trigger in both, so the characterisation keeps its own windows.
