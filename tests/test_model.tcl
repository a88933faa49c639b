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

# ----------------------------------------------------------------------------
# Model output and the crossover
# ----------------------------------------------------------------------------
lassign [model::read_tones [case_text model_tones_ok.txt]] seg rng tones
check tones_code  {list $seg $rng} {0010 0}
check tones_count {llength $tones} 2
set points [model::loop_points $tones]
# out / drive = 20j, inn / drive = 0.5, so T = -10j at 100 kHz and -1j at 1 MHz
check loop_real      {expr {[lindex $points 0 1] == 0}} 1
check loop_imaginary {lindex $points 0 2} -10.0 1e-9
check tones_crossover {margins::crossover $points} 1e6 1e-9
check_error tones_nan      {model::read_tones [case_text model_tones_nan.txt]} {*not a number*}
check_error tones_no_code  {model::read_tones [case_text model_tones_no_code.txt]} {*0 times*}
check_error tones_falling  {model::read_tones [case_text model_tones_falling.txt]} {*does not rise*}
check_error tones_one      {model::read_tones "code seg=0010 rng=0\ntone 1e5 0 -1 2 0 0 -1"} {*fewer than two*}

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

check defparam_line {model::defparams amp {GM1 1.5e-4}} {defparam amp.GM1 = 1.500000000e-04;}
check_error defparam_text {model::defparams amp {GM1 abc}} {*not a number*}
check_error defparam_nan  {model::defparams amp {GM1 nan}} {*not a number*}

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
