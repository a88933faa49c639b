# ============================================================================
# plots.tcl : datasheet plots from signoff sim runs
# ============================================================================
# usage: tclsh plots/plots.tcl OUTPUT_FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root plots chart.tcl]
source [file join $root benches lib margins.tcl]
cd $root

proc fail {message} {
    puts stderr "plots: error: $message"
    exit 1
}

if {$argc != 1} {
    fail "usage: tclsh plots/plots.tcl OUTPUT_FOLDER"
}
set out [file normalize [lindex $argv 0]]
set keep [file join $root build plots]
file mkdir $out $keep

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# A missed row ends signoff sim with 1, so its output decides instead: every
# file that a chart reads must be there afterwards.
proc simulate {bench corner copies} {
    global keep
    catch {exec signoff sim signoff/piccolo.toml $bench --corner $corner --samples 0 -j 4 2>@1} log
    set channel [open [file join $keep $bench.$corner.log] w]
    puts $channel $log
    close $channel
    set folder [file join build signoff piccolo.sim.$bench spec]
    foreach {from to} $copies {
        set source [file join $folder $from]
        if {![file readable $source]} {
            fail "signoff sim $bench --corner $corner left no $from; see $keep/$bench.$corner.log"
        }
        file copy -force $source [file join $keep $to]
    }
}

simulate loop tt {
    values.csv                          loop.tt.csv
    loop/tt_cload_1p_line_0/loop.data   loop.tt.1p.data
    loop/tt_cload_10n_line_0/loop.data  loop.tt.10n.data
}
simulate loop ff_cold {values.csv loop.ff_cold.csv}
simulate psrr tt {psrr/tt/psrr.data psrr.tt.data}
simulate noise tt {noise/tt_line_0/noise.data noise.tt.0.data noise/tt_line_1/noise.data noise.tt.1.data}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
# pm against cload for one range, from signoff's values.csv
proc margin_points {csv line} {
    set channel [open $csv r]
    set points {}
    foreach row [lrange [split [read $channel] "\n"] 1 end] {
        if {![regexp {^pm,"?\S+ cload=(\S+) line=(\S+?)"?,([-0-9.eE+]+),deg,} $row -> cload range value]} continue
        if {$range != $line} continue
        lappend points [list [settle_number $cload] $value]
    }
    close $channel
    if {[llength $points] < 2} {
        fail "$csv has no pm rows for line $line"
    }
    return [concat {*}[lsort -real -index 0 $points]]
}

proc settle_number {word} {
    set scales {p 1e-12 n 1e-9 u 1e-6}
    if {![regexp {^([0-9.]+)([pnu])$} $word -> mantissa suffix]} {
        fail "load '$word' is not in p, n or u"
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

# two-column file: frequency and a real value from wrdata, or a level and a
# value from a record, whose lines starting with # are skipped with comments
proc real_points {path {comments 0}} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set points {}
    foreach line [split [read $channel] "\n"] {
        if {$comments && [string match "#*" $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] || ![string is double -strict [lindex $fields 1]]} {
            fail "$path: cannot read the line '$line'"
        }
        lappend points {*}$fields
    }
    close $channel
    return $points
}

# ----------------------------------------------------------------------------
# Charts
# ----------------------------------------------------------------------------
set blue   "#1f60c0"
set orange "#e07000"
set green  "#208040"
set purple "#8040a0"

# phase margin against load
chart::draw [file join $out pm_vs_load.png] "Phase margin against load, extracted core" \
    "load capacitance (F)" "deg" [list \
        [list "tt, headphone"      $blue   [margin_points $keep/loop.tt.csv 0.0]] \
        [list "tt, line-out"       $green  [margin_points $keep/loop.tt.csv 1.0]] \
        [list "ff_cold, headphone" $orange [margin_points $keep/loop.ff_cold.csv 0.0]] \
        [list "ff_cold, line-out"  $purple [margin_points $keep/loop.ff_cold.csv 1.0]]] \
    -xlog 1 -yrange {40 95} -limit {45 "45 deg"}

# loop gain and phase
set gains {}
set phases {}
foreach load {1p 10n} colour [list $blue $orange] {
    if {[catch {margins::polar [margins::read_data $keep/loop.tt.$load.data]} polar]} {
        fail $polar
    }
    lassign $polar frequencies magnitudes angles
    set gain {}
    set phase {}
    foreach f $frequencies g $magnitudes p $angles {
        lappend gain $f $g
        lappend phase $f $p
    }
    lappend gains  [list "$load, class [expr {$load eq {1p} ? 0 : 3}]" $colour $gain]
    lappend phases [list "$load, class [expr {$load eq {1p} ? 0 : 3}]" $colour $phase]
}
chart::draw [file join $out loop_gain.png] "Loop gain at tt, headphone, extracted core" \
    "frequency (Hz)" "dB" $gains -xlog 1 -xrange {10 1e9} -yrange {-60 100} -limit {0 "0 dB"}
chart::draw [file join $out loop_phase.png] "Loop phase at tt, headphone, extracted core" \
    "frequency (Hz)" "deg" $phases -xlog 1 -xrange {10 1e9} -limit {-180 "-180 deg"}

# supply rejection
if {[catch {margins::read_data $keep/psrr.tt.data} ripple]} {
    fail $ripple
}
set psrr {}
foreach point $ripple {
    lassign $point frequency real imaginary
    lappend psrr $frequency [expr {-20 * log10(hypot($real, $imaginary))}]
}
chart::draw [file join $out psrr.png] "Supply rejection at tt, 32 ohm with 100 pF, extracted core" \
    "frequency (Hz)" "dB" [list [list "VDD to OUT" $blue $psrr]] -xlog 1 -yrange {-20 90}

# output noise density
set noise {}
foreach line {0 1} colour [list $blue $green] name {headphone line-out} {
    set density {}
    foreach {frequency value} [real_points $keep/noise.tt.$line.data] {
        lappend density $frequency [expr {$value * 1e9}]
    }
    lappend noise [list $name $colour $density]
}
chart::draw [file join $out noise.png] "Output noise density at tt, schematic" \
    "frequency (Hz)" "nV/rtHz" $noise -xlog 1

# THD against output level, from the model's record, which make
# model-records writes. Below 1.0 Vpp the model is linear and its
# THD is its numerical floor near -290 dB, which is drawn at the chart's
# floor of -120 dB.
set thd {}
foreach {level value} [real_points [file join $root doc model_thd_level.txt] 1] {
    lappend thd $level [expr {max($value, -120.0)}]
}
if {[llength $thd] < 4} {
    fail "doc/model_thd_level.txt holds fewer than two levels"
}
chart::draw [file join $out thd_level.png] "THD at 1 kHz into 32 ohm, model at tt, floor drawn at -120 dB" \
    "output level (Vpp)" "dB" [list [list "model" $blue $thd]] \
    -yrange {-120 0}
