# Small-signal runs at the reset code

ngspice solves a fresh operating point for .op, .ac and .noise. In that
solution CLK never toggles and RST_N has its time-zero value, so ctrl sat in
the reset code (class 3, headphone) whatever LC and LINE asked for. With
nodesets taken from a clocked transient the state held for some codes, but
plain Newton failed for others, and the gmin stepping that followed dropped
every flop to 0. ngspice's transient operating point (optran) ignores
nodesets and starts from 0 V, which also gave the reset pattern.

Fix: the host sources carry the settled levels as their dc values (RST_N
high, CLK low). benches/held.tcl settles ctrl in a clocked transient of its
own and fails the run unless SEG and RNG at its end match the requested
class and range. The deck then runs with ctrl's outputs held at those levels
by sources, so the solver has no flop to lose (see the note on set-up
time). The earlier fix handed every node voltage of a clocked transient of
the whole driver to the small-signal run as nodesets, which converged but
doubled each run's set-up.
