# ============================================================================
# model_fit.tcl : model parameters from leaf-cell two-ports
# ============================================================================

namespace eval model {
    variable pi [expr {acos(-1)}]

    # frequencies of the two-port sweep (ac dec 1 10k 10meg)
    variable low  1e4
    variable mid  1e6
    variable high 1e7
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
proc model::number {word} {
    set word [string tolower [string trim $word]]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $word -> mantissa suffix]} {
        error "'$word' is not a number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} $suffix]
    return [expr {double($mantissa) * $scale}]
}

# a number that Tcl reads as a double, nan and inf excluded
proc model::finite {word} {
    return [expr {[string is double -strict $word] && ![regexp -nocase {nan|inf} $word]}]
}

# ----------------------------------------------------------------------------
# Compensation capacitors of the core netlist
# ----------------------------------------------------------------------------
# Returns one {instance node node w l} per MIM unit, continuation lines
# joined. MF other than 1 is refused, because the model counts units.
proc model::mim_units {text} {
    set cards {}
    foreach line [split $text "\n"] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $cards]} {
            lset cards end "[lindex $cards end] $rest"
        } elseif {![regexp {^\s*\*} $line] && [string trim $line] ne ""} {
            lappend cards $line
        }
    }
    set units {}
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        if {[string tolower [lindex $words 3]] ne "sky130_fd_pr__cap_mim_m3_1"} continue
        if {![string match -nocase x* [lindex $words 0]]} continue
        set sizes [dict create mf 1]
        foreach word [lrange $words 4 end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                error "MIM unit [lindex $words 0]: cannot read '$word'"
            }
            dict set sizes [string tolower $key] [model::number $value]
        }
        foreach key {w l} {
            if {![dict exists $sizes $key]} {
                error "MIM unit [lindex $words 0] has no [string toupper $key]"
            }
        }
        if {[dict get $sizes mf] != 1} {
            error "MIM unit [lindex $words 0] has MF=[dict get $sizes mf], not 1"
        }
        lappend units [list [lindex $words 0] [string toupper [lindex $words 1]] \
                           [string toupper [lindex $words 2]] [dict get $sizes w] [dict get $sizes l]]
    }
    if {[llength $units] == 0} {
        error "the core netlist holds no MIM unit"
    }
    return $units
}

# Sums the units by connection, given farads per "w l" size. A unit between
# O1 and OUT is Miller (cc1), between CCX and OUT the line-out addition
# (ccx), between O1 and VSS a load on O1 (co1), between O2 and OUT the inner
# damping (cd2). Any other connection is refused.
proc model::compensation {units unit_farads} {
    set sums [dict create cc1 0.0 ccx 0.0 co1 0.0 cd2 0.0]
    foreach unit $units {
        lassign $unit name a b w l
        set pair [lsort [list $a $b]]
        switch -- $pair {
            {O1 OUT}  {set key cc1}
            {CCX OUT} {set key ccx}
            {O1 VSS}  {set key co1}
            {O2 OUT}  {set key cd2}
            default   {error "MIM unit $name joins $a and $b, which the model does not know"}
        }
        set size [list $w $l]
        if {![dict exists $unit_farads $size]} {
            error "MIM unit $name: no capacitance for $w by $l um"
        }
        dict set sums $key [expr {[dict get $sums $key] + [dict get $unit_farads $size]}]
    }
    if {[dict get $sums cc1] + [dict get $sums co1] == 0} {
        error "the core netlist has no capacitor at O1"
    }
    if {[dict get $sums cd2] == 0} {
        error "the core netlist has no capacitor from OUT to O2"
    }
    return $sums
}

# ----------------------------------------------------------------------------
# Sweep data
# ----------------------------------------------------------------------------
# wrdata with wr_singlescale: frequency, then real and imaginary parts of
# each vector in order. Returns a dict of vector to {frequency {re im}} pairs.
proc model::read_sweep {path vectors} {
    if {![file readable $path]} {
        error "sweep data $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set columns [expr {1 + 2 * [llength $vectors]}]
    set result [dict create]
    set rows 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $columns} {
            error "sweep data $path: [llength $fields] columns, not $columns"
        }
        foreach field $fields {
            if {![model::finite $field]} {
                error "sweep data $path: '$field' is not a number"
            }
        }
        set frequency [lindex $fields 0]
        set index 1
        foreach vector $vectors {
            dict lappend result $vector [list $frequency [lrange $fields $index [expr {$index + 1}]]]
            incr index 2
        }
        incr rows
    }
    if {$rows == 0} {
        error "sweep data $path is empty"
    }
    return $result
}

# complex value of a vector at a frequency of the sweep, within 0.1%
proc model::at {sweep vector frequency} {
    if {![dict exists $sweep $vector]} {
        error "no vector $vector in the sweep"
    }
    foreach point [dict get $sweep $vector] {
        lassign $point f value
        if {abs($f - $frequency) <= 1e-3 * $frequency} {
            return $value
        }
    }
    error "vector $vector has no point at $frequency Hz"
}

# ----------------------------------------------------------------------------
# Two-ports
# ----------------------------------------------------------------------------
# Each port is held by a source whose current ngspice gives as flowing into
# the source from the node, which is the current out of the cell's port.
# Fixture a drives port 1, fixture b port 2. Returns y11 y12 y21 y22 as
# {re im} pairs, currents into the cell.
proc model::two_port {a1 a2 b1 b2} {
    set y {}
    foreach current [list $a1 $b1 $a2 $b2] {
        lassign $current re im
        lappend y [list [expr {-$re}] [expr {-$im}]]
    }
    return $y
}

