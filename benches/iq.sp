* iq : quiescent supply current
* ============================================================================
* iq.sp : quiescent supply current with no signal
* ============================================================================

* 10 pF takes class 0, whose damping setting draws the most current
.param line  = 0
.param cload = 10p
.param rload = {line ? 10k : 32}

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
save i(vdd)
* ctrl's outputs are held from their rails, so ctrl's own leakage, under a
* microampere, is left out
tran 10n 4u 2u 100n
meas tran supply avg i(vdd) from=2u to=4u > /dev/null
let iq_ma = -supply * 1e3
print iq_ma
.endc
.end
