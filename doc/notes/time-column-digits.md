# Time column of the change testbench

With the new damping switches the change testbench failed at tt with
"time 1.2603500000e-03 does not rise" (signoff sim, schematic). Its
post-processing (benches/lib/step.tcl) refuses a data file whose time does
not rise, and that check is kept.

## Cause

At the clock edges after a change, ngspice took time steps of less than
0.1 ps near 1.26 ms. wrdata prints 11 significant digits by default, which
resolve 1e-14 s at that time, so four points printed the same time.

## Fix

benches/change.sp sets numdgt to 15 before wrdata, so the file carries 16
significant digits. With that the same run wrote times that rise at every
line, and the four corners were measured. The other testbenches write AC
sweeps, whose points lie decades apart, and were left as they are.
