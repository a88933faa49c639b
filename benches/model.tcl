# ============================================================================
# model.tcl : real-number model against the transistors' loop
# ============================================================================
# usage: tclsh benches/model.tcl ?-with NETLIST ...?

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib margins.tcl]
source [file join $here lib model_fit.tcl]

proc fail {message} {
    puts "model: error: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# deck body without its title line and .end
proc deck_body {path} {
    set lines [lrange [split [read_text $path] "\n"] 1 end]
    set kept {}
    foreach line $lines {
        if {[string tolower [string trim $line]] ne ".end"} {
            lappend kept $line
        }
    }
    return [join $kept "\n"]
}

proc run_ngspice {deck log} {
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh [file dirname $deck] $deck >& $log} message]} {
        fail "ngspice failed on $deck: [string range $message 0 200]"
    }
    set text [read_text $log]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)\M|failed|aborted|singular matrix|timestep too small|no such vector|redefinition} $line]} {
            fail "ngspice on $deck: [string trim $line]"
        }
    }
    return $text
}

proc printed {text names} {
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
            fail "$name is not printed once as a number"
        }
        dict set values $name [lindex $found 1]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Arguments and environment
# ----------------------------------------------------------------------------
set extra {}
while {[lindex $argv 0] eq "-with"} {
    if {[llength $argv] < 2 || ![file readable [lindex $argv 1]]} {
        fail "-with needs a readable netlist, not '[lindex $argv 1]'"
    }
    lappend extra ".include [file normalize [lindex $argv 1]]"
    set argv [lrange $argv 2 end]
}
if {[llength $argv]} {
    fail "usage: tclsh benches/model.tcl ?-with NETLIST ...?"
}
set header  [file normalize [need_env SIGNOFF_HEADER]]
set cells   [file normalize [need_env SIGNOFF_NETLIST]]
set folder  [file normalize [need_env SIGNOFF_DIR]]
set vdd     [need_env SIGNOFF_VDD]
set line    [expr {[info exists env(SIGNOFF_LINE)] ? $env(SIGNOFF_LINE) : 0}]
if {$line ne "0" && $line ne "1"} {
    fail "line is '$line', not 0 or 1"
}

set ctrl_source [file join $root model ctrl_model.sv]
if {![file readable $ctrl_source]} {
    fail "ctrl_model source $ctrl_source is missing"
}

# The sign-off netlist comes first, because ngspice keeps the first
# definition of a subcircuit, and the header last.
proc deck_text {title body} {
    global header cells extra root
    return "$title\n.include $cells\n[join $extra \n]\n.include [file join $root netlist wires.spice]\n$body\n.include $header\n.end"
}

# ----------------------------------------------------------------------------
# Operating point of the leaf cells, both ranges
# ----------------------------------------------------------------------------
set op_deck [file join $folder model_op.sp]
write_text $op_deck [deck_text "* model: operating point" [deck_body [file join $here model_op.sp]]]
set op_names {vref inn_0 o1_0 o2_0 out_0 inn_1 o1_1 o2_1 out_1}
set op [printed [run_ngspice $op_deck [file join $folder model_op.log]] $op_names]
foreach range {0 1} {
    set vref [dict get $op vref]
    if {abs([dict get $op inn_$range] - $vref) > 0.01 || abs([dict get $op out_$range] - $vref) > 0.05} {
        fail "range $range is not at its operating point: INN [dict get $op inn_$range], OUT [dict get $op out_$range] V"
    }
}

# ----------------------------------------------------------------------------
# Two-ports, damping and capacitors
# ----------------------------------------------------------------------------
if {[catch {model::mim_units [read_text [file join $root netlist core.spice]]} units]} {
    fail $units
}
set sizes [lsort -unique [lmap unit $units {lrange $unit 3 4}]]

