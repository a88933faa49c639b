# ============================================================================
# wires.tcl : device placement, channels and spines for core.tcl
# ============================================================================
# Every coordinate here is in um. Each row of devices has a gate channel
# below it and a drain/source channel above it. Terminals rise or fall on
# metal1 to one metal2 track per net, and the tracks of a net meet on its
# metal3 spine in the spine field, right of the rows.

set layout(pitch)   0.56    ;# metal2 track pitch
set layout(track)   0.30    ;# metal2 track width
set layout(spine)   0.50    ;# default metal3 spine width
set layout(gap)     0.30    ;# device to channel

# ----------------------------------------------------------------------------
# Geometry primitives
# ----------------------------------------------------------------------------
proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return "[format %.3f [on_grid $value]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Via boxes are Magic's contact sizes, which hold the minimum enclosure.
proc via1 {x y {height 0.26}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - $height / 2}] [expr {$x + 0.13}] [expr {$y + $height / 2}]
}

proc via2 {x y {width 0.28} {height 0.28}} {
    rect via2 [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc port_label {net x y layer} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

# ----------------------------------------------------------------------------
# Generated cells
# ----------------------------------------------------------------------------
# The generator's own cell is written to the scratch folder and read back
# once, so that contacts and rings are found where the generator put them.
proc mag_rects {file} {
    set rects [dict create]
    set layer ""
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer ne "checkpaint"} {
                dict lappend rects $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                    [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
            }
        }
    }
    close $handle
    return $rects
}

