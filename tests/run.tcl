# ============================================================================
# run.tcl : tests of the project's measurement scripts
# ============================================================================
# usage: tclsh tests/run.tcl
#
# Each tests/test_*.tcl file adds cases with check and check_error. Cases that
# are known to fail are listed in tests/known_misses, one name a line, and are
# reported without failing the run.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0
set missed {}
set known {}
if {[file exists [file join $here known_misses]]} {
    set channel [open [file join $here known_misses] r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend known $line
        }
    }
    close $channel
}

proc record {name ok detail} {
    global passed failed missed known
    if {$ok} {
        incr passed
        return
    }
    if {$name in $known} {
        lappend missed $name
        puts "known miss: $name ($detail)"
        return
    }
    incr failed
    puts "FAIL: $name ($detail)"
}

# the script's value must equal expected, within a relative tolerance
proc check {name script expected {tolerance 0}} {
    if {[catch {uplevel 1 $script} value]} {
        record $name 0 "raised: $value"
        return
    }
    if {$tolerance == 0} {
        record $name [expr {$value eq $expected}] "got '$value', wanted '$expected'"
    } else {
        set ok [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
        record $name $ok "got $value, wanted $expected"
    }
}

# the script must raise an error whose message matches pattern
proc check_error {name script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        record $name 0 "returned '$message' instead of an error"
        return
    }
    record $name [string match $pattern $message] "error '$message'"
}

foreach file [lsort [glob -directory $here test_*.tcl]] {
    source $file
}

puts "tests: $passed passed, $failed failed"
if {[llength $missed]} {
    puts "known misses: [join $missed {, }]"
}
exit [expr {$failed > 0}]
