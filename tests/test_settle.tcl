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

# nodesets: node voltages only
check nodesets_nodes {settle::nodesets [dict create time 1e-5 v(a) 0.5 i(vdd) -1e-3 v(m.x1.xm1.msky130_fd_pr__nfet_01v8#body) 0.1 v(x1.b) 1.8]} ".nodeset v(a)=0.5\n.nodeset v(x1.b)=1.8"
check_error nodesets_none {settle::nodesets [dict create time 1e-5 i(vdd) -1e-3]} {*no node voltage*}

# code at the operating point
set class1 [dict create seg0 0.0 seg1 1.8 seg2 0.0 seg3 0.0 rng 0.0]
check code_class1 {settle::check_code $class1 1 0 1.8} ok
check_error code_other_class {settle::check_code $class1 2 0 1.8} {*another code*}
check_error code_swapped_range {settle::check_code $class1 1 1 1.8} *rng=*
check_error code_missing {settle::check_code [dict create seg0 0 seg1 1.8] 1 0 1.8} {*no level for*}
set half [dict create seg0 0.0 seg1 0.85 seg2 0.0 seg3 0.0 rng 0.0]
check_error code_half_level {settle::check_code $half 1 0 1.8} *seg1=0.850*

# nodesets on ctrl alone
set mixed [dict create v(xamp.xctrl.n3) 1.8 v(xamp.seg1) 1.8 v(xamp.seg_b1) 0 v(xamp.rng_b) 1.8 v(xamp.xcore.o2) 0.65 v(out) 0.9]
check nodesets_ctrl {settle::nodesets $mixed {(^|\.)xctrl\.|(^|\.)(seg|seg_b)[0-3]$|(^|\.)rng(_b)?$}} ".nodeset v(xamp.xctrl.n3)=1.8\n.nodeset v(xamp.seg1)=1.8\n.nodeset v(xamp.seg_b1)=0\n.nodeset v(xamp.rng_b)=1.8"
check_error nodesets_no_match {settle::nodesets [dict create v(out) 0.9] {xctrl\.}} {*no node voltage that matches*}

# deck parts
set parts [settle::split_deck [file join $cases deck_ok.sp]]
check deck_include_made_absolute {lindex [split [lindex $parts 0] "\n"] 1} ".include [file join $cases lib host.spice]"
check deck_include_kept_absolute {lindex [split [lindex $parts 0] "\n"] 2} ".include /abs/path/x.spice"
check deck_title_dropped {lindex [split [lindex $parts 0] "\n"] 0} ".param cload = 100p"
check deck_control {lindex $parts 1} [list "ac dec 10 1 1k" "print pm_deg"]
check_error deck_missing      {settle::split_deck [file join $cases no_such.sp]}            *missing*
check_error deck_open_control {settle::split_deck [file join $cases deck_open_control.sp]}  {*no .endc*}
check_error deck_no_control   {settle::split_deck [file join $cases deck_no_control.sp]}    {*no .control*}

# control nets
set nets [dict create v(xamp.seg0) 0 v(xamp.seg1) 1.8 v(xamp.seg2) 0 v(xamp.seg3) 0 v(xamp.rng) 0 v(xamp.seg_b1) 0 v(xamp.rng_b) 1.8]
check control_nets_found {dict get [settle::control_nets $nets] seg1} xamp.seg1
check control_nets_rng {dict get [settle::control_nets $nets] rng} xamp.rng
check_error control_nets_missing {settle::control_nets [dict remove $nets v(xamp.rng)]} {*no node named rng*}
check_error control_nets_twice {settle::control_nets [dict merge $nets [dict create v(x2.seg0) 0]]} {*more than one node*}

# figures
set log "Doing analysis\nphase_dc            =  -1.2e+01\npm_deg = 6.0152e+01\nNote: done"
check figures_value {dict get [settle::figures $log pm_deg] pm_deg} 6.0152e+01
check_error figures_absent {settle::figures $log noise_uv} {*0 times*}
check_error figures_twice {settle::figures "$log\npm_deg = 5" pm_deg} {*2 times*}
check_error figures_garbled {settle::figures "pm_deg = 6.0x1" pm_deg} {*printed as*}
