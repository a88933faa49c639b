* ctrl's ports in the order of its synthesised netlist, with one cell

.subckt ctrl VDD VSS CLK RST_N LC0 LC1 LINE SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1
+ SEG_B2 SEG_B3 RNG RNG_B MIL MIL_B
X_1_ CLK VSS VSS VDD VDD n1 sky130_fd_sc_hd__clkinv_1
.ends ctrl
