# ============================================================================
# test_step.tcl : cases for benches/lib/step.tcl
# ============================================================================

source [file join $root benches lib step.tcl]
set cases [file join $root tests cases]

# ----------------------------------------------------------------------------
# A tone with two known steps
# ----------------------------------------------------------------------------
# 0.4 V at 1 kHz with 0.2 mV of offset. LC1 rises at 0.7 ms and falls at
# 1.1 ms, SEG moves 0.35 us after each LC edge, and at each SEG edge an
# exponential of amplitude A and time constant tau starts, so its step is A
# and it stays within 1 mV from tau ln(A / 1 mV). Points every 1 us, and
# every 10 ns for 40 us after each SEG edge.
proc change_signal {first second {lc_shift 0}} {
    set w [expr {2 * acos(-1) * 1000}]
    set lc_edges [list [expr {0.7e-3 + $lc_shift}] [expr {1.1e-3 + $lc_shift}]]
    set seg_edges {}
    foreach edge $lc_edges {
        lappend seg_edges [expr {$edge + 0.35e-6}]
    }

    set times {}
    for {set k 0} {$k <= 1300} {incr k} {
        lappend times [expr {$k * 1e-6}]
    }
    foreach edge [concat $lc_edges $seg_edges] {
        lappend times [expr {$edge - 1e-9}] [expr {$edge + 1e-9}]
    }
    foreach edge $seg_edges {
        for {set k 1} {$k <= 4000} {incr k} {
            lappend times [expr {$edge + 1e-9 + $k * 1e-8}]
        }
    }
    set times [lsort -real -unique $times]

    set data [dict create time {} out {} lc {} seg1 {} seg2 {}]
    foreach time $times {
        set value [expr {0.4 * sin($w * $time + 0.3) + 2e-4}]
        foreach edge $seg_edges pulse [list $first $second] {
            lassign $pulse amplitude tau
            if {$time > $edge} {
                set value [expr {$value + $amplitude * exp(-($time - $edge) / $tau)}]
            }
        }
        set lc [expr {$time > [lindex $lc_edges 0] && $time < [lindex $lc_edges 1] ? 1.0 : 0.0}]
        set seg2 [expr {$time > [lindex $seg_edges 0] && $time < [lindex $seg_edges 1] ? 1.0 : 0.0}]
        dict lappend data time $time
        dict lappend data out $value
        dict lappend data lc $lc
        dict lappend data seg1 [expr {1.0 - $seg2}]
        dict lappend data seg2 $seg2
    }
    return $data
}

# settling of A exp(-t / tau) to 1 mV, in us
proc settle_of {amplitude tau} {
    return [expr {$tau * log(abs($amplitude) / 1e-3) * 1e6}]
}

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# the larger step second, then first, with the other sign
set later [step::change_figures [change_signal {8e-3 2e-6} {-12e-3 4e-6}] 1000]
check later_step   {dict get $later step_mv}   12.0 1e-3
check later_settle {dict get $later settle_us} [settle_of 12e-3 4e-6] 2e-3
check later_first_peak  {lindex [dict get $later rows] 0 2} 8.0 1e-3
check later_second_peak {lindex [dict get $later rows] 1 2} -12.0 1e-3
check later_first_settle {lindex [dict get $later rows] 0 3} [settle_of 8e-3 2e-6] 2e-3

set earlier [step::change_figures [change_signal {-12e-3 4e-6} {8e-3 2e-6}] 1000]
check earlier_step   {dict get $earlier step_mv}   12.0 1e-3
check earlier_settle {dict get $earlier settle_us} [settle_of 12e-3 4e-6] 2e-3
check earlier_first_peak {lindex [dict get $earlier rows] 0 2} -12.0 1e-3

# a step twice as large, with the same time constant, settles tau ln 2 later
set doubled [step::change_figures [change_signal {16e-3 2e-6} {-2e-3 1e-6}] 1000]
check doubled_step   {dict get $doubled step_mv}   16.0 1e-3
check doubled_settle {dict get $doubled settle_us} [settle_of 16e-3 2e-6] 2e-3

# steps inside the tolerance: no settling time, and the step still measured
set small [step::change_figures [change_signal {0.5e-3 2e-6} {-0.3e-3 2e-6}] 1000]
check small_step   {dict get $small step_mv}   0.5 2e-3
check small_settle {dict get $small settle_us} 0.0

# the fit removes the tone: the change at a zero crossing or at a crest alike
set shifted [step::change_figures [change_signal {8e-3 2e-6} {-12e-3 4e-6} 0.25e-3] 1000]
check shifted_step {dict get $shifted step_mv} 12.0 1e-3

# a fit at the wrong frequency leaves the tone in the residual
check_error wrong_frequency {step::change_figures [change_signal {8e-3 2e-6} {-12e-3 4e-6}] 1100} {*not settled*}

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

# a change that ctrl never takes leaves SEG still
set stuck [change_signal {8e-3 2e-6} {-12e-3 4e-6}]
dict set stuck seg2 [lrepeat [llength [dict get $stuck time]] 0.0]
check_error seg_stuck {step::change_figures $stuck 1000} {*SEG2 must rise once*}

# LC that never moves
set still [change_signal {8e-3 2e-6} {-12e-3 4e-6}]
dict set still lc [lrepeat [llength [dict get $still time]] 0.0]
check_error lc_still {step::change_figures $still 1000} {*LC1 must rise once*}

# a change too early for the fit window
check_error fit_early {step::change_figures [change_signal {8e-3 2e-6} {-12e-3 4e-6} -0.4e-3] 1000} {*fit window*}

# a change that has not settled by the end of the data
check_error not_settled {step::change_figures [change_signal {8e-3 2e-6} {-12e-3 1e-3}] 1000} {*not settled*}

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
