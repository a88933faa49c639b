# ============================================================================
# test_settle.tcl : cases for benches/lib/settle.tcl
# ============================================================================

source [file join $root benches lib settle.tcl]
set cases [file join $root tests cases]

# SPICE numbers
check number_pico   {settle::number 2.2p}  2.2e-12 1e-9
check number_nano   {settle::number 4.7n}  4.7e-09 1e-9
check number_kilo   {settle::number 10k}   1e4     1e-9
check number_meg    {settle::number 1meg}  1e6     1e-9
check number_exp    {settle::number 1e12}  1e12    1e-9
check_error number_garbled {settle::number 4.7x9} {*not a SPICE number*}

# load class, both ends of every decade
check class_1p    {settle::load_class 1e-12}   0
check class_10p   {settle::load_class 10e-12}  0
check class_12p   {settle::load_class 12e-12}  1
check class_100p  {settle::load_class 1e-10}   1
check class_120p  {settle::load_class 1.2e-10} 2
check class_1n    {settle::load_class 1e-9}    2
check class_1n2   {settle::load_class 1.2e-9}  3
check class_10n   {settle::load_class 1e-8}    3
check_error class_negative {settle::load_class -1e-12} {*not a positive number*}
check_error class_text     {settle::load_class open}   {*not a positive number*}

# request of a run
check request_default   {settle::request "" ""}     {1 0}
check request_line      {settle::request 10n 1.0}   {3 1}
check request_class0    {settle::request 1p 0}      {0 0}
check_error request_line_garbled {settle::request 100p 2}    {*not 0 or 1*}
check_error request_line_text    {settle::request 100p yes}  {*not 0 or 1*}
check_error request_cload_text   {settle::request open 0}    {*not a SPICE number*}

# raw file, last point
check raw_last_seg {dict get [settle::read_raw [file join $cases settle_ok.rawtext]] v(xdut.xamp.seg1)} 1.800000e+00
check raw_last_out {dict get [settle::read_raw [file join $cases settle_ok.rawtext]] v(out)} 8.990000e-01
check_error raw_missing {settle::read_raw [file join $cases no_such.raw]}        *missing*
check_error raw_cut     {settle::read_raw [file join $cases settle_cut.rawtext]}     {*ends inside point*}
check_error raw_garbled {settle::read_raw [file join $cases settle_garbled.rawtext]} {*not a number*}
check_error raw_complex {settle::read_raw [file join $cases settle_complex.rawtext]} *complex*

# code at the operating point
set class1 [dict create seg0 0.0 seg1 1.8 seg2 0.0 seg3 0.0 rng 0.0 mil 0.0]
check code_class1 {settle::check_code $class1 1 0 1.8} ok
check_error code_other_class {settle::check_code $class1 2 0 1.8} {*another code*}
check_error code_swapped_range {settle::check_code $class1 1 1 1.8} *rng=*
set class2 [dict create seg0 0.0 seg1 0.0 seg2 1.8 seg3 0.0 rng 0.0 mil 1.8]
check code_class2 {settle::check_code $class2 2 0 1.8} ok
check_error code_class2_no_miller {settle::check_code [dict replace $class2 mil 0.0] 2 0 1.8} *mil=*
check_error code_line_no_miller {settle::check_code [dict replace $class1 rng 1.8] 1 1 1.8} *mil=*
check_error code_missing {settle::check_code [dict create seg0 0 seg1 1.8] 1 0 1.8} {*no level for*}
set half [dict create seg0 0.0 seg1 0.85 seg2 0.0 seg3 0.0 rng 0.0 mil 0.0]
check_error code_half_level {settle::check_code $half 1 0 1.8} *seg1=0.850*

# deck parts
set parts [settle::split_deck [file join $cases deck_ok.sp]]
check deck_include_made_absolute {lindex [split [lindex $parts 0] "\n"] 1} ".include [file join $cases lib host.spice]"
check deck_include_kept_absolute {lindex [split [lindex $parts 0] "\n"] 2} ".include /abs/path/x.spice"
check deck_title_dropped {lindex [split [lindex $parts 0] "\n"] 0} ".param cload = 100p"
check deck_control {lindex $parts 1} [list "ac dec 10 1 1k" "print pm_deg"]
check_error deck_missing      {settle::split_deck [file join $cases no_such.sp]}            *missing*
check_error deck_open_control {settle::split_deck [file join $cases deck_open_control.sp]}  {*no .endc*}
check_error deck_no_control   {settle::split_deck [file join $cases deck_no_control.sp]}    {*no .control*}

# control nets and their levels
set nets [dict create v(xamp.seg0) 0 v(xamp.seg1) 1.8 v(xamp.seg2) 0 v(xamp.seg3) 0 v(xamp.rng) 0 \
    v(xamp.seg_b0) 1.8 v(xamp.seg_b1) 0 v(xamp.seg_b2) 1.8 v(xamp.seg_b3) 1.8 v(xamp.rng_b) 1.8 v(xamp.mil) 0 v(xamp.mil_b) 1.8 \
    v(xamp.xctrl.n3) 0.9 v(out) 0.9]
