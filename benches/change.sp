* change : class and range changes during a 1 kHz tone into 32 ohm, 1 nF
* ============================================================================
* change.sp : load-class and range changes during a tone, ctrl clocked
* ============================================================================
* ctrl runs on transistors throughout, so that SEG and SEG_B switch as the
* kit cells drive them. benches/change.tcl fits the tone over the half cycle
* before the first change and takes the step from OUT less that fit. A
* second run without the change would give the same reference at twice the
* CPU time, and the fit leaves only the driver's distortion, some 10 uV.
* Class 1 to 3 and LINE back to its first level fall where OUT is highest
* and GP lowest, which is where the plates that damp_gp holds sit furthest
* from GP's quiescent level; class 3 to 1 falls on the other crest, and the
* first LINE change at a zero crossing.

.param line    = 0
.param cload   = 1n
.param fsig    = 1k
.param tone    = 10u
.param trst    = 0.2u
.param tclass  = {tone + 0.75 / fsig}
.param tback   = {tone + 1.25 / fsig}
.param trange  = {tone + 1.5 / fsig}
.param treturn = {tone + 1.75 / fsig}
.param tstop   = {treturn + 150u}

.include ../netlist/piccolo_drive.spice

* ----------------------------------------------------------------------------
* Host
* ----------------------------------------------------------------------------
* A burst of five CLK cycles after reset and after each change, one more
* than ctrl needs, with edges as in lib/host.spice: a point each 0.2 ns, so
* that the step stays short while the flops switch.
.subckt burst unit params: start=0
vunit  unit  0  dc 0 pwl(0 0
+  48n 0  48.2n 0.1  48.4n 0.2  48.6n 0.3  48.8n 0.4  49n 0.5  49.2n 0.6  49.4n 0.7  49.6n 0.8  49.8n 0.9  50n 1  98n 1  98.2n 0.9  98.4n 0.8  98.6n 0.7  98.8n 0.6  99n 0.5  99.2n 0.4  99.4n 0.3  99.6n 0.2  99.8n 0.1  100n 0
+  148n 0  148.2n 0.1  148.4n 0.2  148.6n 0.3  148.8n 0.4  149n 0.5  149.2n 0.6  149.4n 0.7  149.6n 0.8  149.8n 0.9  150n 1  198n 1  198.2n 0.9  198.4n 0.8  198.6n 0.7  198.8n 0.6  199n 0.5  199.2n 0.4  199.4n 0.3  199.6n 0.2  199.8n 0.1  200n 0
+  248n 0  248.2n 0.1  248.4n 0.2  248.6n 0.3  248.8n 0.4  249n 0.5  249.2n 0.6  249.4n 0.7  249.6n 0.8  249.8n 0.9  250n 1  298n 1  298.2n 0.9  298.4n 0.8  298.6n 0.7  298.8n 0.6  299n 0.5  299.2n 0.4  299.4n 0.3  299.6n 0.2  299.8n 0.1  300n 0
+  348n 0  348.2n 0.1  348.4n 0.2  348.6n 0.3  348.8n 0.4  349n 0.5  349.2n 0.6  349.4n 0.7  349.6n 0.8  349.8n 0.9  350n 1  398n 1  398.2n 0.9  398.4n 0.8  398.6n 0.7  398.8n 0.6  399n 0.5  399.2n 0.4  399.4n 0.3  399.6n 0.2  399.8n 0.1  400n 0
+  448n 0  448.2n 0.1  448.4n 0.2  448.6n 0.3  448.8n 0.4  449n 0.5  449.2n 0.6  449.4n 0.7  449.6n 0.8  449.8n 0.9  450n 1  498n 1  498.2n 0.9  498.4n 0.8  498.6n 0.7  498.8n 0.6  499n 0.5  499.2n 0.4  499.4n 0.3  499.6n 0.2  499.8n 0.1  500n 0
+ ) td={start}
.ends burst

xburst0  clk_reset   burst  start={trst}
xburst1  clk_class   burst  start={tclass}
xburst2  clk_back    burst  start={tback}
xburst3  clk_range   burst  start={trange}
xburst4  clk_return  burst  start={treturn}

