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
# SPICE cards with continuation lines joined, comments and blank lines
# dropped
proc model::cards {text} {
    set cards {}
    foreach line [split $text "\n"] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $cards]} {
            lset cards end "[lindex $cards end] $rest"
        } elseif {![regexp {^\s*\*} $line] && [string trim $line] ne ""} {
            lappend cards $line
        }
    }
    return $cards
}

# Returns one {instance node node w l} per MIM unit, continuation lines
# joined. MF other than 1 is refused, because the model counts units.
proc model::mim_units {text} {
    set units {}
    foreach card [model::cards $text] {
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
# Subcircuits of a netlist
# ----------------------------------------------------------------------------
# names of the subcircuits that a netlist defines, in lower case
proc model::subckt_names {text} {
    set names {}
    foreach card [model::cards $text] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $card -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# Ports and cards of one subcircuit: {ports cards}, names in upper case
proc model::subckt {text name} {
    set found {}
    set inside 0
    foreach card [model::cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            if {$found ne ""} {
                error "the netlist defines $name twice"
            }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports [string toupper $word]
            }
            set found [list $ports {}]
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lset found 1 end+1 $card
        }
    }
    if {$found eq ""} {
        error "the netlist defines no subcircuit $name"
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    return $found
}

# The core's instances of the project's own cells, kit devices left out:
# one {instance cell nets} each, nets in upper case.
proc model::leaf_cells {text} {
    lassign [model::subckt $text core] ports cards
    set cells {}
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set nets {}
        set cell ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend nets $word
        }
        set cell [string tolower [lindex $nets end]]
        set nets [lmap net [lrange $nets 0 end-1] {string toupper $net}]
        if {[string match sky130_* $cell]} continue
        lappend cells [list [lindex $words 0] $cell $nets]
    }
    return $cells
}

# The instance of a leaf cell in a fixture: each of the core's nets goes to
# the fixture's net that mapping names. A net that mapping lacks is refused,
# because the fixture would leave that pin floating.
proc model::fixture_card {cell mapping} {
    lassign $cell instance name nets
    set mapped {}
    foreach net $nets {
        if {![dict exists $mapping $net]} {
            error "$instance ($name) joins the core's net $net, which its fixture does not hold"
        }
        lappend mapped [dict get $mapping $net]
    }
    return "$instance [join $mapped { }] $name"
}

# A fixture subcircuit for the cells, whose ports are the core's nets named
# in ports. nets maps the core's supply and control nets to the fixture's,
# and each other net that levels names is held at that level, on a node of
# its own. params are the fixture's parameters (name=default), and header
# the cards that set its controls.
proc model::fixture_text {name ports params header cells nets levels} {
    set mapping $nets
    foreach port $ports {
        dict set mapping $port $port
    }
    set text [list ".subckt $name VDD [join $ports { }] [join $params { }]" {*}$header]
    foreach cell $cells {
        foreach net [lindex $cell 2] {
            if {[dict exists $mapping $net] || ![dict exists $levels $net]} continue
            set node held_[string tolower $net]
            dict set mapping $net $node
            lappend text "v$node $node 0 {[dict get $levels $net]}"
        }
    }
    foreach cell $cells {
        lappend text [model::fixture_card $cell $mapping]
    }
    lappend text ".ends $name"
    return [join $text "\n"]
}

# The levels (0 or 1) of the control nets among nets, as held_controls
# sets them for a range, class and Miller state: {net level ...} in the
# order of nets, each net once.
proc model::control_state {nets range class mil} {
    set state [dict create]
    foreach net $nets {
        if {[regexp {^SEG([0-3])$} $net -> k]} {
            dict set state $net [expr {$class == $k}]
        } elseif {[regexp {^SEG_B([0-3])$} $net -> k]} {
            dict set state $net [expr {$class != $k}]
        } elseif {$net in {RNG MIL}} {
            dict set state $net [expr {$net eq "RNG" ? $range : $mil}]
        } elseif {$net in {RNG_B MIL_B}} {
            dict set state $net [expr {$net eq "RNG_B" ? !$range : !$mil}]
        }
    }
    return $state
}

