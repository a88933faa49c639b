# ============================================================================
# test_saturation.tcl : cases for benches/lib/saturation.tcl
# ============================================================================

source [file join $root benches lib saturation.tcl]
set sat [file join $root tests cases sat]

# hierarchy
set cells [saturation::subcircuits [list [file join $sat top.spice]]]
check sat_instances {dict get $cells stage} {{xmp sky130_fd_pr__pfet_01v8_lvt} {xmn sky130_fd_pr__nfet_01v8} {xsw sky130_fd_pr__nfet_01v8}}
check sat_top {dict get $cells ""} {{xdut amp}}
set devices [saturation::transistors $cells]
check sat_devices {set devices} [list m.xdut.xmo.msky130_fd_pr__nfet_01v8 m.xdut.xstage.xmn.msky130_fd_pr__nfet_01v8 m.xdut.xstage.xmp.msky130_fd_pr__pfet_01v8_lvt m.xdut.xstage.xsw.msky130_fd_pr__nfet_01v8]
check sat_kept {saturation::kept $devices {{\.xsw\.} {\.xmo\.}}} [list m.xdut.xstage.xmn.msky130_fd_pr__nfet_01v8 m.xdut.xstage.xmp.msky130_fd_pr__pfet_01v8_lvt]
check_error sat_all_out {saturation::kept $devices {{^m\.}}} {*every transistor*}
check_error sat_missing {saturation::subcircuits [list [file join $sat no_such.spice]]} *missing*
check_error sat_none {saturation::transistors [dict create "" {{x1 foo}} foo {}]} {*no kit transistor*}

# devices left out by class and range
proc left {device class line} {
    expr {[llength [saturation::kept [list $device m.keep] [saturation::left_out $class $line]]] == 1}
}
check sat_leg_selected    {left m.xdut.xamp.xcore.xdamp.xmd1.msky 1 0} 0
check sat_leg_unselected  {left m.xdut.xamp.xcore.xdamp.xmd2.msky 1 0} 1
check sat_leg_biased      {left m.xdut.xamp.xcore.xdamp.xmr2.msky 1 0} 0
check sat_return_off      {left m.xdut.xamp.xcore.xdamp.xmpa2_2.msky 1 0} 1
check sat_follower_kept   {left m.xdut.xamp.xcore.xdamp.xmb1.msky 1 0} 0
check sat_keeper_switch   {left m.xdut.xamp.xcore.xdamp.xmkn2.msky 1 0} 1
check sat_stack_source    {left m.xdut.xamp.xcore.xdamp.xmla3_2.msky 3 0} 1
check sat_stack_drain     {left m.xdut.xamp.xcore.xdamp.xmla3_4.msky 3 0} 0
check sat_line_bias       {left m.xdut.xamp.xbias.xm11.msky 1 1} 1
check sat_headphone_bias  {left m.xdut.xamp.xbias.xm11.msky 1 0} 0
check sat_slow_range      {left m.xdut.xamp.xbias.xmslp.msky 1 0} 1
check sat_miller_switch   {left m.xdut.xamp.xcore.xmiller.xmswn.msky 2 0} 1
check sat_miller_follower {left m.xdut.xamp.xcore.xmiller.xmb1.msky 2 0} 0
check sat_gp_unit_on      {left m.xdut.xamp.xcore.xdamp_gp.xmd.msky 3 0} 0
check sat_gp_unit_class   {left m.xdut.xamp.xcore.xdamp_gp.xmpa.msky 2 0} 1
check sat_gp_unit_line    {left m.xdut.xamp.xcore.xdamp_gp.xmd.msky 3 1} 1
check sat_gp_logic        {left m.xdut.xamp.xcore.xdamp_gp.xmgn1.msky 3 0} 1
check sat_gp_follower     {left m.xdut.xamp.xcore.xdamp_gp.xmb5.msky 1 1} 0
check sat_gp_pmos_tail    {left m.xdut.xamp.xcore.xdamp_gp.xmbu.msky 1 1} 1
check sat_gp_leg          {left m.xdut.xamp.xcore.xdamp_gp.xmlx.msky 1 0} 0
check sat_gm1_kept        {left m.xdut.xamp.xcore.xgm1.xmm4.msky 1 1} 0
check sat_selector_lower  {left m.xdut.xamp.xcore.xclassab.xms1.msky 1 0} 1
check sat_selector_upper  {left m.xdut.xamp.xcore.xclassab.xms2.msky 1 0} 0

# headroom at a known operating point
# The NMOS sits in triode and the PMOS diode in saturation, so the smallest
# headroom is the NMOS one, which is negative, and each is |Vds| - |Vdsat|.
set folder [file join [pwd] build tests saturation]
file mkdir $folder
set pair [list m.x1.xmn.msky130_fd_pr__nfet_01v8 m.x1.xmp.msky130_fd_pr__pfet_01v8_lvt]
set channel [open [file join $folder saturation.ngs] w]
puts $channel [saturation::script $pair]
close $channel
set channel [open [file join $folder pair.sp] w]
puts $channel "* saturation headroom of a known pair"
puts $channel ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
puts $channel ".subckt pair d g s"
puts $channel "xmn d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1"
puts $channel "xmp s s p p sky130_fd_pr__pfet_01v8_lvt w=4 l=1"
puts $channel ".ends"
puts $channel "x1 d g s pair"
puts $channel "vd d 0 0.1\nvg g 0 1.2\nvp p 0 1.8\nis s 0 10u"
puts $channel ".control\nset num_threads=1\nop\nsource saturation.ngs"
foreach device $pair {
    puts $channel "print @$device\[vds\] @$device\[vdsat\]"
}
puts $channel ".endc\n.end"
close $channel
set status [catch {exec sh -c {cd "$1" && ngspice -b pair.sp} sh $folder 2>@1} log]
check sat_ngspice_runs {expr {$status == 0 && ![regexp -nocase {error} $log]}} 1
proc printed {log name} {
    if {![regexp -line "^[string map {[ \\[ ] \\] . \\.} $name] = (\\S+)" $log -> value]} {
        error "$name not printed"
    }
    return $value
}
set expected {}
foreach device $pair {
    lappend expected [expr {abs([printed $log "@$device\[vds\]"]) - abs([printed $log "@$device\[vdsat\]"])}]
}
check sat_nmos_triode {expr {[lindex $expected 0] < 0 && [lindex $expected 1] > 0}} 1
check sat_margin {printed $log margin_mv} [expr {1000 * [tcl::mathfunc::min {*}$expected]}] 1e-4
