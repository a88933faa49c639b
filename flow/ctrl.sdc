# ============================================================================
# ctrl.sdc : timing constraints of ctrl for the OpenROAD flow
# ============================================================================

current_design ctrl

# clock of the testbenches
create_clock -name clk -period 100.0 [get_ports CLK]

# The host drives every pin through 100 ohm with edges of about 2 ns.
set_input_transition 2.0 [all_inputs]

# LC and LINE are asynchronous to CLK and enter through two-flop
# synchronisers. RST_N is not timed either, because at the first edge after
# its release every flop but the first synchroniser stage takes the value
# that it already holds.
set_false_path -from [get_ports {LC[0] LC[1] LINE RST_N}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
