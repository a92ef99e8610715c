Repeated clock edges from the co-simulated logic
================================================

Seen in the closed loop with behavioural blocks at tt, before any block was swapped.

The stage sequence at N = 15.25 came out as 0, 1, 0, 1 instead of 2, 1, 0, 0. A counter of clock
edges inside the d_cosim instance showed that the logic saw some reference edges twice when other
inputs (the ring taps of the behavioural counter) changed often. ngspice rejects and repeats
time steps, and d_cosim cannot take back an input event that Icarus has already consumed, so a
rejected step around an edge delivers the edge again.

The bench wrapper (``benches/loop_top.sv``) now filters the clock: a change that reverses the last
accepted one within 2 ns is dropped. The behavioural counter filters its ring clocks the same way
with 200 ps. The product logic is unchanged. d_cosim also adds 1 ns to every output by default;
the deck sets its delay to 1 ps.
