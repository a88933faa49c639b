# ============================================================================
# saturation.tcl : smallest saturation headroom at the operating point
# ============================================================================
# usage: tclsh benches/saturation.tcl DECK

set here [file dirname [info script]]
source [file join $here lib settle.tcl]
source [file join $here lib saturation.tcl]

proc fail {message} {
    puts "saturation: error: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

if {$argc != 1} {
    fail "usage: tclsh benches/saturation.tcl DECK"
}
set deck   [lindex $argv 0]
set folder [file normalize [need_env SIGNOFF_DIR]]
set cells  [file normalize [need_env SIGNOFF_NETLIST]]

# the same request as the code check in held.tcl
set cload [expr {[info exists env(SIGNOFF_CLOAD)] ? $env(SIGNOFF_CLOAD) : ""}]
set line  [expr {[info exists env(SIGNOFF_LINE)] ? $env(SIGNOFF_LINE) : ""}]
if {[catch {settle::request $cload $line} request]} {
    fail $request
}
lassign $request class line

# devices of the deck's own netlist and of the sign-off cells
if {[catch {settle::split_deck $deck} parts]} {
    fail $parts
}
set top [file join $folder top.spice]
set channel [open $top w]
puts $channel [lindex $parts 0]
close $channel
if {[catch {
    set devices [saturation::transistors [saturation::subcircuits [list $cells $top]]]
    set devices [saturation::kept $devices [saturation::left_out $class $line]]
} message]} {
    fail $message
}
set channel [open [file join $folder saturation.ngs] w]
puts $channel [saturation::script $devices]
close $channel

# operating point after the clocked settle
if {[catch {exec tclsh [file join $here held.tcl] $deck margin_mv >@ stdout 2>@ stderr}]} {
    exit 1
}
