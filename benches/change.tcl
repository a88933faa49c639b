# ============================================================================
# change.tcl : step and settling of a load-class change
# ============================================================================
# usage: tclsh benches/change.tcl FREQUENCY
# Runs after benches/change.sp and reads change.data from its run folder.

source [file join [file dirname [info script]] lib step.tcl]

proc fail {message} {
    puts "change: error: $message"
    exit 1
}

if {$argc != 1 || ![string is double -strict [lindex $argv 0]] || [lindex $argv 0] <= 0} {
    fail "usage: tclsh benches/change.tcl FREQUENCY"
}
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set path [file join $env(SIGNOFF_DIR) change.data]

if {[catch {
    set data [step::read_data $path {out lc0 lc1 line seg0 seg1 seg2 seg3 rng mil}]
    step::change_figures $data [lindex $argv 0]
} figures]} {
    fail $figures
}

foreach row [dict get $figures rows] {
    lassign $row from to peak settle
    puts [format "%s to %s: peak %.3f mV, settled within 1 mV %.2f us after ctrl" \
        [step::code_name $from] [step::code_name $to] $peak $settle]
}
puts [format "step_mv = %.4f" [dict get $figures step_mv]]
puts [format "settle_us = %.3f" [dict get $figures settle_us]]