# The core subcircuit under another name, its ports put in the order given.
# The core must have exactly those ports.
proc model::renamed_core {text name order} {
    lassign [model::subckt $text core] ports cards
    set order [lmap port $order {string toupper $port}]
    if {[lsort $ports] ne [lsort $order]} {
        error "the core's ports are {$ports}, not the fixture's {$order}"
    }
    return ".subckt $name [join $order { }]\n[join $cards \n]\n.ends $name"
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
# Y = gp + GD s tau / (1 + s tau) + s cp, from the admittance at four
# frequencies: gp from the lowest, GD and tau from the real parts at the
# middle two, cp from the imaginary part at the highest. With may_be_off, a
# real part that rises by less than 0.1 uS up to the third frequency reads
# as a cell whose series branch is off (GD and tau zero), because a switched
# off unit leaves only junctions, whose real part stays at nS.
proc model::damping {points {may_be_off 0}} {
    variable pi
    if {[llength $points] != 4} {
        error "the damping fit takes four points, not [llength $points]"
    }
    lassign $points p0 p1 p2 p3
    foreach point $points {
        foreach value [concat [lindex $point 0] [lindex $point 1]] {
            if {![model::finite $value]} {
                error "the damping admittance holds '$value', not a number"
            }
        }
    }
    set gp [lindex $p0 1 0]
    set f1 [lindex $p1 0]
    set f2 [lindex $p2 0]
    set f3 [lindex $p3 0]
    set w3 [expr {2 * $pi * $f3}]
    set r1 [expr {[lindex $p1 1 0] - $gp}]
    set r2 [expr {[lindex $p2 1 0] - $gp}]
    if {$may_be_off && $r2 < 1e-7} {
        return [dict create gp $gp gd 0.0 tau 0.0 cp [expr {[lindex $p3 1 1] / $w3}]]
    }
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
    set series [expr {$gd * $w3 * $tau / (1 + ($w3 * $tau) ** 2)}]
    set cp [expr {([lindex $p3 1 1] - $series) / $w3}]
    return [dict create gp $gp gd $gd tau $tau cp $cp]
}

# ----------------------------------------------------------------------------
# Miller cell
# ----------------------------------------------------------------------------
# The two-port of the Miller switch and plate holder as G + sC per entry:
# G from the real parts at the lowest frequency, C from the imaginary parts
# at the middle one. Entries 11, 12, 21 and 22, currents into the cell, port
# 1 at O1 and port 2 at CCX.
proc model::admittance {low_y mid_y} {
    variable pi
    variable mid
    set omega [expr {2 * $pi * $mid}]
    set result [dict create]
    foreach name {11 12 21 22} low $low_y middle $mid_y {
        foreach value [concat $low $middle] {
            if {![model::finite $value]} {
                error "the two-port holds '$value', not a number"
            }
        }
        dict set result g$name [lindex $low 0]
        dict set result c$name [expr {[lindex $middle 1] / $omega}]
    }
    if {[dict get $result g22] <= 0} {
        error [format "the conductance at CCX comes out at %.3g S, not positive" [dict get $result g22]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
# One localparam a value, for the include in model/piccolo_drive.sv
proc model::params_text {values} {
    set lines {}
    foreach name [lsort [dict keys $values]] {
        set value [dict get $values $name]
        if {![regexp {^[A-Z][A-Z0-9_]*$} $name]} {
            error "parameter name '$name' is not an upper-case identifier"
        }
        if {![model::finite $value]} {
            error "parameter $name is '$value', not a number"
        }
        lappend lines [format "localparam real %s = %.9e;" $name $value]
    }
    return [join $lines "\n"]
}

# Reads localparam lines back into a dict. Comments and blank lines are
# skipped, and any other line, or a name given twice, is refused.
proc model::read_params {text} {
    set values [dict create]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string match //* $line]} continue
        if {![regexp {^localparam\s+real\s+([A-Z][A-Z0-9_]*)\s*=\s*(\S+?)\s*;$} $line -> name value]} {
            error "cannot read the parameter line '$line'"
        }
        if {![model::finite $value]} {
            error "parameter $name is '$value', not a number"
        }
        if {[dict exists $values $name]} {
            error "parameter $name is given twice"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "the parameter text holds no parameter"
    }
    return $values
}

# The built-in block of model/piccolo_drive.sv: the lines between the
# `else and `endif of its `ifdef PICCOLO_DRIVE_PARAMS
proc model::builtin_params {source} {
    set start [string first "`ifdef PICCOLO_DRIVE_PARAMS" $source]
    set other [string first "`else" $source $start]
    set end [string first "`endif" $source $other]
    if {$start < 0 || $other < 0 || $end < 0} {
        error "the model source has no `ifdef PICCOLO_DRIVE_PARAMS block with built-in values"
    }
    return [model::read_params [string range $source [expr {$other + 5}] [expr {$end - 1}]]]
}

# The names of two parameter sets must agree, so that the file that the
# bench writes sets every value that the model holds.
proc model::same_names {written builtin} {
    set missing {}
    set extra {}
    foreach name [dict keys $builtin] {
        if {![dict exists $written $name]} {lappend missing $name}
    }
    foreach name [dict keys $written] {
        if {![dict exists $builtin $name]} {lappend extra $name}
    }
    if {[llength $missing] || [llength $extra]} {
        error "the fit and the model's built-in values differ: missing {[lsort $missing]}, extra {[lsort $extra]}"
    }
    return [dict size $written]
}

# ----------------------------------------------------------------------------
# Model output
# ----------------------------------------------------------------------------
# The testbench prints, for each driver under test NAME, "code NAME seg=B
# rng=B mil=B" once and one "tone NAME" line a tone: frequency, then the
# sums of IN and of OUT, each as real and imaginary parts. Returns
# {seg rng mil tones}.
proc model::read_tones {text name} {
    set codes [regexp -all -inline -line "^code $name seg=(\[01xz\]{4}) rng=(\[01xz\]) mil=(\[01xz\])\\s*\$" $text]
    if {[llength $codes] != 4} {
        error "the model printed the code of $name [expr {[llength $codes] / 4}] times, not once"
    }
    set tones {}
    foreach line [split $text "\n"] {
        if {![regexp "^tone $name\\s" $line]} continue
        set fields [lrange [regexp -all -inline {\S+} $line] 2 end]
        if {[llength $fields] != 5} {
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
        error "the model printed fewer than two tones for $name"
    }
    return [list {*}[lrange $codes 1 3] $tones]
}

# Icarus only warns about a parameter or port that it cannot match, so the
# run's output may hold nothing but the testbench's own lines (their first
# words in names) and vvp's note of $finish.
proc model::icarus_output {text names} {
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^\S+:\d+: \$finish called at \d+ \(\w+\)$} $line]} continue
        if {[regexp -nocase {warning|error|sorry} $line] || [lindex [split [string trim $line]] 0] ni $names} {
            error "unexpected output: [string trim $line]"
        }
    }
    return $text
}

# Loop gain from the closed loop. The network gives INN = b (r IN + OUT)
# with r = Rf / Rin, so with G = OUT / IN the loop gain A b is
# T = -G / (G + r), as {frequency re im} points for margins.tcl.
proc model::loop_points {tones ratio} {
    if {$ratio <= 0} {
        error "the feedback ratio is $ratio, not positive"
    }
    set points {}
    foreach tone $tones {
        lassign $tone frequency ir ii or oi
        set norm [expr {$ir * $ir + $ii * $ii}]
        if {$norm == 0} {
            error "IN has no tone at $frequency Hz"
        }
        # G = out / in
        set gr [expr {($or * $ir + $oi * $ii) / $norm}]
        set gi [expr {($oi * $ir - $or * $ii) / $norm}]
        # T = -G / (G + r)
        set dr [expr {$gr + $ratio}]
        set di $gi
        set dn [expr {$dr * $dr + $di * $di}]
        if {$dn == 0} {
            error "the loop gain is infinite at $frequency Hz"
        }
        lappend points [list $frequency [expr {-($gr * $dr + $gi * $di) / $dn}] [expr {-($gi * $dr - $gr * $di) / $dn}]]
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

# ----------------------------------------------------------------------------
# Class-AB output stage
# ----------------------------------------------------------------------------
# classab with gm3 from O2 to OUT. The class-AB control passes O2 to GP and
# the sensed output current back, through its own loop, so each entry of the
# two-port is fitted as
#   y(s) = g + s c + (r0 + r1 s) / (1 + s / (w0 q) + s^2 / w0^2)
# with w0 and q shared by the four entries. g and c are the direct part (the
# NMOS array at O2 and the overlap capacitances), r0 and r1 the path through
# the control loop. The pole pair is found by a grid in log f0 and log q,
# then a pattern search; g, c, r0 and r1 by least squares in relative error.
namespace eval model {
    variable ab_entries {in rev fwd out}
    variable ab_scale   [expr {2 * acos(-1) * 1e6}]
    variable ab_error   0.15
}

# basis 1, s, 1/D, s/D at normalised frequency x = w / ab_scale
proc model::ab_basis {x f0 q} {
    # D = 1 - x^2 / f0^2 + j x / (f0 q)
    set dr [expr {1.0 - ($x / $f0) ** 2}]
    set di [expr {$x / ($f0 * $q)}]
    set norm [expr {$dr * $dr + $di * $di}]
    set ir [expr {$dr / $norm}]
    set ii [expr {-$di / $norm}]
    return [list [list 1.0 0.0] [list 0.0 $x] [list $ir $ii] [list [expr {-$x * $ii}] [expr {$x * $ir}]]]
}

# Solves the square system m z = v by Gaussian elimination.
proc model::solve {m v} {
    set n [llength $v]
    for {set k 0} {$k < $n} {incr k} {
        set best $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $m $i $k]) > abs([lindex $m $best $k])} {
                set best $i
            }
        }
        if {[lindex $m $best $k] == 0} {
            error "the class-AB fit is singular"
        }
        if {$best != $k} {
            set row [lindex $m $k]
            lset m $k [lindex $m $best]
            lset m $best $row
            set value [lindex $v $k]
            lset v $k [lindex $v $best]
            lset v $best $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $m $i $k] / [lindex $m $k $k]}]
            for {set j $k} {$j < $n} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] - $factor * [lindex $m $k $j]}]
            }
            lset v $i [expr {[lindex $v $i] - $factor * [lindex $v $k]}]
        }
    }
    set z [lrepeat $n 0.0]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $v $k]
        for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $m $k $j] * [lindex $z $j]}]
        }
        lset z $k [expr {$sum / [lindex $m $k $k]}]
    }
    return $z
}

