# ============================================================================
# step.tcl : step and settling that an event adds to a tone
# ============================================================================

namespace eval step {}

# ----------------------------------------------------------------------------
# wrdata file with a header
# ----------------------------------------------------------------------------
# ngspice's wrdata with wr_singlescale and wr_vecnames writes a line of names
# and then one line a point. Returns a dict from each name to its list.
proc step::read_data {path names} {
    if {![file readable $path]} {
        error "data $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne [concat time $names]} {
        error "data $path: header '[string trim [lindex $lines 0]]' is not 'time $names'"
    }
    set columns [llength $header]
    set data [dict create]
    foreach name $header {
        dict set data $name {}
    }

    set last -1e99
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $columns} {
            error "data $path: cannot read the line '$line'"
        }
        foreach field $fields name $header {
            if {![string is double -strict $field]} {
                error "data $path: '$field' is not a number"
            }
            dict lappend data $name $field
        }
        set time [lindex $fields 0]
        if {$time <= $last} {
            error "data $path: time $time does not rise"
        }
        set last $time
    }
    if {[llength [dict get $data time]] < 10} {
        error "data $path holds fewer than 10 points"
    }
    return $data
}

# ----------------------------------------------------------------------------
# Crossings of half a unit swing
# ----------------------------------------------------------------------------
# Returns a list of {time direction}, direction 1 rising and -1 falling, the
# time interpolated between the points on either side.
proc step::edges {times values} {
    set edges {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($previous < 0.5) != ($value < 0.5)} {
            set at [expr {$previous_time + ($time - $previous_time) * (0.5 - $previous) / ($value - $previous)}]
            lappend edges [list $at [expr {$value > $previous ? 1 : -1}]]
        }
        set previous_time $time
        set previous $value
    }
    return $edges
}

# ----------------------------------------------------------------------------
# Tone fitted over a window
# ----------------------------------------------------------------------------
# Least squares of c0 + c1 sin(wt) + c2 cos(wt) at the tone's known
# frequency, each point weighted by its share of the window so that dense
# steps do not dominate. Returns {c0 c1 c2}.
proc step::fit {times values frequency from to} {
    if {($to - $from) * $frequency < 0.25} {
        error "the fit window from $from to $to s is shorter than a quarter of the tone's cycle"
    }
    set w [expr {2 * acos(-1) * $frequency}]
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < 4} {incr j} {
            set matrix($i,$j) 0.0
        }
    }

    set count 0
    set first ""
    set previous_time ""
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            set previous_time ""
            continue
        }
        if {$first eq ""} {
            set first $time
        }
        set last $time
        if {$previous_time ne ""} {
            set weight [expr {($time - $previous_time) / 2.0}]
            foreach {t y} [list $previous_time $previous $time $value] {
                set basis [list 1.0 [expr {sin($w * $t)}] [expr {cos($w * $t)}]]
                for {set i 0} {$i < 3} {incr i} {
                    for {set j 0} {$j < 3} {incr j} {
                        set matrix($i,$j) [expr {$matrix($i,$j) + $weight * [lindex $basis $i] * [lindex $basis $j]}]
                    }
                    set matrix($i,3) [expr {$matrix($i,3) + $weight * [lindex $basis $i] * $y}]
                }
            }
        }
        set previous_time $time
        set previous $value
        incr count
    }
    if {$count < 10} {
        error "the fit window from $from to $to s holds $count points"
    }
    if {$last - $first < 0.9 * ($to - $from)} {
        error "the data cover only $first to $last s of the fit window from $from to $to s"
    }

    # Gauss-Jordan with partial pivoting
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs($matrix($row,$column)) > abs($matrix($pivot,$column))} {
                set pivot $row
            }
        }
        if {$matrix($pivot,$column) == 0} {
            error "the fit from $from to $to s is singular"
        }
        for {set j 0} {$j < 4} {incr j} {
            set swap $matrix($column,$j)
            set matrix($column,$j) $matrix($pivot,$j)
            set matrix($pivot,$j) $swap
        }
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $column} continue
            set factor [expr {$matrix($row,$column) / $matrix($column,$column)}]
            for {set j $column} {$j < 4} {incr j} {
                set matrix($row,$j) [expr {$matrix($row,$j) - $factor * $matrix($column,$j)}]
            }
        }
    }
    set coefficients {}
    for {set i 0} {$i < 3} {incr i} {
        lappend coefficients [expr {$matrix($i,3) / $matrix($i,$i)}]
    }
    return $coefficients
}

# the signal less the fitted tone, at every point
proc step::residual {times values frequency coefficients} {
    set w [expr {2 * acos(-1) * $frequency}]
    lassign $coefficients c0 c1 c2
    set residual {}
    foreach time $times value $values {
        lappend residual [expr {$value - $c0 - $c1 * sin($w * $time) - $c2 * cos($w * $time)}]
    }
    return $residual
}

# ----------------------------------------------------------------------------
# Largest deviation and settling in a window
# ----------------------------------------------------------------------------
# The largest |residual| from `from` up to `to`, returned signed.
proc step::peak {times residual from to} {
    set peak 0.0
    set found 0
    foreach time $times value $residual {
        if {$time < $from || $time >= $to} continue
        incr found
        if {abs($value) > abs($peak)} {
            set peak $value
        }
    }
    if {$found == 0} {
        error "no point from $from to $to s"
    }
    return $peak
}

