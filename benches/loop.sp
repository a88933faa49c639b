* loop : phase margin of the driver's loop
* ============================================================================
* loop.sp : loop gain of the driver, opened at the feedback resistor
* ============================================================================

.param line  = 0
.param cload = 100p
.param rload = {line ? 10k : 32}

.include ../netlist/piccolo_drive.spice
.include lib/host.spice

* supplies and references
vdd    vdd    0  {vdd}
vhost  vhost  0  {vdd}
vrefs  vrefs  0  {vdd / 2}
rref   vrefs  vref  1k
vcom   vcom   0  {vdd / 2}
vins   ins    0  {vdd / 2}
rins   ins    in  50

* driver with the loop opened at rfb
* A single voltage injection reads the loop gain to within a few percent,
* because Rf with Rin is over 10 kohm and OUT under 1 kohm at every frequency
* of interest.
xamp   vdd 0 vref inn out clk rst_n lc0 lc1 line  piccolo_amp
xrfb   0 in inn fb  rfb
vinj   fb  out  dc 0  ac 1

* load
rl     out  vcom  {rload}
cl     out  0     {cload}

* loop.data, in the run folder, gives pm_deg and gm_db
.control
save v(out) v(fb)
ac dec 40 10 1g
let loop  = -v(out) / v(fb)
set wr_singlescale
wrdata loop.data loop
.endc
.end
