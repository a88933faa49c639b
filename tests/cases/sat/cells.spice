* cells of the saturation test netlist
.subckt amp vdd vss in out
xstage vdd vss in mid stage
xmo out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ nf=1
.ends amp
.subckt stage vdd vss in out
xmp out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xmn out in vss vss sky130_fd_pr__nfet_01v8 l=1
+ w=2
xsw out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
r1 out vss 10k
.ends stage
