# ============================================================================
# run.tcl : damping and Miller sweep on the extracted core
# ============================================================================
# usage: tclsh sweep/run.tcl CORES > doc/damping_sweep.md
#
# signoff sim runs the loop bench once per corner and load on the extracted
# core. Each setting below then edits a copy of that run's netlist, or of
# its held control levels, and reruns the held deck with signoff's own
# ngspice start-up file from the same run.

source [file join [file dirname [info script]] .. benches lib margins.tcl]
source [file join [file dirname [info script]] .. benches lib settle.tcl]

set config  crossings/crossings.toml
set cores   [expr {$argc ? [lindex $argv 0] : 4}]
set corners {ss_cold ff_cold ff_hot_low}
set loads   {{32 4.7n} {32 10n} {1e12 4.7n} {1e12 10n}}
set root    build/sweep

# ----------------------------------------------------------------------------
# Edits of the extracted core
# ----------------------------------------------------------------------------
# Every edit works on device cards of the flat core, found by their nets.

proc scale_params {card names factor} {
    foreach name $names {
        if {[regexp -nocase "\\m$name=(\[0-9.eE+-\]+)" $card -> value]} {
            set card [regsub -nocase "\\m$name=\[0-9.eE+-\]+" $card "$name=[expr {$value * $factor}]"]
        }
    }
    return $card
}

# the given parameters of the cards that match pattern, times factor
proc scale_cards {cells pattern names factor} {
    set count 0
    set out {}
    foreach card [split $cells "\n"] {
        if {[regexp $pattern $card]} {
            set card [scale_params $card $names $factor]
            incr count
        }
        lappend out $card
    }
    if {$count == 0} { error "no card matches '$pattern'" }
    return [join $out "\n"]
}

# width (and junction areas) of the MOS cards that match pattern
proc scale_mos {cells pattern factor} {
    return [scale_cards $cells $pattern {w ad as} $factor]
}

proc drop_cards {cells pattern} {
    set out {}
    set count 0
    foreach card [split $cells "\n"] {
        if {[regexp $pattern $card]} { incr count; continue }
        lappend out $card
    }
    if {$count == 0} { error "no card matches '$pattern'" }
    return [join $out "\n"]
}

# The poly resistors between two nets, through nets that only resistors
# touch, get their length over factor.
proc scale_chain {cells from to factor} {
    set cards [split $cells "\n"]
    set touch [dict create]
    foreach card $cards {
        if {![regexp {^[Xx]\S+} $card]} continue
        set resistor [string match *res_high_po* $card]
        foreach net [lrange $card 1 2] {
            if {!$resistor} { dict set touch $net 1 }
        }
        if {!$resistor} {
            foreach net [lrange $card 3 4] { dict set touch $net 1 }
        }
    }
    set nets [list $from]
    set chain {}
    while {[llength $nets]} {
        set net [lindex $nets 0]
        set nets [lrange $nets 1 end]
        for {set i 0} {$i < [llength $cards]} {incr i} {
            set card [lindex $cards $i]
            if {![string match *res_high_po* $card] || $i in $chain} continue
            lassign $card name a b
            if {$a ne $net && $b ne $net} continue
            lappend chain $i
            set other [expr {$a eq $net ? $b : $a}]
            if {$other ne $to && ![dict exists $touch $other]} { lappend nets $other }
        }
    }
    if {[llength $chain] == 0} { error "no resistor from $from" }
    foreach i $chain {
        lset cards $i [scale_params [lindex $cards $i] {l} [expr {1.0 / $factor}]]
    }
    return [join $cards "\n"]
}

proc scale_mim {cells net factor} {
    return [scale_cards $cells "^X\\S+ $net \\S+ sky130_fd_pr__cap_mim" {w l} [expr {sqrt($factor)}]]
}

# damp_gp's unit: MD's fingers, the return's fingers and their resistors
set gp_md  {^X\S+ gp xdamp_gp_g xdamp_gp_mds }
set gp_ret {^X\S+ (gp IB_DAMP xdamp_gp_rss|xdamp_gp_rss IB_DAMP gp) }
# damp's class 3 unit at O2: MD3 and its four-deep return stack
set o2_md  {^X\S+ o2 xdamp_g3 xdamp_mds3 }
set o2_ret {^X\S+ (o2|xdamp_rs3|xdamp_ret3_s[123]) IB_DAMP (o2|xdamp_rs3|xdamp_ret3_s[123]) }

proc gp_unit {cells factor} {
    global gp_md gp_ret
    set cells [scale_mos $cells $gp_md $factor]
    set cells [scale_mos $cells $gp_ret $factor]
    return [scale_chain $cells xdamp_gp_rss xdamp_gp_rs $factor]
}

# damp_gp's enable held off: its logic sees class 3 deselected
proc gp_off {cells} {
    set out {}
    set count 0
    foreach card [split $cells "\n"] {
        if {[regexp {^X\S+ xdamp_gp_en} $card]} {
            set card [string map {" SEG3 " " VSS " " SEG_B3 " " VDD "} $card]
            incr count
        }
        lappend out $card
    }
    if {$count == 0} { error "no card of damp_gp's enable" }
    return [join $out "\n"]
}

