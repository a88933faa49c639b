localparam real GM1_HEADPHONE = 1.100000000e-04;
defparam amp.RF = 1.0e4;
