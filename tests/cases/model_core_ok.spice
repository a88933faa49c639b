* two Miller units, one inner unit written over two lines, one line-out unit
.subckt core O1 O2 OUT CCX VSS
xcc1a  O1 OUT  sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xcc1b  O1 OUT  sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xccla  CCX OUT sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
xcd2   OUT O2  sky130_fd_pr__cap_mim_m3_1
+ W=5 L=5 MF=1
* xcc1c  O1 OUT  sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xm1    O1 O2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends core
