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
set num_threads=1
save i(vdd) v(vdd) v(xdut.xamp.seg0) v(xdut.xamp.seg1) v(xdut.xamp.seg2) v(xdut.xamp.seg3) v(xdut.xamp.rng) v(code0) v(code1) v(code2) v(code3) v(code_rng)
* averaged once CLK has stopped and the damping gate has charged
tran 10n 30u 20u 100n
meas tran supply avg i(vdd) from=20u to=30u > /dev/null
let iq_ma = -supply * 1e3
let last = length(time) - 1
let rail = v(vdd)[last]
let code_miss = abs(v(xdut.xamp.seg0)[last] / rail - v(code0)[last])
let code_miss = code_miss + abs(v(xdut.xamp.seg1)[last] / rail - v(code1)[last])
let code_miss = code_miss + abs(v(xdut.xamp.seg2)[last] / rail - v(code2)[last])
let code_miss = code_miss + abs(v(xdut.xamp.seg3)[last] / rail - v(code3)[last])
let code_miss = code_miss + abs(v(xdut.xamp.rng)[last] / rail - v(code_rng)[last])
if code_miss < 0.5
  print iq_ma
else
  echo "error: ctrl holds another code than the one requested"
end
.endc
.end
