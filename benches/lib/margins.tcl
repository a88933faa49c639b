# ============================================================================
# margins.tcl : phase and gain margin of a sampled loop gain
# ============================================================================

namespace eval margins {}

# ----------------------------------------------------------------------------
# wrdata file of a complex vector
# ----------------------------------------------------------------------------
# ngspice's wrdata with wr_singlescale writes one line a point: frequency,
# real part, imaginary part. Returns a list of {frequency real imaginary}.
proc margins::read_data {path} {
    if {![file readable $path]} {
        error "loop data $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set points {}
    set last_frequency -1
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 3} {
            error "loop data $path: cannot read the line '$line'"
        }
        # string is double takes nan and inf as well
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "loop data $path: '$field' is not a number"
            }
        }
        lassign $fields frequency real imaginary
        if {$frequency <= $last_frequency} {
            error "loop data $path: frequency $frequency does not rise"
        }
        set last_frequency $frequency
        lappend points [list $frequency $real $imaginary]
    }
    if {[llength $points] < 2} {
        error "loop data $path holds fewer than two points"
    }
    return $points
}

# ----------------------------------------------------------------------------
# Gain in dB and continuous phase in degrees
# ----------------------------------------------------------------------------
proc margins::polar {points} {
    set pi [expr {acos(-1)}]
    set frequencies {}
    set gains {}
    set phases {}
    set previous {}
    foreach point $points {
        lassign $point frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "loop gain is zero at $frequency Hz"
        }
        set phase [expr {atan2($imaginary, $real) * 180 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360 * round(($phase - $previous) / 360.0)}]
        }
        set previous $phase
        lappend frequencies $frequency
        lappend gains [expr {20 * log10($magnitude)}]
        lappend phases $phase
    }
    return [list $frequencies $gains $phases]
}

# ----------------------------------------------------------------------------
# Crossings of zero
# ----------------------------------------------------------------------------
# Frequencies at which values pass through zero, in either direction, by
# linear interpolation in frequency as ngspice's meas does.
proc margins::crossings {frequencies values} {
    set found {}
    for {set i 0} {$i < [llength $values] - 1} {incr i} {
        set a [lindex $values $i]
        set b [lindex $values [expr {$i + 1}]]
        if {($a > 0 && $b <= 0) || ($a < 0 && $b >= 0)} {
            set fa [lindex $frequencies $i]
            set fb [lindex $frequencies [expr {$i + 1}]]
            lappend found [expr {$fa + (0.0 - $a) * ($fb - $fa) / ($b - $a)}]
        }
    }
    return $found
}

proc margins::value_at {frequencies values frequency} {
    set count [llength $frequencies]
    for {set i 0} {$i < $count - 1} {incr i} {
        set fa [lindex $frequencies $i]
        set fb [lindex $frequencies [expr {$i + 1}]]
        if {$frequency >= $fa && $frequency <= $fb} {
            set a [lindex $values $i]
            set b [lindex $values [expr {$i + 1}]]
            return [expr {$a + ($b - $a) * ($frequency - $fa) / ($fb - $fa)}]
        }
    }
    error "$frequency Hz lies outside the sweep"
}

# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
# A loop that is negative feedback at the sweep's start has its phase within
# 90 degrees of 0 there, and the phase is counted from that window. An
# inverted loop fails here instead of reading a margin near 180 degrees.
# Each margin is the worse of the first and the last crossing.
proc margins::distance {phases} {
    set start [lindex $phases 0]
    set wrap [expr {360 * round($start / 360.0)}]
    if {abs($start - $wrap) > 90} {
        error "the loop gain is not negative feedback at the sweep's start (phase [format %.1f $start] degrees)"
    }
    set distance {}
    foreach phase $phases {
        lappend distance [expr {180 + $phase - $wrap}]
    }
    return $distance
}

proc margins::phase_margin {points} {
    lassign [margins::polar $points] frequencies gains phases
    set distance [margins::distance $phases]
    set unity [margins::crossings $frequencies $gains]
    if {[llength $unity] == 0} {
        error "the loop gain never crosses 0 dB in the sweep"
    }
    set margins {}
    foreach frequency [list [lindex $unity 0] [lindex $unity end]] {
        lappend margins [margins::value_at $frequencies $distance $frequency]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# A phase crossing with the gain above 0 dB gives a negative gain margin.
proc margins::gain_margin {points} {
    lassign [margins::polar $points] frequencies gains phases
    set turn [margins::crossings $frequencies [margins::distance $phases]]
    if {[llength $turn] == 0} {
        error "the loop phase never reaches -180 degrees in the sweep"
    }
    set margins {}
    foreach frequency [list [lindex $turn 0] [lindex $turn end]] {
        lappend margins [expr {-[margins::value_at $frequencies $gains $frequency]}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# ----------------------------------------------------------------------------
# Crossover
# ----------------------------------------------------------------------------
# Unity-gain frequency: the first fall of the gain through 0 dB, interpolated
# in log frequency, where a loop falls by about 20 dB a decade.
proc margins::crossover {points} {
    lassign [margins::polar $points] frequencies gains phases
    if {[lindex $gains 0] <= 0} {
        error "the loop gain starts below 0 dB ([format %.2f [lindex $gains 0]] dB)"
    }
    for {set i 0} {$i < [llength $gains] - 1} {incr i} {
        set a [lindex $gains $i]
        set b [lindex $gains [expr {$i + 1}]]
        if {$a > 0 && $b <= 0} {
            set fa [expr {log10([lindex $frequencies $i])}]
            set fb [expr {log10([lindex $frequencies [expr {$i + 1}]])}]
            return [expr {pow(10, $fa + $a * ($fb - $fa) / ($a - $b))}]
        }
    }
    error "the loop gain never falls through 0 dB in the sweep"
}
