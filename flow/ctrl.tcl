# ============================================================================
# ctrl.tcl : ctrl through the kit's OpenROAD flow
# ============================================================================
# usage: tclsh flow/ctrl.tcl run       the flow, into build/flow
#        tclsh flow/ctrl.tcl report    slack and violations from its reports
#
# The flow also sources this file after its final report, to time each
# corner on its own (6_corners.rpt), because its own reports give the worst
# path over both corners only.

namespace eval flow {
    variable script  [file normalize [info script]]
    variable root    [file dirname [file dirname $script]]
    variable work    [file join $root build flow]
    variable reports [file join $work reports sky130hd ctrl base]
    variable logs    [file join $work logs sky130hd ctrl base]
    variable results [file join $work results sky130hd ctrl base]
    variable corners {slow fast}
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
proc flow::run {} {
    variable script
    variable root
    variable work
    variable corners
    set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

    # The kit's Liberty nearest to ss_hot and ff_cold. It has no fast view
    # above 1.95 V.
    #
    # Ports stay unbuffered, logic is mapped for area and the clock tree uses
    # small buffers, because every clocked settle in ngspice simulates these
    # transistors and its set-up time grows with the square of their count.
    set settings [list \
        DESIGN_NAME           ctrl \
        DESIGN_NICKNAME       ctrl \
        PLATFORM              sky130hd \
        VERILOG_FILES         [file join $root rtl ctrl.sv] \
        SYNTH_HDL_FRONTEND    slang \
        SDC_FILE              [file join $root flow ctrl.sdc] \
        CORNERS               $corners \
        SLOW_LIB_FILES        $lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
        FAST_LIB_FILES        $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
        HOLD_SLACK_MARGIN     0.1 \
        DONT_BUFFER_PORTS     1 \
        ABC_AREA              1 \
        CTS_BUF_LIST          sky130_fd_sc_hd__clkbuf_2 \
        DIE_AREA              "0 0 60 60" \
        CORE_AREA             "10 10 50 50" \
        POST_FINAL_REPORT_TCL $script \
        NUM_CORES             2 \
    ]

    file delete -force $work
    file mkdir $work
    set config [file join $work config.mk]
    set channel [open $config w]
    foreach {name value} $settings {
        puts $channel [format "export %-21s = %s" $name $value]
    }
    close $channel

    set log [file join $work flow.log]
    if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config \
                     WORK_HOME=$work >& $log}]} {
        error "the flow failed, see $log"
    }
}

# Inside OpenROAD, after the final report: worst setup and hold path of each
# corner, with the parasitics that the final report read.
proc flow::report_corners {} {
    variable corners
    set path [file join $::env(REPORTS_DIR) 6_corners.rpt]
    close [open $path w]
    foreach corner $corners {
        set channel [open $path a]
        puts $channel "=========================================================================="
        puts $channel "finish report_checks -path_delay min_max, corner $corner"
        puts $channel "--------------------------------------------------------------------------"
        close $channel
        report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
            -digits 3 >> $path
    }
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
proc flow::read_text {path} {
    if {![file exists $path]} {
        error "report $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Worst of the setup and the hold slack of one corner, in ns
proc flow::corner_slack {path corner} {
    set title "finish report_checks -path_delay min_max, corner $corner"
    set inside 0
    set found 0
    set slacks {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq $title} {
            set inside 1
            incr found
            continue
        }
        if {$inside && [string match ==========* $line]} {
            set inside 0
        }
        if {$inside && [regexp {^Corner: (\S+)} $line -> named] && $named ne $corner} {
            error "a path of corner $named stands in the section of corner $corner"
        }
        if {$inside && [regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)} $line -> value]} {
            if {![string is double -strict $value]} {
                error "slack '$value' of corner $corner is not a number"
            }
            lappend slacks $value
        }
    }
    if {$found != 1} {
        error "$path has $found sections for corner $corner"
    }
    if {[llength $slacks] != 2} {
        error "corner $corner has [llength $slacks] slacks, not a setup and a hold path"
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# Violations left by detailed routing: the report's entries, which the last
# count in the route log must confirm
proc flow::drc_count {report log} {
    set count [regexp -all -line {^violation type: } [read_text $report]]
    set counts [regexp -all -inline -line \
        {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} [read_text $log]]
    if {[llength $counts] == 0} {
        error "$log has no count of violations"
    }
    if {[lindex $counts end] != $count} {
        error "$report lists $count violations, the route log [lindex $counts end]"
    }
    return $count
}

# Nets that break the antenna rule after the last check of detailed routing
proc flow::antenna_count {log} {
    set counts [regexp -all -inline -line \
        {\[INFO ANT-0002\] Found (\d+) net violations\.} [read_text $log]]
    if {[llength $counts] == 0} {
        error "$log has no antenna check"
    }
    return [lindex $counts end]
}

# The derate must reach the final constraints.
proc flow::check_derate {sdc} {
    set text [read_text $sdc]
    foreach {edge factor} {early 0.95 late 1.05} {
        if {![regexp -line "^set_timing_derate -$edge (\\S+)\$" $text -> value]
            || $value != $factor} {
            error "$sdc has no $edge derate of $factor"
        }
    }
    return ok
}

proc flow::report {} {
    variable reports
    variable logs
    variable results

    check_derate [file join $results 6_final.sdc]
    set slow [corner_slack [file join $reports 6_corners.rpt] slow]
    set fast [corner_slack [file join $reports 6_corners.rpt] fast]
    set drc [drc_count [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]]
    set antenna [antenna_count [file join $logs 5_2_route.log]]

    puts "detailed-route DRC $drc, antenna nets $antenna"
    puts "slack_slow_ns = $slow"
    puts "slack_fast_ns = $fast"
    puts "violations = [expr {$drc + $antenna}]"
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
if {[info exists ::env(REPORTS_DIR)] && [llength [info commands report_checks]]} {
    flow::report_corners
} elseif {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set status [catch {
        switch -- [lindex $argv 0] {
            run     { flow::run }
            report  { flow::report }
            default { error "usage: tclsh flow/ctrl.tcl run|report" }
        }
    } message]
    if {$status} {
        puts stderr "flow: error: $message"
        exit 1
    }
}
