# ============================================================================
# saturation.tcl : saturation headroom of the driver's transistors
# ============================================================================

source [file join [file dirname [info script]] settle.tcl]

namespace eval saturation {}

# ----------------------------------------------------------------------------
# Subcircuits of a set of netlist files
# ----------------------------------------------------------------------------
# Follows .include lines and returns a dict of subcircuit name to the list of
# its instances, each {name cell}. Continuation lines are joined first.
proc saturation::subcircuits {paths} {
    set cells [dict create]
    set seen {}
    while {[llength $paths]} {
        set paths [lassign $paths path]
        set path [file normalize $path]
        if {$path in $seen} continue
        lappend seen $path
        if {![file readable $path]} {
            error "netlist $path is missing"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel

        set lines [settle::cards $text]

        set current ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] == 0} continue
            set first [string tolower [lindex $words 0]]
            if {[regexp {^\.inc} $first]} {
                set file [string trim [lindex $words 1] {"'}]
                if {[file pathtype $file] ne "absolute"} {
                    set file [file join [file dirname $path] $file]
                }
                lappend paths $file
            } elseif {$first eq ".subckt"} {
                set current [string tolower [lindex $words 1]]
                dict set cells $current {}
            } elseif {[string match .ends* $first]} {
                set current ""
            } elseif {[string match x* $first]} {
                set cell ""
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    set cell [string tolower $word]
                }
                if {$current eq ""} {
                    dict lappend cells "" [list $first $cell]
                } else {
                    dict lappend cells $current [list $first $cell]
                }
            }
        }
    }
    return $cells
}

# ----------------------------------------------------------------------------
# Transistors below the top level
# ----------------------------------------------------------------------------
# Returns the ngspice names of every kit MOSFET under the deck's top-level
# instances, as m.PATH.MODEL, for example
# m.xdut.xamp.xcore.xgm1.xmm4.msky130_fd_pr__pfet_01v8_lvt.
proc saturation::transistors {cells} {
    set found {}
    set stack {}
    foreach instance [expr {[dict exists $cells ""] ? [dict get $cells ""] : {}}] {
        lappend stack [list [lindex $instance 0] [lindex $instance 1] 0]
    }
    while {[llength $stack]} {
        set stack [lassign $stack item]
        lassign $item path cell depth
        if {[regexp {^sky130_fd_pr__[np]fet_} $cell]} {
            lappend found "m.$path.m$cell"
        } elseif {[dict exists $cells $cell]} {
            if {$depth > 20} {
                error "subcircuit $cell nests more than 20 levels"
            }
            foreach instance [dict get $cells $cell] {
                lappend stack [list "$path.[lindex $instance 0]" [lindex $instance 1] [expr {$depth + 1}]]
            }
        }
    }
    if {[llength $found] == 0} {
        error "no kit transistor under the deck's top level"
    }
    return [lsort $found]
}

# ----------------------------------------------------------------------------
# Devices left out
# ----------------------------------------------------------------------------
# Switches, logic, start-up devices, the slow range driver and its gate
# capacitor, the damping transistors and return mirrors that the load class
# leaves off, the source-side devices of series stacks, damp_gp's always-on
# copies of its switches and the lower device of classab's minimum selector
# are not biased in saturation. Nor is the tail of damp_gp's PMOS input pair
# (XMBU) where GP's rest level lies above that pair's range and the NMOS
# pair holds the plate, which the gp_follower row covers. Every class keeps
# its leg and diode biased.
# Patterns match the device path, class is the load class and line the
# range.
proc saturation::left_out {class line} {
    set patterns {
        {\.xctrl\.}
        {\.xbias\.xm(7|8|9|12|15|19)\.}
        {\.xbias\.xmsl[pudnc]\.}
        {\.xmiller\.xm(swn|swp|kn|kp)\.}
        {\.xdamp\.xm(ds|rs|tn|tp|kn|kp)[0-3]\.}
        {\.xdamp\.xm(la|pa)2_1\.}
        {\.xdamp\.xm(la|pa)3_[1-3]\.}
        {\.xdamp_gp\.xm(gn1|gn2|gp1|gp2|hn1|hn2|hp1|hp2|ls|rd|ds|rs|tn|tp|kn|kp|bu)\.}
        {\.xgm3\.xm[pn]\[}
        {\.xclassab\.xms1\.}
    }
    foreach other {0 1 2 3} {
        if {$other != $class} {
            lappend patterns "\\.xdamp\\.xm(pa|d)${other}(_\[1-4\])?\\."
        }
    }
    if {$class != 3 || $line} {
        lappend patterns {\.xdamp_gp\.xm(d|pa)\.}
    }
    if {$line} {
        lappend patterns {\.xbias\.xm(11|14|18)\.}
    }
    return $patterns
}

proc saturation::kept {devices patterns} {
    set kept {}
    foreach device $devices {
        set out 0
        foreach pattern $patterns {
            if {[regexp -- $pattern $device]} {
                set out 1
                break
            }
        }
        if {!$out} {
            lappend kept $device
        }
    }
    if {[llength $kept] == 0} {
        error "every transistor is left out"
    }
    return $kept
}

# ----------------------------------------------------------------------------
# ngspice script
# ----------------------------------------------------------------------------
# Each device's headroom is |Vds| - |Vdsat| in volts. The script prints the
# smallest in mV as margin_mv, and for the log every device with its index
# into the headroom vector.
proc saturation::script {devices} {
    set lines [list "*ng_script" "let headroom = vector([llength $devices])"]
    set index 0
    foreach device $devices {
        lappend lines "let headroom\[$index\] = abs(@$device\[vds\]) - abs(@$device\[vdsat\])"
        lappend lines "echo device $index $device"
        incr index
    }
    lappend lines "print headroom" "let margin_mv = 1000 * vecmin(headroom)" "print margin_mv"
    return [join $lines "\n"]
}
