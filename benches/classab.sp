* classab : phase margin of the class-AB control loop
* ============================================================================
* classab.sp : class-AB loop gain with OUT held off mid-rail
* ============================================================================
* Run through smallsignal.tcl, which settles ctrl first. IN sits vshift below
* mid-rail, so the driver holds OUT vshift above it into RL of the range.
* The loop is opened in current mode at both sense nets: each gm3 replica
* drain is held at classab's input voltage and its current is measured,
* while classab is fed a copy of that current that is filtered to DC, plus
* the test current. In the clocked settle the filter is fast, so the loop is
* closed there. Only VCTL leads from classab's sense inputs back to the
* replicas, so the loop gain is the sum of the two one-sided returns.

.param line   = 0
.param vshift = 0
.param cload  = 100p
.param rload  = {line ? 10k : 32}
.param inj_p  = 1
.param inj_n  = 0
.param settle_run = 0
.param hold  = {settle_run ? 1n : 1e6}

.include ../netlist/piccolo_drive.spice
.include lib/core_open.spice
.include lib/host.spice

vdd    vdd    0  {vdd}
vhost  vhost  0  {vdd}
vrefs  vrefs  0  {vdd / 2}
rref   vrefs  vref  1k
vcom   vcom   0  {vdd / 2}
vins   ins    0  {vdd / 2 - vshift}
rins   ins    in  50

* the driver, wired as piccolo_drive with core opened
xctrl  vdd 0 clk rst_n lc0 lc1 line seg0 seg1 seg2 seg3 seg_b0 seg_b1 seg_b2 seg_b3
+      rng rng_b                                                ctrl
xbias  vdd 0 rng rng_b ib_gm1 ib_gm2 ib_damp ib_ab              bias
xcore  vdd 0 vref inn out seg0 seg1 seg2 seg3 seg_b0 seg_b1 seg_b2 seg_b3
+      rng rng_b ib_gm1 ib_gm2 ib_damp ib_ab snsp_g snsp_c snsn_g snsn_c  core_open
xrfb   0 in inn out                                             rfb
rl     out  vcom  {rload}
cl     out  0     {cload}

* pmos sense net opened
vprobe_p  snsp_g  snsp_x  dc 0
ecopy_p   snsp_x  0  snsp_c 0  1
hcopy_p   ncopy_p 0  vprobe_p  1
rcopy_p   ncopy_p nhold_p  1
chold_p   nhold_p 0  {hold}
gfeed_p   0 snsp_c  nhold_p 0  1
iinj_p    0 snsp_c  dc 0 ac {inj_p}

* nmos sense net opened
vprobe_n  snsn_x  snsn_g  dc 0
ecopy_n   snsn_x  0  snsn_c 0  1
hcopy_n   ncopy_n 0  vprobe_n  1
rcopy_n   ncopy_n nhold_n  1
chold_n   nhold_n 0  {hold}
gfeed_n   snsn_c 0  nhold_n 0  1
iinj_n    snsn_c 0  dc 0 ac {inj_n}

.control
save i(vprobe_p) i(vprobe_n)
ac dec 40 10 1g
alter iinj_p acmag=0
alter iinj_n acmag=1
ac dec 40 10 1g
let loop  = -ac1.i(vprobe_p) - ac2.i(vprobe_n)
let gain  = db(loop)
let phase = 180 / pi * cph(loop)
meas ac phase_dc find phase at=10
meas ac phase_first find phase when gain=0 cross=1
meas ac phase_last find phase when gain=0 cross=last
let wrap = 360 * floor((phase_dc + 180) / 360)
let pm_first = 180 + phase_first - wrap
let pm_last  = 180 + phase_last - wrap
if pm_first < pm_last
  let pm_deg = pm_first
else
  let pm_deg = pm_last
end
print pm_deg
.endc
.end