# Least squares of one entry for a given pole pair. values is a list of
# {re im} a frequency and bases the basis at each frequency, as from
# ab_bases. terms picks the basis functions (0 to 3: 1, s, 1/D, s/D) that
# the fit may use; the others are zero. The worst miss is relative to the
# entry itself, or to scales (one magnitude a frequency) where given.
# Returns {cost worst z}, z normalised, four coefficients.
proc model::ab_entry {values bases {terms {0 1 2 3}} {scales {}}} {
    set n [llength $terms]
    set m [lrepeat $n [lrepeat $n 0.0]]
    set v [lrepeat $n 0.0]
    foreach value $values basis $bases {
        lassign $value yr yi
        set weight [expr {1.0 / hypot($yr, $yi)}]
        foreach part {0 1} target [list $yr $yi] {
            set row {}
            foreach term $terms {
                lappend row [expr {[lindex $basis $term $part] * $weight}]
            }
            set target [expr {$target * $weight}]
            for {set i 0} {$i < $n} {incr i} {
                set a [lindex $row $i]
                for {set j 0} {$j < $n} {incr j} {
                    lset m $i $j [expr {[lindex $m $i $j] + $a * [lindex $row $j]}]
                }
                lset v $i [expr {[lindex $v $i] + $a * $target}]
            }
        }
    }
    set solved [model::solve $m $v]
    set z [lrepeat 4 0.0]
    foreach term $terms coefficient $solved {
        lset z $term $coefficient
    }
    set cost 0.0
    set worst 0.0
    set index 0
    foreach value $values basis $bases {
        lassign $value yr yi
        set fr 0.0
        set fi 0.0
        foreach term $basis coefficient $z {
            set fr [expr {$fr + [lindex $term 0] * $coefficient}]
            set fi [expr {$fi + [lindex $term 1] * $coefficient}]
        }
        set miss [expr {hypot($fr - $yr, $fi - $yi) / hypot($yr, $yi)}]
        set cost [expr {$cost + $miss * $miss}]
        if {[llength $scales]} {
            set miss [expr {hypot($fr - $yr, $fi - $yi) / [lindex $scales $index]}]
        }
        set worst [expr {max($worst, $miss)}]
        incr index
    }
    return [list $cost $worst $z]
}

