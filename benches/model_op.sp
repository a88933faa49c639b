* model_op : operating point of the driver built from its leaf cells
* ============================================================================
* model_op.sp : operating point of the driver from its leaf cells
* ============================================================================
* Class 1 with RL of the range and 100 pF. The bench adds leaf_core, a copy
* of netlist/core.spice under that name, so the leaf cells, the capacitors
* and the estimated wiring are those of the core as netlisted. The levels
* found here hold the fixtures of benches/model_blocks.sp.

.param cload = 100p

* ----------------------------------------------------------------------------
* Control levels of one range, class and Miller state, held from the rails
* ----------------------------------------------------------------------------
.subckt held_controls SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3 RNG RNG_B
+ MIL MIL_B range=0 class=1 mil=0
vseg0   SEG0    0  {class == 0 ? vdd : 0}
vseg1   SEG1    0  {class == 1 ? vdd : 0}
vseg2   SEG2    0  {class == 2 ? vdd : 0}
vseg3   SEG3    0  {class == 3 ? vdd : 0}
vsegb0  SEG_B0  0  {class == 0 ? 0 : vdd}
vsegb1  SEG_B1  0  {class == 1 ? 0 : vdd}
vsegb2  SEG_B2  0  {class == 2 ? 0 : vdd}
vsegb3  SEG_B3  0  {class == 3 ? 0 : vdd}
vrng    RNG     0  {range * vdd}
vrngb   RNG_B   0  {vdd - range * vdd}
vmil    MIL     0  {mil * vdd}
vmilb   MIL_B   0  {vdd - mil * vdd}
.ends held_controls

* ----------------------------------------------------------------------------
* Driver from its leaf cells, loop closed through rfb
* ----------------------------------------------------------------------------
.subckt leaf_driver VDD VREF INN OUT range=0 mil=0
xctl     seg0 seg1 seg2 seg3 segb0 segb1 segb2 segb3 rng rngb mil milb
+        held_controls range={range} class=1 mil={mil}
xbias    VDD 0 rng rngb ib_gm1 ib_gm2 ib_damp ib_ab               bias
xcore    VDD 0 VREF INN OUT seg0 seg1 seg2 seg3 segb0 segb1 segb2 segb3
+        rng rngb mil milb ib_gm1 ib_gm2 ib_damp ib_ab            leaf_core
xrfb     0 in INN OUT                                              rfb
vins     ins  0    {vdd / 2}
rins     ins  in   50
vcom     com  0    {vdd / 2}
rl       OUT  com  {range ? 10k : 32}
cl       OUT  0    {cload}
.ends leaf_driver

* Each range with MIL as ctrl sets it for class 1, and the line-out range
* with MIL low as well, for the level at which the follower holds CCX.
vdd    vdd    0  {vdd}
vref   vref   0  {vdd / 2}
xhead  vdd vref inn0 out0   leaf_driver range=0 mil=0
xline  vdd vref inn1 out1   leaf_driver range=1 mil=1
xlineh vdd vref inn1h out1h leaf_driver range=1 mil=0

.control
set num_threads=1
op
let vref   = v(vref)
let inn_0  = v(inn0)
let o1_0   = v(xhead.xcore.o1)
let o2_0   = v(xhead.xcore.o2)
let gp_0   = v(xhead.xcore.gp)
let out_0  = v(out0)
let hold_0 = v(xhead.xcore.ccx)
let inn_1  = v(inn1)
let o1_1   = v(xline.xcore.o1)
let o2_1   = v(xline.xcore.o2)
let gp_1   = v(xline.xcore.gp)
let out_1  = v(out1)
let hold_1 = v(xlineh.xcore.ccx)
let ib_gm1_0  = v(xhead.ib_gm1)
let ib_gm2_0  = v(xhead.ib_gm2)
let ib_damp_0 = v(xhead.ib_damp)
let ib_ab_0   = v(xhead.ib_ab)
let ib_gm1_1  = v(xline.ib_gm1)
let ib_gm2_1  = v(xline.ib_gm2)
let ib_damp_1 = v(xline.ib_damp)
let ib_ab_1   = v(xline.ib_ab)
print vref inn_0 o1_0 o2_0 gp_0 out_0 hold_0 inn_1 o1_1 o2_1 gp_1 out_1 hold_1
print ib_gm1_0 ib_gm2_0 ib_damp_0 ib_ab_0 ib_gm1_1 ib_gm2_1 ib_damp_1 ib_ab_1
.endc
.end
