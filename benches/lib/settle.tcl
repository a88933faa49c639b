# ============================================================================
# settle.tcl : clocked settling ahead of small-signal decks
# ============================================================================
# ngspice solves a fresh operating point for .ac and .noise, in which CLK
# never toggles, so the control flops would hold whatever state the solver
# lands in. These procedures take the node voltages from the end of a clocked
# transient and hand them to the small-signal run as nodesets.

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

# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------
# Returns {netlist control}: the deck less its title, .end and control block,
# with its .include paths made absolute, and the lines of that control block.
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
# Nodesets
# ----------------------------------------------------------------------------
# Node voltages whose node matches pattern. Branch currents, the time axis
# and the nodes inside device models (m.X...#body), which a netlist cannot
# name, are left out.
proc settle::nodesets {state {pattern .}} {
    set lines {}
    dict for {name value} $state {
        if {[regexp {^v\(m\.[^()]*#[^()]*\)$} $name]} continue
        if {[regexp {^v\(([^()]+)\)$} $name -> node] && [regexp -- $pattern $node]} {
            lappend lines ".nodeset v($node)=$value"
        }
    }
    if {[llength $lines] == 0} {
        error "the settled state holds no node voltage that matches $pattern"
    }
    return [join $lines "\n"]
}

# ----------------------------------------------------------------------------
# Control nets in a settled state
# ----------------------------------------------------------------------------
# Returns a dict of seg0..seg3 and rng to the node that carries each, found by
# the last part of the node's name. Each must be there exactly once.
proc settle::control_nets {state} {
    set probes [dict create]
    dict for {name value} $state {
        if {[regexp {^v\((?:.*\.)?(seg[0-3]|rng)\)$} $name -> net]} {
            if {[dict exists $probes $net]} {
                error "more than one node is named $net"
            }
            dict set probes $net [string range $name 2 end-1]
        }
    }
    foreach net {seg0 seg1 seg2 seg3 rng} {
        if {![dict exists $probes $net]} {
            error "the settled state has no node named $net"
        }
    }
    return $probes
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
# levels maps each of seg0..seg3 and rng to its voltage at the operating
# point. A level counts as high above vdd/2.
proc settle::check_code {levels class line vdd} {
    set wanted [dict create rng [expr {$line ? 1 : 0}]]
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
