* saturation : headroom of every biased transistor
* ============================================================================
* saturation.sp : saturation headroom of the driver at rest
* ============================================================================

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

* saturation.ngs is written into the run folder by saturation.tcl
.control
source saturation.ngs
.endc
.end
