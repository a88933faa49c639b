# ============================================================================
# logic.tcl : ctrl's testbench and reset test in Icarus
# ============================================================================
# usage: tclsh benches/logic.tcl
#
# Both simulations are compiled by make (build/logic). Each must print its
# count exactly once.

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# the count that a simulation printed as "name = N"
proc logic::figure {text name} {
    set values [regexp -all -inline -line "^$name = (.*)\$" $text]
    if {[llength $values] != 2} {
        error "[expr {[llength $values] / 2}] lines give $name, not one"
    }
    set value [string trim [lindex $values 1]]
    if {![string is digit -strict $value]} {
        error "$name '$value' is not a count"
    }
    return $value
}

proc logic::simulate {vvp name} {
    if {![file exists $vvp]} {
        error "$vvp is missing"
    }
    if {[catch {exec vvp -n $vvp 2>@1} output]} {
        error "vvp $vvp failed: $output"
    }
    puts $output
    return [figure $output $name]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status [catch {
        logic::simulate [file join $logic::root build logic ctrl_tb.vvp] failures
        logic::simulate [file join $logic::root build logic ctrl_reset.vvp] unknown_outputs
    } message]
    if {$status} {
        puts stderr "logic: error: $message"
        exit 1
    }
}