check control_nets_found {dict get [settle::control_nets $nets] seg1} xamp.seg1
check control_nets_rng {dict get [settle::control_nets $nets] rng} xamp.rng
check control_nets_rng_b {dict get [settle::control_nets $nets] rng_b} xamp.rng_b
check control_nets_mil_b {dict get [settle::control_nets $nets] mil_b} xamp.mil_b
check control_nets_count {dict size [settle::control_nets $nets]} 12
check levels_seg_b1 {dict get [settle::levels $nets] seg_b1} 0
check levels_seg1 {dict get [settle::levels $nets] seg1} 1.8
check_error control_nets_missing {settle::control_nets [dict remove $nets v(xamp.rng)]} {*no node named rng*}
check_error control_nets_missing_b {settle::control_nets [dict remove $nets v(xamp.seg_b2)]} {*no node named seg_b2*}
check_error control_nets_twice {settle::control_nets [dict merge $nets [dict create v(x2.seg0) 0]]} {*more than one node*}

# instance cards
check cards_joined {settle::cards "x1 a b\n+ c cell\nr1 a 0 1k"} [list "x1 a b  c cell" "r1 a 0 1k"]
check cell_of_instance {settle::cell_of "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15"} sky130_fd_pr__nfet_01v8
check cell_of_plain {settle::cell_of "xctrl a b CTRL"} ctrl
check cell_of_other {settle::cell_of "r1 a 0 1k"} ""

# a netlist file in the deck's text
set drive_path [file join $cases drive_ok.spice]
set drive_text [join [settle::read_lines $drive_path netlist] "\n"]
set deck_net ".param a = 1\n.include $drive_path\nxdut a b drive"
check inline_replaced {regexp -line {^\.include} [settle::inline $deck_net $drive_path TEXT]} 0
check inline_text {lindex [split [settle::inline $deck_net $drive_path TEXT] "\n"] 2} TEXT
check inline_absent {settle::inline ".param a = 1" $drive_path TEXT} ".param a = 1"
check_error inline_twice {settle::inline "$deck_net\n.include $drive_path" $drive_path TEXT} {*2 times*}

# ctrl alone: the analog cells leave the subcircuit that holds ctrl
set alone [settle::ctrl_alone $drive_text]
check alone_ctrl_kept {llength [lsearch -all -regexp [settle::cards $alone] {ctrl$}]} 1
check alone_core_dropped {llength [lsearch -all -regexp [settle::cards $alone] {\m(core|bias)$}]} 0
check alone_rfb_kept {llength [lsearch -all -regexp [settle::cards $alone] {\mrfb$}]} 1
check_error alone_no_ctrl {settle::ctrl_alone ".subckt a x\nxb x bias\n.ends a"} {*no subcircuit holds ctrl*}
check_error alone_no_ends {settle::ctrl_alone ".subckt a x\nxc x ctrl"} {*no .ends*}

# ctrl held at its settled levels
set ports [settle::ctrl_ports [list [file join $cases ctrl_ok.spice]]]
check ctrl_ports_order {lrange $ports 0 2} {VDD VSS CLK}
check ctrl_ports_count {llength $ports} 19
check_error ctrl_ports_twice {settle::ctrl_ports [list [file join $cases ctrl_ok.spice] [file join $cases ctrl_ok.spice]]} {*2 definitions*}
check_error ctrl_ports_none {settle::ctrl_ports [list $drive_path]} {*0 definitions*}
set held [settle::held $drive_text $ports [settle::levels $nets] 1.8]
check held_instance {llength [lsearch -all -regexp [settle::cards $held] {^x.* ctrl_held$}]} 1
check held_no_ctrl {llength [lsearch -all -regexp [settle::cards $held] {\mctrl$}]} 0
check held_source_seg1 {lsearch -inline [split $held "\n"] "vheld_seg1 *"} "vheld_seg1 SEG1 VDD dc 0.0"
check held_source_rng_b {lsearch -inline [split $held "\n"] "vheld_rng_b *"} "vheld_rng_b RNG_B VDD dc 0.0"
check held_source_mil_b {lsearch -inline [split $held "\n"] "vheld_mil_b *"} "vheld_mil_b MIL_B VDD dc 0.0"
check held_low_from_vss {lsearch -inline [split $held "\n"] "vheld_seg0 *"} "vheld_seg0 SEG0 VSS dc 0"
check held_no_input_source {lsearch -inline [split $held "\n"] "vheld_clk *"} ""
check_error held_missing_level {settle::held $drive_text $ports [dict remove [settle::levels $nets] seg3] 1.8} {*no port seg3*}
check_error held_no_ctrl {settle::held ".subckt a x\nxb x bias\n.ends a" $ports [settle::levels $nets] 1.8} {*no instance of ctrl*}

