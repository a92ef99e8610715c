Skew search left running after a restart
========================================

Found by reading the sequencer against the skew calibration; the sequencer's testbench
(``tests/rtl/tb_seq.sv``) did not write a word during a calibration then.

A word written during the skew search restarted the band search but left
``casinj_skew_cal`` busy. From the next hand-over it injected on half the visits with trims up
to 16 codes off, through lock and the next gain calibration, whose updates then read a mean
kick that the integral takes hundreds of cycles to absorb.

Every restart (a word write, a lock time-out, a slipped count, a band hop or a failed gain
calibration) now sends ``cal_abort``, which returns both calibrations to idle, and the search
injects only while the sequencer is in one of its two calibration states. The testbench writes
a new word in each state and counts no injected visit of the old search.