# A stage as the model takes it: transconductance gm (current pushed into
# the output node per volt at the input), the input and output nodes' own
# conductance and capacitance, and the capacitance cf that couples them.
# sign is +1 for a stage whose output follows its input, -1 for one that
# inverts; a stage whose measured sign differs is refused.
proc model::stage {low_y mid_y sign} {
    variable pi
    variable mid
    set omega [expr {2 * $pi * $mid}]
    lassign $low_y y11 y12 y21 y22
    lassign $mid_y m11 m12 m21 m22
    set gm [expr {-$sign * [lindex $y21 0]}]
    if {$gm <= 0} {
        error "transconductance [format %.4g [expr {-[lindex $y21 0]}]] S has the wrong sign"
    }
    # cf is negative where the cell's own feedback outweighs its overlap
    # capacitance, as the class-AB loop's does
    set cf [expr {-[lindex $m12 1] / $omega}]
    return [dict create gm $gm cf $cf \
        gin  [lindex $y11 0] cin  [expr {[lindex $m11 1] / $omega - $cf}] \
        gout [lindex $y22 0] cout [expr {[lindex $m22 1] / $omega - $cf}]]
}

# ----------------------------------------------------------------------------
# Damping network
# ----------------------------------------------------------------------------
# Y = gp + GD s tau / (1 + s tau) + s cp, from the admittance at three
# frequencies: gp from the lowest, GD and tau from the real parts at the
# middle two, cp from the imaginary part at the highest.
proc model::damping {points} {
    variable pi
    if {[llength $points] != 4} {
        error "the damping fit takes four points, not [llength $points]"
    }
    lassign $points p0 p1 p2 p3
    set gp [lindex $p0 1 0]
    set f1 [lindex $p1 0]
    set f2 [lindex $p2 0]
    set f3 [lindex $p3 0]
    set r1 [expr {[lindex $p1 1 0] - $gp}]
    set r2 [expr {[lindex $p2 1 0] - $gp}]
    if {$r1 <= 0 || $r2 <= $r1} {
        error "the damping conductance does not rise with frequency ([format %.4g $r1], [format %.4g $r2] S)"
    }
    # x = (w tau)^2 at f1; r1 / r2 = (x / (1 + x)) / (k x / (1 + k x))
    set k [expr {($f2 / $f1) ** 2}]
    set ratio [expr {$r1 / $r2}]
    set x [expr {(1 - $ratio * $k) / ($k * ($ratio - 1))}]
    if {$x <= 0} {
        error "the damping network does not fit one blocking corner"
    }
    set tau [expr {sqrt($x) / (2 * $pi * $f1)}]
    set gd [expr {$r1 * (1 + $x) / $x}]
    set w3 [expr {2 * $pi * $f3}]
    set series [expr {$gd * $w3 * $tau / (1 + ($w3 * $tau) ** 2)}]
    set cp [expr {([lindex $p3 1 1] - $series) / $w3}]
    return [dict create gp $gp gd $gd tau $tau cp $cp]
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
# One defparam a value, for the instances that the testbench names.
proc model::defparams {instance values} {
    set lines {}
    foreach name [lsort [dict keys $values]] {
        set value [dict get $values $name]
        if {![model::finite $value]} {
            error "parameter $name is '$value', not a number"
        }
        lappend lines [format "defparam %s.%s = %.9e;" $instance $name $value]
    }
    return [join $lines "\n"]
}

# ----------------------------------------------------------------------------
# Model output
# ----------------------------------------------------------------------------
# The testbench prints "code seg=B rng=B" once and one "tone" line a tone:
# frequency, then the sums of the drive, the amplifier's OUT and the
# network's INN, each as real and imaginary parts. Returns {seg rng tones}.
proc model::read_tones {text} {
    set codes [regexp -all -inline -line {^code seg=([01xz]{4}) rng=([01xz])\s*$} $text]
    if {[llength $codes] != 3} {
        error "the model printed its code [expr {[llength $codes] / 3}] times, not once"
    }
    set tones {}
    foreach line [split $text "\n"] {
        if {![regexp {^tone\s} $line]} continue
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $fields] != 7} {
            error "cannot read the tone line '$line'"
        }
        foreach field $fields {
            if {![model::finite $field]} {
                error "tone line '$line': '$field' is not a number"
            }
        }
        if {[llength $tones] && [lindex $fields 0] <= [lindex $tones end 0]} {
            error "tone frequency [lindex $fields 0] does not rise"
        }
        lappend tones $fields
    }
    if {[llength $tones] < 2} {
        error "the model printed fewer than two tones"
    }
    return [list [lindex $codes 1] [lindex $codes 2] $tones]
}

# Loop gain T = -(OUT / INN drive) (network INN / OUT drive), as
# {frequency re im} points for margins.tcl.
proc model::loop_points {tones} {
    set points {}
    foreach tone $tones {
        lassign $tone frequency dr di or oi nr ni
        set norm [expr {$dr * $dr + $di * $di}]
        if {$norm == 0} {
            error "the drive has no tone at $frequency Hz"
        }
        # a = out / drive, b = inn / drive
        set ar [expr {($or * $dr + $oi * $di) / $norm}]
        set ai [expr {($oi * $dr - $or * $di) / $norm}]
        set br [expr {($nr * $dr + $ni * $di) / $norm}]
        set bi [expr {($ni * $dr - $nr * $di) / $norm}]
        lappend points [list $frequency [expr {-($ar * $br - $ai * $bi)}] [expr {-($ar * $bi + $ai * $br)}]]
    }
    return $points
}

# percent by which the model's figure differs from the transistors'
proc model::error_pct {model transistors} {
    if {$transistors <= 0} {
        error "the transistors' figure is $transistors"
    }
    return [expr {100.0 * ($model - $transistors) / $transistors}]
}
