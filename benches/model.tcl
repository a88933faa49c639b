# ============================================================================
# model.tcl : real-number model against the transistors' loop
# ============================================================================
# usage: tclsh benches/model.tcl -cells DIR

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

proc run_icarus {name flags sources lines} {
    global folder
    set binary [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 -o $binary {*}$flags {*}$sources 2>@1} message] || [string trim $message] ne ""} {
        fail "iverilog ($name): [string range $message 0 400]"
    }
    if {[catch {exec vvp -n $binary 2>@1} text]} {
        fail "vvp ($name): [string range $text 0 400]"
    }
    write_text [file join $folder $name.log] $text
    if {[catch {model::icarus_output $text $lines} message]} {
        fail "vvp ($name): $message"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Arguments and environment
# ----------------------------------------------------------------------------
if {[llength $argv] != 2 || [lindex $argv 0] ne "-cells" || ![file isdirectory [lindex $argv 1]]} {
    fail "usage: tclsh benches/model.tcl -cells DIR"
}
set cell_folder [file normalize [lindex $argv 1]]
set header  [file normalize [need_env SIGNOFF_HEADER]]
set cells   [file normalize [need_env SIGNOFF_NETLIST]]
set folder  [file normalize [need_env SIGNOFF_DIR]]
set vdd     [need_env SIGNOFF_VDD]
set corner  [need_env SIGNOFF_CORNER]
set line    [expr {[info exists env(SIGNOFF_LINE)] ? $env(SIGNOFF_LINE) : 0}]
if {$line ne "0" && $line ne "1"} {
    fail "line is '$line', not 0 or 1"
}
set model_source [file join $root model piccolo_drive.sv]
set ctrl_source  [file join $root model ctrl_model.sv]
foreach path [list $model_source $ctrl_source] {
    if {![file readable $path]} {
        fail "model source $path is missing"
    }
}

# ----------------------------------------------------------------------------
# Leaf cells of the core
# ----------------------------------------------------------------------------
# Every cell that netlist/core.spice instantiates comes from the sign-off
# netlist or else from DIR/CELL.spice, so a cell added to the core (damp_gp
# at GP) is fitted as soon as its netlist is built.
set core_text [read_text [file join $root netlist core.spice]]
if {[catch {
    set leaves [model::leaf_cells $core_text]
    set defined [model::subckt_names [read_text $cells]]
} message]} {
    fail $message
}
set extra {}
foreach leaf $leaves {
    lassign $leaf instance cell nets
    if {$cell eq "core_wires" || $cell in $defined || ".include [file join $cell_folder $cell.spice]" in $extra} continue
    set path [file join $cell_folder $cell.spice]
    if {![file readable $path]} {
        fail "the core's $instance is a $cell, which neither the sign-off netlist nor $path defines"
    }
    if {$cell ni [model::subckt_names [read_text $path]]} {
        fail "$path does not define $cell"
    }
    lappend extra ".include $path"
}

# cells at GP other than the output stage, and the Miller cell at CCX
set gate_cells {}
set miller_cells {}
foreach leaf $leaves {
    lassign $leaf instance cell nets
    if {$cell in {classab gm3 core_wires}} continue
    if {"GP" in $nets} {lappend gate_cells $leaf}
    if {"CCX" in $nets} {lappend miller_cells $leaf}
}
if {[llength $miller_cells] == 0} {
    fail "the core has no cell at CCX to join the large Miller capacitor to O1"
}
puts [format "model: %d cell(s) at GP%s" [llength $gate_cells] \
    [expr {[llength $gate_cells] ? ": [join [lmap leaf $gate_cells {lindex $leaf 1}] {, }]" : ", so the GP damping is zero"}]]

# The sign-off netlist comes first, because ngspice keeps the first
# definition of a subcircuit, and the header last.
proc deck_text {title body} {
    global header cells extra root
    return "$title\n.include $cells\n[join $extra \n]\n.include [file join $root netlist wires.spice]\n$body\n.include $header\n.end"
}

# core nets as the fixtures name them
set fixture_nets [dict create VDD VDD VSS 0 RNG rng RNG_B rngb MIL mil MIL_B milb \
    IB_GM1 ib_gm1 IB_GM2 ib_gm2 IB_DAMP ib_damp IB_AB ib_ab]
foreach k {0 1 2 3} {
    dict set fixture_nets SEG$k seg$k
    dict set fixture_nets SEG_B$k segb$k
}

# ----------------------------------------------------------------------------
# Operating point of the leaf cells, both ranges
# ----------------------------------------------------------------------------
set core_ports {VDD VSS INP INN OUT SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3
    RNG RNG_B MIL MIL_B IB_GM1 IB_GM2 IB_DAMP IB_AB}
if {[catch {model::renamed_core $core_text leaf_core $core_ports} leaf_core]} {
    fail $leaf_core
}
set op_deck [file join $folder model_op.sp]
write_text $op_deck [deck_text "* model: operating point" "$leaf_core\n[deck_body [file join $here model_op.sp]]"]
set op_names {vref inn_0 o1_0 o2_0 gp_0 out_0 hold_0 inn_1 o1_1 o2_1 gp_1 out_1 hold_1}
foreach range {0 1} {
    foreach net {ib_gm1 ib_gm2 ib_damp ib_ab} {
        lappend op_names ${net}_$range
    }
}
set op [printed [run_ngspice $op_deck [file join $folder model_op.log]] $op_names]
set vref [dict get $op vref]
foreach range {0 1} {
    if {abs([dict get $op inn_$range] - $vref) > 0.01 || abs([dict get $op out_$range] - $vref) > 0.05} {
        fail "range $range is not at its operating point: INN [dict get $op inn_$range], OUT [dict get $op out_$range] V"
    }
}

# ----------------------------------------------------------------------------
# Two-ports, damping, capacitors and sweeps
# ----------------------------------------------------------------------------
if {[catch {model::mim_units $core_text} units]} {
    fail $units
}
set sizes [lsort -unique [lmap unit $units {lrange $unit 3 4}]]

# Fixtures of the Miller cell and of the cells at GP, from their instances.
# Their bias nets are held at the levels of the operating point, because
# the miller cell's mirrors take their gate from gm1's MPD and damp_gp's
# from damp's MREF, which a fixture of the cell alone lacks.
set held_levels [dict create]
foreach net {IB_GM1 IB_GM2 IB_DAMP IB_AB} {
    set name [string tolower $net]
    dict set held_levels $net "range ? ${name}_1 : ${name}_0"
}
proc fixture {name ports params cells} {
    global fixture_nets held_levels
    set passed {}
    foreach param $params {
        set key [lindex [split $param =] 0]
        lappend passed "$key={$key}"
    }
    set header [list \
        "xctl   seg0 seg1 seg2 seg3 segb0 segb1 segb2 segb3 rng rngb mil milb" \
        "+      held_controls [join $passed { }]"]
    set nets [dict filter $fixture_nets script {net node} {expr {![string match IB_* $net]}}]
    return [model::fixture_text $name $ports $params $header $cells $nets $held_levels]
}
if {[catch {
    set generated [fixture fix_miller {O1 CCX} {range=0 mil=0} $miller_cells]
    if {[llength $gate_cells]} {
        append generated "\n" [fixture fix_gate {GP} {range=0 class=1} $gate_cells]
    }
} message]} {
    fail $message
}

set cards {}
set vectors {}
set params {}
set gate_runs [dict create]
set gate_vector [dict create]
foreach name $op_names {
    lappend params ".param $name = [dict get $op $name]"
}
# fixture cards: name, subcircuit, port levels, extra parameters
foreach range {0 1} {
    foreach {stage cell first second} {gm1 fix_gm1 inn o1  gm2 fix_gm2 o1 o2  gm3 fix_gm3 o2 out} {
        foreach drive {a b} {
            set name ${stage}${drive}_$range
            set more [expr {$stage eq "gm1" ? " vref={vref}" : ""}]
            set gate [expr {$stage eq "gm3" ? " ${name}_gp" : ""}]
            lappend cards "x$name vdd ${name}_1 ${name}_2$gate $cell range=$range$more"
            lappend cards "v${name}_1 ${name}_1 0 dc {${first}_$range} ac [expr {$drive eq "a"}]"
            lappend cards "v${name}_2 ${name}_2 0 dc {${second}_$range} ac [expr {$drive eq "b"}]"
            lappend vectors i(v${name}_1) i(v${name}_2)
            if {$stage eq "gm3"} {
                lappend vectors v(${name}_gp)
            }
        }
    }
    # 1 A of AC into GP with O2 and OUT held
    set name gm3i_$range
    lappend cards "x$name vdd ${name}_1 ${name}_2 ${name}_gp fix_gm3 range=$range"
    lappend cards "v${name}_1 ${name}_1 0 dc {o2_$range}"
    lappend cards "v${name}_2 ${name}_2 0 dc {out_$range}"
    lappend cards "i$name 0 ${name}_gp dc 0 ac 1"
    lappend vectors i(v${name}_1) i(v${name}_2) v(${name}_gp)

    # The cells at GP are simulated once for each state of the controls
    # that they join, and classes that leave those alike share the run.
    foreach class {0 1 2 3} {
        set name damp${class}_$range
        lappend cards "x$name vdd $name fix_damp range=$range class=$class"
        lappend cards "v$name $name 0 dc {o2_$range} ac 1"
        lappend vectors i(v$name)
        if {[llength $gate_cells]} {
            set state [model::control_state [concat {*}[lmap leaf $gate_cells {lindex $leaf 2}]] $range $class 0]
            if {![dict exists $gate_runs $state]} {
                set name gate${class}_$range
                lappend cards "x$name vdd $name fix_gate range=$range class=$class"
                lappend cards "v$name $name 0 dc {gp_$range} ac 1"
                lappend vectors i(v$name)
                dict set gate_runs $state i(v$name)
            }
            dict set gate_vector ${class}_$range [dict get $gate_runs $state]
        }
    }

    # Miller cell, O1 and CCX held; with MIL low CCX sits where the
    # follower holds it
    foreach mil {0 1} {
        set level [expr {$mil ? "o1_$range" : "hold_$range"}]
        foreach drive {a b} {
            set name mil${mil}${drive}_$range
            lappend cards "x$name vdd ${name}_1 ${name}_2 fix_miller range=$range mil=$mil"
            lappend cards "v${name}_1 ${name}_1 0 dc {o1_$range} ac [expr {$drive eq "a"}]"
            lappend cards "v${name}_2 ${name}_2 0 dc {$level} ac [expr {$drive eq "b"}]"
            lappend vectors i(v${name}_1) i(v${name}_2)
        }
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
    "[deck_body [file join $here model_blocks.sp]]\n$generated\n[join $params \n]\n[join $cards \n]\n[join $control \n]"]
run_ngspice $blocks_deck [file join $folder model_blocks.log]

# Slow ramps instead of DC sweeps, which stall in gmin stepping at the
# output stage's ends: O2 of the output stage, with RL of either range, and
# INN of gm1 with O1 held. Each source starts at the operating point, rises
# to its top, falls to its bottom over 100 us and returns, and the fall is
# kept. At 18 mV/us the class-AB loop (about 40 ns) lags by under 1 mV.
proc ramp {name low level high} {
    return [format "%s pwl(0 %.6f 5u %.6f 55u %.6f 155u %.6f 205u %.6f)" $name $level $level $high $low $level]
}
set cards {}
set loads {32 10k}
set swing_vectors {v(sweep)}
lappend cards [ramp "vsweep sweep 0" 0.0 [dict get $op o2_0] $vdd]
foreach range {0 1} {
    foreach load $loads {
        set name so${range}_$load
        lappend cards "x$name vdd sweep $name ${name}_gp fix_gm3 range=$range"
        lappend cards "r$name $name vcom $load"
        lappend swing_vectors v($name)
    }
}
set input_vectors {v(swin)}
lappend cards [ramp "vswin swin 0" -0.3 0.0 0.3]
foreach range {0 1} {
    set name sg$range
    lappend cards "x$name vdd ${name}_inn ${name}_o1 fix_gm1 range=$range vref={vref}"
    lappend cards "v${name}_inn ${name}_inn swin dc {inn_$range}"
    lappend cards "v${name}_o1 ${name}_o1 0 dc {o1_$range}"
    lappend input_vectors i(v${name}_o1)
}
set ramp_data [file join $folder model_ramps.data]
file delete -force $ramp_data
set control [list .control "set num_threads=1" "tran 0.2u 155u 55u 0.2u" "set wr_singlescale" \
    "wrdata $ramp_data [join [concat $swing_vectors $input_vectors] { }]" .endc]
set ramps_deck [file join $folder model_ramps.sp]
write_text $ramps_deck [deck_text "* model: output stage and gm1 over their range" \
    "[deck_body [file join $here model_blocks.sp]]\n[join $params \n]\n[join $cards \n]\n[join $control \n]"]
run_ngspice $ramps_deck [file join $folder model_ramps.log]

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
if {[catch {
    set sweep [model::read_sweep $sweep_data $vectors]
    set ramps [model::read_table $ramp_data [concat $swing_vectors $input_vectors]]
    set swing [model::falling [dict get $ramps v(sweep)] $ramps [lrange $swing_vectors 1 end]]
    set input [model::falling [dict get $ramps v(swin)] $ramps [lrange $input_vectors 1 end]]
    set amp [dict create]
    foreach range {0 1} {
        set suffix [expr {$range ? "LINE" : "HEADPHONE"}]

        # gm1 and gm2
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
        dict set amp CIN_$suffix  [dict get $gm1 cin]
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

        # classab with gm3 over the whole sweep, then GP from the same pole
        # pair: its level per volt at O2 and OUT (o2, out), its impedance to
        # a current J pushed in (z) and the port currents that J gives
        # (ko2, kout)
        set rows {}
        set gates {}
        foreach point [dict get $sweep i(vgm3a_${range}_1)] {
            set frequency [lindex $point 0]
            set ports {}
            foreach drive {a b} {
                foreach port {1 2} {
                    lappend ports [model::at $sweep i(vgm3${drive}_${range}_$port) $frequency]
                }
            }
            lappend rows [list $frequency {*}[model::two_port {*}$ports]]
            set row [list $frequency]
            foreach vector [list v(gm3a_${range}_gp) v(gm3b_${range}_gp) v(gm3i_${range}_gp)] {
                lappend row [model::at $sweep $vector $frequency]
            }
            foreach port {1 2} {
                lassign [model::at $sweep i(vgm3i_${range}_$port) $frequency] re im
                lappend row [list [expr {-$re}] [expr {-$im}]]
            }
            lappend gates $row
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

        # GP's level per volt at O2 and OUT goes through the class-AB pair.
        # OUT's entry is 15 to 100 times smaller than O2's at DC, and in the
        # headphone range, where the units at GP conduct, OUT moves less
        # than O2, so its miss is judged against O2's entry. J's entries
        # (z, ko2, kout) take a pair of their own, because at ss_cold the
        # class-AB pair misses z by 16%.
        set levels [lmap row $gates {lrange $row 0 2}]
        set pushed [lmap row $gates {concat [lindex $row 0] [lrange $row 3 5]}]
        set gate [model::ab_transfer $levels [dict get $ab f0] [dict get $ab q] {o2 out} {} {out o2}]
        if {[catch {model::own_transfer $pushed {z ko2 kout} {z} "GP"} kick]} {
            error "GP, range $range: $kick"
        }
        set gate [dict merge $gate $kick]
        dict set amp GATE_F0_$suffix [dict get $kick f0]
        dict set amp GATE_Q_$suffix  [dict get $kick q]
        set worst 0.0
        foreach {entry name} {o2 O2 out OUT z Z ko2 KO2 kout KOUT} {
            foreach term {d0 d1 r0 r1} {
                dict set amp GATE_${name}_[string toupper $term]_$suffix [dict get $gate ${term}_$entry]
            }
            set worst [expr {max($worst, [dict get $gate error_$entry])}]
        }
        puts [format "model: range %s, GP from the class-AB pole pair within o2 %.1f, out %.1f%% (of o2), and from its own pair %.3f MHz, q %.3f, within %s%%" \
            $range [expr {100 * [dict get $gate error_o2]}] [expr {100 * [dict get $gate error_out]}] \
            [expr {[dict get $kick f0] / 1e6}] [dict get $kick q] \
            [join [lmap entry {z ko2 kout} {format "%s %.1f" $entry [expr {100 * [dict get $gate error_$entry]}]}] {, }]]

        # damping at O2 and at GP
        foreach class {0 1 2 3} {
            foreach {prefix node} {"" damp GATE_ gate} {
                if {$node eq "gate" && [llength $gate_cells] == 0} {
                    set damping [dict create gd 0.0 tau 0.0 gp 0.0 cp 0.0]
                } else {
                    set vector [expr {$node eq "gate" ? [dict get $gate_vector ${class}_$range] : "i(vdamp${class}_$range)"}]
                    set points {}
                    foreach frequency [list $model::low 1e5 $model::mid $model::high] {
                        set value [model::at $sweep $vector $frequency]
                        lappend points [list $frequency [list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]]]
                    }
                    if {[catch {model::damping $points [expr {$node eq "gate"}]} damping]} {
                        error "$node class $class, range $range: $damping"
                    }
                }
                dict set amp ${prefix}GD${class}_$suffix [dict get $damping gd]
                dict set amp ${prefix}TD${class}_$suffix [dict get $damping tau]
                dict set amp ${prefix}GP${class}_$suffix [dict get $damping gp]
                dict set amp ${prefix}CP${class}_$suffix [dict get $damping cp]
            }
        }
        # The fit of GP acts only through a unit at GP that some class
        # switches on, so it is judged only then.
        set gate_units [lmap class {0 1 2 3} {dict get $amp GATE_GD${class}_$suffix}]
        if {[tcl::mathfunc::max {*}$gate_units] > 0} {
            puts [format "model: range %s, GP damping per class %s uS" $range \
                [join [lmap unit $gate_units {format %.1f [expr {1e6 * $unit}]}] {, }]]
            if {$worst > $model::ab_error} {
                error [format "range %s: GP misses its fit by %.1f%%, more than %.0f%%" \
                    $range [expr {100 * $worst}] [expr {100 * $model::ab_error}]]
            }
        }

        # Miller cell, both states
        foreach mil {0 1} {
            set fit {}
            foreach frequency [list $model::low $model::mid] {
                set ports {}
                foreach drive {a b} {
                    foreach port {1 2} {
                        lappend ports [model::at $sweep i(vmil${mil}${drive}_${range}_$port) $frequency]
                    }
                }
                lappend fit [model::two_port {*}$ports]
            }
            if {[catch {model::admittance {*}$fit} miller]} {
                error "miller, MIL $mil, range $range: $miller"
            }
            foreach name {11 12 21 22} {
                dict set amp MILLER${mil}_G${name}_$suffix [dict get $miller g$name]
                dict set amp MILLER${mil}_C${name}_$suffix [dict get $miller c$name]
            }
        }

        # output limits, from RL of 32 ohm for the current and 10 kohm for
        # the swing
        set vss 0.0
        set vcom [expr {$vdd / 2.0}]
        set limits [model::output_limits [dict get $swing v(so${range}_32)] 32.0 $vcom $vdd $vss]
        dict set amp IOUT_SOURCE_$suffix [dict get $limits source]
        dict set amp IOUT_SINK_$suffix   [dict get $limits sink]
        set limits [model::output_limits [dict get $swing v(so${range}_10k)] 10e3 $vcom $vdd $vss]
        dict set amp HEADROOM_HIGH_$suffix [dict get $limits high]
        dict set amp HEADROOM_LOW_$suffix  [dict get $limits low]

        # nonlinear part with the range's own load
        set rl [expr {$range ? 10e3 : 32.0}]
        set load [expr {$range ? "10k" : "32"}]
        set conductance [expr {1.0 / $rl + [dict get $ab g_out] + [dict get $ab r0_out]}]
        set bend [model::nonlinearity [dict get $swing sweep] [dict get $swing v(so${range}_$load)] \
            [dict get $op o2_$range] $conductance]
        set index 0
        foreach v [dict get $bend v] i [dict get $bend i] {
            dict set amp NL_V${index}_$suffix $v
            dict set amp NL_I${index}_$suffix $i
            incr index
        }

        # gm1's largest output current
        set slew [model::current_limits [dict get $input i(vsg${range}_o1)]]
        dict set amp I1_UP_$suffix   [dict get $slew up]
        dict set amp I1_DOWN_$suffix [dict get $slew down]

        puts [format "model: range %s, output %.1f mA out and %.1f mA in, %.3f and %.3f V from the rails, O2 %.3f to %.3f V about its level; gm1 %.2f and %.2f uA" \
            $range [expr {1e3 * [dict get $amp IOUT_SOURCE_$suffix]}] [expr {1e3 * [dict get $amp IOUT_SINK_$suffix]}] \
            [dict get $amp HEADROOM_HIGH_$suffix] [dict get $amp HEADROOM_LOW_$suffix] \
            [lindex [dict get $bend v] 0] [lindex [dict get $bend v] end] \
            [expr {1e6 * [dict get $slew up]}] [expr {1e6 * [dict get $slew down]}]]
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

    dict set amp RIN [expr {1.0 / abs([lindex [model::at $sweep i(vrfin_inn) $model::low] 0])}]
    dict set amp RF  [expr {1.0 / abs([lindex [model::at $sweep i(vrfout_inn) $model::low] 0])}]
} message]} {
    fail $message
}

# The file that piccolo_drive includes, which must set every name of its
# built-in set and no other. It is written first, to be read when it does not.
set params_file [file join $folder model_params.svh]
if {[catch {model::params_text $amp} text]} {
    fail $text
}
write_text $params_file "// model parameters of corner $corner, written by benches/model.tcl\n$text"
if {[catch {model::same_names [model::read_params $text] [model::builtin_params [read_text $model_source]]} message]} {
    fail $message
}

# ----------------------------------------------------------------------------
# Model: tones through piccolo_drive in Icarus
# ----------------------------------------------------------------------------
# The loop stays closed. With IN driven, the loop gain comes from OUT / IN
# and the network's ratio Rf / Rin (model::loop_points).
set rload [expr {$line ? 10e3 : 32.0}]
set flags [list -DPICCOLO_DRIVE_PARAMS -I $folder]
set text [run_icarus model_tb [concat $flags [list -s model_tb -P model_tb.RANGE=$line \
    -P model_tb.SUPPLY=$vdd -P model_tb.RLOAD=$rload]] \
    [list $model_source [file join $here model_tb.sv] $ctrl_source] {code tone samples}]
set ratio [expr {[dict get $amp RF] / [dict get $amp RIN]}]
set model_ugb [dict create]
set model_pm [dict create]
if {[catch {
    foreach {name class} {light 0010 heavy 1000} {
        lassign [model::read_tones $text $name] seg rng mil tones
        set wanted [expr {$line || $class eq "1000"}]
        if {$seg ne $class || $rng ne $line || $mil ne $wanted} {
            error "ctrl_model holds SEG $seg, RNG $rng and MIL $mil for $name, not $class, $line and $wanted"
        }
        set points [model::loop_points $tones $ratio]
        dict set model_ugb $name [margins::crossover $points]
        lassign [margins::polar $points] frequencies gains phases
        dict set model_pm $name [expr {180 + [margins::value_at $frequencies $phases [dict get $model_ugb $name]]}]
    }
} message]} {
    fail "model: $message"
}

# THD at the THD row's point: 1 kHz, 1.0 Vpp into 32 ohm with 100 pF, class 1,
# headphone range
if {$line == 0} {
    set text [run_icarus model_thd [concat $flags [list -s model_records_tb -P model_records_tb.STEP=100000 \
        -P model_records_tb.SUPPLY=$vdd -P model_records_tb.LEVEL=1.0 -P model_records_tb.FREQUENCY=1.0e3 \
        -P model_records_tb.RLOAD=32.0 -P model_records_tb.CLOAD=100.0e-12 -P model_records_tb.CLASS=1 \
        -P model_records_tb.RANGE=0 -P model_records_tb.SETTLE=1 -P model_records_tb.PERIODS=1]] \
        [list $model_source [file join $here model_records_tb.sv] $ctrl_source] {code samples harmonic}]
    if {[catch {
        set run [model::record_run $text]
        set thd [model::thd_db [dict get $run harmonics]]
        set level [model::fundamental_vpp $run]
        if {abs($level - 1.0) > 0.02} {
            error [format "OUT carries %.3f Vpp, not 1.0" $level]
        }
    } message]} {
        fail "model THD: $message"
    }
}

# ----------------------------------------------------------------------------
# Transistors: the loop deck on the sign-off netlist, 100 pF and 10 nF
# ----------------------------------------------------------------------------
# The 10 nF deck is the loop deck with its load changed and its includes
# made absolute. Each deck runs in a folder of its own, and held.tcl sets
# ctrl's class from the load that it is given.
proc transistor_loop {deck cload subfolder} {
    global here folder
    set run_folder [file join $folder $subfolder]
    file mkdir $run_folder
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $run_folder
    set ::env(SIGNOFF_CLOAD) $cload
    set data [file join $run_folder loop.data]
    file delete -force $data
    set held [list tclsh [file join $here held.tcl] $deck pm_deg]
    set failed [catch {exec {*}$held 2>@1} text]
    unset ::env(SIGNOFF_CLOAD)
    array set ::env $saved
    if {$failed} {
        fail "loop deck $deck: [string range $text 0 400]"
    }
    write_text [file join $run_folder loop_bench.log] $text
    if {[catch {
        set ugb [margins::crossover [margins::read_data $data]]
        set pm [dict get [printed $text pm_deg] pm_deg]
    } message]} {
        fail "transistors, $deck: $message"
    }
    return [list $ugb $pm]
}

set loop_deck [file join $here loop.sp]
set heavy_deck [file join $folder loop_10n.sp]
set deck_text [read_text $loop_deck]
set count 0
set lines {}
foreach card [split $deck_text "\n"] {
    if {[regexp {^\.param cload\s*=} $card]} {
        set card ".param cload = 10n"
        incr count
    } elseif {[regexp -nocase {^(\.include)\s+(\S+)$} $card -> keyword path] && [file pathtype $path] ne "absolute"} {
        set card "$keyword [file normalize [file join $here $path]]"
    }
    lappend lines $card
}
if {$count != 1} {
    fail "the loop deck sets cload $count times, not once"
}
write_text $heavy_deck [join $lines "\n"]

set transistor_ugb [dict create]
set transistor_pm [dict create]
foreach {name deck cload subfolder} [list light $loop_deck 100p loop_100p heavy $heavy_deck 10n loop_10n] {
    lassign [transistor_loop $deck $cload $subfolder] ugb pm
    dict set transistor_ugb $name $ugb
    dict set transistor_pm $name $pm
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
puts [format "model_ugb_mhz = %.4f" [expr {[dict get $model_ugb light] / 1e6}]]
puts [format "transistor_ugb_mhz = %.4f" [expr {[dict get $transistor_ugb light] / 1e6}]]
puts [format "model_pm_deg = %.2f" [dict get $model_pm light]]
puts [format "transistor_pm_deg = %.2f" [dict get $transistor_pm light]]
puts [format "ugb_err_pct = %.3f" [model::error_pct [dict get $model_ugb light] [dict get $transistor_ugb light]]]
puts [format "model_ugb_10n_mhz = %.4f" [expr {[dict get $model_ugb heavy] / 1e6}]]
puts [format "transistor_ugb_10n_mhz = %.4f" [expr {[dict get $transistor_ugb heavy] / 1e6}]]
puts [format "model_pm_10n_deg = %.2f" [dict get $model_pm heavy]]
puts [format "transistor_pm_10n_deg = %.2f" [dict get $transistor_pm heavy]]
puts [format "ugb_err_10n_pct = %.3f" [model::error_pct [dict get $model_ugb heavy] [dict get $transistor_ugb heavy]]]
if {$line == 0} {
    puts [format "thd_db = %.2f" $thd]
}
