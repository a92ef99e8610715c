Count captured twice when the stage changed
===========================================

Seen when the DTC was swapped for its transistors in the loop bring-up at tt (the other blocks
behavioural but the bias and the LDOs; run ``s2`` of the bring-up).

The loop stopped injecting: windows never opened on the selected stage, the detectors never
fired and the ring drifted 8 ps a cycle against the reference. The transistor DTC takes about
1.2 ns from its input to its output, where the behavioural one took 150 ps, so the delayed
reference (REFD) is still high when the logic launches the next stage on the falling edge of
REF. The behavioural counter kept one capture flag per stage and took the count on the rising
edge of their OR. When the stage changed with REFD still high, the new stage's flag rose a
second time, the count was taken again at the wrong stage, and the count alignment after reset
put every later window a cycle away from the reference.

The cntwin leaf samples REFD with one flip-flop clocked through a stage multiplexer, so its
capture clock does not rise again while REFD stays high. The behavioural counter now does the
same, with one flag sampled on the falling edge of the selected stage only.
