# ============================================================================
# routed.tcl : routed ctrl netlist to SPICE through Yosys
# ============================================================================

set root    [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set routed  $root/build/flow/results/sky130hd/ctrl/base/6_final.v
set out     $root/build/ctrl

file mkdir $out

# read
yosys read_liberty -lib $liberty
yosys read_verilog $routed
yosys hierarchy -top ctrl

# The flow writes its final Verilog without the filler, tap and decap cells,
# which carry no logic. Diodes would stay, as the kit's SPICE has them.
yosys select -assert-none t:sky130_fd_sc_hd__fill_* t:sky130_fd_sc_hd__tap* t:sky130_fd_sc_hd__decap_*
yosys select -assert-min 14 t:sky130_fd_sc_hd__df*
yosys select -assert-none {t:$*}
yosys check -assert

# The flow's names hold $ and brackets, so cells and inner nets are renamed.
yosys rename -hide t:*
yosys rename -hide w:* x:* %d
yosys rename -enumerate -pattern u% t:*
yosys rename -enumerate -pattern n% w:*

yosys tee -o $out/ctrl_stat.txt stat -liberty $liberty

# Clear the top attribute, because write_spice leaves the top module bare
# instead of wrapping it in a .subckt.
yosys setattr -mod -unset top ctrl
yosys write_spice -neg VSS -pos VDD $out/ctrl_yosys.spice

# Pin order of each used cell as Yosys sees it, for spice_fix.tcl.
yosys hierarchy -top ctrl -purge_lib
yosys write_verilog -blackboxes -noattr $out/ctrl_cells.v
