* model_op : operating point of the driver built from its leaf cells
* ============================================================================
* model_op.sp : operating point of the driver from its leaf cells
* ============================================================================
* Both ranges side by side, class 1, RL of the range with 100 pF. The
* levels found here hold the leaf cells of benches/model_blocks.sp.

.param cload = 100p

* ----------------------------------------------------------------------------
* Control levels of one range and class, held from the rails
* ----------------------------------------------------------------------------
.subckt held_controls SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3 RNG RNG_B
+ range=0 class=1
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
.ends held_controls

* ----------------------------------------------------------------------------
* Driver from its leaf cells, loop closed through rfb
* ----------------------------------------------------------------------------
.subckt leaf_driver VDD VREF INN O1 O2 OUT range=0
xctl     seg0 seg1 seg2 seg3 segb0 segb1 segb2 segb3 rng rngb  held_controls range={range} class=1
xbias    VDD 0 rng rngb ib_gm1 ib_gm2 ib_damp ib_ab            bias
xgm1     VDD 0 VREF INN O1 ib_gm1                               gm1
xgm2     VDD 0 O1 O2 ib_gm2                                     gm2
xdamp    VDD 0 O2 seg0 seg1 seg2 seg3 segb0 segb1 segb2 segb3
+        rng rngb ib_damp                                       damp
xclassab VDD 0 O2 gp snsp snsn ib_ab casn casp                  classab
xgm3     VDD 0 gp O2 OUT snsp snsn casn casp                    gm3
xrfb     0 in INN OUT                                           rfb
vins     ins  0    {vdd / 2}
rins     ins  in   50
vcom     com  0    {vdd / 2}
rl       OUT  com  {range ? 10k : 32}
cl       OUT  0    {cload}
.ends leaf_driver

vdd    vdd    0  {vdd}
vref   vref   0  {vdd / 2}
xhead  vdd vref inn0 o1_0 o2_0 out0  leaf_driver range=0
xline  vdd vref inn1 o1_1 o2_1 out1  leaf_driver range=1

.control
set num_threads=1
op
let vref   = v(vref)
let inn_0  = v(inn0)
let o1_0   = v(o1_0)
let o2_0   = v(o2_0)
let out_0  = v(out0)
let inn_1  = v(inn1)
let o1_1   = v(o1_1)
let o2_1   = v(o2_1)
let out_1  = v(out1)
print vref inn_0 o1_0 o2_0 out_0 inn_1 o1_1 o2_1 out_1
.endc
.end