proc rects_bbox {rects} {
    set box {1e9 1e9 -1e9 -1e9}
    dict for {layer list} $rects {
        foreach r $list {
            lassign $r x1 y1 x2 y2
            lassign $box a b c d
            set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    return $box
}

# Draw one generated device with its bounding box's lower left at x y, and
# keep its rectangles in parent coordinates as dev(NAME).
proc generate {name device params x y} {
    global dev layout
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$params
    select cell $name

    # The generator names a cell by a 30-bit hash of its parameters, and a
    # later device whose hash collides is drawn into the same cell. Every
    # device's cell is renamed after its instance, so that none is reused.
    cellname rename [instance list celldef] ${device}_$name
    select cell $name
    set cell [instance list celldef]
    if {![info exists dev(cell,$cell)]} {
        writeall force $cell
        set dev(cell,$cell) [mag_rects [file join $layout(scratch) $cell.mag]]
    }
    set rects $dev(cell,$cell)
    lassign [rects_bbox $rects] bx1 by1 bx2 by2
    move to [um $x] [um $y]
    select clear
    set dx [expr {$x - $bx1}]
    set dy [expr {$y - $by1}]
    set moved [dict create]
    dict for {layer list} $rects {
        foreach r $list {
            lassign $r x1 y1 x2 y2
            dict lappend moved $layer [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    set dev($name) $moved
    set dev($name,box) [list $x $y [expr {$x + $bx2 - $bx1}] [expr {$y + $by2 - $by1}]]
    return $dev($name,box)
}

proc shift_device {name dx dy} {
    global dev
    select cell $name
    move e [um $dx]
    move n [um $dy]
    select clear
    set moved [dict create]
    dict for {layer list} $dev($name) {
        foreach r $list {
            lassign $r x1 y1 x2 y2
            dict lappend moved $layer [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    set dev($name) $moved
    lassign $dev($name,box) x1 y1 x2 y2
    set dev($name,box) [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc layer_rects {name layers} {
    global dev
    set found {}
    foreach layer $layers {
        if {[dict exists $dev($name) $layer]} {
            lappend found {*}[dict get $dev($name) $layer]
        }
    }
    return $found
}

# Source/drain stripes, left to right, as {x ybottom ytop} of their metal1.
proc stripes {name} {
    set list {}
    foreach r [layer_rects $name {ndiffc pdiffc}] {
        lassign $r x1 y1 x2 y2
        lappend list [list [expr {($x1 + $x2) / 2}] [expr {$y1 - 0.06}] [expr {$y2 + 0.06}]]
    }
    return [lsort -real -index 0 $list]
}

# Gate contacts, left to right, as {x y} of their centres.
proc pads {name} {
    set list {}
    foreach r [layer_rects $name {polycont}] {
        lassign $r x1 y1 x2 y2
        lappend list [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    return [lsort -real -index 0 $list]
}

# Left side of the guard ring, as {x ybottom ytop} of its contact.
proc ring_left {name} {
    set best {}
    foreach r [layer_rects $name {psubdiffcont nsubdiffcont}] {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > $x2 - $x1 && ($best eq {} || $x1 < [lindex $best 0])} {
            set best $r
        }
    }
    lassign $best x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] $y1 $y2]
}

# ----------------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------------
# A row is filled left to right. row_end sets its height from the number of
# nets in each channel and draws the terminals, vias and track extents.
proc row_begin {x y {width 90}} {
    global row
    array unset row
    set row(width) $width
    set row(x0) $x
    set row(x) $x
    set row(y0) $y
    set row(devices) {}
    set row(kind) ""
    set row(body) ""
}

# Devices of another kind or body get a gap, so that wells of different
# potential keep their spacing.
proc row_cursor {kind body} {
    global row
    if {$row(devices) ne {} && ($kind ne $row(kind) || $body ne $row(body))} {
        set row(x) [expr {$row(x) + 1.5}]
    }
    set row(kind) $kind
    set row(body) $body
}

# A transistor by its schematic sizes: w is the total width, as in the
# schematic, and each of the nf fingers gets w/nf.
proc mos {name model w l nf nets} {
    global row
    lassign $nets drain gate source body
    if {$nf > 1 && $l < 0.26} {
        error "$name: below 0.26 um the generator puts gate contacts on top, which a row cannot take"
    }
    set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
    set model sky130_fd_pr__$model
    row_cursor $kind $body
    set params [sky130::${model}_defaults]
    dict set params w [expr {double($w) / $nf}]
    dict set params l $l
    dict set params nf $nf
    dict set params topc 0
    dict set params viagl 100
    generate $name $model $params $row(x) $row(y0)
    row_fit $name
    lappend row(devices) [list $name mos $drain $gate $source $body]
}

# A res_high_po of a kit width, drawn as segments in series that meet
# alternately at the top and the bottom, so that both ends face the channel
# below.
proc res {name width length segments nets} {
    global row
    lassign $nets end_a end_b body
    if {$segments % 2} {
        error "$name: an odd number of segments leaves one end at the top"
    }
    row_cursor r $body
    set device [format "sky130_fd_pr__res_high_po_%sp%02d" [expr {int($width)}] \
        [expr {int(round(($width - int($width)) * 100))}]]
    set params [sky130::${device}_defaults]
    dict set params l [expr {double($length) / $segments}]
    dict set params nx $segments
    dict set params viagl 100
    generate $name $device $params $row(x) $row(y0)
    row_fit $name
    lappend row(devices) [list $name res $end_a $end_b $body]
}

# A device that runs past the row's width closes the row and starts the
# next one above it.
proc row_fit {name} {
    global row dev
    lassign $dev($name,box) x1 y1 x2 y2
    if {$x2 > $row(x0) + $row(width) && $row(devices) ne {}} {
        set x0 $row(x0)
        set width $row(width)
        set kind $row(kind)
        set body $row(body)
        set top [row_end]
        row_begin $x0 $top $width
        set row(kind) $kind
        set row(body) $body
        shift_device $name [expr {$x0 - $x1}] [expr {$top - $y1}]
    }
    set row(x) [lindex $dev($name,box) 2]
}

proc channel_add {channel net x} {
    global row
    if {![info exists row($channel,$net)]} {
        lappend row($channel) $net
        set row($channel,$net) {}
    }
    lappend row($channel,$net) $x
}

proc row_end {} {
    global row dev layout tracks
    set row(below) {}
    set row(above) {}

    # Terminals of each device, sorted into the two channels
    foreach entry $row(devices) {
        lassign $entry name type
        if {$type eq "mos"} {
            lassign $entry name type drain gate source body
            set index 0
            foreach stripe [stripes $name] {
                channel_add above [expr {$index % 2 ? $drain : $source}] [lindex $stripe 0]
                incr index
            }
            channel_add below $gate [lindex [lindex [pads $name] 0] 0]
            channel_add above $body [lindex [ring_left $name] 0]
        } else {
            lassign $entry name type end_a end_b body
            set ends [res_ends $name]
            channel_add below $end_a [lindex [lindex $ends 0] 0]
            channel_add below $end_b [lindex [lindex $ends 1] 0]
            channel_add above $body [lindex [ring_left $name] 0]
        }
    }

    # Heights: gate channel, devices, drain/source channel
    set below [expr {max(1.5, [llength $row(below)] * $layout(pitch) + 0.6)}]
    set base [expr {$row(y0) + $below + $layout(gap)}]
    set top $base
    foreach entry $row(devices) {
        set name [lindex $entry 0]
        set lift [expr {$base - [lindex $dev($name,box) 1]}]
        shift_device $name 0 $lift
        set top [expr {max($top, [lindex $dev($name,box) 3])}]
    }
    set above_y0 [expr {$top + $layout(gap)}]
    set above [expr {max(1.5, [llength $row(above)] * $layout(pitch) + 0.6)}]
    set row(top) [expr {$above_y0 + $above}]

    # Track heights
    set index 0
    foreach net $row(below) {
        set row(y,below,$net) [expr {$row(y0) + $below - 0.5 - $index * $layout(pitch)}]
        incr index
    }
    set index 0
    foreach net $row(above) {
        set row(y,above,$net) [expr {$above_y0 + 0.5 + $index * $layout(pitch)}]
        incr index
    }

    # Terminals to their tracks
    foreach entry $row(devices) {
        lassign $entry name type
        if {$type eq "mos"} {
            lassign $entry name type drain gate source body
            set index 0
            foreach stripe [stripes $name] {
                lassign $stripe x y1 y2
                set net [expr {$index % 2 ? $drain : $source}]
                rise $x [expr {$y2 - 0.2}] $row(y,above,$net)
                incr index
            }
            gate_bar $name $row(y,below,$gate)
            lassign [ring_left $name] x y1 y2
            rise $x [expr {$y2 - 0.2}] $row(y,above,$body)
        } else {
            lassign $entry name type end_a end_b body
            res_straps $name $row(y,below,$end_a) $row(y,below,$end_b)
            lassign [ring_left $name] x y1 y2
            rise $x [expr {$y2 - 0.2}] $row(y,above,$body)
        }
    }

    # Track extents, drawn with the spines
    foreach channel {below above} {
        foreach net $row($channel) {
            set xs [lsort -real $row($channel,$net)]
            lappend tracks($net) [list $row(y,$channel,$net) [lindex $xs 0] [lindex $xs end] $layout(track)]
        }
    }
    return $row(top)
}

# A metal1 riser from a terminal to its track, with the via at the track.
proc rise {x from to} {
    if {$to > $from} {
        rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] [expr {$to + 0.18}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$to - 0.18}] [expr {$x + 0.13}] $from
    }
    via1 $x $to
}

# Gate contacts joined on metal1 and dropped from the first one.
proc gate_bar {name track_y} {
    set list [pads $name]
    lassign [lindex $list 0] x0 y
    lassign [lindex $list end] x1
    if {[llength $list] > 1} {
        rect m1 [expr {$x0 - 0.13}] [expr {$y - 0.115}] [expr {$x1 + 0.13}] [expr {$y + 0.115}]
    }
    rise $x0 [expr {$y + 0.1}] $track_y
}

# ----------------------------------------------------------------------------
# Resistor segments
# ----------------------------------------------------------------------------
# End contacts, left to right and bottom to top, as {x ybottom ytop width}.
proc res_heads {name} {
    set list {}
    foreach r [layer_rects $name {xpolycontact}] {
        lassign $r x1 y1 x2 y2
        lappend list [list [expr {($x1 + $x2) / 2}] $y1 $y2 [expr {$x2 - $x1}]]
    }
    return [lsort -real -index 0 [lsort -real -index 1 $list]]
}

proc res_segments {name} {
    set heads [res_heads $name]
    set segments {}
    for {set i 0} {$i < [llength $heads]} {incr i 2} {
        lassign [lindex $heads $i] x ya1 ya2 width
        lassign [lindex $heads [expr {$i + 1}]] x yb1 yb2
        lappend segments [list $x [expr {min($ya1, $yb1)}] [expr {max($ya2, $yb2)}] \
            [expr {max($ya1, $yb1)}] [expr {min($ya2, $yb2)}] $width]
    }
    return $segments
}

proc res_ends {name} {
    set segments [res_segments $name]
    return [list [lindex $segments 0] [lindex $segments end]]
}

# Segments in series: jumpers alternate between the top and bottom heads,
# and the first and last bottom heads drop to the channel.
proc res_straps {name track_a track_b} {
    set segments [res_segments $name]
    set count [llength $segments]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $segments $i] xa bottom top bottom_top top_bottom
        lassign [lindex $segments [expr {$i + 1}]] xb
        if {$i % 2 == 0} {
            rect m1 $xa [expr {$top - 0.4}] $xb [expr {$top - 0.1}]
        } else {
            rect m1 $xa [expr {$bottom + 0.1}] $xb [expr {$bottom + 0.4}]
        }
    }
    lassign [lindex $segments 0] x bottom
    rise $x [expr {$bottom + 0.3}] $track_a
    lassign [lindex $segments end] x bottom
    rise $x [expr {$bottom + 0.3}] $track_b
}

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------
# tracks(NET) holds metal2 runs and bars(NET) metal4 runs, each {y x1 x2
# width}. Every net with more than one run, counting each capacitor plate as
# one, gets a metal3 spine in the field, and its runs are drawn out to it.
proc spine_alloc {x0 widths} {
    global tracks bars spine capacitors
    set runs [dict create]
    foreach net [array names tracks] { dict set runs $net [llength $tracks($net)] }
    foreach entry $capacitors {
        foreach net [lrange $entry 5 6] { dict incr runs $net }
    }
    set x $x0
    foreach net [lsort -dictionary [dict keys $runs]] {
        if {[dict get $runs $net] < 2} { continue }
        set width [expr {[dict exists $widths $net] ? [dict get $widths $net] : $::layout(spine)}]
        set spine($net) [expr {$x + $width / 2}]
        set spine($net,width) $width
        set x [expr {$x + $width + 0.4}]
    }
    return $x
}

proc spine_draw {} {
    global tracks bars spine
    set nets [array names tracks]
    foreach net [array names bars] { if {[lsearch $nets $net] < 0} { lappend nets $net } }
    foreach net $nets {
        if {![info exists spine($net)]} {
            foreach run $tracks($net) {
                lassign $run y x1 x2 h
                rect m2 [expr {$x1 - 0.2}] [expr {$y - $h / 2}] [expr {$x2 + 0.2}] [expr {$y + $h / 2}]
            }
            continue
        }
        set sx $spine($net)
        set width $spine($net,width)
        set ylo 1e9
        set yhi -1e9
        if {[info exists tracks($net)]} {
            foreach run $tracks($net) {
                lassign $run y x1 x2 h
                rect m2 [expr {min($x1, $sx - $width / 2) - 0.2}] [expr {$y - $h / 2}] \
                    [expr {max($x2, $sx + $width / 2) + 0.2}] [expr {$y + $h / 2}]
                via2 $sx $y [expr {$width - 0.12}] [expr {max(0.28, $h - 0.1)}]
                set ylo [expr {min($ylo, $y - $h / 2)}]
                set yhi [expr {max($yhi, $y + $h / 2)}]
            }
        }
        if {[info exists bars($net)]} {
            foreach run $bars($net) {
                lassign $run y x1 x2 h
                rect m4 [expr {min($x1, $sx - $width / 2) - 0.3}] [expr {$y - $h / 2}] \
                    [expr {max($x2, $sx + $width / 2) + 0.3}] [expr {$y + $h / 2}]
                via3 $sx $y
                set ylo [expr {min($ylo, $y - $h / 2)}]
                set yhi [expr {max($yhi, $y + $h / 2)}]
            }
        }
        rect m3 [expr {$sx - $width / 2}] [expr {$ylo - 0.1}] [expr {$sx + $width / 2}] [expr {$yhi + 0.1}]
        set spine($net,top) [expr {$yhi + 0.1}]
    }
}

# A port is labelled at the top of its spine, or on its only track.
proc port_net {net} {
    global spine tracks
    if {[info exists spine($net)]} {
        port_label $net $spine($net) [expr {$spine($net,top) - 0.2}] metal3
    } else {
        lassign [lindex $tracks($net) 0] y x1 x2
        port_label $net $x1 $y metal2
    }
}

# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
# Capacitors are listed first, so that their plates count when the spines
# are set out, and placed later in one column right of the spine field.
set capacitors {}

proc cap {name w l nx top bottom} {
    global capacitors
    lappend capacitors [list $name $w $l $nx {} $top $bottom]
}

# Each unit's top plate rises to a metal4 bar above the row of units and
# its bottom plate contact falls to a bar below it.
proc cap_place {entry x y} {
    global bars
    lassign $entry name w l nx - top bottom
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nx $nx
    lassign [generate $name sky130_fd_pr__cap_mim_m3_1 $params $x [expr {$y + 1.2}]] bx1 by1 bx2 by2
    set top_y [expr {$by2 + 0.7}]
    set bottom_y [expr {$by1 - 0.7}]
    foreach plate [layer_rects $name mimcapcontact] {
        lassign $plate x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2}]
        rect m4 [expr {$cx - 0.5}] [expr {$y2 - 0.5}] [expr {$cx + 0.5}] $top_y
    }
    foreach contact [layer_rects $name via3] {
        lassign $contact x1 y1 x2 y2
        rect m4 [expr {$x1 - 0.1}] $bottom_y [expr {$x2 + 0.1}] [expr {$y1 + 0.5}]
    }
    lappend bars($top) [list $top_y $bx1 $bx2 0.5]
    lappend bars($bottom) [list $bottom_y $bx1 $bx2 0.5]
    return [list $bx2 [expr {$by2 + 1.2}]]
}
