xcc1a  O1 OUT  sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=2