* RST_N released at trst. LC1 takes class 1 (01) to 3 (11) at tclass and
* back at tback, and LINE leaves its level at trange and returns at
* treturn, each with a 2 ns edge.
vrst_unit   rst_unit   0  dc 1 pwl(0 0 {trst} 0
+  {trst + 0.4n} 0.2  {trst + 0.8n} 0.4  {trst + 1.2n} 0.6
+  {trst + 1.6n} 0.8  {trst + 2n} 1)
vlc_unit    lc_unit    0  dc 0 pwl(0 0 {tclass} 0
+  {tclass + 0.4n} 0.2  {tclass + 0.8n} 0.4  {tclass + 1.2n} 0.6
+  {tclass + 1.6n} 0.8  {tclass + 2n} 1  {tback} 1
+  {tback + 0.4n} 0.8  {tback + 0.8n} 0.6  {tback + 1.2n} 0.4
+  {tback + 1.6n} 0.2  {tback + 2n} 0)
vline_unit  line_unit  0  dc 0 pwl(0 0 {trange} 0
+  {trange + 0.4n} 0.2  {trange + 0.8n} 0.4  {trange + 1.2n} 0.6
+  {trange + 1.6n} 0.8  {trange + 2n} 1  {treturn} 1
+  {treturn + 0.4n} 0.8  {treturn + 0.8n} 0.6  {treturn + 1.2n} 0.4
+  {treturn + 1.6n} 0.2  {treturn + 2n} 0)

bclk   clk_drv   0  v = v(vhost) * (v(clk_reset) + v(clk_class) + v(clk_back) + v(clk_range) + v(clk_return))
brst   rst_drv   0  v = v(vhost) * v(rst_unit)
blc0   lc0_drv   0  v = v(vhost)
blc1   lc1_drv   0  v = v(vhost) * v(lc_unit)
bline  line_drv  0  v = v(vhost) * ({line} + (1 - 2 * {line}) * v(line_unit))
rclk   clk_drv   clk    100
rrst   rst_drv   rst_n  100
rlc0   lc0_drv   lc0    100
rlc1   lc1_drv   lc1    100
rline  line_drv  line   100

* ----------------------------------------------------------------------------
* Supplies, tone and load
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vhost  vhost  0  {vdd}
vrefs  vrefs  0  {vdd / 2}
rref   vrefs  vref  1k
vcom   vcom   0  {vdd / 2}
vmid   mid    0  {vdd / 2}
vsig   ins    mid  sin(0 0.5 {fsig} {tone})
rins   ins    in  50

xdut   vdd 0 vref in out clk rst_n lc0 lc1 line  piccolo_drive
rl     out  vcom  32
cl     out  0     {cload}

* Gear, because trapezoidal steps of 2 us ring from point to point by
* 0.3 mV for tens of microseconds after each change
.options method=gear
.tran 2u {tstop} 0 2u

.control
set num_threads=1
save v(out) v(vcom) v(lc0) v(lc1) v(line) v(vdd)
save v(xdut.xamp.seg0) v(xdut.xamp.seg1) v(xdut.xamp.seg2) v(xdut.xamp.seg3) v(xdut.xamp.rng) v(xdut.xamp.mil)
run
let out  = v(out) - v(vcom)
let lc0  = v(lc0) / v(vdd)
let lc1  = v(lc1) / v(vdd)
let line = v(line) / v(vdd)
let seg0 = v(xdut.xamp.seg0) / v(vdd)
let seg1 = v(xdut.xamp.seg1) / v(vdd)
let seg2 = v(xdut.xamp.seg2) / v(vdd)
let seg3 = v(xdut.xamp.seg3) / v(vdd)
let rng  = v(xdut.xamp.rng) / v(vdd)
let mil  = v(xdut.xamp.mil) / v(vdd)
* 16 digits, because steps at a clock edge can lie closer than the default
* 11 digits of the time column resolve
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata change.data out lc0 lc1 line seg0 seg1 seg2 seg3 rng mil
.endc
.end
