# ============================================================================
# held.tcl : small-signal deck after a clocked settle
# ============================================================================
# usage: tclsh benches/held.tcl ?-with NETLIST ...? DECK FIGURE ...

source [file join [file dirname [info script]] lib settle.tcl]
source [file join [file dirname [info script]] lib margins.tcl]

proc fail {message} {
    puts "held: error: $message"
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
    set bad [settle::log_error $text]
    if {$bad ne ""} {
        fail "ngspice on $deck: $bad"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
# netlists of cells that the configuration does not list
set extra {}
set extra_files {}
while {[lindex $argv 0] eq "-with"} {
    if {[llength $argv] < 2 || ![file readable [lindex $argv 1]]} {
        fail "-with needs a readable netlist, not '[lindex $argv 1]'"
    }
    lappend extra ".include [file normalize [lindex $argv 1]]"
    lappend extra_files [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 2} {
    fail "usage: tclsh benches/held.tcl ?-with NETLIST ...? DECK FIGURE ..."
}
set deck    [lindex $argv 0]
set wanted  [lrange $argv 1 end]
set header  [file normalize [need_env SIGNOFF_HEADER]]
set cells   [file normalize [need_env SIGNOFF_NETLIST]]
set folder  [file normalize [need_env SIGNOFF_DIR]]
set vdd     [need_env SIGNOFF_VDD]
set drive   [file normalize [file join [file dirname [info script]] .. netlist piccolo_drive.spice]]

# The row's load, or else the deck's own, sets the class that ctrl must hold.
if {[catch {
    lassign [settle::split_deck $deck] netlist control
    set cload [env_or SIGNOFF_CLOAD [settle::deck_param $netlist cload]]
    lassign [settle::request $cload [env_or SIGNOFF_LINE ""]] class line
    set drive_text [join [settle::read_lines $drive netlist] "\n"]
    set ports [settle::ctrl_ports [concat [list $cells] $extra_files]]
} message]} {
    fail $message
}

# The sign-off netlist comes first, because ngspice keeps the first definition
# of a subcircuit, and the header last, so that the row's parameters replace
# the deck's defaults. Any redefinition fails the run.
proc write_deck {path title netlist control} {
    global header cells extra
    set channel [open $path w]
    puts $channel "$title\n.include $cells\n[join $extra \n]\n$netlist\n.include $header"
    puts $channel ".control\nset num_threads=1\n[join $control \n]\n.endc\n.end"
    close $channel
}

# settle: the driver's ctrl alone, clocked from reset
# The host's burst of clocks ends at 0.7 us.
if {[catch {settle::ctrl_alone_deck $netlist $drive $drive_text} settle_netlist]} {
    fail $settle_netlist
}
set settle_deck [file join $folder settle.sp]
set raw [file join $folder settle.raw]
file delete -force $raw
write_deck $settle_deck "* clocked settle of ctrl for $deck" "$settle_netlist\n.param settle_run=1" \
    [list "set filetype=ascii" "tran 2n 2u 1.9u 100n" "write $raw"]
run_ngspice $settle_deck [file join $folder settle.log]
if {[catch {
    set levels [settle::levels [settle::read_raw $raw]]
    settle::check_code $levels $class $line $vdd
} message]} {
    fail $message
}

# the deck with ctrl's outputs held where the settle left them
if {[catch {settle::held [settle::inline $netlist $drive $drive_text] $ports $levels $vdd} held_netlist]} {
    fail $held_netlist
}
set held_deck [file join $folder held.sp]
set loop_data [file join $folder loop.data]
file delete -force $loop_data
write_deck $held_deck "* $deck with ctrl held" $held_netlist [concat op $control]
set text [run_ngspice $held_deck [file join $folder held.log]]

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