# figures
set log "Doing analysis\nphase_dc            =  -1.2e+01\npm_deg = 6.0152e+01\nNote: done"
check figures_value {dict get [settle::figures $log pm_deg] pm_deg} 6.0152e+01
check_error figures_absent {settle::figures $log noise_uv} {*0 times*}
check_error figures_twice {settle::figures "$log\npm_deg = 5" pm_deg} {*2 times*}
check_error figures_garbled {settle::figures "pm_deg = 6.0x1" pm_deg} {*printed as*}

# a deck's own parameter
check deck_param_value {settle::deck_param ".param line  = 0\n.param cload = 10p\nrl out 0 32" cload} 10p
check deck_param_absent {settle::deck_param ".param line = 0" cload} ""
check deck_param_other_name {settle::deck_param ".param cloads = 1n" cload} ""
check_error deck_param_twice {settle::deck_param ".param cload = 10p\n.param cload = 1n" cload} {*2 times*}
check_error deck_param_expression {settle::deck_param ".param cload = {c0 * 2}" cload} {*expression*}

# control scripts read by source
set wrapper_parts [settle::split_deck [file join $cases deck_wrapper.sp]]
check deck_source_made_absolute {lindex [lindex $wrapper_parts 1] 2} "source [file join $cases lib harmonics.ctl]"
check deck_source_kept_absolute {lindex [lindex $wrapper_parts 1] 3} "source /abs/path/harmonics.ctl"
check deck_source_run_kept {lindex [lindex $wrapper_parts 1] 1} "run"
check deck_source_written_by_run {lindex [lindex $wrapper_parts 1] 4} "source written_by_run.ngs"

# settle netlist of a deck, through the drive or through a wrapper of its own
set through_drive [settle::cards [settle::ctrl_alone_deck $deck_net $drive_path $drive_text]]
check alone_deck_drive_inlined {llength [lsearch -all -regexp $through_drive {^\.include}]} 0
check alone_deck_drive_ctrl {llength [lsearch -all -regexp $through_drive {\mctrl$}]} 1
check alone_deck_drive_core {llength [lsearch -all -regexp $through_drive {\m(core|bias)$}]} 0
check alone_deck_drive_top {lsearch -inline $through_drive "xdut *"} "xdut a b drive"
set wrapper_net [lindex $wrapper_parts 0]
set through_wrapper [settle::cards [settle::ctrl_alone_deck $wrapper_net $drive_path $drive_text]]
check alone_deck_wrapper_ctrl {llength [lsearch -all -regexp $through_wrapper {\mctrl$}]} 1
check alone_deck_wrapper_core {llength [lsearch -all -regexp $through_wrapper {\m(core|bias)$}]} 0
check alone_deck_wrapper_rfb {llength [lsearch -all -regexp $through_wrapper {\mrfb$}]} 1
check alone_deck_wrapper_metal {llength [lsearch -all -regexp $through_wrapper {^r(vdd|out) }]} 2
check alone_deck_wrapper_top {llength [lsearch -all -regexp $through_wrapper {^xdut .* wrap_drive$}]} 1
set both_net "$wrapper_net\n.include $drive_path"
set through_both [settle::cards [settle::ctrl_alone_deck $both_net $drive_path $drive_text]]
check alone_deck_both_ctrl {llength [lsearch -all -regexp $through_both {\mctrl$}]} 2
check alone_deck_both_core {llength [lsearch -all -regexp $through_both {\m(core|bias)$}]} 0
check_error alone_deck_no_ctrl {settle::ctrl_alone_deck ".subckt wrap a b\nxc a b core\n.ends wrap\nxdut a b wrap" $drive_path $drive_text} {*no subcircuit holds ctrl*}

# ctrl placed at the deck's top level, as the class-AB and saturation
# testbenches place it, is kept with the rest of the top level
set top_level [settle::cards [settle::ctrl_alone_deck "xc a b ctrl\nxb a b bias" $drive_path $drive_text]]
check alone_deck_top_level {llength [lsearch -all -regexp $top_level {^xc }]} 1
check alone_deck_top_level_rest {llength [lsearch -all -regexp $top_level {^xb }]} 1

# held ctrl inside a wrapper of the deck's own
set wrapper_held [settle::cards [settle::held $wrapper_net $ports [settle::levels $nets] 1.8]]
check held_wrapper_instance {llength [lsearch -all -regexp $wrapper_held {^xctrl .* ctrl_held$}]} 1
check held_wrapper_core_kept {llength [lsearch -all -regexp $wrapper_held {\mcore$}]} 1

# ngspice's log
check log_clean {settle::log_error "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"} ""
check log_gmin_recovered {settle::log_error "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed"} ""
check log_source_recovered {settle::log_error "Warning: Dynamic gmin stepping failed\nNote: Source stepping completed"} ""
check log_gmin_unrecovered {settle::log_error "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping"} "Warning: Dynamic gmin stepping failed"
check log_later_failure {settle::log_error "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nError: no such vector loop"} "Error: no such vector loop"
check log_timestep {settle::log_error "doAnalyses: TRAN:  Timestep too small"} "doAnalyses: TRAN:  Timestep too small"

