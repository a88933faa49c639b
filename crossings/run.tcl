# ============================================================================
# run.tcl : each block's shortest bench at the crossing corners
# ============================================================================
# usage: tclsh crossings/run.tcl CORES > doc/crossings.md

set config crossings/crossings.toml
set cores [expr {$argc ? [lindex $argv 0] : 4}]

# corner, then what it crosses
set corners {
    ss_cold_lowrc  "slow transistors, cold, 1.62 V, low resistors and capacitors"
    ff_cold_highrc "fast transistors, cold, 1.98 V, high resistors and capacitors"
    ff_hot_low     "fast transistors, 85 C, 1.62 V"
    sf_low         "slow NMOS and fast PMOS, 27 C, 1.62 V"
    fs_low         "fast NMOS and slow PMOS, 27 C, 1.62 V"
}

# bench, the block it stands for, and its points
set benches {
    startup    bias                 {--at tramp=1u,1m}
    saturation "every biased device" {--at line=0,1}
    classab    classab              {}
    loop       "gm1, gm2, damp, gm3" {--at cload=1p,10n}
    iq         "gm3 and ctrl"       {}
}

puts "# piccolo-drive at the crossing corners"
puts ""
puts "Each block's shortest testbench was run once at corners that cross the four"
puts "sign-off corners, by `make crossings` (crossings/run.tcl with"
puts "crossings/crossings.toml, which adds these corners to signoff/piccolo.toml)."
puts "The core is simulated as extracted except in the saturation and classab"
puts "testbenches, which stay on the schematic. Every line below is printed by"
puts "`signoff sim`, failures included. Mismatch is off (--samples 0)."
puts ""
puts "| corner | conditions |"
puts "|---|---|"
foreach {corner about} $corners {
    puts "| $corner | $about |"
}

set section 1
foreach {bench block points} $benches {
    puts ""
    puts "## $section $bench ($block)"
    puts ""
    puts "Command: `signoff sim $config $bench --corner CORNER -j $cores --samples 0 $points`"
    puts ""
    puts "```"
    foreach {corner about} $corners {
        set command [list signoff sim $config $bench --corner $corner -j $cores --samples 0 --out build/crossings/$corner.$bench {*}$points]
        set status [catch {exec {*}$command 2>@1} output]
        foreach line [split $output "\n"] {
            if {[regexp {^(Not a sign-off|Schematic of|Extracted)} $line]} continue
            puts $line
        }
        if {$status} {
            puts "$corner: signoff sim exited with an error"
        }
    }
    puts "```"
    incr section
}
