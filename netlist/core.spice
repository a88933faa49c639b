* ============================================================================
* core.spice : amplifier core of piccolo-drive
* ============================================================================
* Three stages with nested Miller compensation. O2 is the output nmos gate
* net, driven by gm2, damped by damp and shifted to GP by the class-AB pair.

.subckt core VDD VSS INP INN OUT SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3
+ RNG RNG_B IB_GM1 IB_GM2 IB_DAMP IB_AB

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
xgm1     VDD VSS INP INN O1 IB_GM1                              gm1
xgm2     VDD VSS O1 O2 IB_GM2                                   gm2
xdamp    VDD VSS O2 SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3
+        RNG RNG_B IB_DAMP                                      damp
xclassab VDD VSS O2 GP SNSP SNSN IB_AB CASN CASP                classab
xgm3     VDD VSS GP O2 OUT SNSP SNSN CASN CASP                  gm3

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* outer Miller, 4.4 pF: the 10 nF load wants the crossover near 2 MHz. Four
* units of 23.25 um a side, because the MIM generator stops at 30 um.
xcc1a    O1 OUT  sky130_fd_pr__cap_mim_m3_1 W=23.25 L=23.25 MF=1
xcc1b    O1 OUT  sky130_fd_pr__cap_mim_m3_1 W=23.25 L=23.25 MF=1
xcc1c    O1 OUT  sky130_fd_pr__cap_mim_m3_1 W=23.25 L=23.25 MF=1
xcc1d    O1 OUT  sky130_fd_pr__cap_mim_m3_1 W=23.25 L=23.25 MF=1
* line-out Miller, 3.2 pF more through a switch on the quiet O1 side, for
* 10 dB of gain margin at 10 nF; in the headphone range CCX is held at VSS,
* so O1 sees only the open switch
xccla    CCX OUT  sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcclb    CCX OUT  sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcclc    CCX OUT  sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xccld    CCX OUT  sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xswn     O1 RNG CCX VSS    sky130_fd_pr__nfet_01v8     W=2 L=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xswp     O1 RNG_B CCX VDD  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn     CCX RNG_B VSS VSS sky130_fd_pr__nfet_01v8     W=1 L=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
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
