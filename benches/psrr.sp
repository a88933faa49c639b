* psrr : supply ripple to OUT, 32 ohm with 100 pF
* ============================================================================
* psrr.sp : supply rejection into 32 ohm and 100 pF
* ============================================================================
* Run through held.tcl, which settles ctrl first. The ripple is on VDD
* alone. VREF, VCOM, IN and the host rail are clean.

.param line  = 0
.param cload = 100p

.include ../netlist/piccolo_drive.spice
.include lib/host.spice

vdd    vdd    0  dc {vdd} ac 1
vhost  vhost  0  {vdd}
vrefs  vrefs  0  {vdd / 2}
rref   vrefs  vref  1k
vcom   vcom   0  {vdd / 2}
vins   ins    0  {vdd / 2}
rins   ins    in  50

xdut   vdd 0 vref in out clk rst_n lc0 lc1 line  piccolo_drive
rl     out  vcom  32
cl     out  0     {cload}

.control
save v(out)
ac dec 20 100 10meg
set wr_singlescale
wrdata psrr.data v(out)
let ripple = db(v(out))
meas ac ripple_1k  find ripple at=1k
meas ac ripple_20k find ripple at=20k
meas ac ripple_1m  find ripple at=1meg
let psrr_1k_db  = -ripple_1k
let psrr_20k_db = -ripple_20k
let psrr_1m_db  = -ripple_1m
print psrr_1k_db
print psrr_20k_db
print psrr_1m_db
.endc
.end
