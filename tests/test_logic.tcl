# ============================================================================
# test_logic.tcl : cases for benches/logic.tcl
# ============================================================================

source [file join $root benches logic.tcl]
set cases [file join $root tests cases]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

check figure_clean     {logic::figure [read_case logic_clean.txt] failures}        0
check figure_reset     {logic::figure [read_case logic_clean.txt] unknown_outputs} 0
check figure_failures  {logic::figure [read_case logic_failures.txt] failures}     3
check figure_unknown   {logic::figure [read_case logic_failures.txt] unknown_outputs} 2
check_error figure_missing {logic::figure [read_case logic_clean.txt] mismatches}   {*0 lines give mismatches*}
check_error figure_twice   {logic::figure [read_case logic_twice.txt] failures}     {*2 lines give failures*}
check_error figure_garbled {logic::figure [read_case logic_garbled.txt] failures}   {*not a count*}
check_error figure_negative {logic::figure "failures = -1" failures}                {*not a count*}
check_error simulate_missing {logic::simulate [file join $cases no_such.vvp] failures} *missing*
