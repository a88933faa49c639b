###############################################################################
# Created by write_sdc
###############################################################################
current_design ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 100.0000 [get_ports {CLK}]
set_propagated_clock [get_clocks {clk}]
set_false_path\
    -from [list [get_ports {LC[0]}]\
           [get_ports {LC[1]}]\
           [get_ports {LINE}]\
           [get_ports {RST_N}]]
###############################################################################
# Environment
###############################################################################
set_input_transition 2.0000 [get_ports {CLK}]
set_input_transition 2.0000 [get_ports {LINE}]
set_input_transition 2.0000 [get_ports {RST_N}]
set_input_transition 2.0000 [get_ports {LC[1]}]
set_input_transition 2.0000 [get_ports {LC[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.5000
###############################################################################
# Design Rules
###############################################################################
