* ============================================================================
* core.spice : amplifier core of piccolo-drive
* ============================================================================
* Three stages with nested Miller compensation. O2 is the output nmos gate
* net, driven by gm2, damped by damp and shifted to GP by the class-AB pair,
* where damp_gp damps the PMOS path for class 3 in the headphone range.

.subckt core VDD VSS INP INN OUT SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3
+ RNG RNG_B MIL MIL_B IB_GM1 IB_GM2 IB_DAMP IB_AB

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
xgm1     VDD VSS INP INN O1 IB_GM1                              gm1
xgm2     VDD VSS O1 O2 IB_GM2                                   gm2
xdamp    VDD VSS O2 SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3
+        IB_DAMP                                                damp
xdamp_gp VDD VSS GP SEG3 SEG_B3 RNG RNG_B IB_DAMP              damp_gp
xclassab VDD VSS O2 GP SNSP SNSN IB_AB CASN CASP                classab
xgm3     VDD VSS GP O2 OUT SNSP SNSN CASN CASP                  gm3

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* outer Miller, 2.4 pF, alone in the headphone classes 0 and 1: the loop
* gain at 20 kHz that the supply-rejection rows need. Four units of 17.2 um.
xcc1a    O1 OUT  sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1
xcc1b    O1 OUT  sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1
xcc1c    O1 OUT  sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1
xcc1d    O1 OUT  sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1
* large Miller, 10.1 pF more on O1 for classes 2 and 3 and the line-out
* range (MIL): it brings the crossover with 10 nF down to about 0.7 MHz.
* Six units of 28.9 um, the generator's largest near 30 um.
xccla    CCX OUT  sky130_fd_pr__cap_mim_m3_1 W=28.9 L=28.9 MF=1
xcclb    CCX OUT  sky130_fd_pr__cap_mim_m3_1 W=28.9 L=28.9 MF=1
xcclc    CCX OUT  sky130_fd_pr__cap_mim_m3_1 W=28.9 L=28.9 MF=1
xccld    CCX OUT  sky130_fd_pr__cap_mim_m3_1 W=28.9 L=28.9 MF=1
xccle    CCX OUT  sky130_fd_pr__cap_mim_m3_1 W=28.9 L=28.9 MF=1
xcclf    CCX OUT  sky130_fd_pr__cap_mim_m3_1 W=28.9 L=28.9 MF=1
xmiller  VDD VSS O1 CCX MIL MIL_B IB_GM1                        miller
* inner damping from OUT, 55 fF: it holds down the inner loop's resonance
* near 400 MHz at small loads, and more of it lowers the margin at 10 nF
xcd2     OUT O2  sky130_fd_pr__cap_mim_m3_1 W=5  L=5  MF=1

* ----------------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------------
* Kept for the testbenches that stay on the schematic. The LVS schematic
* drops this line, and the drawn core's extraction replaces it elsewhere.
xwires   VSS INP INN O1 O2 GP OUT SNSP SNSN CASN CASP          core_wires

.ends core
