* powerup : the whole driver from a 0 V supply, then 1 kHz into 32 ohm
* ============================================================================
* powerup.sp : power-up and gain of the whole driver
* ============================================================================

.param tramp = 1m
.param line  = 0
.param cload = 100p
.param fsig  = 1k

.include ../netlist/piccolo_drive.spice
.include lib/host.spice

* after host.spice, whose own trst this replaces
.param trst  = {10u + tramp + 20u}
.param tone  = {trst + 0.5m}

* supply ramp, host rail with it
vdd    vdd_src  0  pwl(0 0 10u 0 {10u + tramp} {vdd})
rdd    vdd_src  vdd  0.1
ehost  vhost    0  vdd 0  1
vrefs  vrefs    0  pwl(0 0 10u 0 {10u + tramp} {vdd / 2})
rref   vrefs    vref  1k
vcom   vcom     0  pwl(0 0 10u 0 {10u + tramp} {vdd / 2})
vmid   mid      0  pwl(0 0 10u 0 {10u + tramp} {vdd / 2})
vsig   ins      mid  sin(0 0.5 {fsig} {tone})
rins   ins      in  50

xdut   vdd 0 vref in out clk rst_n lc0 lc1 line  piccolo_drive
rl     out  vcom  32
cl     out  0     {cload}

* gain over the tone's third and fourth cycles, by correlation with the IN pin
.tran 0.2u {tone + 4m} {tone + 1.5m} 0.2u
vwin0  win0  0  {tone + 2m}
vwin1  win1  0  {tone + 4m}

.control
set num_threads=1
save v(in) v(out) v(vcom) v(win0) v(win1) v(vdd) v(xdut.xamp.seg0) v(xdut.xamp.seg1) v(xdut.xamp.seg2) v(xdut.xamp.seg3) v(xdut.xamp.rng) v(code0) v(code1) v(code2) v(code3) v(code_rng)
run
let t0 = v(win0)[0]
let t1 = v(win1)[0]
let product = (v(out) - v(vcom)) * (v(in) - v(vcom))
let square  = (v(in) - v(vcom)) * (v(in) - v(vcom))
meas tran cross_io integ product from=$&t0 to=$&t1 > /dev/null
meas tran power_i  integ square  from=$&t0 to=$&t1 > /dev/null
let gain = cross_io / power_i
let last = length(time) - 1
let rail = v(vdd)[last]
let code_miss = abs(v(xdut.xamp.seg0)[last] / rail - v(code0)[last])
let code_miss = code_miss + abs(v(xdut.xamp.seg1)[last] / rail - v(code1)[last])
let code_miss = code_miss + abs(v(xdut.xamp.seg2)[last] / rail - v(code2)[last])
let code_miss = code_miss + abs(v(xdut.xamp.seg3)[last] / rail - v(code3)[last])
let code_miss = code_miss + abs(v(xdut.xamp.rng)[last] / rail - v(code_rng)[last])
if code_miss < 0.5
  print gain
else
  echo "error: ctrl holds another code than the one requested"
end
.endc
.end
