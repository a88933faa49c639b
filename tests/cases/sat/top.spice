* top level of the saturation test netlist
.include cells.spice
xdut vdd 0 in out amp
vdd vdd 0 1.8