proc o2_unit {cells factor} {
    global o2_md o2_ret
    if {$factor == 0} {
        set cells [drop_cards $cells $o2_md]
        return [drop_cards $cells {^X\S+ (o2 IB_DAMP xdamp_ret3_s3|xdamp_ret3_s3 IB_DAMP o2) }]
    }
    set cells [scale_mos $cells $o2_md $factor]
    return [scale_mos $cells $o2_ret $factor]
}

# every SEG held low and every SEG_B high
proc segments_low {held} {
    regsub -all -line {^(vheld_seg\d) (SEG\d) \S+ } $held {\1 \2 VSS } held
    regsub -all -line {^(vheld_seg_b\d) (SEG_B\d) \S+ } $held {\1 \2 VDD } held
    return $held
}

# name, then a script on cells and held
set settings {
    "as drawn"                      {}
    "every SEG low"                 {set held [segments_low $held]}
    "damp_gp off"                   {set cells [gp_off $cells]}
    "damp_gp GmD x 0.5"             {set cells [gp_unit $cells 0.5]}
    "damp_gp GmD x 2"               {set cells [gp_unit $cells 2.0]}
    "damp class 3 off"              {set cells [o2_unit $cells 0]}
    "damp class 3 GmD x 3"          {set cells [o2_unit $cells 3.0]}
    "large Miller x 0.5"            {set cells [scale_mim $cells ccx 0.5]}
    "large Miller x 0.75"           {set cells [scale_mim $cells ccx 0.75]}
    "large Miller x 1.5"            {set cells [scale_mim $cells ccx 1.5]}
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The core subcircuit of a run's netlist, and the rest around it
proc split_core {text} {
    set start [string first "\n.subckt core " $text]
    set end [string first "\n.ends" $text [expr {$start + 1}]]
    if {$start < 0 || $end < 0} { error "no subcircuit core" }
    return [list [string range $text 0 $start] [string range $text [expr {$start + 1}] $end] \
                 [string range $text [expr {$end + 1}] end]]
}

proc variant {run spice folder script} {
    lassign [split_core [settle::read_text [file join $run cells.spice] netlist]] head cells tail
    set held [settle::read_text [file join $run held.sp] deck]
    eval $script
    file mkdir $folder
    write_file [file join $folder cells.spice] "$head$cells$tail"
    file copy -force [file join $run header.spice] [file join $folder header.spice]
    regsub -all -line {^\.include .*/cells\.spice$} $held ".include [file normalize $folder]/cells.spice" held
    regsub -all -line {^\.include .*/header\.spice$} $held ".include [file normalize $folder]/header.spice" held
    write_file [file join $folder held.sp] $held
    file delete -force [file join $folder loop.data]
    exec sh -c {cd "$1" && HOME="$2" exec ngspice -b held.sp > held.log 2>&1} sh $folder [file normalize $spice]
    set points [margins::read_data [file join $folder loop.data]]
    return [list [margins::phase_margin $points] [margins::gain_margin $points]]
}

set results [dict create]
foreach corner $corners {
    set out [file join $root $corner]
    set command [list signoff sim $config loop --corner $corner --samples 0 -j $cores --out $out \
        --at line=0 --at rload=32,1e12 --at cload=4.7n,10n]
    if {[catch {exec {*}$command 2>@1} message]} {
        puts stderr $message
        error "signoff sim failed at $corner"
    }
    foreach load $loads {
        lassign $load rload cload
        set pattern [format "%s_cload_%s_line_0.0_rload_%s" $corner $cload [expr {$rload eq "32" ? "32.0" : "1000000000000.0"}]]
        set run [file join $out spec loop $pattern]
        if {![file isdirectory $run]} { error "no run folder $run" }
        set index 0
        foreach {name script} $settings {
            set figures [variant $run [file join $out spice] [file join $run sweep$index] $script]
            dict set results $corner $load $name $figures
            incr index
        }
    }
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
puts "# Damping and Miller sweep"
puts ""
puts "Generated by `make sweep` (sweep/run.tcl), which runs `signoff sim $config"
puts "loop` on the extracted core with the headphone range and class 3 at each"
puts "corner and load, then edits a copy of each run's netlist or held control"
puts "levels and reruns the same held deck under signoff's ngspice settings."
puts "Each cell gives the phase margin in degrees and the gain margin in dB."
puts "GmD scales MD's fingers and the return's with it, and the large Miller"
puts "capacitor (CCX, 10.1 pF as drawn) scales in area."
foreach corner $corners {
    puts ""
    puts "## $corner"
    puts ""
    set header "| setting |"
    set rule "|---|"
    foreach load $loads {
        lassign $load rload cload
        append header " $cload, [expr {$rload eq "32" ? "32 ohm" : "open"}] |"
        append rule "---|"
    }
    puts $header
    puts $rule
    foreach {name script} $settings {
        set line "| $name |"
        foreach load $loads {
            lassign [dict get $results $corner $load $name] pm gm
            append line [format " %.1f, %.1f |" $pm $gm]
        }
        puts $line
    }
}
