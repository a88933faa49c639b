* a core with a cell at GP, a Miller cell, one instance over two lines
.subckt core VDD VSS INP INN OUT SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3
+ RNG RNG_B MIL MIL_B IB_GM1 IB_GM2 IB_DAMP IB_AB
xgm1     VDD VSS INP INN O1 IB_GM1          gm1
xclassab VDD VSS O2 GP SNSP SNSN IB_AB CASN CASP  classab
xgm3     VDD VSS GP O2 OUT SNSP SNSN CASN CASP    gm3
xmiller  VDD VSS O1 CCX MIL MIL_B IB_GM1    miller
xdamp_gp VDD VSS GP SEG3 SEG_B3
+        RNG RNG_B IB_DAMP                  damp_gp
xcc1a    O1 OUT  sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1
xwires   VSS INP INN O1 O2 GP OUT SNSP SNSN CASN CASP  core_wires
.ends core
.subckt gm1 VDD VSS INP INN O1 IB_GM1 w=2
.ends gm1
