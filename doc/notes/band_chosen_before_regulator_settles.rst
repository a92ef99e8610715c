Band chosen before the regulator settles
========================================

Seen in the loop bench at every corner, and fatal at ss_cold.

The fine characterisation first ran from the operating point with one ring stage held, while
the ring's regulator was still pulling in, and the bench took the fine word for 762.5 MHz
from those first nanoseconds. The runs that followed start with the regulator at its
operating point under the running ring, where the ring runs about 0.6 % slower at tt: the
transistor run drifted -6175 ppm over its ten cycles, beyond the injection's 2737 ppm hold
range, its detector read late in every cycle, and its count check missed all ten. The fine
characterisation now starts from the settled regulator too; the preset fine word at tt moved
from 94.1 to 53.4.

The band search still ran before the regulator's state was known, and at ss_cold the settled
ring is fast enough that band 5 would need a fine word of -46.5, so the bench stopped there.

Fix: the band search starts from the regulators' state under the ring at band 14, the fine
characterisation from the state at the band chosen, and a fine word within 4 codes of either
rail takes the next band, as the sequencer's band hop does. In the loop bench's model stage
at ss_cold (run by hand) the band came out 4, with the fine word at 133.4.
