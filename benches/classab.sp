* classab : phase margin of the class-AB control loop
* ============================================================================
* classab.sp : class-AB loop gain with OUT held off mid-rail
* ============================================================================

.param line   = 0
.param vshift = 0
.param cload  = 100p
.param rload  = {line ? 10k : 32}
.param settle_run = 0
.param hold  = {settle_run ? 1n : 1e6}

* the core on the schematic, with the class-AB loop brought out
.include ../build/bench/core_schematic.spice
.include ../build/bench/classab_open.spice
.include ../build/bench/core_open.spice
.include lib/host.spice

vdd    vdd    0  {vdd}
vhost  vhost  0  {vdd}
vrefs  vrefs  0  {vdd / 2}
rref   vrefs  vref  1k
vcom   vcom   0  {vdd / 2}
* IN vshift below mid-rail holds OUT vshift above it
vins   ins    0  {vdd / 2 - vshift}
rins   ins    in  50

* the driver, wired as piccolo_drive with core opened
xctrl  vdd 0 clk rst_n lc0 lc1 line seg0 seg1 seg2 seg3 seg_b0 seg_b1 seg_b2 seg_b3
+      rng rng_b mil mil_b                                      ctrl
xbias  vdd 0 rng rng_b ib_gm1 ib_gm2 ib_damp ib_ab              bias
xcore  stk_m stk_d vdd 0 vref inn out seg0 seg1 seg2 seg3 seg_b0 seg_b1 seg_b2
+      seg_b3 rng rng_b mil mil_b ib_gm1 ib_gm2 ib_damp ib_ab    core_open
xrfb   0 in inn out                                             rfb
rl     out  vcom  {rload}
cl     out  0     {cload}

* stack opened
* Every path of the class-AB loop passes the stack's top node. The selector's
* drain is held at the mirror diode's voltage and its current measured, while
* the diode gets a copy of that current filtered to DC plus the test current.
* The filter is fast in the clocked settle, which closes the loop there.
vprobe  stk_x   stk_m  dc 0
ecopy   stk_x   0  stk_d 0  1
hcopy   ncopy   0  vprobe  1
rcopy   ncopy   nhold  1
chold   nhold   0  {hold}
gfeed   stk_d   0  nhold 0  1
iinj    stk_d   0  dc 0 ac 1

* loop.data, in the run folder, gives pm_deg
.control
save i(vprobe)
ac dec 40 10 1g
let loop  = -i(vprobe)
set wr_singlescale
wrdata loop.data loop
.endc
.end
