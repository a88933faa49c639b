* offset : untrimmed output offset, one mismatch sample
* ============================================================================
* offset.sp : output offset against mid-rail
* ============================================================================
* Run through held.tcl, which settles ctrl first and takes the
* operating point. IN and VCOM sit at the clean mid-rail level and VREF
* reaches the driver through its 1 kohm, which carries no current, so OUT
* minus VCOM is the driver's own offset.

.param line  = 0
.param cload = 100p
.param rload = {line ? 10k : 32}

* the core on the schematic
.include ../build/bench/core_schematic.spice
.include ../netlist/piccolo_drive.spice
.include lib/host.spice

vdd    vdd    0  {vdd}
vhost  vhost  0  {vdd}
vrefs  vrefs  0  {vdd / 2}
rref   vrefs  vref  1k
vcom   vcom   0  {vdd / 2}
vins   ins    0  {vdd / 2}
rins   ins    in  50

xdut   vdd 0 vref in out clk rst_n lc0 lc1 line  piccolo_drive
rl     out  vcom  {rload}
cl     out  0     {cload}

.control
let offset_mv = (v(out) - v(vcom)) * 1e3
print offset_mv
.endc
.end
