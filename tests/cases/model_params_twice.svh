localparam real RF = 1.000000000e+04;
localparam real RF = 1.100000000e+04;
