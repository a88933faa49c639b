# ============================================================================
# test_model.tcl : cases for benches/lib/model_fit.tcl and the crossover
# ============================================================================

source [file join $root benches lib margins.tcl]
source [file join $root benches lib model_fit.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Numbers and capacitors
# ----------------------------------------------------------------------------
check number_pico  {model::number 4.4p} 4.4e-12 1e-9
check number_meg   {model::number 2meg} 2e6 1e-9
check_error number_garbled {model::number 4.4q} {*not a number*}

set units [model::mim_units [case_text model_core_ok.spice]]
check mim_count       {llength $units} 4
check mim_continued   {lindex $units 3} {xcd2 OUT O2 5.0 5.0}
check_error mim_mf    {model::mim_units [case_text model_core_mf.spice]} {*MF=2*}
check_error mim_no_w  {model::mim_units [case_text model_core_no_w.spice]} {*has no W*}
check_error mim_none  {model::mim_units "xm1 a b c d sky130_fd_pr__nfet_01v8 W=1 L=1"} {*no MIM unit*}

set farads {{20.0 20.0} 1e-12 {10.0 10.0} 0.3e-12 {5.0 5.0} 0.05e-12}
set sums [model::compensation $units $farads]
check comp_cc1 {dict get $sums cc1} 2e-12 1e-9
check comp_ccx {dict get $sums ccx} 0.3e-12 1e-9
check comp_cd2 {dict get $sums cd2} 0.05e-12 1e-9
check comp_co1 {dict get $sums co1} 0.0

# the planted slip: Miller units returned to VSS load O1 instead
set slipped [lmap unit $units {expr {[lindex $unit 0] in {xcc1a xcc1b} ? [lreplace $unit 2 2 VSS] : $unit}}]
set sums [model::compensation $slipped $farads]
check comp_slip_cc1 {dict get $sums cc1} 0.0
check comp_slip_co1 {dict get $sums co1} 2e-12 1e-9
check_error comp_unknown  {model::compensation [list {xc O2 VSS 5.0 5.0}] $farads} {*does not know*}
check_error comp_no_cd2   {model::compensation [lrange $units 0 1] $farads} {*OUT to O2*}
check_error comp_no_size  {model::compensation [list {xc O1 OUT 7.0 7.0} {xd OUT O2 5.0 5.0}] $farads} {*no capacitance*}

# ----------------------------------------------------------------------------
# Leaf cells of the core and their fixtures
# ----------------------------------------------------------------------------
set core [case_text model_core_gate.spice]
check subckt_names {model::subckt_names $core} {core gm1}
check subckt_ports {lrange [lindex [model::subckt $core gm1] 0] 0 end} {VDD VSS INP INN O1 IB_GM1}
check_error subckt_none  {model::subckt $core gm2} {*no subcircuit gm2*}
check_error subckt_open  {model::subckt ".subckt core A B\nr1 A B 1" core} {*no .ends*}
check_error subckt_twice {model::subckt "$core\n.subckt gm1 A\n.ends" gm1} {*defines gm1 twice*}
set leaves [model::leaf_cells $core]
check leaf_cells {lmap leaf $leaves {lindex $leaf 1}} {gm1 classab gm3 miller damp_gp core_wires}
check leaf_joined {lindex $leaves 4} {xdamp_gp damp_gp {VDD VSS GP SEG3 SEG_B3 RNG RNG_B IB_DAMP}}
set mapping {VDD VDD VSS 0 GP GP SEG3 seg3 SEG_B3 segb3 RNG rng RNG_B rngb IB_DAMP ib_damp}
check fixture_card {model::fixture_card [lindex $leaves 4] $mapping} {xdamp_gp VDD 0 GP seg3 segb3 rng rngb ib_damp damp_gp}
check_error fixture_open {model::fixture_card [lindex $leaves 4] [dict remove $mapping IB_DAMP]} {*joins the core's net IB_DAMP*}
set ports {VDD VSS INP INN OUT SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3 RNG RNG_B MIL MIL_B IB_GM1 IB_GM2 IB_DAMP IB_AB}

# A generated fixture holds the bias nets at the operating point, because
# damp_gp takes its mirrors' gate from damp's MREF and the miller cell from
# gm1's MPD. A port is never held.
set nets {VDD VDD VSS 0 SEG3 seg3 SEG_B3 segb3 RNG rng RNG_B rngb MIL mil MIL_B milb}
set levels {IB_DAMP {range ? ib_damp_1 : ib_damp_0} IB_GM1 {range ? ib_gm1_1 : ib_gm1_0} O1 {range ? o1_1 : o1_0}}
set text [model::fixture_text fix_gate {GP} {range=0 class=1} {{xctl seg3 segb3 held_controls}} [lrange $leaves 4 4] $nets $levels]
check fixture_gate {split $text "\n"} [list \
    ".subckt fix_gate VDD GP range=0 class=1" \
    "xctl seg3 segb3 held_controls" \
    "vheld_ib_damp held_ib_damp 0 {range ? ib_damp_1 : ib_damp_0}" \
    "xdamp_gp VDD 0 GP seg3 segb3 rng rngb held_ib_damp damp_gp" \
    ".ends fix_gate"]
set text [model::fixture_text fix_miller {O1 CCX} {range=0 mil=0} {} [lrange $leaves 3 3] $nets $levels]
check fixture_miller {lrange [split $text "\n"] 1 end-1} [list \
    "vheld_ib_gm1 held_ib_gm1 0 {range ? ib_gm1_1 : ib_gm1_0}" \
    "xmiller VDD 0 O1 CCX mil milb held_ib_gm1 miller"]
check_error fixture_unheld {model::fixture_text fix_gate {GP} {} {} [lrange $leaves 4 4] $nets [dict remove $levels IB_DAMP]} {*xdamp_gp (damp_gp) joins the core's net IB_DAMP*}

# damp_gp sees SEG3 and the range alone, so classes 0 to 2 share one run
set gp_nets {VDD VSS GP SEG3 SEG_B3 RNG RNG_B IB_DAMP}
check control_class1 {model::control_state $gp_nets 0 1 0} {SEG3 0 SEG_B3 1 RNG 0 RNG_B 1}
check control_class3 {model::control_state $gp_nets 0 3 0} {SEG3 1 SEG_B3 0 RNG 0 RNG_B 1}
check control_line   {model::control_state $gp_nets 1 3 0} {SEG3 1 SEG_B3 0 RNG 1 RNG_B 0}
check control_alike  {expr {[model::control_state $gp_nets 0 0 0] eq [model::control_state $gp_nets 0 2 0]}} 1
check control_miller {model::control_state {O1 CCX MIL MIL_B SEG1} 1 2 1} {MIL 1 MIL_B 0 SEG1 0}

set order [concat [lrange $ports 1 end] VDD]
check renamed_ports {lindex [split [model::renamed_core $core leaf_core $order] "\n"] 0} ".subckt leaf_core [join $order { }]"
check renamed_end   {lindex [split [model::renamed_core $core leaf_core $order] "\n"] end} ".ends leaf_core"
check_error renamed_ports_differ {model::renamed_core $core leaf_core [lrange $ports 1 end]} {*not the fixture's*}

# ----------------------------------------------------------------------------
# Sweep data
# ----------------------------------------------------------------------------
set sweep [model::read_sweep [file join $cases model_sweep_ok.data] {i(va) i(vb)}]
check sweep_value   {model::at $sweep i(vb) 1e6} {7.0e-06 8.0e-06}
check_error sweep_no_point    {model::at $sweep i(va) 1e5} {*no point at*}
check_error sweep_no_vector   {model::at $sweep i(vc) 1e6} {*no vector*}
check_error sweep_short       {model::read_sweep [file join $cases model_sweep_short.data] {i(va) i(vb)}} {*columns*}
check_error sweep_garbled     {model::read_sweep [file join $cases model_sweep_garbled.data] {i(va) i(vb)}} {*not a number*}
check_error sweep_missing     {model::read_sweep [file join $cases no_such.data] {i(va)}} {*missing*}

# ----------------------------------------------------------------------------
# Stage fit
# ----------------------------------------------------------------------------
# Source currents of a stage with gm 1 mS (output following input), gin
# 1 uS, cin 2 pF, cf 0.5 pF, gout 10 uS and cout 3 pF. Port 1 driven: out of
# port 1 -(gin + s(cin + cf)), out of port 2 -(-gm - s cf). Port 2 driven: out
# of port 1 s cf, out of port 2 -(gout + s(cout + cf)).
proc stage_currents {frequency gm sign} {
    set w [expr {2 * acos(-1) * $frequency}]
    return [list \
        [list -1e-6 [expr {-$w * 2.5e-12}]] \
        [list [expr {$sign * $gm}] [expr {$w * 0.5e-12}]] \
        [list 0.0 [expr {$w * 0.5e-12}]] \
        [list -1e-5 [expr {-$w * 3.5e-12}]]]
}
set low_y [model::two_port {*}[stage_currents 1e4 1e-3 1]]
set mid_y [model::two_port {*}[stage_currents 1e6 1e-3 1]]
set fit [model::stage $low_y $mid_y 1]
check stage_gm   {dict get $fit gm}   1e-3    1e-9
check stage_gin  {dict get $fit gin}  1e-6    1e-9
check stage_cin  {dict get $fit cin}  2e-12   1e-9
check stage_cf   {dict get $fit cf}   0.5e-12 1e-9
check stage_gout {dict get $fit gout} 1e-5    1e-9
check stage_cout {dict get $fit cout} 3e-12   1e-9
check_error stage_sign {model::stage $low_y $mid_y -1} {*wrong sign*}

# the same stage inverting
set fit [model::stage [model::two_port {*}[stage_currents 1e4 1e-3 -1]] [model::two_port {*}[stage_currents 1e6 1e-3 -1]] -1]
check stage_inverting_gm {dict get $fit gm} 1e-3 1e-9

# ----------------------------------------------------------------------------
# Damping fit
# ----------------------------------------------------------------------------
# Y = gp + GD s tau / (1 + s tau) + s cp with gp 0.2 uS, GD 30 uS, tau 0.2 us
# and cp 0.1 pF
proc damping_points {gp gd tau cp} {
    set points {}
    foreach frequency {1e4 1e5 1e6 1e7} {
        set w [expr {2 * acos(-1) * $frequency}]
        set x [expr {($w * $tau) ** 2}]
        set re [expr {$gp + $gd * $x / (1 + $x)}]
        set im [expr {$gd * $w * $tau / (1 + $x) + $w * $cp}]
        lappend points [list $frequency [list $re $im]]
    }
    return $points
}
set fit [model::damping [damping_points 0.2e-6 30e-6 0.2e-6 0.1e-12]]
# gp comes from 10 kHz, where the series branch adds 0.4% of GD
check damp_gd  {dict get $fit gd}  30e-6    0.01
check damp_tau {dict get $fit tau} 0.2e-6   0.01
check damp_cp  {dict get $fit cp}  0.1e-12  0.02
set fit [model::damping [damping_points 0.2e-6 60e-6 0.4e-6 0.1e-12]]
check damp_gd_double  {dict get $fit gd}  60e-6  0.01
check damp_tau_double {dict get $fit tau} 0.4e-6 0.01
check_error damp_flat  {model::damping [damping_points 1e-6 0.0 0.2e-6 0.1e-12]} {*does not rise*}
check_error damp_short {model::damping [lrange [damping_points 0.2e-6 30e-6 0.2e-6 0.1e-12] 0 2]} {*four points*}

# a cell that is switched off leaves its own conductance and capacitance
set fit [model::damping [damping_points 0.3e-6 0.0 0.2e-6 0.2e-12] 1]
check damp_off_gd {dict get $fit gd} 0.0
check damp_off_cp {dict get $fit cp} 0.2e-12 1e-9
check damp_off_gp {dict get $fit gp} 0.3e-6 1e-9
# 100 uS with 16 pF, the GP unit, reads as on
set fit [model::damping [damping_points 0.3e-6 100e-6 0.16e-6 0.2e-12] 1]
check damp_gp_gd  {dict get $fit gd}  100e-6  0.01
check damp_gp_tau {dict get $fit tau} 0.16e-6 0.02
check_error damp_garbled {model::damping [lreplace [damping_points 0.3e-6 100e-6 0.16e-6 0.2e-12] 1 1 {1e5 {nan 0}}] 1} {*not a number*}

# ----------------------------------------------------------------------------
# Miller cell
# ----------------------------------------------------------------------------
# switch of 1 mS with 50 fF at each side, as y entries at 10 kHz and 1 MHz
proc switch_y {frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set c [expr {$w * 50e-15}]
    return [list [list 1e-3 $c] [list -1e-3 0.0] [list -1e-3 0.0] [list 1e-3 $c]]
}
set fit [model::admittance [switch_y 1e4] [switch_y 1e6]]
check miller_g11 {dict get $fit g11} 1e-3 1e-9
check miller_g21 {dict get $fit g21} -1e-3 1e-9
check miller_c22 {dict get $fit c22} 50e-15 1e-9
check miller_c12 {dict get $fit c12} 0.0
check_error miller_nan  {model::admittance [lreplace [switch_y 1e4] 1 1 {nan 0}] [switch_y 1e6]} {*not a number*}
check_error miller_open {model::admittance [lreplace [switch_y 1e4] 3 3 {0 0}] [switch_y 1e6]} {*at CCX*not positive*}

# ----------------------------------------------------------------------------
# Sweeps of the output stage and of gm1
# ----------------------------------------------------------------------------
set table [model::read_table [file join $cases model_table_ok.data] {v(sweep) v(out)}]
check table_scale {dict get $table sweep} {5.5e-05 5.6e-05 5.7e-05 5.8e-05}
check table_out   {dict get $table v(out)} {0.10 0.50 1.30 1.60}
check_error table_garbled {model::read_table [file join $cases model_table_garbled.data] {v(sweep) v(out)}} {*not a number*}
check_error table_short   {model::read_table [file join $cases model_table_short.data] {v(sweep) v(out)}} {*2 columns, not 3*}
check_error table_back    {model::read_table [file join $cases model_table_back.data] {v(sweep) v(out)}} {*does not rise*}
check_error table_missing {model::read_table [file join $cases no_such.data] {v(out)}} {*missing*}
set swept [model::falling [dict get $table v(sweep)] $table {v(out)}]
check falling_scale {dict get $swept sweep} {0.00 0.60 1.20 1.80}
check falling_out   {dict get $swept v(out)} {1.60 1.30 0.50 0.10}
check_error falling_rise {model::falling {1 2 0} $table {v(out)}} {*does not fall*}
check interpolate {model::interpolate {0.0 1.0 2.0} {0.0 10.0 30.0} 1.5} 20.0 1e-12
check_error interpolate_out {model::interpolate {0.0 1.0} {0.0 1.0} 1.5} {*outside*}

# OUT from 0.1 to 1.6 V about 0.9 V into 32 ohm: 21.875 mA out, 25 mA in
set limits [model::output_limits {1.6 1.0 0.1} 32.0 0.9 1.8 0.0]
check limit_source {dict get $limits source} 21.875e-3 1e-9
check limit_sink   {dict get $limits sink}   25e-3     1e-9
check limit_high   {dict get $limits high}   0.2       1e-9
check limit_low    {dict get $limits low}    0.1       1e-9
check_error limit_one_side {model::output_limits {0.95 0.92} 32.0 0.9 1.8 0.0} {*does not pass mid-rail*}
check_error limit_rails    {model::output_limits {1.9 0.1} 32.0 0.9 1.8 0.0} {*beyond the rails*}

# gm1 pushes up to 6 uA into O1 and pulls up to 5 uA
set slew [model::current_limits {-5e-6 -1e-6 0.0 2e-6 6e-6}]
check slew_up   {dict get $slew up}   6e-6 1e-9
check slew_down {dict get $slew down} 5e-6 1e-9
check_error slew_one_side {model::current_limits {1e-6 2e-6}} {*does not change sign*}

# OUT = 0.9 - 0.5 v - 0.5 v^2 about O2 = 0.6 V, swept from 0.2 to 1.0 V, with
# g = 0.03 S: the table must read i = g (-0.5 v^2), zero at the three middle
# points, and v rising
set o2s {}
set levels {}
for {set k 0} {$k <= 400} {incr k} {
    set x [expr {0.2 + 0.002 * $k}]
    set v [expr {$x - 0.6}]
    lappend o2s $x
    lappend levels [expr {0.9 - 0.5 * $v - 0.5 * $v * $v}]
}
set bend [model::nonlinearity $o2s $levels 0.6 0.03]
check bend_slope {dict get $bend slope} -0.5 1e-3
check bend_count {llength [dict get $bend v]} 17
check bend_middle {lrange [dict get $bend i] 7 9} {0.0 0.0 0.0}
set worst 0.0
foreach v [lrange [dict get $bend v] 10 end] i [lrange [dict get $bend i] 10 end] {
    set worst [expr {max($worst, abs($i - 0.03 * (-0.5) * $v * $v) / abs(0.03 * 0.5 * $v * $v))}]
}
check bend_values {expr {$worst < 0.01}} 1
check bend_rising {expr {[lsort -real [dict get $bend v]] eq [dict get $bend v]}} 1
check_error bend_no_invert {model::nonlinearity $o2s [lmap level $levels {expr {1.8 - $level}}] 0.6 0.03} {*does not invert*}
check_error bend_short     {model::nonlinearity {0.1 0.2} {1.0 0.9} 0.15 0.03} {*sweep holds 2*}
# a step back in OUT near the top of its travel
set dented [lreplace $levels 40 40 [expr {[lindex $levels 41] - 0.01}]]
check_error bend_dent {model::nonlinearity $o2s $dented 0.6 0.03} {*does not fall steadily*}

# ----------------------------------------------------------------------------
# Model output and the crossover
# ----------------------------------------------------------------------------
lassign [model::read_tones [case_text model_tones_ok.txt] light] seg rng mil tones
check tones_code  {list $seg $rng $mil} {0010 0 0}
check tones_count {llength $tones} 2
check tones_heavy {lrange [model::read_tones [case_text model_tones_ok.txt] heavy] 0 2} {1000 0 1}
# closed loop with r = 1: G = -T / (1 + T), T = -10j at 100 kHz, -1j at 1 MHz
set points [model::loop_points $tones 1.0]
check loop_real      {expr {abs([lindex $points 0 1]) < 1e-12}} 1
check loop_imaginary {lindex $points 0 2} -10.0 1e-9
check loop_unit      {lindex $points 1 2} -1.0 1e-9
check tones_crossover {margins::crossover $points} 1e6 1e-9
# with r = 2, G = -1 + j is T = -1j; read with r = 1 it would not be
check loop_ratio     {lrange [lindex [model::loop_points {{1e6 1.0 0.0 -1.0 1.0}} 2.0] 0] 1 2} {-0.0 -1.0}
check loop_ratio_one {lindex [model::loop_points {{1e6 1.0 0.0 -1.0 1.0}} 1.0] 0 1} -1.0 1e-9
check_error loop_no_ratio  {model::loop_points $tones 0} {*not positive*}
check_error loop_no_drive  {model::loop_points {{1e6 0.0 0.0 1.0 0.0}} 1.0} {*no tone*}
check_error tones_nan      {model::read_tones [case_text model_tones_nan.txt] light} {*not a number*}
check_error tones_no_code  {model::read_tones [case_text model_tones_no_code.txt] light} {*0 times*}
check_error tones_falling  {model::read_tones [case_text model_tones_falling.txt] light} {*does not rise*}
check_error tones_one      {model::read_tones "code light seg=0010 rng=0 mil=0\ntone light 1e5 1 0 -1 0" light} {*fewer than two*}
check_error tones_other    {model::read_tones [case_text model_tones_ok.txt] middle} {*0 times*}

# Icarus output: the testbench's lines and vvp's note of $finish only
set text "tone a 1\nx.sv:9: \$finish called at 5 (1ps)"
check icarus_clean {model::icarus_output $text {tone}} $text
check_error icarus_warning {model::icarus_output "tone a 1\nwarning: Parameter FOO not found" {tone}} {*unexpected*FOO*}
check_error icarus_stray   {model::icarus_output "tone a 1\nVCD info: dumping" {tone}} {*unexpected*VCD*}

# A / (1 + j f / 1 kHz), 10 Hz to 1 MHz: unity at 1 kHz sqrt(A^2 - 1)
proc one_pole {gain} {
    set points {}
    for {set k 0} {$k <= 200} {incr k} {
        set frequency [expr {10 * pow(10, $k / 40.0)}]
        set x [expr {$frequency / 1e3}]
        lappend points [list $frequency [expr {$gain / (1 + $x * $x)}] [expr {-$gain * $x / (1 + $x * $x)}]]
    }
    return $points
}
foreach gain {100 200} {
    check crossover_$gain {margins::crossover [one_pole $gain]} [expr {1e3 * sqrt($gain * $gain - 1)}] 0.002
}
check_error crossover_below {margins::crossover [one_pole 0.5]} {*starts below 0 dB*}
check_error crossover_never {margins::crossover [lrange [one_pole 100] 0 40]} {*never falls*}
# a loop that comes back above 0 dB is read at its first fall
check crossover_first {margins::crossover {{1e3 10 0} {1e4 0.1 0} {1e5 10 0} {1e6 0.1 0}}} [expr {pow(10, 3.5)}] 1e-9

check err_above {model::error_pct 1.2e6 1.0e6} 20.0 1e-9
check err_below {model::error_pct 0.5e6 1.0e6} -50.0 1e-9
check_error err_zero {model::error_pct 1e6 0} {*figure is 0*}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
check params_line {model::params_text {GM1_HEADPHONE 1.5e-4}} {localparam real GM1_HEADPHONE = 1.500000000e-04;}
check_error params_text {model::params_text {GM1 abc}} {*not a number*}
check_error params_nan  {model::params_text {GM1 nan}} {*not a number*}
check_error params_name {model::params_text {amp.GM1 1e-4}} {*not an upper-case identifier*}
set params [model::read_params [case_text model_params_ok.svh]]
check params_read   {dict get $params RF} 1.000000000e+04
check params_round  {model::read_params [model::params_text $params]} $params
check_error params_garbled {model::read_params [case_text model_params_garbled.svh]} {*cannot read*defparam*}
check_error params_twice   {model::read_params [case_text model_params_twice.svh]} {*RF is given twice*}
check_error params_empty   {model::read_params "// nothing"} {*no parameter*}
set source "module m;\n`ifdef PICCOLO_DRIVE_PARAMS\n    `include \"model_params.svh\"\n`else\n    // tt fit\n    localparam real RF            = 1.0e4;\n    localparam real GM1_HEADPHONE = 1.1e-4;\n`endif\nendmodule"
check builtin_read {lsort [dict keys [model::builtin_params $source]]} {GM1_HEADPHONE RF}
check_error builtin_none {model::builtin_params "module m; endmodule"} {*no `ifdef PICCOLO_DRIVE_PARAMS*}
check same_names {model::same_names $params [model::builtin_params $source]} 2
check_error same_missing {model::same_names {RF 1} [model::builtin_params $source]} {*missing {GM1_HEADPHONE}, extra {}*}
check_error same_extra   {model::same_names [dict merge $params {RLOAD 32}] [model::builtin_params $source]} {*missing {}, extra {RLOAD}*}
# the model's own built-in set holds every range's values
set channel [open [file join $root model piccolo_drive.sv] r]
set model_text [read $channel]
close $channel
set builtin [model::builtin_params $model_text]
check builtin_model {expr {[dict size $builtin] > 250 && [dict exists $builtin GATE_GD3_HEADPHONE] && [dict exists $builtin NL_I16_LINE]}} 1

# ----------------------------------------------------------------------------
# Class-AB stage fit
# ----------------------------------------------------------------------------
# Two-port rows of g + s c + (r0 + r1 s) / D(s) at 10 kHz to 10 MHz, five a
# decade, with a dict of g_E c_E r0_E r1_E for E in in, rev, fwd, out.
proc ab_rows {f0 q values} {
    set rows {}
    for {set k 0} {$k <= 15} {incr k} {
        set frequency [expr {1e4 * pow(10, $k / 5.0)}]
        set w [expr {2 * acos(-1) * $frequency}]
        set dr [expr {1 - ($frequency / $f0) ** 2}]
        set di [expr {$frequency / ($f0 * $q)}]
        set norm [expr {$dr * $dr + $di * $di}]
        set row [list $frequency]
        foreach entry {in rev fwd out} {
            set r0 [dict get $values r0_$entry]
            set r1 [expr {[dict get $values r1_$entry] * $w}]
            # (r0 + j r1) / (dr + j di)
            set pr [expr {($r0 * $dr + $r1 * $di) / $norm}]
            set pi [expr {($r1 * $dr - $r0 * $di) / $norm}]
            lappend row [list [expr {[dict get $values g_$entry] + $pr}] \
                              [expr {[dict get $values c_$entry] * $w + $pi}]]
        }
        lappend rows $row
    }
    return $rows
}
set ab_stage {
    g_in  40e-6   c_in  0.9e-12   r0_in  25e-6    r1_in  0.2e-12
    g_rev 3e-6    c_rev -65e-15   r0_rev -9e-6    r1_rev -0.4e-12
    g_fwd 13e-3   c_fwd 2e-12     r0_fwd 7e-3     r1_fwd 80e-12
    g_out 2.2e-3  c_out 0.8e-12   r0_out -1.1e-3  r1_out 5e-12
}
set fit [model::class_ab_check [model::class_ab [ab_rows 4e6 0.4 $ab_stage]]]
check ab_f0     {dict get $fit f0}     4e6      0.01
check ab_q      {dict get $fit q}      0.4      0.01
check ab_g_fwd  {dict get $fit g_fwd}  13e-3    0.01
check ab_r0_fwd {dict get $fit r0_fwd} 7e-3     0.01
check ab_c_in   {dict get $fit c_in}   0.9e-12  0.01
check ab_r0_out {dict get $fit r0_out} -1.1e-3  0.01
check ab_c_out  {dict get $fit c_out}  0.8e-12  0.05
check ab_fits   {expr {[dict get $fit error_fwd] < 1e-3}} 1

# the pole pair at half the frequency and twice the q
set fit [model::class_ab [ab_rows 2e6 0.8 $ab_stage]]
check ab_f0_half {dict get $fit f0} 2e6 0.01
check ab_q_twice {dict get $fit q}  0.8 0.01

# the control loop's own response read as a capacitance at O2 fails
set fit [model::class_ab [ab_rows 4e6 0.4 [dict replace $ab_stage c_in -1.2e-12]]]
check_error ab_negative_o2 {model::class_ab_check $fit} {*capacitance at O2*not positive*}
set fit [model::class_ab [ab_rows 4e6 0.4 [dict replace $ab_stage c_out -0.5e-12]]]
check_error ab_negative_out {model::class_ab_check $fit} {*capacitance at OUT*not positive*}
set fit [model::class_ab [ab_rows 4e6 0.4 [dict replace $ab_stage r0_fwd -7e-3]]]
check_error ab_path_sign {model::class_ab_check $fit} {*through the class-AB control*not positive*}
set fit [model::class_ab [ab_rows 4e6 0.4 [dict replace $ab_stage g_fwd -13e-3 r0_fwd 20e-3]]]
check_error ab_direct_sign {model::class_ab_check $fit} {*direct transconductance*not positive*}

# a forward entry that swings by half its size from one point to the next
set rows {}
set sign 1
foreach row [ab_rows 4e6 0.4 $ab_stage] {
    lassign [lindex $row 3] re im
    lappend rows [lreplace $row 3 3 [list [expr {$re * (1 + 0.5 * $sign)}] [expr {$im * (1 + 0.5 * $sign)}]]]
    set sign [expr {-$sign}]
}
check_error ab_poor_fit   {model::class_ab_check [model::class_ab $rows]} {*(fwd) misses its two-pole fit*}
check_error ab_few_rows   {model::class_ab [lrange [ab_rows 4e6 0.4 $ab_stage] 0 4]} {*six frequencies*}
check_error ab_zero_entry {model::class_ab [lreplace [ab_rows 4e6 0.4 $ab_stage] 3 3 {1e5 {0 0} {0 0} {0 0} {0 0}}]} {*zero at*}
check_error ab_edge       {model::class_ab [ab_rows 1e9 0.4 $ab_stage]} {*edge of its search*}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
# 1000 samples, fundamental sum 500 (1 V peak), third harmonic sum 5
set run [model::record_run [case_text model_record_ok.txt]]
check record_thd         {model::thd_db [dict get $run harmonics]} -40.0 1e-9
check record_vpp         {model::fundamental_vpp $run} 2.0 1e-9
check record_changes     {dict get $run changes} {{2.0e-03 2.5e-04} {1.3e-02 7.5e-04}}
check record_differences {llength [dict get $run differences]} 1
# the harmonic above the fundamental reads as +40 dB, not -40
check record_thd_swapped {model::thd_db {{5.0 0.0} {0.0 0.0} {0.0 -500.0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0}}} 40.0 1e-9
check_error record_nan     {model::record_run [case_text model_record_nan.txt]}     {*'nan', not a number*}
check_error record_short   {model::record_run [case_text model_record_short.txt]}   {*9 harmonic sums*}
check_error record_garbled {model::record_run [case_text model_record_garbled.txt]} {*cannot read*}
check_error record_no_fundamental {model::thd_db {{0 0} {1 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0}}} {*no fundamental*}
check_error record_pure    {model::thd_db {{1 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0} {0 0}}} {*no harmonic*}

# GP from the pole pair: entries d0 + d1 s + (r0 + r1 s) / D
proc transfer_rows {f0 q entries} {
    set rows {}
    for {set k 0} {$k <= 15} {incr k} {
        set frequency [expr {1e4 * pow(10, $k / 5.0)}]
        set w [expr {2 * acos(-1) * $frequency}]
        set dr [expr {1 - ($frequency / $f0) ** 2}]
        set di [expr {$frequency / ($f0 * $q)}]
        set norm [expr {$dr * $dr + $di * $di}]
        set row [list $frequency]
        foreach entry $entries {
            lassign $entry d0 d1 r0 r1
            set r1w [expr {$r1 * $w}]
            set pr [expr {($r0 * $dr + $r1w * $di) / $norm}]
            set pi [expr {($r1w * $dr - $r0 * $di) / $norm}]
            lappend row [list [expr {$d0 + $pr}] [expr {$d1 * $w + $pi}]]
        }
        lappend rows $row
    }
    return $rows
}
set entries {{0.02 0.0 0.9 50e-9} {2e3 -1e-6 -8e3 3e-3}}
set fit [model::ab_transfer [transfer_rows 4e6 0.4 $entries] 4e6 0.4 {o2 z}]
check transfer_o2_r0 {dict get $fit r0_o2} 0.9     1e-6
check transfer_o2_r1 {dict get $fit r1_o2} 50e-9   1e-6
check transfer_z_d0  {dict get $fit d0_z}  2e3     1e-6
check transfer_z_r0  {dict get $fit r0_z}  -8e3    1e-6
check transfer_fits  {expr {[dict get $fit error_z] < 1e-6}} 1
# read with a pole pair at twice the frequency the fit misses
set fit [model::ab_transfer [transfer_rows 4e6 0.4 $entries] 8e6 0.4 {o2 z}]
check transfer_wrong_pair {expr {[dict get $fit error_o2] > 0.05}} 1
check_error transfer_count {model::ab_transfer [transfer_rows 4e6 0.4 $entries] 4e6 0.4 {o2}} {*2 entries, not 1*}
check_error transfer_zero  {model::ab_transfer [lreplace [transfer_rows 4e6 0.4 $entries] 2 2 {1e5 {0 0} {1 0}}] 4e6 0.4 {o2 z}} {*o2 is zero*}
check_error transfer_pair  {model::ab_transfer [transfer_rows 4e6 0.4 $entries] 0 0.4 {o2 z}} {*not positive*}

# GP's impedance at tt in the headphone range as a free fit read it: 76.3
# ohm at DC, rising to 5.4 kohm near 4 MHz, and an s-term that is negative
set gp_rows [transfer_rows 3.9e6 0.433 {{1789.2 -1.0539e-5 -1712.9 3.331e-4}}]
set free [model::ab_transfer $gp_rows 3.9e6 0.433 {z}]
check gp_free_s_term {dict get $free d1_z} -1.0539e-5 1e-6
set gp_fit [model::ab_transfer $gp_rows 3.9e6 0.433 {z} {z}]
check gp_no_s_term  {dict get $gp_fit d1_z} 0.0
check gp_dc         {expr {[dict get $gp_fit d0_z] + [dict get $gp_fit r0_z]}} 76.3 0.01
check gp_above      {dict get $gp_fit d0_z} 1192.8 0.01
check gp_miss       {expr {[dict get $gp_fit error_z] < 0.15}} 1
# an impedance that the fit can hold is read exactly
set fit [model::ab_transfer [transfer_rows 4e6 0.4 {{2e3 0.0 -1.8e3 3e-4}}] 4e6 0.4 {z} {z}]
check gp_exact_d0 {dict get $fit d0_z} 2e3     1e-6
check gp_exact_r0 {dict get $fit r0_z} -1.8e3  1e-6
check gp_exact_r1 {dict get $fit r1_z} 3e-4    1e-6
check_error gp_negative {model::ab_transfer [transfer_rows 4e6 0.4 {{-2e3 0.0 2.2e3 3e-4}}] 4e6 0.4 {z} {z}} {*impedance z comes out at -2000 ohm*not positive*}
check_error gp_unknown  {model::ab_transfer $gp_rows 3.9e6 0.433 {z} {y}} {*entry y is not among*}

# J's entries with a pair of their own, 2.5 MHz and q 0.6, found again
set pushed [transfer_rows 2.5e6 0.6 {{600.0 0.0 -520.0 4e-4} {-0.5 -1e-10 -0.5 -2e-8} {11.0 -7e-8 -10.5 2e-6}}]
set own [model::own_transfer $pushed {z ko2 kout} {z} GP]
check own_f0      {dict get $own f0}      2.5e6  1e-3
check own_q       {dict get $own q}       0.6    1e-3
check own_z_dc    {expr {[dict get $own d0_z] + [dict get $own r0_z]}} 80.0 1e-3
check own_kout_r0 {dict get $own r0_kout} -10.5  1e-3
check own_fits    {expr {[dict get $own error_z] < 1e-3 && [dict get $own error_kout] < 1e-3}} 1

# an entry a hundredth of another, 2e-3 off at one point, misses by 10% of
# itself and 0.2% of the other
set rows [transfer_rows 4e6 0.4 {{0.7 0.0 0.75 4e-8} {-0.006 0.0 -0.008 1e-10}}]
lset rows 3 2 0 [expr {[lindex $rows 3 2 0] + 2e-3}]
set fit [model::ab_transfer $rows 4e6 0.4 {o2 out}]
check against_own   {expr {[dict get $fit error_out] > 0.05}} 1
set fit [model::ab_transfer $rows 4e6 0.4 {o2 out} {} {out o2}]
check against_other {expr {[dict get $fit error_out] < 0.003}} 1
check against_same  {expr {[dict get $fit error_o2] < 1e-6}} 1

# ----------------------------------------------------------------------------
# The model's branch at GP, against a known answer
# ----------------------------------------------------------------------------
# piccolo_drive with a resistive network: gm1 and gm2 each give a gain of
# 10 and 1 into O1 and O2, the output stage 10 mS into OUT with 1 mS of its
# own, and GP = h O2 + z J, with J reaching OUT as k J. A unit at GP of
# conductance gl draws J = -gl GP, so the stage's transconductance becomes
# 10 mS - k gl h / (1 + gl z) = 5 mS. The closed-loop gain at DC follows from
# INN, O2 and OUT alone. Every other value is zero or keeps the network
# regular.
proc gate_params {overrides} {
    global builtin
    set values [dict create]
    foreach name [dict keys $builtin] {
        dict set values $name 0.0
    }
    foreach suffix {HEADPHONE LINE} {
        set values [dict merge $values [dict create \
            GM1_$suffix 1e-4 GO1_$suffix 1e-5 CO1N_$suffix 1e-15 CIN_$suffix 1e-15 \
            GM2_$suffix 1e-3 GO2_$suffix 1e-3 CO2_$suffix 1e-15 \
            Y3FWD_G_$suffix 1e-2 Y3OUT_G_$suffix 1e-3 Y3IN_C_$suffix 1e-15 Y3OUT_C_$suffix 1e-15 \
            AB_F0_$suffix 1e6 AB_Q_$suffix 0.5 GATE_F0_$suffix 1e6 GATE_Q_$suffix 0.5 \
            MILLER0_G22_$suffix 1e-3 MILLER1_G22_$suffix 1e-3 \
            IOUT_SOURCE_$suffix 1.0 IOUT_SINK_$suffix 1.0 I1_UP_$suffix 1.0 I1_DOWN_$suffix 1.0]]
        foreach k {0 1 2 3} {
            dict set values GD${k}_$suffix 1e-9
            dict set values TD${k}_$suffix 1e-6
        }
        for {set k 0} {$k <= 16} {incr k} {
            dict set values NL_V${k}_$suffix [expr {0.1 * ($k - 8)}]
        }
    }
    dict set values RIN 1e4
    dict set values RF  1e4
    dict set values CC1 1e-15
    return [dict merge $values $overrides]
}

proc gate_gain {name class overrides {step 10000}} {
    global root cases
    set folder [file join $root build tests model_gate $name]
    file mkdir $folder
    set channel [open [file join $folder model_params.svh] w]
    puts $channel [model::params_text [gate_params $overrides]]
    close $channel
    set binary [file join $folder tb.vvp]
    if {[catch {exec iverilog -g2012 -DPICCOLO_DRIVE_PARAMS -I $folder -s model_gate_tb -P model_gate_tb.CLASS=$class -P model_gate_tb.STEP=$step \
            -o $binary [file join $root model piccolo_drive.sv] [file join $cases model_gate_tb.sv] \
            [file join $root model ctrl_model.sv] 2>@1} message] || $message ne ""} {
        error "iverilog: $message"
    }
    set text [model::icarus_output [exec vvp -n $binary 2>@1] {code gain}]
    if {![regexp -line {^gain (\S+)$} $text -> gain]} {
        error "no gain in '$text'"
    }
    return $gain
}

# expected OUT / IN with the stage's transconductance gf (RL 1 kohm)
proc gate_expected {gf} {
    set gout [expr {1e-3 + 1e-3 + 1e-4}]
    set b [expr {(1e-4 - $gf * 10.0) / $gout}]
    set inn [expr {1.0 / (1e4 * (2e-4 - $b * 1e-4))}]
    return [expr {$b * $inn}]
}

set gate {GATE_O2_D0_HEADPHONE 0.5 GATE_Z_D0_HEADPHONE 1e3 GATE_KOUT_D0_HEADPHONE 20.0}
set via_pair {GATE_O2_R0_HEADPHONE 0.5 GATE_Z_R0_HEADPHONE 1e3 GATE_KOUT_R0_HEADPHONE 20.0}
check gate_none      {gate_gain none 3 $gate} [gate_expected 1e-2] 1e-6
check gate_own       {gate_gain own 3 [dict merge $gate {GATE_GP3_HEADPHONE 1e-3}]} [gate_expected 5e-3] 1e-6
check gate_pair      {gate_gain pair 3 [dict merge $via_pair {GATE_GP3_HEADPHONE 1e-3}]} [gate_expected 5e-3] 1e-6
# a series unit with a blocking time of 1 s conducts GD over the 30 us run
check gate_series    {gate_gain series 3 [dict merge $gate {GATE_GD3_HEADPHONE 1e-3 GATE_TD3_HEADPHONE 1.0}]} [gate_expected 5e-3] 1e-4
# class 1 leaves class 3's unit unselected
check gate_unselected {gate_gain unselected 1 [dict merge $gate {GATE_GD3_HEADPHONE 1e-3 GATE_TD3_HEADPHONE 1.0}]} [gate_expected 1e-2] 1e-6

# GP's fitted impedance with the 0.28 pF that damp_gp leaves at GP, at the
# 2 ns step of the model bench. With the free fit's s-term the loop through
# J has a pole at +6.8e8 1/s, which backward Euler at 2 ns does not damp, so
# OUT reads NaN. The gain is that of the stage with z at DC, 76.3 ohm.
set gp_overrides [dict merge $gate [dict create GATE_F0_HEADPHONE 3.9e6 GATE_Q_HEADPHONE 0.433 \
    GATE_Z_D0_HEADPHONE [dict get $gp_fit d0_z] GATE_Z_R0_HEADPHONE [dict get $gp_fit r0_z] \
    GATE_Z_R1_HEADPHONE [dict get $gp_fit r1_z] GATE_GP3_HEADPHONE 3e-4 GATE_CP3_HEADPHONE 0.28e-12]]
check gate_fitted_z {gate_gain fitted_z 3 $gp_overrides 2000} [gate_expected [expr {1e-2 - 20.0 * 3e-4 * 0.5 / (1 + 3e-4 * 76.3)}]] 1e-6

# the built-in values compile and run without the bench's file
check builtin_runs {
    set folder [file join $root build tests model_gate builtin]
    file mkdir $folder
    set binary [file join $folder tb.vvp]
    set message [exec iverilog -g2012 -s model_gate_tb -o $binary [file join $root model piccolo_drive.sv] \
        [file join $cases model_gate_tb.sv] [file join $root model ctrl_model.sv] 2>@1]
    regexp -line {^code (.*)$} [model::icarus_output "$message[exec vvp -n $binary 2>@1]" {code gain}] -> code
    set code
} {seg=1000 rng=0 mil=1}
