# ============================================================================
# model_records.tcl : THD and class-step records from the model
# ============================================================================
# usage: tclsh benches/model_records.tcl -params SVH -corner NAME

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib model_fit.tcl]

proc fail {message} {
    puts "model_records: error: $message"
    exit 1
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
array set option {-params "" -corner ""}
foreach {key value} $argv {
    if {![info exists option($key)]} {
        fail "usage: tclsh benches/model_records.tcl -params SVH -corner NAME"
    }
    set option($key) $value
}
if {$option(-corner) eq "" || ![file readable $option(-params)]} {
    fail "the model bench's parameter file '$option(-params)' is missing, or no corner is named"
}
set corner $option(-corner)
set ctrl_source [file join $root model ctrl_model.sv]
if {![file readable $ctrl_source]} {
    fail "ctrl_model source $ctrl_source is missing"
}
set folder [file join $root build model_records]
file mkdir $folder
set doc [file join $root doc]

# ----------------------------------------------------------------------------
# Parameters of the corner
# ----------------------------------------------------------------------------
# The model bench's file must set exactly the values that the model holds.
set channel [open $option(-params) r]
set params_text [read $channel]
close $channel
set channel [open [file join $root model piccolo_drive.sv] r]
set model_text [read $channel]
close $channel
if {[catch {model::same_names [model::read_params $params_text] [model::builtin_params $model_text]} message]} {
    fail "$option(-params): $message"
}
set vdd [dict get {tt 1.80 ss_hot 1.62 ss_cold 1.62 ff_cold 1.98} $corner]

# ----------------------------------------------------------------------------
# One run of the testbench
# ----------------------------------------------------------------------------
# Returns a dict: harmonics (list of {re im}), samples, and for a class step
# changes (list of {worst last_miss}) and differences (list of {t value}).
proc run_case {name overrides} {
    global folder root ctrl_source params_text vdd
    set case_folder [file join $folder $name]
    file mkdir $case_folder
    write_text [file join $case_folder model_params.svh] $params_text
    set flags [list -DPICCOLO_DRIVE_PARAMS -I $case_folder -P model_records_tb.SUPPLY=$vdd]
    dict for {key value} $overrides {
        lappend flags -P model_records_tb.$key=$value
    }
    set binary [file join $case_folder tb.vvp]
    if {[catch {exec iverilog -g2012 -s model_records_tb -o $binary {*}$flags \
            [file join $root model piccolo_drive.sv] [file join $root benches model_records_tb.sv] \
            $ctrl_source 2>@1} message] || [string trim $message] ne ""} {
        error "iverilog: [string range $message 0 300]"
    }
    if {[catch {exec vvp -n $binary 2>@1} text]} {
        error "vvp: [string range $text 0 300]"
    }
    model::icarus_output $text {code samples harmonic change difference}
    write_text [file join $case_folder tb.log] $text
    return [model::record_run $text]
}

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
set failures 0
set origin "model, $corner parameters"
set header "# written by make model-records (benches/model_records.tcl) from the $origin"

# THD against level, 1 kHz into 32 ohm and 100 pF
set level_rows {}
set level_data [list "$header" "# level_vpp thd_db"]
foreach level {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6} {
    if {[catch {
        set run [run_case level_$level [dict create STEP 50000 LEVEL $level FREQUENCY 1.0e3 SETTLE 1 PERIODS 1]]
        set thd [model::thd_db [dict get $run harmonics]]
        lappend level_rows [format "| %.1f | %.3f | %.1f | %s |" $level [model::fundamental_vpp $run] $thd \
            [expr {$thd <= -60 ? "met" : "missed"}]]
        lappend level_data [format "%.2f %.3f" $level $thd]
    } message]} {
        lappend level_rows [format "| %.1f | | | run failed: %s |" $level $message]
        incr failures
    }
}

# THD against frequency, 1.0 Vpp into 32 ohm and 100 pF
set frequency_rows {}
set frequency_data [list "$header" "# frequency_hz thd_db"]
foreach frequency {100 200 500 1000 2000 5000 10000 20000} {
    if {[catch {
        set run [run_case frequency_$frequency [dict create STEP 50000 LEVEL 1.0 FREQUENCY $frequency.0 SETTLE 1 PERIODS 1]]
        set thd [model::thd_db [dict get $run harmonics]]
        lappend frequency_rows [format "| %d | %.3f | %.1f | %s |" $frequency [model::fundamental_vpp $run] $thd \
            [expr {$thd <= -60 ? "met" : "missed"}]]
        lappend frequency_data [format "%d %.3f" $frequency $thd]
    } message]} {
        lappend frequency_rows [format "| %d | | | run failed: %s |" $frequency $message]
        incr failures
    }
}

# LC from 1 to 2 and back during 0.5 Vpp at 1 kHz into 32 ohm and 1 nF
set change 0.25e-3
set return 0.75e-3
set step_rows {}
set step_data [list "$header" "# time_us out_difference_mv"]
if {[catch {
    set run [run_case class_step [dict create STEP 10000 LEVEL 0.5 FREQUENCY 1.0e3 CLOAD 1.0e-9 \
        CLASS 1 NEW_CLASS 2 CHANGE $change RETURN $return SETTLE 0 PERIODS 1]]
    if {[llength [dict get $run changes]] != 2} {
        error "the testbench printed [llength [dict get $run changes]] changes, not 2"
    }
    foreach label {"1 to 2" "2 to 1"} at [list $change $return] result [dict get $run changes] {
        lassign $result worst last_miss
        if {$last_miss < 0} {
            set settle "within 1 mV throughout"
        } else {
            set settle [format "%.2f" [expr {($last_miss - $at) * 1e6}]]
        }
        lappend step_rows [format "| %s | %.2f | %s |" $label [expr {$worst * 1e3}] $settle]
    }
    foreach point [dict get $run differences] {
        lassign $point time value
        lappend step_data [format "%.3f %.4f" [expr {($time - $change) * 1e6}] [expr {$value * 1e3}]]
    }
} message]} {
    lappend step_rows "| 1 to 2 and back | | run failed: $message |"
    incr failures
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
write_text [file join $doc model_thd_level.txt] "[join $level_data \n]\n"
write_text [file join $doc model_thd_frequency.txt] "[join $frequency_data \n]\n"
write_text [file join $doc model_class_step.txt] "[join $step_data \n]\n"

set channel [open [file join $here model_records.md.in] r]
set template [read $channel]
close $channel
set text [string map [list @CORNER@ $corner @LEVEL@ [join $level_rows \n] \
    @FREQUENCY@ [join $frequency_rows \n] @STEP@ [join $step_rows \n]] $template]
write_text [file join $doc model_records.md] $text
puts "model_records: doc/model_records.md written, $failures runs failed"
exit [expr {$failures > 0}]
