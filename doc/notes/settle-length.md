# Length of the clocked settle

The clocked settle ahead of every small-signal run took 16 s of a 21 s loop
run, because it clocked fourteen cycles and then ran 30 us at a 20 ns step.
Cut to 4 us, it lost ctrl's state in the line-out range: the small-signal
run's operating point held class 0 instead of the requested code. The gate
of the selected damping setting (G0 for class 0) charges the setting's CD
through its diode at about 1 uA, and CD0 is 3.3 pF, so at 4 us the gate was
still 0.46 V from its final level. Newton failed from those nodesets, and
the gmin stepping that followed reset the flops.

Fix: the settle runs 10 us, by which every node is within 1 mV of its final
level, at a 100 ns step once CLK stops, and the clock burst is five cycles
after RST_N is released (ctrl needs four). A loop run now takes 10.5 s of
CPU time instead of 33 s on the schematic core, and pm and gm were the same
to five digits at 24 tt points in both ranges (signoff sim
signoff/piccolo.toml loop --corner tt, schematic, before and after).
