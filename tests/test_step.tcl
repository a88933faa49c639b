# ============================================================================
# test_step.tcl : cases for benches/lib/step.tcl
# ============================================================================

source [file join $root benches lib step.tcl]
set cases [file join $root tests cases]

# ----------------------------------------------------------------------------
# A tone with four known steps
# ----------------------------------------------------------------------------
# 0.4 V at 1 kHz with 0.2 mV of offset, from headphone class 1 (LC0 high).
# LC1 rises at 0.7 ms (class 3) and falls at 1.1 ms, LINE rises at 1.3 ms
# and falls at 1.5 ms. ctrl's outputs move 0.35 us after each request edge,
# and at that edge an exponential of amplitude A and time constant tau
# starts, so its step is A and it stays within 1 mV from tau ln(A / 1 mV).
# Points every 1 us, and every 10 ns for 40 us after each output edge.
set change_events {{0.7e-3 lc1 1} {1.1e-3 lc1 0} {1.3e-3 line 1} {1.5e-3 line 0}}

proc change_signal {pulses {shift 0}} {
    global change_events
    set w [expr {2 * acos(-1) * 1000}]
    set requests {}
    set answers {}
    foreach event $change_events {
        lappend requests [expr {[lindex $event 0] + $shift}]
        lappend answers [expr {[lindex $event 0] + $shift + 0.35e-6}]
    }

    set times {}
    for {set k 0} {$k <= 1800} {incr k} {
        lappend times [expr {$k * 1e-6}]
    }
    foreach edge [concat $requests $answers] {
        lappend times [expr {$edge - 1e-9}] [expr {$edge + 1e-9}]
    }
    foreach edge $answers {
        for {set k 1} {$k <= 4000} {incr k} {
            lappend times [expr {$edge + 1e-9 + $k * 1e-8}]
        }
    }
    set times [lsort -real -unique $times]

    set names {out lc0 lc1 line seg0 seg1 seg2 seg3 rng mil}
    set data [dict create time {}]
    foreach name $names { dict set data $name {} }
    foreach time $times {
        set value [expr {0.4 * sin($w * $time + 0.3) + 2e-4}]
        foreach edge $answers pulse $pulses {
            lassign $pulse amplitude tau
            if {$time > $edge} {
                set value [expr {$value + $amplitude * exp(-($time - $edge) / $tau)}]
            }
        }
        set request [dict create lc1 0.0 line 0.0]
        set answer [dict create lc1 0.0 line 0.0]
        foreach event $change_events request_at $requests answer_at $answers {
            lassign $event at input level
            if {$time > $request_at} { dict set request $input $level }
            if {$time > $answer_at} { dict set answer $input $level }
        }
        set class [expr {[dict get $answer lc1] ? 3 : 1}]
        set range [dict get $answer line]
        dict lappend data time $time
        dict lappend data out $value
        dict lappend data lc0 1.0
        dict lappend data lc1 [dict get $request lc1]
        dict lappend data line [dict get $request line]
        foreach k {0 1 2 3} {
            dict lappend data seg$k [expr {$class == $k ? 1.0 : 0.0}]
        }
        dict lappend data rng $range
        dict lappend data mil [expr {$range || $class >= 2 ? 1.0 : 0.0}]
    }
    return $data
}

# settling of A exp(-t / tau) to 1 mV, in us
proc settle_of {amplitude tau} {
    return [expr {$tau * log(abs($amplitude) / 1e-3) * 1e6}]
}

set quiet {{0.2e-3 1e-6} {0.2e-3 1e-6}}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# the larger step second, then first, with the other sign
set later [step::change_figures [change_signal [concat {{8e-3 2e-6} {-12e-3 4e-6}} $quiet]] 1000]
check later_step   {dict get $later step_mv}   12.0 1e-3
check later_settle {dict get $later settle_us} [settle_of 12e-3 4e-6] 2e-3
check later_first_peak  {lindex [dict get $later rows] 0 2} 8.0 1e-3
check later_second_peak {lindex [dict get $later rows] 1 2} -12.0 1e-3
check later_first_settle {lindex [dict get $later rows] 0 3} [settle_of 8e-3 2e-6] 2e-3
check later_codes {lrange [lindex [dict get $later rows] 2] 0 1} {1 5}
check later_names {step::code_name 5} "line-out class 1"

set earlier [step::change_figures [change_signal [concat {{-12e-3 4e-6} {8e-3 2e-6}} $quiet]] 1000]
check earlier_step   {dict get $earlier step_mv}   12.0 1e-3
check earlier_settle {dict get $earlier settle_us} [settle_of 12e-3 4e-6] 2e-3
check earlier_first_peak {lindex [dict get $earlier rows] 0 2} -12.0 1e-3

# the largest step at a range change
set range [step::change_figures [change_signal {{1e-3 1e-6} {1e-3 1e-6} {2e-3 1e-6} {-6e-3 3e-6}}] 1000]
check range_step {dict get $range step_mv} 6.0 1e-3
check range_peak {lindex [dict get $range rows] 3 2} -6.0 1e-3
check range_settle {dict get $range settle_us} [settle_of 6e-3 3e-6] 2e-3

