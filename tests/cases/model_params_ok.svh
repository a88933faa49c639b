// model parameters of corner tt, written by benches/model.tcl
localparam real GM1_HEADPHONE = 1.100000000e-04;
localparam real RF = 1.000000000e+04;
