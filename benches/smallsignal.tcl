# ============================================================================
# smallsignal.tcl : small-signal deck after a clocked settle
# ============================================================================
# usage: tclsh benches/smallsignal.tcl DECK FIGURE ...
#
# Run by the sign-off tool as a command bench, with SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and the row's parameters set.
# The deck's netlist runs first as a transient that clocks the requested load
# class and range into ctrl, then again with the deck's own .control block and
# the settled node voltages as nodesets. The run fails unless the operating
# point holds the requested code. The settle sets settle_run = 1, which a deck
# can use to give its probes a short time constant there.

source [file join [file dirname [info script]] lib settle.tcl]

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
proc run_ngspice {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        fail "ngspice failed on $deck: [string range $message 0 200]"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\M|failed|aborted|singular matrix|timestep too small|no such vector} $line]} {
            fail "ngspice on $deck: [string trim $line]"
        }
    }
    return $text
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
if {$argc < 2} {
    fail "usage: tclsh benches/smallsignal.tcl DECK FIGURE ..."
}
set deck    [lindex $argv 0]
set wanted  [lrange $argv 1 end]
set header  [need_env SIGNOFF_HEADER]
set cells   [need_env SIGNOFF_NETLIST]
set folder  [need_env SIGNOFF_DIR]
set vdd     [need_env SIGNOFF_VDD]

# rows that state no load take the range's resistor with 100 pF and class 1
if {[catch {settle::load_class [settle::number [env_or SIGNOFF_CLOAD 100p]]} class]} {
    fail $class
}
set line [env_or SIGNOFF_LINE 0]
if {![string is double -strict $line] || ($line != 0 && $line != 1)} {
    fail "line is '$line', not 0 or 1"
}
set line [expr {$line == 1}]

if {[catch {settle::split_deck $deck} parts]} {
    fail $parts
}
lassign $parts netlist control
set includes ".include $header\n.include $cells"

# settle
set settle_deck [file join $folder settle.sp]
set raw [file join $folder settle.raw]
file delete -force $raw
set channel [open $settle_deck w]
puts $channel "* clocked settle of $deck"
puts $channel $netlist
puts $channel $includes
puts $channel ".param settle_run=1"
puts $channel ".control\nset num_threads=1\nset filetype=ascii\ntran 2n 30u 29.98u 20n\nwrite $raw\n.endc\n.end"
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
# Every node gets a nodeset. The settle runs long after CLK has stopped, so
# that the analog nodes are close to their operating point too. Started far
# from it, plain Newton fails, and the gmin stepping that follows loses the
# flops' state.
if {[catch {settle::nodesets $state} nodesets]} {
    fail $nodesets
}
set small_deck [file join $folder smallsignal.sp]
set channel [open $small_deck w]
puts $channel "* $deck after a clocked settle"
puts $channel $netlist
puts $channel $nodesets
puts $channel $includes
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

# figures, each exactly once
if {[catch {settle::figures $text $wanted} values]} {
    fail "deck $deck: $values"
}
dict for {name value} $values {
    puts "$name = $value"
}