proc model::ab_bases {xs f0 q} {
    return [lmap x $xs {model::ab_basis $x $f0 $q}]
}

proc model::ab_cost {xs entries f0 q {terms_list {}}} {
    set bases [model::ab_bases $xs $f0 $q]
    set cost 0.0
    foreach values $entries terms $terms_list {
        if {$terms eq ""} {
            set terms {0 1 2 3}
        }
        set cost [expr {$cost + [lindex [model::ab_entry $values $bases $terms] 0]}]
    }
    return $cost
}

# The pole pair that fits entries best, each entry with its terms of
# terms_list (all four where empty): a grid in log f0 from 100 kHz to
# 100 MHz and log q from 0.05 to 3.2, then a pattern search. Returns f0
# normalised to ab_scale, and q.
proc model::pole_pair {xs entries terms_list label} {
    variable ab_scale
    variable pi
    set best {}
    for {set i 0} {$i <= 15} {incr i} {
        set lf [expr {-1.0 + 0.2 * $i}]
        for {set k 0} {$k <= 6} {incr k} {
            set lq [expr {-1.3 + 0.3 * $k}]
            set cost [model::ab_cost $xs $entries [expr {pow(10, $lf)}] [expr {pow(10, $lq)}] $terms_list]
            if {$best eq "" || $cost < [lindex $best 0]} {
                set best [list $cost $lf $lq $i $k]
            }
        }
    }
    lassign $best cost lf lq i k
    if {$i == 0 || $i == 15 || $k == 0 || $k == 6} {
        error "the $label pole pair lies at the edge of its search (f0 [format %.3g [expr {pow(10, $lf) * $ab_scale / (2 * $pi)}]] Hz, q [format %.3g [expr {pow(10, $lq)}]])"
    }

    set step_f 0.1
    set step_q 0.15
    for {set round 0} {$round < 9} {incr round} {
        set moved 1
        while {$moved} {
            set moved 0
            foreach {df dq} [list $step_f 0 -$step_f 0 0 $step_q 0 -$step_q] {
                set trial [model::ab_cost $xs $entries [expr {pow(10, $lf + $df)}] [expr {pow(10, $lq + $dq)}] $terms_list]
                if {$trial < $cost} {
                    set cost $trial
                    set lf [expr {$lf + $df}]
                    set lq [expr {$lq + $dq}]
                    set moved 1
                }
            }
        }
        set step_f [expr {$step_f / 2}]
        set step_q [expr {$step_q / 2}]
    }
    return [list [expr {pow(10, $lf)}] [expr {pow(10, $lq)}]]
}

