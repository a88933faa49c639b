* ============================================================================
* piccolo_drive.spice : top level of the piccolo-drive hard IP
* ============================================================================
* The cells come from the sign-off netlist, the core drawn and extracted.
* piccolo_amp leaves out the feedback resistors, so that a testbench can open
* the loop between OUT and rfb.

.subckt piccolo_amp VDD VSS VREF INN OUT CLK RST_N LC0 LC1 LINE
xctrl  VDD VSS CLK RST_N LC0 LC1 LINE SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3
+      RNG RNG_B MIL MIL_B                                        ctrl
xbias  VDD VSS RNG RNG_B IB_GM1 IB_GM2 IB_DAMP IB_AB            bias
xcore  VDD VSS VREF INN OUT SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3
+      RNG RNG_B MIL MIL_B IB_GM1 IB_GM2 IB_DAMP IB_AB            core
.ends piccolo_amp

.subckt piccolo_drive VDD VSS VREF IN OUT CLK RST_N LC0 LC1 LINE
xamp   VDD VSS VREF INN OUT CLK RST_N LC0 LC1 LINE              piccolo_amp
xrfb   VSS IN INN OUT                                           rfb
.ends piccolo_drive
