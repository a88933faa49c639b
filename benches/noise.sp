* noise : output noise 20 Hz to 20 kHz
* ============================================================================
* noise.sp : integrated output noise, unweighted
* ============================================================================
* Run through held.tcl, which settles ctrl first. Rin and Rf are in
* the netlist, so their noise is counted. The sparse solver stays, because
* KLU breaks .noise.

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
vins   ins    0  dc {vdd / 2} ac 1
rins   ins    in  50

xdut   vdd 0 vref in out clk rst_n lc0 lc1 line  piccolo_drive
rl     out  vcom  {rload}
cl     out  0     {cload}

.control
noise v(out) vins dec 40 20 20k
set wr_singlescale
setplot noise1
wrdata noise.data onoise_spectrum
setplot noise2
let noise_uv = onoise_total * 1e6
print noise_uv
.endc
.end
