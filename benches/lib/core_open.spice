* ============================================================================
* core_open.spice : core with the class-AB loop brought out
* ============================================================================
* The class-AB loop closes inside classab, through the selector stack's top
* node. This copy of core uses classab_open, which the build derives from
* classab's own netlist with that node split in two, and brings both halves
* out. Its cells and wiring must follow netlist/core.spice.

.include ../../build/bench/classab_open.spice

.subckt core_open VDD VSS INP INN OUT SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3
+ RNG RNG_B IB_GM1 IB_GM2 IB_DAMP IB_AB STK_M STK_D
xgm1     VDD VSS INP INN O1 IB_GM1                              gm1
xgm2     VDD VSS O1 O2 IB_GM2                                   gm2
xdamp    VDD VSS O2 SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3
+        RNG RNG_B IB_DAMP                                      damp
xclassab STK_M STK_D VDD VSS O2 GP SNSP SNSN IB_AB CASN CASP    classab_open
xgm3     VDD VSS GP O2 OUT SNSP SNSN CASN CASP                  gm3
xcc1     O1 OUT  sky130_fd_pr__cap_mim_m3_1 W=46.5 L=46.5 MF=1
xccl     CCX OUT  sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1
xswn     O1 RNG CCX VSS    sky130_fd_pr__nfet_01v8     W=2 L=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xswp     O1 RNG_B CCX VDD  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn     CCX RNG_B VSS VSS sky130_fd_pr__nfet_01v8     W=1 L=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd2     OUT O2  sky130_fd_pr__cap_mim_m3_1 W=7  L=7  MF=1
xwires   VSS INP INN O1 O2 GP OUT SNSP SNSN                     core_wires
.ends core_open
