# ============================================================================
# spice_fix.tcl : reorder Yosys SPICE cell pins to the kit order
# ============================================================================
#
# usage: tclsh spice_fix.tcl -kit KIT.spice -cells CELLS.v -in IN.spice
#                            -out OUT.spice ?-ports "VDD VSS ..."?
#
# CELLS.v holds the blackbox modules that Yosys wrote for the used cells. Their
# port order is the order in which write_spice lists each instance's nets.

# supply pins of the kit cells
array set supply {
    VPWR  VDD
    VPB   VDD
    VGND  VSS
    VNB   VSS
}

proc fail {message} {
    global options
    if {[info exists options(-out)]} {
        file delete -force $options(-out) $options(-out).tmp
    }
    puts stderr "spice_fix: error: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot open $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# SPICE lines as word lists, continuations joined, comments dropped
proc spice_lines {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    # Split on white space, not as Tcl lists, to keep backslashes and braces.
    set words {}
    foreach line $lines {
        lappend words [regexp -all -inline {\S+} $line]
    }
    return $words
}

# Yosys bit names (LC.0, LC[0]) become LC0, and anything else must already be
# a plain identifier, to avoid silently mangling names. SPICE names are
# case-insensitive, so two names that differ only in case are a collision.
array set origin {net,vdd VDD net,vss VSS}

proc spice_name {name {space net}} {
    global origin
    set original $name
    if {[regexp {^(.*)(?:\.|\[)([0-9]+)\]?$} $name -> base index]} {
        set name $base$index
    }
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        fail "name '$original' is not SPICE-safe"
    }
    set key $space,[string tolower $name]
    if {[info exists origin($key)] && $origin($key) ne $original} {
        fail "'$original' and '$origin($key)' both become $name"
    }
    set origin($key) $original
    return $name
}

# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------

if {[llength $argv] % 2 != 0} {
    fail "odd argument count (usage: -kit F -cells F -in F -out F ?-ports L?)"
}
array set options $argv
foreach key [array names options] {
    if {$key ni {-kit -cells -in -out -ports}} {
        fail "unknown option $key"
    }
}
foreach key {-kit -cells -in -out} {
    if {![info exists options($key)]} {
        fail "missing option $key"
    }
}

# ---------------------------------------------------------------------------
# Kit pin order
# ---------------------------------------------------------------------------

foreach line [spice_lines $options(-kit)] {
    if {[string tolower [lindex $line 0]] eq ".subckt"} {
        set kit_pins([lindex $line 1]) [lrange $line 2 end]
    }
}
if {[array size kit_pins] == 0} {
    fail "no .subckt lines in $options(-kit)"
}

# ---------------------------------------------------------------------------
# Yosys pin order
# ---------------------------------------------------------------------------

set cells_text [read_text $options(-cells)]
foreach {-> cell ports} [regexp -all -inline {module\s+(\S+)\s*\(([^)]*)\)\s*;} $cells_text] {
    set yosys_pins($cell) [regsub -all {[\s,]+} [string trim $ports] " "]
}

# ---------------------------------------------------------------------------
# Rewrite
# ---------------------------------------------------------------------------

set subckt ""
set body   {}
array set instance_seen {}

foreach line [spice_lines $options(-in)] {
    set keyword [string tolower [lindex $line 0]]

    if {$keyword eq ".subckt"} {
        if {$subckt ne ""} {
            fail "more than one .subckt in $options(-in)"
        }
        set subckt [lindex $line 1]
        set ports {}
        foreach port [lrange $line 2 end] {
            lappend ports [spice_name $port]
        }
        continue
    }
    if {$keyword eq ".ends" || $keyword eq ".end"} {
        continue
    }
    if {[string index $keyword 0] ne "x"} {
        fail "unsupported element '[join $line]'"
    }
    if {$subckt eq ""} {
        fail "instance outside a .subckt: '[join $line]'"
    }

    set instance [spice_name [lindex $line 0] instance]
    set cell     [lindex $line end]
    set nets     [lrange $line 1 end-1]

    set key [string tolower $instance]
    if {[info exists instance_seen($key)]} {
        fail "instance name $instance used twice"
    }
    set instance_seen($key) 1

    if {![info exists kit_pins($cell)]} {
        fail "cell $cell (instance $instance) not found in $options(-kit)"
    }
    if {![info exists yosys_pins($cell)]} {
        fail "cell $cell (instance $instance) not found in $options(-cells)"
    }
    if {[llength $nets] != [llength $yosys_pins($cell)]} {
        fail "instance $instance has [llength $nets] nets, $cell has\
              [llength $yosys_pins($cell)] pins in $options(-cells)"
    }

    array unset net_of
    foreach pin $yosys_pins($cell) net $nets {
        set net_of($pin) [spice_name $net]
    }

    set mapped {}
    foreach pin $kit_pins($cell) {
        if {[info exists supply($pin)]} {
            lappend mapped $supply($pin)
        } elseif {[info exists net_of($pin)]} {
            lappend mapped $net_of($pin)
            unset net_of($pin)
        } else {
            fail "pin $pin of $cell (instance $instance) has no net"
        }
    }
    if {[array size net_of] > 0} {
        fail "pins [lsort [array names net_of]] of $cell (instance $instance)\
              are not on the kit .subckt line"
    }

    lappend body "$instance [join $mapped] $cell"
}

if {$subckt eq ""} {
    fail "no .subckt in $options(-in)"
}
if {[llength $body] == 0} {
    fail "no instances in $options(-in)"
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# SPICE node names are case-insensitive, so compare them in lower case.
set found [concat VDD VSS $ports]
if {[llength [lsort -unique [string tolower $found]]] != [llength $found]} {
    fail "port names collide: $found"
}
if {[info exists options(-ports)]} {
    set wanted $options(-ports)
    if {[lsort [string tolower $wanted]] ne [lsort [string tolower $found]]} {
        fail "ports '$found' do not match the requested '$wanted'"
    }
    set found $wanted
}

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------

set temporary $options(-out).tmp
if {[catch {open $temporary w} channel]} {
    fail "cannot write $temporary"
}
puts $channel "* $subckt : sky130_fd_sc_hd netlist from Yosys, pins in kit order"
puts $channel ".subckt $subckt [join $found]"
foreach line $body {
    puts $channel $line
}
puts $channel ".ends $subckt"
close $channel
file rename -force $temporary $options(-out)

puts "spice_fix: wrote $options(-out) ([llength $body] instances)"
