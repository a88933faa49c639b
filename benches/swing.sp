* swing : 1 kHz, 1.0 Vpp into 32 ohm through the output-path metal
* ============================================================================
* swing.sp : THD through metal at the core's supplies and OUT
* ============================================================================
* The conditions of thd.sp, with rpath in series with the core's VDD, VSS and
* OUT at the core's own pins. bias, ctrl, Rf and the load sit on the far side
* of that metal, as on the chip, so at 15.6 mA peak the output array loses
* twice rpath times the current from its 0.31 V of headroom. Run through
* held.tcl, which settles ctrl alone and holds its outputs.

.param line  = 0
.param cload = 100p
.param rpath = 2
.param fsig  = 1k
.param tone  = 20u
.param t0    = {tone + 3 / fsig}
.param t1    = {tone + 4 / fsig}

.include lib/host.spice

* The operating point goes straight to source stepping, because gmin
* stepping fails with rpath in the core's VDD. Source stepping lands on the
* point that gmin stepping finds with 1 mohm in place of rpath.
.option gminsteps=0

* ----------------------------------------------------------------------------
* Driver with the output-path metal
* ----------------------------------------------------------------------------
* piccolo_amp and piccolo_drive of netlist/piccolo_drive.spice, with the
* core's VDD, VSS and OUT pins apart from the nets of the other cells. With
* rpath at 1 mohm the deck gives thd.sp's figure at tt within 0.005 dB.
.subckt swing_amp VDD VSS VREF INN OUT CLK RST_N LC0 LC1 LINE
xctrl  VDD VSS CLK RST_N LC0 LC1 LINE SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3
+      RNG RNG_B MIL MIL_B                                        ctrl
xbias  VDD VSS RNG RNG_B IB_GM1 IB_GM2 IB_DAMP IB_AB            bias
xcore  VDD_CORE VSS_CORE VREF INN OUT_CORE SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3
+      RNG RNG_B MIL MIL_B IB_GM1 IB_GM2 IB_DAMP IB_AB            core
rvdd   VDD       VDD_CORE  {rpath}
rvss   VSS       VSS_CORE  {rpath}
rout   OUT_CORE  OUT       {rpath}
.ends swing_amp

.subckt swing_drive VDD VSS VREF IN OUT CLK RST_N LC0 LC1 LINE
xamp   VDD VSS VREF INN OUT CLK RST_N LC0 LC1 LINE              swing_amp
xrfb   VSS IN INN OUT                                           rfb
.ends swing_drive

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

xdut   vdd 0 vref in out clk rst_n lc0 lc1 line  swing_drive
rl     out  vcom  32
cl     out  0     {cload}

.tran 0.5u {t1} {t0 - 20u} 0.5u
vwin0  win0  0  {t0}
vwin1  win1  0  {t1}

.control
save v(out) v(vcom) v(win0) v(win1)
run
source lib/harmonics.ctl
.endc
.end
