* a deck with its own wrapper of the cells, in the shape of benches/swing.sp
.param cload = 100p
.include lib/host.spice

.subckt wrap_amp VDD VSS VREF INN OUT CLK RST_N LC0 LC1 LINE
xctrl  VDD VSS CLK RST_N LC0 LC1 LINE SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3
+      RNG RNG_B MIL MIL_B                                        ctrl
xbias  VDD VSS RNG RNG_B IB_GM1 IB_GM2 IB_DAMP IB_AB            bias
xcore  VDD_CORE VSS VREF INN OUT_CORE SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3
+      RNG RNG_B MIL MIL_B IB_GM1 IB_GM2 IB_DAMP IB_AB            core
rvdd   VDD       VDD_CORE  2
rout   OUT_CORE  OUT       2
.ends wrap_amp

.subckt wrap_drive VDD VSS VREF IN OUT CLK RST_N LC0 LC1 LINE
xamp   VDD VSS VREF INN OUT CLK RST_N LC0 LC1 LINE              wrap_amp
xrfb   VSS IN INN OUT                                           rfb
.ends wrap_drive

xdut   vdd 0 vref in out clk rst_n lc0 lc1 line  wrap_drive
rl     out  vcom  32
.control
save v(out)
run
source lib/harmonics.ctl
source /abs/path/harmonics.ctl
source written_by_run.ngs
.endc
.end