set cards {}
set vectors {}
set params {}
foreach name $op_names {
    lappend params ".param $name = [dict get $op $name]"
}
# fixture cards: name, subcircuit, port levels, extra parameters
foreach range {0 1} {
    foreach {stage cell first second} {gm1 fix_gm1 inn o1  gm2 fix_gm2 o1 o2  gm3 fix_gm3 o2 out} {
        foreach drive {a b} {
            set name ${stage}${drive}_$range
            set more [expr {$stage eq "gm1" ? " vref={vref}" : ""}]
            lappend cards "x$name vdd ${name}_1 ${name}_2 $cell range=$range$more"
            lappend cards "v${name}_1 ${name}_1 0 dc {${first}_$range} ac [expr {$drive eq "a"}]"
            lappend cards "v${name}_2 ${name}_2 0 dc {${second}_$range} ac [expr {$drive eq "b"}]"
            lappend vectors i(v${name}_1) i(v${name}_2)
        }
    }
    foreach class {0 1 2 3} {
        set name damp${class}_$range
        lappend cards "x$name vdd $name fix_damp range=$range class=$class"
        lappend cards "v$name $name 0 dc {o2_$range} ac 1"
        lappend vectors i(v$name)
    }
}
set index 0
foreach size $sizes {
    lassign $size w l
    lappend cards "xmim$index mim$index 0 sky130_fd_pr__cap_mim_m3_1 W=$w L=$l MF=1"
    lappend cards "vmim$index mim$index 0 dc 0 ac 1"
    lappend vectors i(vmim$index)
    incr index
}
# rfb: drive IN, then OUT, with INN held
foreach {name drive} {rfin in rfout out} {
    lappend cards "x$name 0 ${name}_in ${name}_inn ${name}_out rfb"
    lappend cards "v${name}_in ${name}_in 0 dc {vref} ac [expr {$drive eq "in"}]"
    lappend cards "v${name}_inn ${name}_inn 0 dc {vref}"
    lappend cards "v${name}_out ${name}_out 0 dc {vref} ac [expr {$drive eq "out"}]"
    lappend vectors i(v${name}_inn)
}
set sweep_data [file join $folder model_blocks.data]
file delete -force $sweep_data
set control [list .control "set num_threads=1" "ac dec 5 10k 10meg" "set wr_singlescale" \
    "wrdata $sweep_data [join $vectors { }]" .endc]
set blocks_deck [file join $folder model_blocks.sp]
write_text $blocks_deck [deck_text "* model: leaf-cell two-ports" \
    "[deck_body [file join $here model_blocks.sp]]\n[join $params \n]\n[join $cards \n]\n[join $control \n]"]
run_ngspice $blocks_deck [file join $folder model_blocks.log]

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
if {[catch {
    set sweep [model::read_sweep $sweep_data $vectors]
    set amp [dict create]
    foreach range {0 1} {
        set suffix [expr {$range ? "LINE" : "HEADPHONE"}]
        set stages [dict create]
        foreach {stage sign} {gm1 1 gm2 1} {
            set fit {}
            foreach frequency [list $model::low $model::mid] {
                set ports {}
                foreach drive {a b} {
                    foreach port {1 2} {
                        lappend ports [model::at $sweep i(v${stage}${drive}_${range}_$port) $frequency]
                    }
                }
                lappend fit [model::two_port {*}$ports]
            }
            if {[catch {model::stage {*}$fit $sign} result]} {
                error "$stage, range $range: $result"
            }
            dict set stages $stage $result
        }
        set gm1 [dict get $stages gm1]
        set gm2 [dict get $stages gm2]
        dict set amp GM1_$suffix  [dict get $gm1 gm]
        dict set amp GM2_$suffix  [dict get $gm2 gm]
        dict set amp GO1_$suffix  [expr {[dict get $gm1 gout] + [dict get $gm2 gin]}]
        dict set amp GO2_$suffix  [dict get $gm2 gout]
        dict set amp CO1N_$suffix [expr {[dict get $gm1 cout] + [dict get $gm2 cin]}]
        dict set amp CO2_$suffix  [dict get $gm2 cout]
        dict set amp CF2_$suffix  [dict get $gm2 cf]
        if {$range == $line} {
            set cin [dict get $gm1 cin]
        }
        foreach {name value} [list "gm1's input capacitance" [dict get $gm1 cin] \
                                  "the capacitance at O1" [dict get $amp CO1N_$suffix] \
                                  "gm2's capacitance at O2" [dict get $amp CO2_$suffix]] {
            if {$value <= 0} {
                error [format "range %s: %s comes out at %.3g F, not positive" $range $name $value]
            }
        }
        # gm2's cascoded output leaves y12 at the AC solve's noise, about 1e-24 F
        if {[dict get $gm2 cf] < -1e-15} {
            error [format "range %s: gm2's coupling capacitance comes out at %.3g F, not positive" $range [dict get $gm2 cf]]
        }

        # classab with gm3 over the whole sweep
        set rows {}
        foreach point [dict get $sweep i(vgm3a_${range}_1)] {
            set frequency [lindex $point 0]
            set ports {}
            foreach drive {a b} {
                foreach port {1 2} {
                    lappend ports [model::at $sweep i(vgm3${drive}_${range}_$port) $frequency]
                }
            }
            lappend rows [list $frequency {*}[model::two_port {*}$ports]]
        }
        if {[catch {model::class_ab_check [model::class_ab $rows]} ab]} {
            error "classab with gm3, range $range: $ab"
        }
        dict set amp AB_F0_$suffix [dict get $ab f0]
        dict set amp AB_Q_$suffix  [dict get $ab q]
        foreach {entry name} {in IN rev REV fwd FWD out OUT} {
            dict set amp Y3${name}_G_$suffix  [dict get $ab g_$entry]
            dict set amp Y3${name}_C_$suffix  [dict get $ab c_$entry]
            dict set amp AB_${name}_R0_$suffix [dict get $ab r0_$entry]
            dict set amp AB_${name}_R1_$suffix [dict get $ab r1_$entry]
        }
        set o2 [expr {[dict get $amp CO2_$suffix] + [dict get $ab c_in]}]
        puts [format "model: range %s, class-AB pole pair %.3f MHz, q %.3f, fit within %.1f%%, O2 %.3f pF" \
            $range [expr {[dict get $ab f0] / 1e6}] [dict get $ab q] \
            [expr {100 * max([dict get $ab error_in], [dict get $ab error_rev], [dict get $ab error_fwd], [dict get $ab error_out])}] \
            [expr {$o2 * 1e12}]]

        foreach class {0 1 2 3} {
            set points {}
            foreach frequency [list $model::low 1e5 $model::mid $model::high] {
                set value [model::at $sweep i(vdamp${class}_$range) $frequency]
                lappend points [list $frequency [list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]]]
            }
            if {[catch {model::damping $points} damping]} {
                error "damping class $class, range $range: $damping"
            }
            dict set amp GD${class}_$suffix [dict get $damping gd]
            dict set amp TD${class}_$suffix [dict get $damping tau]
            dict set amp GP${class}_$suffix [dict get $damping gp]
            dict set amp CP${class}_$suffix [dict get $damping cp]
        }
    }

    set unit_farads [dict create]
    set index 0
    foreach size $sizes {
        lassign [model::at $sweep i(vmim$index) $model::mid] re im
        dict set unit_farads $size [expr {abs($im) / (2 * $model::pi * $model::mid)}]
        incr index
    }
    set caps [model::compensation $units $unit_farads]
    dict for {name value} $caps {
        dict set amp [string toupper $name] $value
    }

    set rin [expr {1.0 / abs([lindex [model::at $sweep i(vrfin_inn) $model::low] 0])}]
    set rf  [expr {1.0 / abs([lindex [model::at $sweep i(vrfout_inn) $model::low] 0])}]
    dict set amp RLOAD [expr {$line ? 10e3 : 32.0}]
    dict set amp CLOAD 100e-12
    dict set amp RFEEDBACK [expr {$rin + $rf}]
    set network [dict create RIN $rin RF $rf CIN $cin]
} message]} {
    fail $message
}
write_text [file join $folder model_params.svh] \
    "// model parameters of corner $env(SIGNOFF_CORNER), written by benches/model.tcl\n[model::defparams amp $amp]\n[model::defparams net $network]"

