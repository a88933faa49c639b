* model_blocks : two-ports of the leaf cells at their operating point
* ============================================================================
* model_blocks.sp : leaf cells' small-signal two-ports for the model
* ============================================================================
* Every fixture holds its ports at the levels of benches/model_op.sp, which
* the bench writes as .params (inn_0, o1_0, o2_0 and so on), and drives one
* port with 1 V of AC. Each fixture has its own bias cell, because a bias
* leg feeds one consumer. The bench adds the fixtures of the miller cell and
* of any cell at GP, built from their instances in netlist/core.spice.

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
* Fixtures
* ----------------------------------------------------------------------------
* gm1 from INN to O1, INP at VREF
.subckt fix_gm1 VDD INN O1 range=0 vref=0.9
xctl   seg0 seg1 seg2 seg3 segb0 segb1 segb2 segb3 rng rngb mil milb  held_controls range={range}
xbias  VDD 0 rng rngb ib_gm1 ib_gm2 ib_damp ib_ab                      bias
xgm1   VDD 0 inp INN O1 ib_gm1                                         gm1
vinp   inp  0  {vref}
.ends fix_gm1

* gm2 from O1 to O2
.subckt fix_gm2 VDD O1 O2 range=0
xctl   seg0 seg1 seg2 seg3 segb0 segb1 segb2 segb3 rng rngb mil milb  held_controls range={range}
xbias  VDD 0 rng rngb ib_gm1 ib_gm2 ib_damp ib_ab                      bias
xgm2   VDD 0 O1 O2 ib_gm2                                              gm2
.ends fix_gm2

* classab with gm3 from O2 to OUT, GP brought out, with the core's estimated
* wiring on their nets; the wiring of INP, INN and O1 is left out
.subckt fix_gm3 VDD O2 OUT GP range=0
xctl     seg0 seg1 seg2 seg3 segb0 segb1 segb2 segb3 rng rngb mil milb  held_controls range={range}
xbias    VDD 0 rng rngb ib_gm1 ib_gm2 ib_damp ib_ab                      bias
xclassab VDD 0 O2 GP snsp snsn ib_ab casn casp                           classab
xgm3     VDD 0 GP O2 OUT snsp snsn casn casp                             gm3
xwires   0 0 0 0 O2 GP OUT snsp snsn casn casp  core_wires
.ends fix_gm3

* damp at O2, one class
.subckt fix_damp VDD O2 range=0 class=1
xctl   seg0 seg1 seg2 seg3 segb0 segb1 segb2 segb3 rng rngb mil milb
+      held_controls range={range} class={class}
xbias  VDD 0 rng rngb ib_gm1 ib_gm2 ib_damp ib_ab                      bias
xdamp  VDD 0 O2 seg0 seg1 seg2 seg3 segb0 segb1 segb2 segb3 ib_damp  damp
.ends fix_damp

vdd    vdd    0  {vdd}
vcom   vcom   0  {vdd / 2}
