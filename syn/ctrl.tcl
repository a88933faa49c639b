# ============================================================================
# ctrl.tcl : Yosys synthesis of ctrl to sky130_fd_sc_hd
# ============================================================================

set root    [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out     $root/build/ctrl

file mkdir $out

# read
yosys read_slang $root/rtl/ctrl.sv
yosys read_liberty -lib $liberty

# map
yosys synth -top ctrl -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# The clock arrives with edges of several ns, beyond the 1.5 ns to which the
# flops are characterised, so one buffer restores a sharp edge at every flop.
yosys setattr -set clkbuf_sink 1 {=sky130_fd_sc_hd__df*/w:CLK}
yosys clkbufmap -buf sky130_fd_sc_hd__clkbuf_2 X:A
yosys opt_clean -purge

# checks
yosys check -assert
yosys select -assert-none {t:$*}
yosys select -assert-count 1 t:sky130_fd_sc_hd__clkbuf_2

# short names for cells and internal nets
yosys rename -enumerate -pattern u% t:*
yosys rename -enumerate -pattern n% w:*

yosys tee -o $out/ctrl_stat.txt stat -liberty $liberty

# outputs
yosys write_verilog -noattr $out/ctrl.v

# Clear the top attribute, because write_spice leaves the top module bare
# instead of wrapping it in a .subckt.
yosys setattr -mod -unset top ctrl
yosys write_spice -neg VSS -pos VDD $out/ctrl_yosys.spice

# Pin order of each used cell as Yosys sees it, for spice_fix.tcl.
yosys hierarchy -top ctrl -purge_lib
yosys write_verilog -blackboxes -noattr $out/ctrl_cells.v
