# Opening the class-AB loop at SNSN

The class-AB control loop closes through the selector stack and the
regulating amplifier inside classab. The first classab testbench opened it in
current mode at both sense nets between gm3 and classab and added the two
one-sided returns. That sum is the loop gain only while the NMOS sense
replica is in saturation. The replica is in series with the selector device,
and with OUT held 0.5 V below mid-rail, and at rest, it sits in triode, so
the copied drain voltage formed a local path that does not pass the
regulating amplifier. The bench read a flat 29 dB with no crossover at 0.5 V
below mid-rail.

Fix: every path of the loop passes the stack's top node STK, between the
selector device and the mirror diode. The build derives classab_open from
classab's own netlist with STK split in two, and the testbench opens the loop
there, a high-impedance drain against a diode. At tt the margin is 88 to
102 degrees over both ranges and the three output levels (run: signoff sim
signoff/piccolo.toml classab --corner tt, schematic).

The first control then had no crossover in the headphone range at ss_hot
and ss_cold with OUT 0.5 V off mid-rail, because the regulating amplifier
steered only the pair's PMOS gate. The folded-mesh control that replaced it
(see the note on the class-AB control of the output array) still closes its
loop through STK, so the testbench opens it at the same node.
