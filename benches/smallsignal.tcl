# ============================================================================
# smallsignal.tcl : small-signal deck after a clocked settle
# ============================================================================
# usage: tclsh benches/smallsignal.tcl ?-with NETLIST ...? DECK FIGURE ...

source [file join [file dirname [info script]] lib settle.tcl]
source [file join [file dirname [info script]] lib margins.tcl]

proc fail {message} {
    puts "smallsignal: error: $message"
    exit 1
}

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
# ngspice runs in the run folder, where a deck's own data files land.
proc run_ngspice {deck log} {
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh [file dirname $deck] $deck >& $log} message]} {
        fail "ngspice failed on $deck: [string range $message 0 200]"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\M|failed|aborted|singular matrix|timestep too small|no such vector|redefinition} $line]} {
            fail "ngspice on $deck: [string trim $line]"
        }
    }
    return $text
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
# netlists of cells that the configuration does not list
set extra {}
while {[lindex $argv 0] eq "-with"} {
    if {[llength $argv] < 2 || ![file readable [lindex $argv 1]]} {
        fail "-with needs a readable netlist, not '[lindex $argv 1]'"
    }
    lappend extra ".include [file normalize [lindex $argv 1]]"
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 2} {
    fail "usage: tclsh benches/smallsignal.tcl ?-with NETLIST ...? DECK FIGURE ..."
}
set deck    [lindex $argv 0]
set wanted  [lrange $argv 1 end]
set header  [file normalize [need_env SIGNOFF_HEADER]]
set cells   [file normalize [need_env SIGNOFF_NETLIST]]
set folder  [file normalize [need_env SIGNOFF_DIR]]
set vdd     [need_env SIGNOFF_VDD]

if {[catch {settle::request [env_or SIGNOFF_CLOAD ""] [env_or SIGNOFF_LINE ""]} request]} {
    fail $request
}
lassign $request class line

if {[catch {settle::split_deck $deck} parts]} {
    fail $parts
}
lassign $parts netlist control

# The sign-off netlist comes first, because ngspice keeps the first definition
# of a subcircuit, and the header last, so that the row's parameters replace
# the deck's defaults. Any redefinition fails the run.
proc deck_text {title netlist more} {
    global header cells extra
    return "$title\n.include $cells\n[join $extra \n]\n$netlist\n$more\n.include $header"
}

# settle
set settle_deck [file join $folder settle.sp]
set raw [file join $folder settle.raw]
file delete -force $raw
set channel [open $settle_deck w]
puts $channel [deck_text "* clocked settle of $deck" $netlist ""]
puts $channel ".param settle_run=1"
puts $channel ".control\nset num_threads=1\nset filetype=ascii\ntran 2n 10u 9.9u 100n\nwrite $raw\n.endc\n.end"
close $channel
run_ngspice $settle_deck [file join $folder settle.log]
if {[catch {settle::read_raw $raw} state]} {
    fail $state
}

# control nets
if {[catch {settle::control_nets $state} probes]} {
    fail $probes
}

# small-signal run
# Every node gets a nodeset, because plain Newton started far from the
# operating point fails, and the gmin stepping that follows loses the flops'
# state. Nodes that are still moving when the settle ends (the unselected
# damping legs charge for about 10 us) converge from their nodesets.
if {[catch {settle::nodesets $state} nodesets]} {
    fail $nodesets
}
set small_deck [file join $folder smallsignal.sp]
set loop_data [file join $folder loop.data]
file delete -force $loop_data
set channel [open $small_deck w]
puts $channel [deck_text "* $deck after a clocked settle" $netlist $nodesets]
puts $channel ".control\nset num_threads=1\nop"
dict for {net node} $probes {
    puts $channel "print v($node)"
}
puts $channel [join $control "\n"]
puts $channel ".endc\n.end"
close $channel
set text [run_ngspice $small_deck [file join $folder smallsignal.log]]

# code at the operating point
set levels [dict create]
dict for {net node} $probes {
    if {![regexp -line "^v\\([string map {. \\.} $node]\\) = (\\S+)" $text -> value]} {
        fail "the operating point does not give v($node)"
    }
    dict set levels $net $value
}
if {[catch {settle::check_code $levels $class $line $vdd} message]} {
    fail $message
}

# figures
# A deck that writes loop.data gets pm_deg and gm_db from it. Every other
# figure must be printed by the deck exactly once.
set computed [dict create]
if {[file exists $loop_data]} {
    if {[catch {margins::read_data $loop_data} points]} {
        fail "deck $deck: $points"
    }
    foreach {name procedure} {pm_deg margins::phase_margin gm_db margins::gain_margin} {
        if {$name ni $wanted} continue
        if {[regexp -line "^$name\\s*=" $text]} {
            fail "deck $deck prints $name, which its loop data gives"
        }
        if {[catch {$procedure $points} value]} {
            fail "deck $deck, $name: $value"
        }
        dict set computed $name $value
    }
}
set printed {}
foreach name $wanted {
    if {![dict exists $computed $name]} {
        lappend printed $name
    }
}
if {[catch {settle::figures $text $printed} values]} {
    fail "deck $deck: $values"
}
set values [dict merge $values $computed]
foreach name $wanted {
    puts "$name = [dict get $values $name]"
}