# Time from `start` until the residual stays within tolerance up to `to`,
# 0 if it never leaves. The crossing is interpolated. A residual still
# outside at the window's last point has not settled, which is an error.
proc step::settle {times residual start to tolerance} {
    set last_out ""
    set inside_time ""
    set final ""
    set previous_time ""
    foreach time $times value $residual {
        if {$time < $start || $time >= $to} {
            set previous_time ""
            continue
        }
        set final $value
        if {abs($value) > $tolerance} {
            set last_out $time
            set inside_time ""
        } elseif {$last_out ne "" && $inside_time eq ""} {
            # first point back inside: interpolate between it and the last one out
            set span [expr {abs($value - $previous)}]
            set share [expr {$span > 0 ? (abs($previous) - $tolerance) / $span : 0}]
            set inside_time [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    if {$final eq ""} {
        error "no point from $start to $to s"
    }
    if {abs($final) > $tolerance} {
        error "the residual is [format %.3g [expr {$final * 1e3}]] mV at the window's end, so it has not settled"
    }
    if {$last_out eq ""} {
        return 0.0
    }
    return [expr {$inside_time - $start}]
}

# ----------------------------------------------------------------------------
# Changes of load class and range during a tone
# ----------------------------------------------------------------------------
# data holds time, out (OUT less mid-rail), the requests lc0, lc1 and line,
# and ctrl's outputs seg0 to seg3, rng and mil, each over VDD. Each edge of a
# request is one change, from the code {LINE, LC} before it to the code
# after, and in its window, which runs to the next change or the end of the
# data, every output of ctrl that the change moves must move once, the right
# way, and the others not at all. The tone is fitted over the half cycle
# that ends 1 us before the first change. The step is taken from the request
# edge, so that the clock burst counts, and the settling from the last
# output edge. Returns a dict of step_mv, settle_us and a list of rows
# {from to peak_mv settle_us}, one a change, with the codes as numbers.
proc step::change_figures {data frequency {tolerance 1e-3}} {
    set times [dict get $data time]
    set out [dict get $data out]
    set end [expr {[lindex $times end] + 1.0}]

    # requests: each edge of LC0, LC1 or LINE is one change
    set changes {}
    foreach {input weight} {lc0 1 lc1 2 line 4} {
        foreach edge [step::edges $times [dict get $data $input]] {
            lappend changes [list [lindex $edge 0] [expr {[lindex $edge 1] * $weight}]]
        }
    }
    set changes [lsort -real -index 0 $changes]
    if {[llength $changes] == 0} {
        error "LC0, LC1 and LINE never move"
    }
    set code [expr {round([lindex [dict get $data lc0] 0]) + 2 * round([lindex [dict get $data lc1] 0])
                    + 4 * round([lindex [dict get $data line] 0])}]

    set guard 1e-6
    set first [lindex $changes 0 0]
    set coefficients [step::fit $times $out $frequency \
        [expr {$first - $guard - 0.5 / $frequency}] [expr {$first - $guard}]]
    set residual [step::residual $times $out $frequency $coefficients]

    set rows {}
    set step 0.0
    set settle 0.0
    for {set i 0} {$i < [llength $changes]} {incr i} {
        lassign [lindex $changes $i] start delta
        set stop [expr {$i + 1 < [llength $changes] ? [lindex $changes [expr {$i + 1}] 0] : $end}]
        set from $code
        set code [expr {$code + $delta}]

        # each output that must move moves once, the right way, and no other
        set wanted [dict create rng [expr {($code >> 2) - ($from >> 2)}] \
            mil [expr {[step::miller $code] - [step::miller $from]}]]
        foreach k {0 1 2 3} {
            dict set wanted seg$k [expr {(($code & 3) == $k) - (($from & 3) == $k)}]
        }
        set switched $start
        dict for {output direction} $wanted {
            set moves {}
            foreach edge [step::edges $times [dict get $data $output]] {
                if {[lindex $edge 0] >= $start && [lindex $edge 0] < $stop} {
                    lappend moves $edge
                }
            }
            if {$direction == 0 && [llength $moves] != 0
                    || $direction != 0 && ([llength $moves] != 1 || [lindex $moves 0 1] != $direction)} {
                error "[step::code_name $from] to [step::code_name $code]: [string toupper $output] must [lindex {{fall once} {stay still} {rise once}} [expr {$direction + 1}]], not '$moves'"
            }
            if {$direction != 0} {
                set switched [expr {max($switched, [lindex $moves 0 0])}]
            }
        }

        set peak [step::peak $times $residual $start $stop]
        set time [step::settle $times $residual $switched $stop $tolerance]
        lappend rows [list $from $code [expr {$peak * 1e3}] [expr {$time * 1e6}]]
        set step [expr {max($step, abs($peak) * 1e3)}]
        set settle [expr {max($settle, $time * 1e6)}]
    }
    return [dict create step_mv $step settle_us $settle rows $rows]
}

# The large Miller capacitor of a code {LINE, LC}: line-out, or class 2 or 3
proc step::miller {code} {
    return [expr {($code >> 2) || ($code & 3) >= 2}]
}

proc step::code_name {code} {
    return "[expr {$code >> 2 ? {line-out} : {headphone}}] class [expr {$code & 3}]"
}