# rows: one {frequency y11 y12 y21 y22} a frequency, y as from two_port.
# Returns a dict with f0 (Hz), q, and g_E c_E r0_E r1_E and error_E for each
# entry E of in, rev, fwd and out, currents into the cell.
proc model::class_ab {rows} {
    variable ab_entries
    variable ab_scale
    variable pi
    if {[llength $rows] < 6} {
        error "the class-AB fit takes six frequencies or more, not [llength $rows]"
    }
    set xs [lmap row $rows {expr {2 * $pi * [lindex $row 0] / $ab_scale}}]
    set entries {}
    foreach index {0 1 2 3} {
        set values {}
        foreach row $rows {
            lassign [lindex $row [expr {$index + 1}]] re im
            if {hypot($re, $im) == 0} {
                error "the class-AB two-port is zero at [lindex $row 0] Hz"
            }
            lappend values [list $re $im]
        }
        lappend entries $values
    }

    lassign [model::pole_pair $xs $entries {} class-AB] f0 q
    set result [dict create f0 [expr {$f0 * $ab_scale / (2 * $pi)}] q $q]
    set bases [model::ab_bases $xs $f0 $q]
    foreach name $ab_entries values $entries {
        lassign [model::ab_entry $values $bases] entry_cost worst z
        lassign $z g c r0 r1
        dict set result g_$name $g
        dict set result c_$name [expr {$c / $ab_scale}]
        dict set result r0_$name $r0
        dict set result r1_$name [expr {$r1 / $ab_scale}]
        dict set result error_$name $worst
    }
    return $result
}

# Refuses a class-AB fit that the model cannot take as a physical stage:
# a poor fit, a negative capacitance at O2 or OUT, an inverting stage that
# does not invert, or a node whose own conductance is negative at DC.
proc model::class_ab_check {fit} {
    variable ab_entries
    variable ab_error
    foreach name $ab_entries {
        if {[dict get $fit error_$name] > $ab_error} {
            error [format "the class-AB two-port (%s) misses its two-pole fit by %.1f%%, more than %.0f%%" \
                $name [expr {100 * [dict get $fit error_$name]}] [expr {100 * $ab_error}]]
        }
    }
    foreach {name node} {in O2 out OUT} {
        if {[dict get $fit c_$name] <= 0} {
            error [format "the class-AB stage's capacitance at %s comes out at %.3g F, not positive" \
                $node [dict get $fit c_$name]]
        }
        set dc [expr {[dict get $fit g_$name] + [dict get $fit r0_$name]}]
        if {$dc <= 0} {
            error [format "the class-AB stage's conductance at %s comes out at %.3g S at DC, not positive" $node $dc]
        }
    }
    foreach {label value} [list "direct transconductance" [dict get $fit g_fwd] \
                               "transconductance through the class-AB control" [dict get $fit r0_fwd]] {
        if {$value <= 0} {
            error [format "the class-AB stage's %s comes out at %.3g S, not positive" $label $value]
        }
    }
    return $fit
}

