Count reference too early for the window
========================================

Seen when the delay lines were swapped for their transistors in the loop bring-up at tt (runs
``s3`` and ``s4`` of the bring-up, ring and counter behavioural).

The loop stopped injecting again: after the count alignment the windows opened a cycle away
from the reference, the detectors never fired and the ring drifted 10 ps a cycle. cntwin took
the count against the DTC's output. The transistor line adds about 600 ps before its output
and the injection switch about 155 ps more before its boundary, so the DTC's edge led the
injected ring edge by about 750 ps, more than half a period. The capture then fell on the
stage's falling edge before the target instead of the one after it, and the count read one
less. cntwin's own bench had placed that edge within 700 ps of the target, where it works.

The counter now takes the count against the output of stage 0's line (``TRIG`` of injection
path 0), which leads the injected edge by the switch's firing delay alone. Lines 1 and 2 carry
an equal dummy load on their outputs, so the three paths stay matched.
