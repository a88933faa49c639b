# Small-signal runs at the reset code

ngspice solves a fresh operating point for .op, .ac and .noise. In that
solution CLK never toggles and RST_N has its time-zero value, so ctrl sat in
the reset code (class 3, headphone) whatever LC and LINE asked for. With
nodesets taken from a clocked transient the state held for some codes, but
plain Newton failed for others, and the gmin stepping that followed dropped
every flop to 0. ngspice's transient operating point (optran) ignores
nodesets and starts from 0 V, which also gave the reset pattern.

Fix: the host sources carry the settled levels as their dc values (RST_N
high, CLK low). benches/smallsignal.tcl runs each small-signal deck after a
clocked transient that lasts well beyond the last CLK edge, so that the
analog nodes settle as well (see the note on the length of the clocked
settle), and hands every node voltage to the small-signal run as a nodeset.
Newton then converges directly. The runner fails the run unless SEG and RNG
at the operating point match the requested class and range, and the
transient decks check the same at their last point.