# The gate GP of the output stage, with the pole pair of the class-AB fit.
# rows: one {frequency value value ...} a frequency, each value {re im}.
# Each entry is fitted as d0 + d1 s + (r0 + r1 s) / D(s), the form of the
# two-port's entries, and the result holds d0_N d1_N r0_N r1_N and error_N
# for each name N in names.
#
# The names in impedances are fitted without d1 and refused when d0, their
# value above the pole pair, is negative. GP's impedance turns capacitive
# above 4 MHz, and a free fit reads that turn as a negative d1, so that the
# impedance grows without bound beyond the fit. With the capacitance of the
# cells at GP this puts a real pole near +7e8 1/s, which backward Euler
# at a step of 1 or 2 ns does not damp, and the model's network runs away.
#
# against maps a name to another entry, against whose magnitude its miss
# is judged (error_N). It suits an entry that is small beside the other in
# the same sum.
proc model::ab_transfer {rows f0 q names {impedances {}} {against {}}} {
    variable ab_scale
    variable pi
    if {[llength $rows] < 6} {
        error "the transfer fit takes six frequencies or more, not [llength $rows]"
    }
    if {$f0 <= 0 || $q <= 0} {
        error "the pole pair ($f0 Hz, q $q) is not positive"
    }
    foreach name [concat $impedances [dict keys $against] [dict values $against]] {
        if {$name ni $names} {
            error "the entry $name is not among {$names}"
        }
    }
    set xs [lmap row $rows {expr {2 * $pi * [lindex $row 0] / $ab_scale}}]
    set bases [model::ab_bases $xs [expr {2 * $pi * $f0 / $ab_scale}] $q]
    set entries [dict create]
    set magnitudes [dict create]
    set index 1
    foreach name $names {
        foreach row $rows {
            if {[llength $row] != [llength $names] + 1} {
                error "transfer row at [lindex $row 0] Hz has [expr {[llength $row] - 1}] entries, not [llength $names]"
            }
            lassign [lindex $row $index] re im
            if {![model::finite $re] || ![model::finite $im] || hypot($re, $im) == 0} {
                error "the transfer $name is zero or not a number at [lindex $row 0] Hz"
            }
            dict lappend entries $name [list $re $im]
            dict lappend magnitudes $name [expr {hypot($re, $im)}]
        }
        incr index
    }
    set result [dict create]
    foreach name $names {
        set values [dict get $entries $name]
        set scales [expr {[dict exists $against $name] ? [dict get $magnitudes [dict get $against $name]] : {}}]
        set terms [expr {$name in $impedances ? {0 2 3} : {0 1 2 3}}]
        lassign [model::ab_entry $values $bases $terms $scales] cost worst z
        lassign $z d0 d1 r0 r1
        if {$name in $impedances && $d0 < 0} {
            error [format "the impedance %s comes out at %.4g ohm above the pole pair, not positive" $name $d0]
        }
        dict set result d0_$name $d0
        dict set result d1_$name [expr {$d1 / $ab_scale}]
        dict set result r0_$name $r0
        dict set result r1_$name [expr {$r1 / $ab_scale}]
        dict set result error_$name $worst
    }
    return $result
}

# The entries of rows (as for ab_transfer) with a pole pair of their own,
# found as the class-AB pair is. Returns the dict of ab_transfer with f0
# (Hz) and q.
proc model::own_transfer {rows names impedances label} {
    variable ab_scale
    variable pi
    if {[llength $rows] < 6} {
        error "the transfer fit takes six frequencies or more, not [llength $rows]"
    }
    set xs [lmap row $rows {expr {2 * $pi * [lindex $row 0] / $ab_scale}}]
    set entries {}
    set terms_list {}
    set index 1
    foreach name $names {
        set values {}
        foreach row $rows {
            lassign [lindex $row $index] re im
            if {![model::finite $re] || ![model::finite $im] || hypot($re, $im) == 0} {
                error "the transfer $name is zero or not a number at [lindex $row 0] Hz"
            }
            lappend values [list $re $im]
        }
        lappend entries $values
        lappend terms_list [expr {$name in $impedances ? {0 2 3} : {0 1 2 3}}]
        incr index
    }
    lassign [model::pole_pair $xs $entries $terms_list $label] f0 q
    set f0 [expr {$f0 * $ab_scale / (2 * $pi)}]
    return [dict merge [model::ab_transfer $rows $f0 $q $names $impedances] [dict create f0 $f0 q $q]]
}