# ----------------------------------------------------------------------------
# Model: open-loop tones in Icarus
# ----------------------------------------------------------------------------
# -s names the root, because Icarus would also run the uninstantiated
# piccolo_drive as a second root and double the run time
set binary [file join $folder model_tb.vvp]
if {[catch {exec iverilog -g2012 -s model_tb -I $folder -o $binary -P model_tb.RANGE=$line -P model_tb.CLASS=1 \
        -P model_tb.SUPPLY=$vdd [file join $root model piccolo_drive.sv] [file join $here model_tb.sv] \
        $ctrl_source 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $binary 2>@1} text]} {
    fail "vvp: [string range $text 0 400]"
}
write_text [file join $folder model_tb.log] $text
if {[catch {
    lassign [model::read_tones $text] seg rng tones
    if {$seg ne "0010" || $rng ne $line} {
        error "ctrl_model holds SEG $seg and RNG $rng, not class 1 in range $line"
    }
    set model_points [model::loop_points $tones]
    set model_ugb [margins::crossover $model_points]
} message]} {
    fail "model: $message"
}

# phase at the crossover, for the record only
lassign [margins::polar $model_points] frequencies gains phases
set model_pm [expr {180 + [margins::value_at $frequencies $phases $model_ugb]}]

# ----------------------------------------------------------------------------
# Transistors: the loop deck on the sign-off netlist
# ----------------------------------------------------------------------------
set loop_data [file join $folder loop.data]
file delete -force $loop_data
set held [list tclsh [file join $here held.tcl] [file join $here loop.sp] pm_deg]
if {[catch {exec {*}$held 2>@1} text]} {
    fail "loop deck: [string range $text 0 400]"
}
write_text [file join $folder loop_bench.log] $text
if {[catch {
    set transistor_ugb [margins::crossover [margins::read_data $loop_data]]
    set transistor_pm [dict get [printed $text pm_deg] pm_deg]
} message]} {
    fail "transistors: $message"
}

puts [format "model_ugb_mhz = %.4f" [expr {$model_ugb / 1e6}]]
puts [format "transistor_ugb_mhz = %.4f" [expr {$transistor_ugb / 1e6}]]
puts [format "model_pm_deg = %.2f" $model_pm]
puts [format "transistor_pm_deg = %.2f" $transistor_pm]
puts [format "ugb_err_pct = %.3f" [model::error_pct $model_ugb $transistor_ugb]]