# a step twice as large, with the same time constant, settles tau ln 2 later
set doubled [step::change_figures [change_signal [concat {{16e-3 2e-6} {-2e-3 1e-6}} $quiet]] 1000]
check doubled_step   {dict get $doubled step_mv}   16.0 1e-3
check doubled_settle {dict get $doubled settle_us} [settle_of 16e-3 2e-6] 2e-3

# steps inside the tolerance: no settling time, and the step still measured
set small [step::change_figures [change_signal [concat {{0.5e-3 2e-6} {-0.3e-3 2e-6}} $quiet]] 1000]
check small_step   {dict get $small step_mv}   0.5 2e-3
check small_settle {dict get $small settle_us} 0.0

# the fit removes the tone: the change at a zero crossing or at a crest alike
set shifted [step::change_figures [change_signal [concat {{8e-3 2e-6} {-12e-3 4e-6}} $quiet] 0.25e-3] 1000]
check shifted_step {dict get $shifted step_mv} 12.0 1e-3

# a fit at the wrong frequency leaves the tone in the residual
check_error wrong_frequency {step::change_figures [change_signal [concat {{8e-3 2e-6} {-12e-3 4e-6}} $quiet]] 1100} {*not settled*}

check miller_codes {lmap code {0 1 2 3 4 5 6 7} {step::miller $code}} {0 0 1 1 1 1 1 1}

# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------
# a sine of 1 kHz, 1 ms at 1 us
proc change_times {} {
    set times {}
    for {set k 0} {$k <= 1000} {incr k} {
        lappend times [expr {$k * 1e-6}]
    }
    return $times
}
proc change_values {} {
    set values {}
    foreach time [change_times] {
        lappend values [expr {sin(2 * acos(-1) * 1000 * $time)}]
    }
    return $values
}

check edges_both {step::edges {0 1 2 3 4} {0 0.25 0.75 1 0}} {{1.5 1} {3.5 -1}}
check edges_none {step::edges {0 1 2} {1 1 1}} {}
check peak_signed {step::peak {0 1 2 3} {0.1 -0.3 0.2 0.5} 0 3} -0.3
check_error peak_empty {step::peak {0 1 2 3} {0 0 0 0} 5 6} {*no point*}
check settle_interpolated {step::settle {0 1 2 3 4} {0 3e-3 2e-3 0 0} 0 5 1e-3} 2.5
check_error settle_open {step::settle {0 1 2 3} {0 0 0 2e-3} 0 5 1e-3} {*not settled*}
check_error fit_short {step::fit {0 1e-5 2e-5} {0 0 0} 1000 0 2e-5} {*quarter*}
check_error fit_uncovered {step::fit [change_times] [change_values] 1000 -4e-4 4e-4} {*cover only*}

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

# a change that ctrl never takes leaves SEG3 still
set stuck [change_signal [concat {{8e-3 2e-6} {-12e-3 4e-6}} $quiet]]
dict set stuck seg3 [lrepeat [llength [dict get $stuck time]] 0.0]
check_error seg_stuck {step::change_figures $stuck 1000} {*SEG3 must rise once*}

# a range change that leaves MIL high
set held [change_signal [concat {{8e-3 2e-6} {-12e-3 4e-6}} $quiet]]
dict set held mil [lrepeat [llength [dict get $held time]] 1.0]
check_error mil_held {step::change_figures $held 1000} {*MIL must rise once*}

# SEG1 moving at a range change
set extra [change_signal [concat {{8e-3 2e-6} {-12e-3 4e-6}} $quiet]]
dict set extra seg1 [lmap time [dict get $extra time] value [dict get $extra seg1] {
    expr {$time > 1.4e-3 && $time < 1.41e-3 ? 0.0 : $value}}]
check_error seg_extra {step::change_figures $extra 1000} {*SEG1 must stay still*}

# requests that never move
set still [change_signal [concat {{8e-3 2e-6} {-12e-3 4e-6}} $quiet]]
dict set still lc1 [lrepeat [llength [dict get $still time]] 0.0]
dict set still line [lrepeat [llength [dict get $still time]] 0.0]
check_error requests_still {step::change_figures $still 1000} {*never move*}

# a change too early for the fit window
check_error fit_early {step::change_figures [change_signal [concat {{8e-3 2e-6} {-12e-3 4e-6}} $quiet] -0.4e-3] 1000} {*fit window*}

# a change that has not settled before the next
check_error not_settled {step::change_figures [change_signal [concat {{8e-3 2e-6} {-12e-3 1e-3}} $quiet]] 1000} {*not settled*}

# files
set names {out lc seg1 seg2}
check read_ok {llength [dict get [step::read_data [file join $cases change_ok.data] $names] out]} 12
check read_value {lindex [dict get [step::read_data [file join $cases change_ok.data] $names] seg2] end} 1.0 1e-9
check_error read_missing {step::read_data [file join $cases no_such.data] $names} *missing*
check_error read_garbled {step::read_data [file join $cases change_garbled.data] $names} {*not a number*}
check_error read_cut {step::read_data [file join $cases change_cut.data] $names} {*cannot read the line*}
check_error read_header {step::read_data [file join $cases change_header.data] $names} {*header*}
check_error read_time {step::read_data [file join $cases change_time.data] $names} {*does not rise*}
check_error read_short {step::read_data [file join $cases change_short.data] $names} {*fewer than 10*}