# ----------------------------------------------------------------------------
# DC sweeps
# ----------------------------------------------------------------------------
# wrdata of a sweep of real vectors: the scale (a swept value or time), then
# one column a vector. Returns a dict of the scale ("sweep") and each vector
# to its list of values.
proc model::read_table {path vectors} {
    if {![file readable $path]} {
        error "sweep table $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set columns [expr {1 + [llength $vectors]}]
    set result [dict create sweep {}]
    foreach vector $vectors {
        dict set result $vector {}
    }
    set rows 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $columns} {
            error "sweep table $path: [llength $fields] columns, not $columns"
        }
        foreach field $fields {
            if {![model::finite $field]} {
                error "sweep table $path: '$field' is not a number"
            }
        }
        if {$rows && [lindex $fields 0] <= [lindex [dict get $result sweep] end]} {
            error "sweep table $path: the swept value [lindex $fields 0] does not rise"
        }
        dict lappend result sweep [lindex $fields 0]
        foreach vector $vectors field [lrange $fields 1 end] {
            dict lappend result $vector $field
        }
        incr rows
    }
    if {$rows < 3} {
        error "sweep table $path holds $rows rows, fewer than 3"
    }
    return $result
}

# The falling part of a ramp as a sweep: xs, the ramped value at each time
# of table, must fall throughout; the result holds "sweep" and each of names
# in the order of rising xs.
proc model::falling {xs table names} {
    for {set k 1} {$k < [llength $xs]} {incr k} {
        if {[lindex $xs $k] >= [lindex $xs [expr {$k - 1}]]} {
            error "the ramp does not fall at [lindex $xs $k] V"
        }
    }
    set result [dict create sweep [lreverse $xs]]
    foreach name $names {
        if {![dict exists $table $name]} {
            error "no vector $name in the ramp"
        }
        dict set result $name [lreverse [dict get $table $name]]
    }
    return $result
}

# linear interpolation of ys at x, xs rising
proc model::interpolate {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside the sweep from [lindex $xs 0] to [lindex $xs end]"
    }
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set x1 [lindex $xs $k]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$k - 1}]]
            set y0 [lindex $ys [expr {$k - 1}]]
            set y1 [lindex $ys $k]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# Output stage swept at O2 with a load rl to vcom: the largest current that
# it sources and sinks into the load, and how close OUT comes to each rail.
# Returns a dict of source, sink (both positive, A), high and low (V).
proc model::output_limits {levels rl vcom vdd vss} {
    if {$rl <= 0} {
        error "the load is $rl ohm, not positive"
    }
    set high [tcl::mathfunc::max {*}$levels]
    set low  [tcl::mathfunc::min {*}$levels]
    set source [expr {($high - $vcom) / $rl}]
    set sink   [expr {($vcom - $low) / $rl}]
    if {$source <= 0 || $sink <= 0} {
        error [format "OUT spans %.3f to %.3f V and does not pass mid-rail %.3f V" $low $high $vcom]
    }
    if {$high > $vdd || $low < $vss} {
        error [format "OUT spans %.3f to %.3f V, beyond the rails" $low $high]
    }
    return [dict create source $source sink $sink high [expr {$vdd - $high}] low [expr {$low - $vss}]]
}

# Nonlinear part of the output stage, as the current that the model adds at
# OUT against O2's deviation v from its level o2. The sweep gives OUT
# against O2 with the load; g is the load plus the stage's own conductance
# at OUT, slope the sweep's gain at o2 over +-step. Then
#   i(v) = g (out(o2 + v) - out(o2) - slope v)
# is tabled at the O2 where OUT has travelled each of fractions of its way
# from its level to either end, so that the points crowd where OUT moves
# fastest. The points nearest the level are set to zero, so that a small
# signal sees the two-port's fit alone. Returns lists v and i, rising in v,
# and slope.
namespace eval model {
    variable bend_fractions {0.002 0.02 0.06 0.12 0.22 0.35 0.55 0.95}
}

