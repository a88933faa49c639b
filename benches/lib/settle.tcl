# ============================================================================
# settle.tcl : clocked settling ahead of small-signal decks
# ============================================================================
# ngspice solves a fresh operating point for .ac and .noise, in which CLK
# never toggles, so the control flops would hold whatever state the solver
# lands in. ctrl is settled by a clocked transient of its own, and the
# small-signal run holds its outputs at the levels where that transient ends.
# ngspice's set-up time grows with the square of the kit transistors in a
# deck, so the extracted core and ctrl's 546 never share one.

namespace eval settle {}

# ----------------------------------------------------------------------------
# Load class of a capacitance
# ----------------------------------------------------------------------------
# Class k holds loads above 10^k pF and up to 10^(k+1) pF, class 0 from 1 pF.
proc settle::load_class {farads} {
    if {![string is double -strict $farads] || $farads <= 0} {
        error "load capacitance '$farads' is not a positive number"
    }
    set picofarads [expr {$farads * 1e12}]
    foreach class {0 1 2} {
        if {$picofarads <= pow(10, $class + 1) * 1.0001} {
            return $class
        }
    }
    return 3
}

# ----------------------------------------------------------------------------
# Load class and range of a run
# ----------------------------------------------------------------------------
# From the row's cload and line, empty where the row states none: 100 pF
# (class 1) and the headphone range. Returns {class line}, line 0 or 1.
proc settle::request {cload line} {
    if {$cload eq ""} {
        set cload 100p
    }
    set class [settle::load_class [settle::number $cload]]
    if {$line eq ""} {
        set line 0
    }
    if {![string is double -strict $line] || ($line != 0 && $line != 1)} {
        error "line is '$line', not 0 or 1"
    }
    return [list $class [expr {$line == 1}]]
}

# ----------------------------------------------------------------------------
# A deck's own value of a parameter
# ----------------------------------------------------------------------------
# From a line ".param name = value" of the deck's netlist, or "" where there
# is none. A value in braces is an expression, which is refused.
proc settle::deck_param {netlist name} {
    set found [regexp -all -inline -line -nocase "^\\s*\\.param\\s+$name\\s*=\\s*(.*\\S)\\s*\$" $netlist]
    if {[llength $found] == 0} {
        return ""
    }
    if {[llength $found] > 2} {
        error "the deck sets $name [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {[string match "\{*" $value]} {
        error "the deck sets $name by an expression"
    }
    return $value
}

# ----------------------------------------------------------------------------
# SPICE numbers
# ----------------------------------------------------------------------------
proc settle::number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower [string trim $word]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf]?)[a-z]*$} $text -> mantissa suffix]} {
        error "'$word' is not a SPICE number"
    }
    set scale 1
    if {$suffix ne ""} {
        set scale [dict get $scales $suffix]
    }
    return [expr {$mantissa * $scale}]
}

