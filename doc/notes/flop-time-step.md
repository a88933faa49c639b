# Kit flops and the transient time step

With a coarse time step ngspice showed a sky130_fd_sc_hd flop taking data on
the falling clock edge, a pipeline stage being skipped and an intermediate
load class reaching SEG3. The same deck at a 50 ps step behaved as the RTL
does. Tighter tolerances and the gear method did not help.

Fix: every clock and reset edge in benches/lib/host.spice is written as a
piecewise-linear ramp with a point every 0.2 ns. The points are breakpoints,
so the step stays short while the flops switch and can grow once CLK stops.
A settle that left a long repeating clock source in the deck kept the step
short for the whole run and took four times as long, so the clock is a burst
of fourteen cycles.