proc model::nonlinearity {o2s levels o2 g {step 0.005}} {
    variable bend_fractions
    if {[llength $o2s] != [llength $levels] || [llength $o2s] < 9} {
        error "the output stage's sweep holds [llength $o2s] O2 and [llength $levels] OUT values"
    }
    set level [model::interpolate $o2s $levels $o2]
    set slope [expr {([model::interpolate $o2s $levels [expr {$o2 + $step}]] - \
                      [model::interpolate $o2s $levels [expr {$o2 - $step}]]) / (2 * $step)}]
    if {$slope >= 0} {
        error [format "the output stage does not invert at O2 = %.3f V (slope %.3g)" $o2 $slope]
    }
    set top [tcl::mathfunc::max {*}$levels]
    set bottom [tcl::mathfunc::min {*}$levels]

    # targets from the top end down to the bottom end, so O2 rises
    set targets {}
    foreach fraction [lreverse $bend_fractions] {
        lappend targets [expr {$level + $fraction * ($top - $level)}]
    }
    lappend targets $level
    foreach fraction $bend_fractions {
        lappend targets [expr {$level - $fraction * ($level - $bottom)}]
    }

    set vs {}
    set is {}
    foreach target $targets {
        # first crossing of the target as O2 rises
        set found ""
        for {set k 1} {$k < [llength $o2s]} {incr k} {
            set y0 [lindex $levels [expr {$k - 1}]]
            set y1 [lindex $levels $k]
            if {($y0 - $target) * ($y1 - $target) <= 0 && $y0 != $y1} {
                set x0 [lindex $o2s [expr {$k - 1}]]
                set found [expr {$x0 + ([lindex $o2s $k] - $x0) * ($target - $y0) / ($y1 - $y0)}]
                break
            }
        }
        if {$found eq ""} {
            error [format "OUT never reaches %.3f V in the output stage's sweep" $target]
        }
        set v [expr {$found - $o2}]
        if {[llength $vs] && $v <= [lindex $vs end]} {
            error [format "OUT does not fall steadily with O2 near %.3f V" $found]
        }
        lappend vs $v
        lappend is [expr {$g * ($target - $level - $slope * $v)}]
    }
    # OUT must fall all the way between the ends of the table
    set first [expr {$o2 + [lindex $vs 0]}]
    set last [expr {$o2 + [lindex $vs end]}]
    for {set k 1} {$k < [llength $o2s]} {incr k} {
        set x [lindex $o2s $k]
        if {$x <= $first || [lindex $o2s [expr {$k - 1}]] >= $last} continue
        if {[lindex $levels $k] > [lindex $levels [expr {$k - 1}]] + 1e-6} {
            error [format "OUT does not fall steadily with O2 near %.3f V" $x]
        }
    }

    set centre [llength $bend_fractions]
    lset vs $centre 0.0
    foreach index [list [expr {$centre - 1}] $centre [expr {$centre + 1}]] {
        lset is $index 0.0
    }
    return [dict create v $vs i $is slope $slope]
}

# Largest output current of a stage swept at its input, from the currents
# that ngspice gives for the source holding its output node (the current
# that the stage pushes into that node): up is the most it pushes, down the
# most it pulls, both positive.
proc model::current_limits {currents} {
    set up [tcl::mathfunc::max {*}$currents]
    set down [expr {-[tcl::mathfunc::min {*}$currents]}]
    if {$up <= 0 || $down <= 0} {
        error [format "the stage's output current spans %.3g to %.3g A and does not change sign" [expr {-$up}] $down]
    }
    return [dict create up $up down $down]
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
# Output of benches/model_records_tb.sv: "samples N", ten "harmonic K re im"
# lines, and for a class step two "change K worst W last_miss T" lines and
# "difference T V" lines. Returns a dict of samples, harmonics ({re im}
# each), changes ({worst last_miss} each) and differences ({t v} each).
proc model::record_run {text} {
    set result [dict create harmonics {} changes {} differences {}]
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        set values {}
        switch -- [lindex $fields 0] {
            samples    {set values [lrange $fields 1 1]; dict set result samples [lindex $fields 1]}
            harmonic   {set values [lrange $fields 2 3]; dict lappend result harmonics $values}
            change     {set values [lmap index {3 5} {lindex $fields $index}]; dict lappend result changes $values}
            difference {set values [lrange $fields 1 2]; dict lappend result differences $values}
            default    continue
        }
        if {[llength $values] == 0 || [llength $fields] < 2} {
            error "cannot read the testbench line '$line'"
        }
        foreach value $values {
            if {![model::finite $value]} {
                error "the testbench line '$line' holds '$value', not a number"
            }
        }
    }
    if {[llength [dict get $result harmonics]] != 10} {
        error "the testbench printed [llength [dict get $result harmonics]] harmonic sums, not 10"
    }
    if {![dict exists $result samples] || [dict get $result samples] <= 0} {
        error "the testbench printed no sample count"
    }
    return $result
}

# THD in dB from the sums of harmonics 1 to 10
proc model::thd_db {harmonics} {
    lassign [lindex $harmonics 0] re im
    set fundamental [expr {hypot($re, $im)}]
    if {$fundamental == 0} {
        error "OUT carries no fundamental"
    }
    set power 0.0
    foreach harmonic [lrange $harmonics 1 end] {
        lassign $harmonic re im
        set power [expr {$power + $re * $re + $im * $im}]
    }
    if {$power == 0} {
        error "OUT carries no harmonic at all"
    }
    return [expr {10 * log10($power) - 20 * log10($fundamental)}]
}

# peak-to-peak fundamental from its sum over the samples
proc model::fundamental_vpp {run} {
    lassign [lindex [dict get $run harmonics] 0] re im
    return [expr {4 * hypot($re, $im) / [dict get $run samples]}]
}