# ----------------------------------------------------------------------------
# Lines of a file
# ----------------------------------------------------------------------------
proc settle::read_lines {path what} {
    if {![file readable $path]} {
        error "$what $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    return $lines
}

# A file's whole text, which must not be empty.
proc settle::read_text {path what} {
    set text [join [settle::read_lines $path $what] "\n"]
    if {[string trim $text] eq ""} {
        error "$what $path is empty"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------
# Returns {netlist control}: the deck less its title, .end and control block,
# with its .include paths made absolute, and the lines of that control block.
# A control script read by source that stands beside the deck is made
# absolute too, because ngspice runs in the run folder and looks for it
# there. One that the run writes into its folder keeps its relative path.
proc settle::split_deck {path} {
    set lines [settle::read_lines $path deck]

    set netlist {}
    set control {}
    set inside 0
    foreach line [lrange $lines 1 end] {
        set word [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$word eq ".control"} {
            set inside 1
            continue
        }
        if {$word eq ".endc"} {
            set inside 0
            continue
        }
        if {$word eq ".end"} continue
        if {!$inside && [regexp -nocase {^\s*(\.inc\w*)\s+["']?([^"'\s]+)["']?\s*$} $line -> card file]} {
            if {[file pathtype $file] ne "absolute"} {
                set file [file normalize [file join [file dirname $path] $file]]
            }
            set line "$card $file"
        }
        if {$inside && [regexp -nocase {^\s*(source)\s+["']?([^"'\s]+)["']?\s*$} $line -> command file]} {
            set beside [file normalize [file join [file dirname $path] $file]]
            if {[file pathtype $file] ne "absolute" && [file exists $beside]} {
                set line "$command $beside"
            }
        }
        if {$inside} {
            lappend control $line
        } else {
            lappend netlist $line
        }
    }
    if {$inside} {
        error "deck $path has a .control block with no .endc"
    }
    if {[llength $control] == 0} {
        error "deck $path has no .control block"
    }
    return [list [join $netlist "\n"] $control]
}

# ----------------------------------------------------------------------------
# ASCII raw file, last point
# ----------------------------------------------------------------------------
# Returns a dict of variable name to its value at the last stored point.
proc settle::read_raw {path} {
    set lines [settle::read_lines $path "raw file"]

    set count -1
    set points -1
    set names {}
    set section header
    set values {}
    set point -1
    foreach line $lines {
        switch -- $section {
            header {
                if {[regexp {^No\. Variables:\s*([0-9]+)} $line -> count]} continue
                if {[regexp {^No\. Points:\s*([0-9]+)} $line -> points]} continue
                if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string match *complex* $flags]} {
                    error "raw file $path holds complex data, not a transient"
                }
                if {[string match Variables:* $line]} {
                    set section variables
                }
            }
            variables {
                if {[string match Values:* $line]} {
                    set section values
                    continue
                }
                if {[regexp {^\s*([0-9]+)\s+(\S+)\s+(\S+)} $line -> index name kind]} {
                    if {$index != [llength $names]} {
                        error "raw file $path: variable $index is out of order"
                    }
                    lappend names $name
                }
            }
            values {
                set fields [regexp -all -inline {\S+} $line]
                if {[llength $fields] == 0} continue
                if {[llength $fields] == 2} {
                    set point [lindex $fields 0]
                    set values [list [lindex $fields 1]]
                } elseif {[llength $fields] == 1} {
                    lappend values [lindex $fields 0]
                } else {
                    error "raw file $path: cannot read the line '$line'"
                }
            }
        }
    }

    if {$count < 1 || $points < 1} {
        error "raw file $path has no variable or point count"
    }
    if {[llength $names] != $count} {
        error "raw file $path names [llength $names] variables, not $count"
    }
    if {$point + 1 != $points || [llength $values] != $count} {
        error "raw file $path ends inside point [expr {$point + 1}] of $points"
    }
    set result [dict create]
    foreach name $names value $values {
        if {![string is double -strict $value]} {
            error "raw file $path: '$value' of $name is not a number"
        }
        dict set result $name $value
    }
    return $result
}

# ----------------------------------------------------------------------------
# Control nets in a settled state
# ----------------------------------------------------------------------------
# ctrl's outputs, each found by the last part of its node's name.
set ::settle::outputs {seg0 seg1 seg2 seg3 seg_b0 seg_b1 seg_b2 seg_b3 rng rng_b mil mil_b}

# Returns a dict of each output to the node that carries it, which must be
# there exactly once.
proc settle::control_nets {state} {
    set probes [dict create]
    dict for {name value} $state {
        if {[regexp {^v\((?:.*\.)?(seg[0-3]|seg_b[0-3]|rng|rng_b|mil|mil_b)\)$} $name -> net]} {
            if {[dict exists $probes $net]} {
                error "more than one node is named $net"
            }
            dict set probes $net [string range $name 2 end-1]
        }
    }
    foreach net $::settle::outputs {
        if {![dict exists $probes $net]} {
            error "the settled state has no node named $net"
        }
    }
    return $probes
}

# Returns a dict of each output to its settled level.
proc settle::levels {state} {
    set levels [dict create]
    dict for {net node} [settle::control_nets $state] {
        dict set levels $net [dict get $state v($node)]
    }
    return $levels
}

# ----------------------------------------------------------------------------
# Netlist text, instance by instance
# ----------------------------------------------------------------------------
# Continuation lines are joined to their card.
proc settle::cards {text} {
    set cards {}
    foreach line [split $text "\n"] {
        if {[string match +* $line] && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# The cell that an instance card names, or "" for any other card.
proc settle::cell_of {card} {
    set words [regexp -all -inline {[^\s]+} $card]
    if {![string match -nocase x* [lindex $words 0]]} {
        return ""
    }
    foreach word [lreverse $words] {
        if {![string match *=* $word]} {
            return [string tolower $word]
        }
    }
    return ""
}

# ----------------------------------------------------------------------------
# A netlist file in a deck's text
# ----------------------------------------------------------------------------
# Replaces the deck's one .include of path by text. A deck that does not
# include path is returned as it is.
proc settle::inline {netlist path text} {
    set path [file normalize $path]
    set out {}
    set found 0
    foreach line [split $netlist "\n"] {
        if {[regexp -nocase {^\s*\.inc\w*\s+(\S+)\s*$} $line -> file] && [file normalize $file] eq $path} {
            incr found
            lappend out "* $path, as this run uses it" $text
        } else {
            lappend out $line
        }
    }
    if {$found > 1} {
        error "the deck includes $path $found times"
    }
    return [join $out "\n"]
}

# ----------------------------------------------------------------------------
# ctrl alone
# ----------------------------------------------------------------------------
# In each subcircuit that holds ctrl, every other instance is dropped, so that
# the driver settles its logic without the analog cells around it.
proc settle::ctrl_alone {text {required 1}} {
    set out {}
    set block {}
    set inside 0
    set kept 0
    foreach card [settle::cards $text] {
        set word [string tolower [lindex [regexp -all -inline {\S+} $card] 0]]
        if {$word eq ".subckt"} {
            set inside 1
            set block [list $card]
            continue
        }
        if {!$inside} {
            lappend out $card
            continue
        }
        lappend block $card
        if {$word ne ".ends"} continue
        set inside 0
        set cells [lmap c $block {settle::cell_of $c}]
        if {"ctrl" ni $cells} {
            lappend out {*}$block
            continue
        }
        foreach c $block cell $cells {
            if {$cell eq "" || $cell eq "ctrl"} {
                lappend out $c
            }
        }
        incr kept
    }
    if {$inside} {
        error "a subcircuit has no .ends"
    }
    if {$kept == 0 && $required} {
        error "no subcircuit holds ctrl"
    }
    return [join $out "\n"]
}

# The deck's netlist for the settle, with the drive netlist at path inlined
# as text. A deck that wraps the cells in subcircuits of its own is trimmed
# the same way, so that its core never joins the settle. A deck that places
# ctrl at its top level keeps its top level as it is.
proc settle::ctrl_alone_deck {netlist path text} {
    set trimmed [settle::ctrl_alone [settle::inline $netlist $path $text] 0]
    foreach card [settle::cards $trimmed] {
        if {[settle::cell_of $card] eq "ctrl"} {
            return $trimmed
        }
    }
    error "no subcircuit holds ctrl, and the top level does not either"
}

# ----------------------------------------------------------------------------
# ctrl held
# ----------------------------------------------------------------------------
# The ports of ctrl, from the one .subckt ctrl among the files at paths.
proc settle::ctrl_ports {paths} {
    set found {}
    foreach path $paths {
        set text [join [settle::read_lines $path netlist] "\n"]
        foreach card [settle::cards $text] {
            set words [regexp -all -inline {\S+} $card]
            if {[string tolower [lindex $words 0]] eq ".subckt" && [string tolower [lindex $words 1]] eq "ctrl"} {
                lappend found [lmap w [lrange $words 2 end] {if {[string match *=* $w]} continue; set w}]
            }
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] definitions of ctrl, not one"
    }
    return [lindex $found 0]
}

# Every instance of ctrl becomes ctrl_held, a subcircuit with ctrl's ports
# whose outputs are sources at the settled levels and whose inputs are open.
# A high output is held from VDD and a low one from VSS, as a CMOS output
# sits on its rail, so that supply ripple reaches the switches' gates.
proc settle::held {text ports levels vdd} {
    set out {}
    set count 0
    foreach card [settle::cards $text] {
        if {[settle::cell_of $card] eq "ctrl"} {
            if {![regsub -nocase {\mctrl(\s*)$} $card {ctrl_held\1} card]} {
                error "the instance '$card' does not end in its cell"
            }
            incr count
        }
        lappend out $card
    }
    if {$count == 0} {
        error "no instance of ctrl to hold"
    }
    lappend out ".subckt ctrl_held $ports"
    set rails [dict create]
    foreach port $ports {
        dict set rails [string tolower $port] $port
    }
    foreach rail {vdd vss} {
        if {![dict exists $rails $rail]} {
            error "ctrl has no port [string toupper $rail]"
        }
    }
    set held {}
    foreach port $ports {
        set net [string tolower $port]
        if {![dict exists $levels $net]} continue
        set level [dict get $levels $net]
        if {$level > $vdd / 2.0} {
            lappend out "vheld_$net $port [dict get $rails vdd] dc [expr {$level - $vdd}]"
        } else {
            lappend out "vheld_$net $port [dict get $rails vss] dc $level"
        }
        lappend held $net
    }
    foreach net $::settle::outputs {
        if {$net ni $held} {
            error "ctrl has no port $net to hold"
        }
    }
    lappend out ".ends ctrl_held"
    return [join $out "\n"]
}

# ----------------------------------------------------------------------------
# Figures in ngspice output
# ----------------------------------------------------------------------------
# Returns a dict of each wanted name to its value, printed as "name = value".
# Each must be printed exactly once, as a number.
proc settle::figures {text wanted} {
    set values [dict create]
    foreach name $wanted {
        set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "$name is printed [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "$name is printed as '$value'"
        }
        dict set values $name $value
    }
    return $values
}

# ----------------------------------------------------------------------------
# Control state against the request
# ----------------------------------------------------------------------------
# levels maps each of seg0..seg3, rng and mil to its voltage at the
# operating point. A level counts as high above vdd/2.
proc settle::check_code {levels class line vdd} {
    set wanted [dict create rng [expr {$line ? 1 : 0}] mil [expr {$line || $class >= 2}]]
    foreach k {0 1 2 3} {
        dict set wanted seg$k [expr {$k == $class}]
    }
    set wrong {}
    dict for {name expected} $wanted {
        if {![dict exists $levels $name]} {
            error "the operating point has no level for $name"
        }
        set high [expr {[dict get $levels $name] > $vdd / 2.0}]
        if {$high != $expected} {
            lappend wrong "$name=[format %.3f [dict get $levels $name]]"
        }
    }
    if {[llength $wrong]} {
        error "the operating point holds another code than class $class line $line: [join $wrong {, }]"
    }
    return ok
}

# ----------------------------------------------------------------------------
# ngspice's log
# ----------------------------------------------------------------------------
# Returns the first line of a run's log that shows an error, or "" for none.
# A failed dynamic gmin stepping is ngspice's first attempt at the operating
# point; it counts only if no later stepping completes.
proc settle::log_error {text} {
    set pending ""
    foreach line [split $text "\n"] {
        if {[regexp -nocase {dynamic gmin stepping failed} $line]} {
            if {$pending eq ""} { set pending [string trim $line] }
            continue
        }
        if {[regexp -nocase {(gmin|source) stepping completed} $line]} {
            set pending ""
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)\M|failed|aborted|singular matrix|timestep too small|no such vector|redefinition} $line]} {
            return [string trim $line]
        }
    }
    return $pending
}
