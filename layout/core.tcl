# ============================================================================
# core.tcl : layout of the amplifier core
# ============================================================================
# Run by Magic in batch from build/layout/cells (make layout). Coordinates
# are in um, with the core's lower left corner at the origin. The output
# array sits on the bottom edge with the VDD, OUT and VSS pins, and the
# stages stand above it in signal order.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [pwd]

drc off
load core -force

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
proc um {value} {
    return "[format %.3f [expr {round($value / 0.005) * 0.005}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Centred boxes: a via of Magic's contact size, or a run of metal.
proc cbox {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via1 {x y} { cbox via1 $x $y 0.26 0.26 }
proc via2 {x y} { cbox via2 $x $y 0.28 0.28 }
proc via3 {x y} { cbox via3 $x $y 0.32 0.32 }

# metal1 to metal3 at one point, or to metal4 with stack 4
proc stack {x y {top 3}} {
    cbox m1 $x $y 0.32 0.32
    via1 $x $y
    cbox m2 $x $y 0.4 0.4
    if {$top > 2} {
        via2 $x $y
    }
    if {$top > 3} {
        cbox m3 $x $y 0.5 0.5
        via3 $x $y
    }
}

proc port_label {net layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

# ----------------------------------------------------------------------------
# Generated devices
# ----------------------------------------------------------------------------
# Each device is drawn by the kit's generator as a subcell whose bounding box
# is centred on x y. The generator names a cell by a hash of its parameters,
# and a later device whose hash collides is drawn into the same cell, so
# every cell is renamed after its instance.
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

proc generate {name device params x y} {
    global dev scratch
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    cellname rename [instance list celldef] ${device}_$name
    select cell $name
    set cell [instance list celldef]
    writeall force $cell
    set rects [mag_rects [file join $scratch $cell.mag]]
    set box {1e9 1e9 -1e9 -1e9}
    dict for {layer list} $rects {
        foreach r $list {
            lassign $r x1 y1 x2 y2
            lassign $box a b c d
            set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    lassign $box bx1 by1 bx2 by2
    set dx [expr {$x - ($bx1 + $bx2) / 2.0}]
    set dy [expr {$y - ($by1 + $by2) / 2.0}]
    move to [um [expr {$x - ($bx2 - $bx1) / 2.0}]] [um [expr {$y - ($by2 - $by1) / 2.0}]]
    select clear
    set moved [dict create]
    dict for {layer list} $rects {
        foreach r $list {
            lassign $r x1 y1 x2 y2
            dict lappend moved $layer [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    set dev($name) $moved
    set dev($name,box) [list [expr {$x - ($bx2 - $bx1) / 2.0}] [expr {$y - ($by2 - $by1) / 2.0}] \
        [expr {$x + ($bx2 - $bx1) / 2.0}] [expr {$y + ($by2 - $by1) / 2.0}]]
    return $dev($name,box)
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

# Source/drain stripes, left to right, as {x ybottom ytop}.
proc stripes {name} {
    set list {}
    foreach r [layer_rects $name {ndiffc pdiffc}] {
        lassign $r x1 y1 x2 y2
        lappend list [list [expr {($x1 + $x2) / 2}] $y1 $y2]
    }
    return [lsort -real -index 0 $list]
}

# Gate contacts, left to right, as {x y}.
proc pads {name} {
    set list {}
    foreach r [layer_rects $name {polycont}] {
        lassign $r x1 y1 x2 y2
        lappend list [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    return [lsort -real -index 0 $list]
}

# Guard ring sides, left and right, as {x ybottom ytop}.
proc ring_sides {name} {
    set list {}
    foreach r [layer_rects $name {psubdiffcont nsubdiffcont}] {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > $x2 - $x1} {
            lappend list [list [expr {($x1 + $x2) / 2}] $y1 $y2]
        }
    }
    return [lsort -real -index 0 $list]
}

proc mosfet {name model w l nf x y args} {
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w [expr {double($w) / $nf}]
    dict set params l $l
    dict set params nf $nf
    foreach {key value} $args { dict set params $key $value }
    return [generate $name sky130_fd_pr__$model $params $x $y]
}

# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------
# A tap ring of 0.41 um with contacts, li1 and metal1 all round. An N ring
# sits in a band of well 0.84 um wide.
proc tap_ring {kind x1 y1 x2 y2} {
    set tap [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    set sides [list [list $x1 $y1 $x2 [expr {$y1 + 0.41}]] [list $x1 [expr {$y2 - 0.41}] $x2 $y2] \
                    [list $x1 $y1 [expr {$x1 + 0.41}] $y2] [list [expr {$x2 - 0.41}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        if {$kind eq "n"} {
            rect nwell [expr {$a - 0.215}] [expr {$b - 0.215}] [expr {$c + 0.215}] [expr {$d + 0.215}]
        }
        rect $tap $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect locali [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$c - 0.04}] [expr {$d - 0.04}]
        rect viali [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect m1 [expr {$a + 0.06}] [expr {$b + 0.06}] [expr {$c - 0.06}] [expr {$d - 0.06}]
    }
}

# ----------------------------------------------------------------------------
# gm3: output array
# ----------------------------------------------------------------------------
# Twenty units a half, with the sense replica (one finger of a unit) in the
# middle of its row. Every stripe and every unit ring carries a metal2
# finger. The lower half of each row gives its sources to the supply plate
# on metal3, which runs down to the pin on the bottom edge, and the upper
# half gives its drains to an OUT band on metal3, tied to the OUT plate on
# metal4. Each half has its own majority-carrier ring and a collector ring
# around it, and the halves stand lu_gap apart.
set array(yc)     10.3
set array(lu_gap) 12.0
set array(pmos)   4.2

proc shift {name dx dy} {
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

# Devices abutted left to right from x, centred on yc.
proc abut {devices x yc} {
    foreach entry $devices {
        lassign $entry name model w l nf
        lassign [mosfet $name $model $w $l $nf $x $yc {*}[lrange $entry 5 end]] x1 y1 x2 y2
        shift $name [expr {$x - $x1}] 0
        set x [expr {$x + $x2 - $x1}]
    }
    return $x
}

# A stripe or ring side with its metal1 widened, vias to a metal2 finger,
# and vias up to the band that it feeds.
proc finger {x y1 y2 band_y1 band_y2} {
    rect m1 [expr {$x - 0.145}] $y1 [expr {$x + 0.145}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
    rect m2 [expr {$x - 0.14}] [expr {$y1 + 0.07}] [expr {$x + 0.14}] [expr {$y2 - 0.07}]
    set band_y1 [expr {max($band_y1, $y1 + 0.17)}]
    set band_y2 [expr {min($band_y2, $y2 - 0.17)}]
    if {$band_y2 > $band_y1} {
        rect via2 [expr {$x - 0.14}] $band_y1 [expr {$x + 0.14}] $band_y2
    }
}

# Gate contact of one finger onto a metal2 rail at rail_y.
proc gate_tap {x y rail_y} {
    rect m1 [expr {$x - 0.16}] [expr {min($y, $rail_y) - 0.13}] [expr {$x + 0.16}] [expr {max($y, $rail_y) + 0.13}]
    via1 $x $rail_y
}

# One half of the array, its units named left to right with the replica
# among them. Returns the row's extent.
proc array_half {kind units x yc} {
    global array dev
    if {$kind eq "p"} {
        set model pfet_01v8
        set w 32
        set nf 4
        set replica gm3_XMPS
        set sense PXD
    } else {
        set model nfet_01v8
        set w 12
        set nf 2
        set replica gm3_XMNS
        set sense NXD
    }
    set list {}
    foreach unit $units {
        if {$unit eq $replica} {
            lappend list [list $unit $model [expr {$w / $nf}] 0.15 1 topc 0 viagl 100 viagr 100]
        } else {
            lappend list [list $unit $model $w 0.15 $nf viagl 100 viagr 100]
        }
    }
    set x_end [abut $list $x $yc]
    set half [expr {$w / $nf / 2.0}]

    # fingers: sources and rings to the lower band, drains to the upper one
    foreach unit $units {
        set index 0
        foreach stripe [stripes $unit] {
            lassign $stripe sx sy1 sy2
            set sy1 [expr {$sy1 - 0.06}]
            set sy2 [expr {$sy2 + 0.06}]
            if {$index % 2 == 0} {
                finger $sx $sy1 $sy2 [expr {$yc - $half + 0.15}] [expr {$yc - 0.4}]
            } elseif {$unit ne $replica} {
                finger $sx $sy1 $sy2 [expr {$yc + 0.4}] [expr {$yc + $half - 0.15}]
            } else {
                finger $sx $sy1 $sy2 0 0
                set sense_x $sx
            }
            incr index
        }
        foreach side [ring_sides $unit] {
            lassign $side sx
            finger $sx [expr {$yc - $half}] [expr {$yc + $half}] [expr {$yc - $half + 0.15}] [expr {$yc - 0.4}]
        }
    }

    # gate rails above and below, the upper one opened for the replica's
    # drain, which leaves the row upwards
    set top -1e9
    set bottom 1e9
    foreach pad [pads [lindex $units 0]] {
        set top [expr {max($top, [lindex $pad 1])}]
        set bottom [expr {min($bottom, [lindex $pad 1])}]
    }
    foreach unit $units {
        foreach pad [pads $unit] {
            lassign $pad px py
            if {$unit eq $replica || $py < $yc} {
                gate_tap $px $py $bottom
            } else {
                gate_tap $px $py $top
            }
        }
    }
    set rail_left [expr {$x - 0.45}]
    set rail_right [expr {$x_end + 0.45}]
    rect m2 $rail_left [expr {$bottom - 0.145}] $rail_right [expr {$bottom + 0.145}]
    lassign $dev($replica,box) gap_x1 - gap_x2
    rect m2 $rail_left [expr {$top - 0.145}] [expr {$gap_x1 - 0.2}] [expr {$top + 0.145}]
    rect m2 [expr {$gap_x2 + 0.2}] [expr {$top - 0.145}] $rail_right [expr {$top + 0.145}]
    rect m2 $rail_left [expr {$bottom - 0.145}] [expr {$rail_left + 0.3}] [expr {$top + 0.145}]
    rect m2 [expr {$rail_right - 0.3}] [expr {$bottom - 0.145}] $rail_right [expr {$top + 0.145}]
    set array($kind,sense_x) $sense_x
    set array($kind,top) $top

    # bands
    rect m3 $x [expr {$yc + 0.25}] $x_end [expr {$yc + $half}]
    rect via3 [expr {$x + 0.2}] [expr {$yc + 0.45}] [expr {$x_end - 0.2}] [expr {$yc + $half - 0.2}]
    return [list $x $x_end]
}

proc draw_gm3 {} {
    global array
    set yc $array(yc)
    set pmos {}
    set nmos {}
    for {set i 0} {$i < 20} {incr i} {
        if {$i == 10} {
            lappend pmos gm3_XMPS
            lappend nmos gm3_XMNS
        }
        lappend pmos gm3_XMP$i
        lappend nmos gm3_XMN$i
    }
    lassign [array_half p $pmos $array(pmos) $yc] px1 px2

    # rings of the PMOS half: N+ in the half's well, P+ collector outside
    set ph 5.1
    rect nwell [expr {$px1 - 1.325}] [expr {$yc - $ph - 1.325}] [expr {$px2 + 1.325}] [expr {$yc + $ph + 1.325}]
    tap_ring n [expr {$px1 - 1.11}] [expr {$yc - $ph - 1.11}] [expr {$px2 + 1.11}] [expr {$yc + $ph + 1.11}]
    tap_ring p [expr {$px1 - 2.135}] [expr {$yc - $ph - 2.135}] [expr {$px2 + 2.135}] [expr {$yc + $ph + 2.135}]

    set nx1 [expr {$px2 + 2.135 + $array(lu_gap) + 2.325}]
    lassign [array_half n $nmos $nx1 $yc] nx1 nx2

    # rings of the NMOS half: P+ tied to VSS, N+ collector in a well band
    set nh 4.05
    tap_ring p [expr {$nx1 - 1.11}] [expr {$yc - $nh - 1.11}] [expr {$nx2 + 1.11}] [expr {$yc + $nh + 1.11}]
    tap_ring n [expr {$nx1 - 2.11}] [expr {$yc - $nh - 2.11}] [expr {$nx2 + 2.11}] [expr {$yc + $nh + 2.11}]

    # supply plates on metal3 down to the pins, with the inner rings tied in
    set array(left) [expr {$px1 - 4.2}]
    set array(right) [expr {$nx2 + 4.2}]
    rect m3 $array(left) 0 [expr {$px2 + 2.4}] [expr {$yc - 0.15}]
    rect m3 [expr {$nx1 - 2.6}] 0 $array(right) [expr {$yc - 0.15}]
    for {set x [expr {$px1 + 2}]} {$x < $px2 - 1} {set x [expr {$x + 6}]} {
        stack $x [expr {$yc - $ph - 0.905}]
    }
    for {set x [expr {$nx1 + 2}]} {$x < $nx2 - 1} {set x [expr {$x + 6}]} {
        stack $x [expr {$yc - $nh - 0.905}]
    }

    # collector rings tied across the gap on metal2
    set gap_x1 [expr {$px2 + 2.135}]
    set gap_x2 [expr {$nx1 - 2.11}]
    rect m2 [expr {$px2 + 1.7}] [expr {$yc + 0.85}] [expr {$nx1 - 0.7}] [expr {$yc + 1.15}]
    stack [expr {$px2 + 1.93}] [expr {$yc + 1.0}] 2
    stack [expr {$nx1 - 0.905}] [expr {$yc + 1.0}] 2
    rect m2 [expr {$px2 + 0.7}] [expr {$yc - 1.15}] [expr {$nx1 - 1.7}] [expr {$yc - 0.85}]
    stack [expr {$px2 + 0.905}] [expr {$yc - 1.0}] 2
    stack [expr {$nx1 - 1.905}] [expr {$yc - 1.0}] 2

    # OUT plate on metal4 over both rows, with its leg to the pin
    set out_x [expr {($gap_x1 + $gap_x2) / 2.0}]
    rect m4 $px1 [expr {$yc - 5.3}] $nx2 [expr {$yc + 5.3}]
    rect m4 [expr {$out_x - 5}] 0 [expr {$out_x + 5}] [expr {$yc - 5.3}]
    set array(out_x) $out_x
    set array(px) [list $px1 $px2]
    set array(nx) [list $nx1 $nx2]
    port_label VDD metal3 [expr {$array(left) + 2}] 0.2
    port_label VSS metal3 [expr {$array(right) - 2}] 0.2
    port_label OUT metal4 $out_x 0.2
}

# ----------------------------------------------------------------------------
# Rows of the stages
# ----------------------------------------------------------------------------
# A row is filled left to right. Its gate channel lies below the devices
# and its source/drain channel above them, and each channel holds the
# metal2 tracks listed in row_end, one a net, in the order given.
set pitch 0.56

proc row_begin {x y} {
    global row
    array unset row
    set row(x) $x
    set row(y0) $y
    set row(devices) {}
    set row(kind) ""
    set row(body) ""
}

proc row_gap {width} {
    global row
    set row(x) [expr {$row(x) + $width}]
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

# A transistor by its schematic sizes: w is the total width and each of the
# nf fingers gets w/nf.
proc mos {name model w l nf nets} {
    global row dev
    lassign $nets drain gate source body
    if {$nf > 1 && $l < 0.26} {
        error "$name: below 0.26 um the generator puts gate contacts on top, which a row cannot take"
    }
    row_cursor [expr {[string match *pfet* $model] ? "p" : "n"}] $body
    lassign [mosfet $name $model $w $l $nf $row(x) $row(y0) topc 0 viagl 100] x1 y1 x2 y2
    shift $name [expr {$row(x) - $x1}] [expr {$row(y0) - $y1}]
    set row(x) [lindex $dev($name,box) 2]
    lappend row(devices) [list $name mos $drain $gate $source $body]
}

# A res_high_po of a kit width as segments in series, which meet
# alternately at the top and the bottom, so that both ends face the gate
# channel.
proc res {name width length segments nets} {
    global row dev
    lassign $nets end_a end_b body
    row_cursor r $body
    set device [format "sky130_fd_pr__res_high_po_%sp%02d" [expr {int($width)}] \
        [expr {int(round(($width - int($width)) * 100))}]]
    set params [sky130::${device}_defaults]
    dict set params l [expr {double($length) / $segments}]
    dict set params nx $segments
    dict set params viagl 100
    lassign [generate $name $device $params $row(x) $row(y0)] x1 y1 x2 y2
    shift $name [expr {$row(x) - $x1}] [expr {$row(y0) - $y1}]
    set row(x) [lindex $dev($name,box) 2]
    lappend row(devices) [list $name res $end_a $end_b $body]
}

proc ring_left {name} {
    return [lindex [ring_sides $name] 0]
}

# Terminals of the row's devices, as channel net x.
proc row_terminals {} {
    global row
    set list {}
    foreach entry $row(devices) {
        lassign $entry name type
        if {$type eq "mos"} {
            lassign $entry name type drain gate source body
            set index 0
            foreach stripe [stripes $name] {
                lappend list above [expr {$index % 2 ? $drain : $source}] [lindex $stripe 0]
                incr index
            }
            lappend list below $gate [lindex [lindex [pads $name] 0] 0]
        } else {
            lassign $entry name type end_a end_b body
            set ends [res_ends $name]
            lappend list below $end_a [lindex [lindex $ends 0] 0]
            lappend list below $end_b [lindex [lindex $ends 1] 0]
        }
        lappend list above $body [lindex [ring_left $name] 0]
    }
    return $list
}

# Closes the row with the tracks of its two channels, each list bottom
# first, and returns the row's top.
proc row_end {below above} {
    global row dev pitch tracks
    foreach channel {below above} {
        foreach net [set $channel] { set want($channel,$net) {} }
    }
    if {$below eq "?" || $above eq "?"} {
        array unset want
        set found(below) {}
        set found(above) {}
        foreach {channel net x} [row_terminals] {
            if {$net ni $found($channel)} { lappend found($channel) $net }
        }
        puts "ROW $row(y0) x $row(x) below {$found(below)} above {$found(above)}"
        set below $found(below)
        set above $found(above)
        foreach channel {below above} {
            foreach net [set $channel] { set want($channel,$net) {} }
        }
    }
    foreach {channel net x} [row_terminals] {
        if {![info exists want($channel,$net)]} {
            error "row at $row(y0): $net is missing from the $channel channel"
        }
        lappend want($channel,$net) $x
    }
    foreach channel {below above} {
        foreach net [set $channel] {
            if {$want($channel,$net) eq {}} {
                error "row at $row(y0): $net has no terminal in the $channel channel"
            }
        }
    }

    # heights: gate channel, devices, source/drain channel
    set height_below [expr {max(1.5, [llength $below] * $pitch + 0.6)}]
    set base [expr {$row(y0) + $height_below + 0.3}]
    set top $base
    foreach entry $row(devices) {
        set name [lindex $entry 0]
        shift $name 0 [expr {$base - [lindex $dev($name,box) 1]}]
        set top [expr {max($top, [lindex $dev($name,box) 3])}]
    }
    set above_y0 [expr {$top + 0.3}]
    set row(top) [expr {$above_y0 + max(1.5, [llength $above] * $pitch + 0.6)}]
    set index 0
    foreach net $below {
        set y(below,$net) [expr {$row(y0) + $height_below - 0.5 - ([llength $below] - 1 - $index) * $pitch}]
        incr index
    }
    set index 0
    foreach net $above {
        set y(above,$net) [expr {$above_y0 + 0.5 + $index * $pitch}]
        incr index
    }

    # terminals to their tracks
    foreach entry $row(devices) {
        lassign $entry name type
        if {$type eq "mos"} {
            lassign $entry name type drain gate source body
            set index 0
            foreach stripe [stripes $name] {
                lassign $stripe x y1 y2
                rise $x [expr {$y2 - 0.2}] $y(above,[expr {$index % 2 ? $drain : $source}])
                incr index
            }
            gate_bar $name $y(below,$gate)
        } else {
            lassign $entry name type end_a end_b body
            res_straps $name $y(below,$end_a) $y(below,$end_b)
        }
        lassign [ring_left $name] x y1 y2
        rise $x [expr {$y2 - 0.2}] $y(above,$body)
    }
    foreach channel {below above} {
        foreach net [set $channel] {
            set xs [lsort -real $want($channel,$net)]
            set ty $y($channel,$net)
            rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$ty - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$ty + 0.15}]
            lappend tracks($net) [list $ty [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]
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

# End contacts of a resistor's segments, bottom and top, as {x ybottom
# ytop}.
proc res_segments {name} {
    set heads {}
    foreach r [layer_rects $name {xpolycontact}] {
        lassign $r x1 y1 x2 y2
        lappend heads [list [expr {($x1 + $x2) / 2}] $y1 $y2]
    }
    set heads [lsort -real -index 0 [lsort -real -index 1 $heads]]
    set segments {}
    for {set i 0} {$i < [llength $heads]} {incr i 2} {
        lassign [lindex $heads $i] x ya1 ya2
        lassign [lindex $heads [expr {$i + 1}]] - yb1 yb2
        lappend segments [list $x [expr {min($ya1, $yb1)}] [expr {max($ya2, $yb2)}]]
    }
    return $segments
}

proc res_ends {name} {
    set segments [res_segments $name]
    return [list [lindex $segments 0] [lindex $segments end]]
}

proc res_straps {name track_a track_b} {
    set segments [res_segments $name]
    set count [llength $segments]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $segments $i] xa bottom top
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
# Ties between rows
# ----------------------------------------------------------------------------
# A net's tracks between y1 and y2 are drawn out to x and joined there by a
# metal3 column, which also reaches the extra points given as y values.
proc tie {net x y1 y2 {width 0.4} {extra {}}} {
    global tracks
    set ys $extra
    foreach track $tracks($net) {
        lassign $track ty tx1 tx2
        if {$ty < $y1 || $ty > $y2} { continue }
        rect m2 [expr {min($tx1, $x - 0.2)}] [expr {$ty - 0.15}] [expr {max($tx2, $x + 0.2)}] [expr {$ty + 0.15}]
        rect via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
        lappend ys $ty
    }
    if {[llength $ys] < 1} {
        error "tie of $net at $x: no track between $y1 and $y2"
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - $width / 2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + $width / 2}] [expr {[lindex $ys end] + 0.2}]
    return [list [lindex $ys 0] [lindex $ys end]]
}

# ----------------------------------------------------------------------------
# classab: floating class-AB control, over the array
# ----------------------------------------------------------------------------
# The NMOS row holds MSK, whose drains are GP, over the PMOS array's right
# end, and MABN, whose source is O2, over the NMOS array's left end. Each
# PMOS with its own body (GY, PXD, OUT) gets a well of its own in the row.
# Devices under 0.26 um with several fingers are drawn as parallel
# single-finger devices.
proc parallel {name model w l count nets} {
    for {set i 0} {$i < $count} {incr i} {
        mos $name$i $model [expr {double($w) / $count}] $l 1 $nets
    }
}

proc draw_classab {y} {
    row_begin 2.0 $y
    mos classab_XMBP   nfet_01v8     20  2    4  {CASP NB VSS VSS}
    mos classab_XMNM   nfet_01v8     9   2    2  {VCTL NB VSS VSS}
    mos classab_XMCD   nfet_01v8     8   2    2  {CTLN CTLN VSS VSS}
    mos classab_XMCM   nfet_01v8     8   2    2  {VABP CTLN VSS VSS}
    mos classab_XMNR   nfet_01v8     20  2    4  {NB NB VSS VSS}
    mos classab_XMSK   nfet_01v8     160 2    16 {GP NB VSS VSS}
    row_gap 1.0
    mos classab_XMABN  nfet_01v8_lvt 10  0.5  1  {GY VABN O2 VSS}
    parallel classab_XMRN1 nfet_01v8 12 0.15 2 {NV NV VSS VSS}
    mos classab_XMRN2  nfet_01v8_lvt 12  0.5  2  {VABN VABN NV VSS}
    mos classab_XMDN2  nfet_01v8_lvt 16  1    4  {VN VN VSS VSS}
    mos classab_XMDP   nfet_01v8_lvt 16  1    4  {SNSP SNSP VSS VSS}
    mos classab_XMS1   nfet_01v8_lvt 16  1    4  {MID VN VSS VSS}
    mos classab_XMS2   nfet_01v8_lvt 16  1    4  {STK SNSP MID VSS}
    mos gm3_XMCN       nfet_01v8_lvt 40  0.5  4  {SNSN CASN NXD VSS}
    mos gm3_XMCNR      nfet_01v8_lvt 16  0.5  2  {CASN CASN OUT VSS}
    set y [row_end {NB CTLN VABN NV VN SNSP CASN} {VSS CASP VCTL CTLN VABP NB GP O2 GY NV VABN VN SNSP MID STK NXD SNSN OUT CASN}]

    row_begin 48.0 $y
    parallel classab_XMRP pfet_01v8 128 0.15 16 {VABP VABP VDD VDD}
    mos classab_XMD    pfet_01v8_lvt 172 0.5  12 {GP GP GY GY}
    mos classab_XMABP  pfet_01v8_lvt 86  0.5  6  {O2 VABP GY GY}
    mos gm3_XMCP       pfet_01v8_lvt 8   0.5  1  {SNSP CASP PXD PXD}
    mos gm3_XMCPR      pfet_01v8_lvt 8   0.5  1  {CASP CASP OUT OUT}
    set y [row_end {VABP GP CASP} {VDD VABP GY GP O2 PXD SNSP OUT CASP}]

    row_begin 2.0 $y
    mos classab_XMPD   pfet_01v8_lvt 16  1    2  {IB_AB IB_AB VDD VDD}
    mos classab_XMPT   pfet_01v8_lvt 256 1    16 {GY IB_AB VDD VDD}
    mos classab_XMBC   pfet_01v8_lvt 16  1    2  {CASN IB_AB VDD VDD}
    mos classab_XMPR   pfet_01v8_lvt 16  1    2  {NB IB_AB VDD VDD}
    mos classab_XMCT1  pfet_01v8_lvt 96  1    12 {VABN VCTL VDD VDD}
    mos classab_XMCT2  pfet_01v8_lvt 96  1    12 {CTLN VCTL VDD VDD}
    mos classab_XMDN   pfet_01v8_lvt 40  1    10 {SNSN SNSN VDD VDD}
    mos classab_XMCY   pfet_01v8_lvt 16  1    4  {VN SNSN VDD VDD}
    mos classab_XMRD   pfet_01v8_lvt 4   1    1  {STK STK VDD VDD}
    mos classab_XMRM   pfet_01v8_lvt 4   1    1  {VCTL STK VDD VDD}
    return [row_end {IB_AB VCTL SNSN STK} {VDD IB_AB GY CASN NB VABN CTLN SNSN VN STK VCTL}]
}

# ----------------------------------------------------------------------------
# damp: four GmD settings
# ----------------------------------------------------------------------------
# One line of sizes for each setting. The leg and return sources are stacks
# of series devices of the same size, the return ones with 5 in parallel.
# Columns: leg and return source L, stack depth, W of the sources, W of XMR
# and XMD, XMTN, XMTP, W of the source switches XMDS and XMRS, and CD's side
# and units.
set damp_sizes {
    0  4.46  1  1.5  3.7   24   8    4     2     28.9 2
    1  12.36 1  1.5  1.18  8    2.5  1     1     23   1
    2  13.32 2  1    0.42  3    1    0.42  0.42  12.8 1
    3  19.9  4  1    0.42  1.5  0.5  0.42  0.42  7.3  1
}

# Setting k is switched by SEG and SEG_B of the segment on the same place in
# this list.
set damp_segments {0 1 2 3}

proc damp_size {k key} {
    global damp_sizes
    set keys {k l depth wa wr wtn wtp wds wrs cd cdunits}
    return [lindex $damp_sizes [expr {$k * 11 + [lsearch $keys $key]}]]
}

# Stage i of a stack of series devices from top to bottom. Inner nodes are
# named after the bottom net, or after inner where the bottom net is shared,
# such as O2.
proc stack_stage {name model w l depth units i top gate bottom {inner ""}} {
    if {$inner eq ""} { set inner $bottom }
    set upper [expr {$i == 1 ? $top : "${inner}_S[expr {$i - 1}]"}]
    set lower [expr {$i == $depth ? $bottom : "${inner}_S$i"}]
    set suffix [expr {$depth > 1 ? "_$i" : ""}]
    mos $name$suffix $model [expr {$w * $units}] $l $units [list $lower $gate $upper VDD]
}

proc stack_all {name model w l depth units top gate bottom {inner ""}} {
    for {set i 1} {$i <= $depth} {incr i} {
        stack_stage $name $model $w $l $depth $units $i $top $gate $bottom $inner
    }
}

# The switches, keepers, gates and the follower of O2, beside O2.
proc draw_damp_switches {y} {
    global damp_segments
    row_begin 2.0 $y
    foreach k {0 1 2 3} {
        set s [lindex $damp_segments $k]
        mos damp_XMR$k  nfet_01v8     [damp_size $k wr] 1 1 [list G$k G$k VSS VSS]
        mos damp_XMD$k  nfet_01v8     [expr {5 * [damp_size $k wr]}] 1 5 [list O2 G$k MDS$k VSS]
        mos damp_XMDS$k nfet_01v8     [damp_size $k wds] 0.15 1 [list MDS$k SEG$s VSS VSS]
        mos damp_XMTN$k nfet_01v8_lvt [damp_size $k wtn] 0.5 1 [list CPL$k SEG$s O2 VSS]
        mos damp_XMKN$k nfet_01v8_lvt 0.42 0.15 1 [list CPL$k SEG_B$s O2F VSS]
    }
    mos damp_XMBN nfet_01v8     2    1 1 {FOLB FOLB VSS VSS}
    mos damp_XMBT nfet_01v8     2    1 1 {FOLT FOLB VSS VSS}
    mos damp_XMB1 nfet_01v8_lvt 8    1 1 {FOLX O2 FOLT VSS}
    mos damp_XMB2 nfet_01v8_lvt 8    1 1 {O2F O2F FOLT VSS}
    mos gm2_XM7   nfet_01v8     4    0.25 1 {D8 D8 VSS VSS}
    foreach part {A B C D} {
        mos gm2_XM7$part nfet_01v8 4 0.25 1 {O2 D8 VSS VSS}
    }
    set y [row_end {G0 SEG0 SEG_B0 G1 SEG1 SEG_B1 G2 SEG2 SEG_B2 G3 SEG3 SEG_B3 FOLB O2 O2F D8} {G0 VSS MDS0 O2 CPL0 O2F G1 MDS1 CPL1 G2 MDS2 CPL2 G3 MDS3 CPL3 FOLB FOLT FOLX D8}]

    row_begin 2.0 $y
    mos damp_XMREF pfet_01v8_lvt 4 1 1 {IB_DAMP IB_DAMP VDD VDD}
    foreach k {0 1 2 3} {
        set s [lindex $damp_segments $k]
        mos damp_XMTP$k pfet_01v8_lvt [damp_size $k wtp] 0.35 1 [list CPL$k SEG_B$s O2 VDD]
        mos damp_XMKP$k pfet_01v8_lvt 0.42 0.35 1 [list CPL$k SEG$s O2F VDD]
        mos damp_XMRS$k pfet_01v8     [damp_size $k wrs] 0.15 1 [list RS$k SEG_B$s VDD VDD]
    }
    mos damp_XMBP pfet_01v8_lvt 1 4 1 {FOLB IB_DAMP VDD VDD}
    mos damp_XMB3 pfet_01v8_lvt 1 2 1 {FOLX FOLX VDD VDD}
    mos damp_XMB4 pfet_01v8_lvt 1 2 1 {O2F FOLX VDD VDD}
    mos gm2_XMPS  pfet_01v8_lvt 96 1 6 {O2 IB_GM2 VDD VDD}
    mos gm2_XMPD  pfet_01v8_lvt 4  1 1 {IB_GM2 IB_GM2 VDD VDD}
    # XM8 as four parallel devices, because the row takes no multi-finger
    # device below 0.26 um
    foreach part {A B C D} {
        mos gm2_XM8$part pfet_01v8 10 0.15 1 {D8 O1 VDD VDD}
    }
    return [row_end {IB_DAMP SEG_B0 SEG0 SEG_B1 SEG1 SEG_B2 SEG2 SEG_B3 SEG3 FOLX IB_GM2 O1} {VDD IB_DAMP O2 CPL0 O2F RS0 CPL1 RS1 CPL2 RS2 CPL3 RS3 FOLB FOLX IB_GM2 D8}]
}

# The return sources' last stages, whose drains are O2.
proc draw_damp_returns {y} {
    row_begin 2.0 $y
    foreach k {0 1} {
        set l [damp_size $k l]
        stack_all damp_XMPA$k pfet_01v8_lvt [damp_size $k wa] $l 1 5 RS$k IB_DAMP O2 RET$k
    }
    set y [row_end {IB_DAMP} {RS0 O2 VDD RS1}]
    row_begin 2.0 $y
    stack_stage damp_XMPA2 pfet_01v8_lvt 1 13.32 2 5 2 RS2 IB_DAMP O2 RET2
    set y [row_end {IB_DAMP} {RET2_S1 O2 VDD}]
    row_begin 2.0 $y
    stack_stage damp_XMPA3 pfet_01v8_lvt 1 19.9 4 5 4 RS3 IB_DAMP O2 RET3
    return [row_end {IB_DAMP} {RET3_S3 O2 VDD}]
}

# The rest of the legs and return stacks, which carry bias nets alone.
proc draw_damp_sources {y} {
    row_begin 2.0 $y
    stack_stage damp_XMPA2 pfet_01v8_lvt 1 13.32 2 5 1 RS2 IB_DAMP O2 RET2
    set y [row_end {IB_DAMP} {RS2 RET2_S1 VDD}]

    row_begin 2.0 $y
    stack_stage damp_XMPA3 pfet_01v8_lvt 1 19.9 4 5 1 RS3 IB_DAMP O2 RET3
    set y [row_end {IB_DAMP} {RS3 RET3_S1 VDD}]

    row_begin 2.0 $y
    stack_stage damp_XMPA3 pfet_01v8_lvt 1 19.9 4 5 2 RS3 IB_DAMP O2 RET3
    set y [row_end {IB_DAMP} {RET3_S1 RET3_S2 VDD}]

    row_begin 2.0 $y
    stack_stage damp_XMPA3 pfet_01v8_lvt 1 19.9 4 5 3 RS3 IB_DAMP O2 RET3
    set y [row_end {IB_DAMP} {RET3_S2 RET3_S3 VDD}]

    row_begin 2.0 $y
    foreach k {0 1 2} {
        stack_all damp_XMLA$k pfet_01v8_lvt [damp_size $k wa] [damp_size $k l] [damp_size $k depth] 1 VDD IB_DAMP G$k LEG$k
    }
    set y [row_end {IB_DAMP} {VDD G0 G1 LEG2_S1 G2}]

    row_begin 2.0 $y
    stack_all damp_XMLA3 pfet_01v8_lvt 1 19.9 4 1 VDD IB_DAMP G3 LEG3
    return [row_end {IB_DAMP} {VDD LEG3_S1 LEG3_S2 LEG3_S3 G3}]
}

# ----------------------------------------------------------------------------
# gm1: folded-cascode first stage
# ----------------------------------------------------------------------------
# The input pair is split in halves placed A B B A between dummies, in a well
# of its own at TAIL. Mirrors, cascodes and sinks are split the same way,
# and so are the sinks' degeneration resistors XR1 and XR2. The resistors
# are 1.41 um wide with the schematic's number of squares.
proc draw_gm1 {y} {
    row_begin 2.0 $y
    res gm1_XR1A 1.41 56.4  2 {VSS R1M VSS}
    res gm1_XR2A 1.41 56.4  2 {VSS R2M VSS}
    res gm1_XR1B 1.41 56.4  2 {R1M SA VSS}
    res gm1_XR2B 1.41 56.4  2 {R2M SB VSS}
    res gm1_XRB  1.41 112.8 4 {VSS SBX VSS}
    res gm1_XRC  1.41 338.4 12 {VSS VCS VSS}
    res gm1_XRP  1.41 225.6 8 {VSS SPX VSS}
    set y [row_end {VSS R1M R2M SA SB SBX VCS SPX} {VSS}]
    row_begin 2.0 $y
    mos gm1_XMN1A   nfet_01v8     5    5   1 {FA VBN SA VSS}
    mos gm1_XMN2A   nfet_01v8     5    5   1 {FB VBN SB VSS}
    mos gm1_XMN2B   nfet_01v8     5    5   1 {FB VBN SB VSS}
    mos gm1_XMN1B   nfet_01v8     5    5   1 {FA VBN SA VSS}
    mos gm1_XMNB    nfet_01v8     10   5   1 {VBN VBN SBX VSS}
    mos gm1_XMNP    nfet_01v8     5    5   1 {VCP VBN SPX VSS}
    mos gm1_XMNC    nfet_01v8     1    8   1 {VCN VCN VCS VSS}
    mos gm1_XMC1A   nfet_01v8     5    0.5 1 {CA VCN FA VSS}
    mos gm1_XMC2A   nfet_01v8     5    0.5 1 {O1 VCN FB VSS}
    mos gm1_XMC2B   nfet_01v8     5    0.5 1 {O1 VCN FB VSS}
    mos gm1_XMC1B   nfet_01v8     5    0.5 1 {CA VCN FA VSS}
    set y [row_end {VBN VCN} {SA FA VSS SB FB SBX VBN SPX VCP VCS VCN CA O1}]
    row_begin 2.0 $y
    mos gm1_XMPD    pfet_01v8_lvt 4    1   1 {IB_GM1 IB_GM1 VDD VDD}
    mos gm1_XMPT    pfet_01v8_lvt 11.2 1   1 {TAIL IB_GM1 VDD VDD}
    mos gm1_XMPB    pfet_01v8_lvt 8    1.2 1 {VBN IB_GM1 VDD VDD}
    mos gm1_XMPC    pfet_01v8_lvt 2    1   1 {VCN IB_GM1 VDD VDD}
    mos gm1_XMPP    pfet_01v8_lvt 2    0.9 1 {VCP VCP VDD VDD}
    mos gm1_XMM1A   pfet_01v8_lvt 3    3   1 {MA CA VDD VDD}
    mos gm1_XMM2A   pfet_01v8_lvt 3    3   1 {MB CA VDD VDD}
    mos gm1_XMM2B   pfet_01v8_lvt 3    3   1 {MB CA VDD VDD}
    mos gm1_XMM1B   pfet_01v8_lvt 3    3   1 {MA CA VDD VDD}
    mos gm1_XMM3A   pfet_01v8_lvt 4    0.5 1 {CA VCP MA VDD}
    mos gm1_XMM4A   pfet_01v8_lvt 4    0.5 1 {O1 VCP MB VDD}
    mos gm1_XMM4B   pfet_01v8_lvt 4    0.5 1 {O1 VCP MB VDD}
    mos gm1_XMM3B   pfet_01v8_lvt 4    0.5 1 {CA VCP MA VDD}
    set y [row_end {IB_GM1 VCP CA} {VDD IB_GM1 TAIL VBN VCN VCP MA MB CA O1}]
    row_begin 2.0 $y
    mos gm1_XMPDUM1 pfet_01v8_lvt 50  0.8 2 {TAIL TAIL TAIL TAIL}
    mos gm1_XMP1A   pfet_01v8_lvt 125 0.8 5 {FA INN TAIL TAIL}
    mos gm1_XMP2A   pfet_01v8_lvt 125 0.8 5 {FB INP TAIL TAIL}
    mos gm1_XMP2B   pfet_01v8_lvt 125 0.8 5 {FB INP TAIL TAIL}
    mos gm1_XMP1B   pfet_01v8_lvt 125 0.8 5 {FA INN TAIL TAIL}
    mos gm1_XMPDUM2 pfet_01v8_lvt 50  0.8 2 {TAIL TAIL TAIL TAIL}
    return [row_end {TAIL INN INP} {TAIL FA FB}]
}

# ----------------------------------------------------------------------------
# miller: switch and plate holder of the large Miller capacitor
# ----------------------------------------------------------------------------
# One row under the capacitor field. The holder's inner nets carry an M so
# that they stay apart from damp's follower.
proc draw_miller {y} {
    row_begin 2.0 $y
    mos miller_XMSWN nfet_01v8     4    0.15 1 {O1 MIL CCX VSS}
    mos miller_XMKN  nfet_01v8_lvt 0.42 0.15 1 {CCX MIL_B MHOLD VSS}
    mos miller_XMBN  nfet_01v8     2    1    1 {MFB MFB VSS VSS}
    mos miller_XMBT  nfet_01v8     2    1    1 {MFT MFB VSS VSS}
    mos miller_XMB1  nfet_01v8_lvt 8    1    1 {MFX O1 MFT VSS}
    mos miller_XMB2  nfet_01v8_lvt 8    1    1 {MHOLD MHOLD MFT VSS}
    mos miller_XMSWP pfet_01v8_lvt 8    0.35 1 {O1 MIL_B CCX VDD}
    mos miller_XMKP  pfet_01v8_lvt 0.42 0.35 1 {MHOLD MIL CCX VDD}
    mos miller_XMBP  pfet_01v8_lvt 1    1    1 {MFB IB_GM1 VDD VDD}
    mos miller_XMB3  pfet_01v8_lvt 1    2    1 {MFX MFX VDD VDD}
    mos miller_XMB4  pfet_01v8_lvt 1    2    1 {MHOLD MFX VDD VDD}
    return [row_end {MIL MIL_B MFB O1 MHOLD IB_GM1 MFX} {O1 CCX MHOLD MFB MFT MFX VSS VDD}]
}

# ----------------------------------------------------------------------------
# damp_gp: damping unit at GP
# ----------------------------------------------------------------------------
# Over band B, where the GP lane ends. The devices on GP stand near the lane,
# and the unit's six-fold devices are drawn as fingers, or as parallel
# devices below 0.26 um.
proc draw_damp_gp {y} {
    row_begin 2.0 $y
    mos damp_gp_XMGN1 nfet_01v8     0.42 0.15 1 {ENB SEG3 ENA VSS}
    mos damp_gp_XMGN2 nfet_01v8     0.42 0.15 1 {ENA RNG_B VSS VSS}
    mos damp_gp_XMHN1 nfet_01v8     0.42 0.15 1 {EN SEG_B3 VSS VSS}
    mos damp_gp_XMHN2 nfet_01v8     0.42 0.15 1 {EN RNG VSS VSS}
    mos damp_gp_XMRD  nfet_01v8     1    0.15 1 {MRS0 VDD VSS VSS}
    mos damp_gp_XMR   nfet_01v8     1.5  2    1 {G G MRS0 VSS}
    mos damp_gp_XMBN  nfet_01v8     2    1    1 {FOLB FOLB VSS VSS}
    mos damp_gp_XMBX  nfet_01v8     2    1    1 {FOLP FOLB VSS VSS}
    mos damp_gp_XMB7  nfet_01v8     4    4    1 {FOLY FOLY VSS VSS}
    mos damp_gp_XMB8  nfet_01v8     4    4    1 {GPF FOLY VSS VSS}
    mos damp_gp_XMBT  nfet_01v8     2    1    1 {FOLT FOLB VSS VSS}
    mos damp_gp_XMB2  nfet_01v8     2    1    1 {GPF GPF FOLT VSS}
    mos damp_gp_XMB1  nfet_01v8     2    1    1 {FOLX GP FOLT VSS}
    mos damp_gp_XMKN  nfet_01v8_lvt 0.42 0.15 1 {CPL ENB GPF VSS}
    mos damp_gp_XMTN  nfet_01v8_lvt 3    0.15 1 {CPL EN GP VSS}
    mos damp_gp_XMD   nfet_01v8     9    2    6 {GP G MDS VSS}
    parallel damp_gp_XMDS nfet_01v8 6 0.15 6 {MDS EN VSS VSS}
    set y [row_end {SEG3 RNG_B SEG_B3 RNG VDD G FOLB FOLY GPF GP ENB EN} {ENA ENB VSS EN MRS0 G FOLB FOLP FOLY GPF FOLT FOLX CPL GP MDS}]

    row_begin 2.0 $y
    mos damp_gp_XMGP1 pfet_01v8     0.42 0.15 1 {ENB SEG3 VDD VDD}
    mos damp_gp_XMGP2 pfet_01v8     0.42 0.15 1 {ENB RNG_B VDD VDD}
    mos damp_gp_XMHP1 pfet_01v8     0.84 0.15 1 {ENO SEG_B3 VDD VDD}
    mos damp_gp_XMHP2 pfet_01v8     0.84 0.15 1 {EN RNG ENO VDD}
    mos damp_gp_XMLS  pfet_01v8     2    0.15 1 {LT VSS VDD VDD}
    mos damp_gp_XMLA  pfet_01v8_lvt 4    1    1 {LD IB_DAMP LS VDD}
    mos damp_gp_XMLX  pfet_01v8_lvt 8    0.5  1 {G G LD VDD}
    mos damp_gp_XMBP  pfet_01v8_lvt 1    4    1 {FOLB IB_DAMP VDD VDD}
    mos damp_gp_XMBD  pfet_01v8_lvt 4    1    1 {FOLP FOLP VDD VDD}
    mos damp_gp_XMBU  pfet_01v8_lvt 4    1    1 {FOLU FOLP VDD VDD}
    mos damp_gp_XMB3  pfet_01v8_lvt 8    4    1 {FOLX FOLX VDD VDD}
    mos damp_gp_XMB4  pfet_01v8_lvt 8    4    1 {GPF FOLX VDD VDD}
    mos damp_gp_XMB6  pfet_01v8_lvt 2    1    1 {GPF GPF FOLU VDD}
    mos damp_gp_XMB5  pfet_01v8_lvt 2    1    1 {FOLY GP FOLU VDD}
    mos damp_gp_XMKP  pfet_01v8_lvt 0.42 0.35 1 {GPF EN CPL VDD}
    mos damp_gp_XMTP  pfet_01v8_lvt 8    0.35 1 {GP ENB CPL VDD}
    mos damp_gp_XMPA  pfet_01v8_lvt 24   1    6 {GP IB_DAMP RSS VDD}
    parallel damp_gp_XMRS pfet_01v8 12 0.15 6 {RS ENB VDD VDD}
    set y [row_end {SEG3 RNG_B SEG_B3 RNG VSS IB_DAMP G FOLP FOLX GPF GP EN ENB} {VDD ENB ENO EN LT LS LD G FOLB FOLP FOLU FOLX GPF FOLY CPL GP RSS RS}]

    row_begin 2.0 $y
    res damp_gp_XRL 0.35 118 6 {LS LT VSS}
    for {set i 0} {$i < 6} {incr i} {
        res damp_gp_XRR$i 0.35 118 6 {RSS RS VSS}
    }
    return [row_end {LS LT RSS RS} {VSS}]
}

# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
# An array of nx by ny units with its bounding box's lower left at x y. The
# bottom plates share their metal3, which the generator also brings up to
# metal4 at each unit's right edge, and the top plates of a column are
# joined, so the columns' top plates are joined from below.
proc mim {name w l nx ny x y} {
    global dev
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nx $nx
    dict set params ny $ny
    lassign [generate $name sky130_fd_pr__cap_mim_m3_1 $params $x $y] x1 y1 x2 y2
    shift $name [expr {$x - $x1}] [expr {$y - $y1}]
    return $dev($name,box)
}

# The top plates of the lowest row, left to right, as boxes.
proc bottom_row {name} {
    set rects [lsort -real -index 1 [layer_rects $name mimcapcontact]]
    set low [lindex $rects 0 1]
    set row {}
    foreach r $rects {
        if {abs([lindex $r 1] - $low) < 0.01} { lappend row $r }
    }
    return [lsort -real -index 0 $row]
}

# A metal4 strap below a capacitor at y, with a drop into each top plate of
# its lowest row.
proc top_strap {name y x1 x2} {
    rect m4 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    foreach r [bottom_row $name] {
        lassign $r a b c d
        set cx [expr {($a + $c) / 2}]
        rect m4 [expr {$cx - 0.5}] [expr {$y - 0.3}] [expr {$cx + 0.5}] [expr {$b + 1.0}]
    }
}

# The lower left unit's top plate, as a box.
proc top_plate {name} {
    return [lindex [lsort -real -index 1 [lsort -real -index 0 [layer_rects $name mimcapcontact]]] 0]
}

# A metal4 drop from a via3 at x y into a capacitor's top plate below or
# above it.
proc to_top {name x y} {
    lassign [top_plate $name] a b c d
    set into [expr {$y > $d ? $d - 1.0 : $b + 1.0}]
    cbox m3 $x $y 0.5 0.5
    via3 $x $y
    rect m4 [expr {$x - 0.3}] [expr {min($y - 0.3, $into)}] [expr {$x + 0.3}] [expr {max($y + 0.3, $into)}]
    if {$x < $a + 0.5 || $x > $c - 0.5} {
        error "$name: drop at $x misses the top plate ($a to $c)"
    }
}

# Metal3 across the gaps between an array's columns, which join their
# bottom plates, at height y.
proc join_bottoms {name y} {
    set row [bottom_row $name]
    for {set i 0} {$i < [llength $row] - 1} {incr i} {
        set left [lindex $row $i 2]
        set right [lindex $row [expr {$i + 1}] 0]
        rect m3 [expr {$left + 0.5}] [expr {$y - 1.0}] [expr {$right + 0.5}] [expr {$y + 1.0}]
    }
}

# A metal3 bridge from x to a capacitor's bottom plate at height y.
proc to_bottom {name x y} {
    global dev
    lassign $dev($name,box) a b c d
    set edge [expr {$x < $a ? $a + 2.0 : $c - 2.0}]
    rect m3 [expr {min($x, $edge) - 0.2}] [expr {$y - 0.5}] [expr {max($x, $edge) + 0.2}] [expr {$y + 0.5}]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Lanes kept free of the rows' metal3 ties: VDD on metal3 at the left edge,
# and OUT on metal4 and VSS on metal3 at the right edge. GP and O2 rise from
# the array on columns of their own. Nets that run from the damping rows to
# the damping sources above gm1 tie right of gm1, from x = 74 um.
set lane(vdd)  0.6
set lane(out)  149.0
set lane(vss)  152.0
set lane(gp)   70.5
set lane(o2)   110.0

draw_gm3
set classab_y 19.0
set y [draw_classab $classab_y]

# classab's capacitors: GP between the halves of CLS, O2 beside COY
set band_a $y
mim cd2 5 5 1 1 118.0 52.0
mim classab_XCAB  30 30 1 1 3.0   [expr {$band_a + 2.2}]
mim classab_XCLS2 30 30 1 1 38.0  [expr {$band_a + 2.2}]
mim classab_XCLS1 30 30 1 1 76.0  [expr {$band_a + 2.2}]
mim classab_XCOY  30 30 1 1 112.0 [expr {$band_a + 2.2}]

# the damping capacitors, each under the columns of its plates, and CD2
# beside O2
set band_b [expr {$band_a + 34.8}]
mim damp_XCD0 28.9 28.9 2 1 4.0   [expr {$band_b + 2}]
mim damp_XCD1 23   23   1 1 76.0  [expr {$band_b + 2}]
mim damp_XCD2 12.8 12.8 1 1 114.0 [expr {$band_b + 2}]
mim damp_XCD3 7.3  7.3  1 1 131.0 [expr {$band_b + 2}]

# damp_gp over band B, on the GP lane, and its capacitor beside the rows
set damp_gp_y [expr {$band_b + 32}]
set y [draw_damp_gp $damp_gp_y]
set band_g $y
mim damp_gp_XCD 23.5 23.5 2 1 5.0 [expr {$band_g + 2}]

set damp_y [expr {$band_g + 29}]
set y [draw_damp_switches $damp_y]
set y [draw_damp_returns $y]
set gm1_y $y
set y [draw_gm1 $y]
set sources_y $y
set y [draw_damp_sources $y]
set miller_y $y
set y [draw_miller $y]

# Cc1 on the left, the large Miller capacitor on the right
set field [expr {$y + 5}]
mim cc1 17.2 17.2 2 2 3.0  $field
mim ccl 28.9 28.9 3 2 50.0 $field
set top [expr {max([lindex $dev(cc1,box) 3], [lindex $dev(ccl,box) 3]) + 2}]

# ----------------------------------------------------------------------------
# Critical routes
# ----------------------------------------------------------------------------
# GP and O2 leave the array's top rails on metal2 over the unit rings and
# rise on metal3 from clear of the OUT bands.
proc rail_exit {x rail_y} {
    rect m2 [expr {$x - 0.2}] [expr {$rail_y - 0.145}] [expr {$x + 0.2}] [expr {$rail_y + 1.0}]
    via2 $x [expr {$rail_y + 0.8}]
    return [expr {$rail_y + 0.8}]
}

set gp_exit [rail_exit $lane(gp) $array(p,top)]
set gp_low  [expr {$band_b + 1.0}]
set gp_high [expr {$damp_gp_y - 0.5}]
tie GP $lane(gp) 0 $band_a 0.4 [list $gp_exit [expr {$band_a + 16}] $gp_low]
tie GP $lane(gp) $damp_gp_y $band_g 0.4 [list $gp_high]
# across band B on metal4, over the bridges to damp's G0 and G1
foreach gp_y [list $gp_low $gp_high] {
    cbox m3 $lane(gp) $gp_y 0.5 0.5
    via3 $lane(gp) $gp_y
}
rect m4 [expr {$lane(gp) - 0.3}] [expr {$gp_low - 0.3}] [expr {$lane(gp) + 0.3}] [expr {$gp_high + 0.3}]
to_bottom classab_XCLS2 $lane(gp) [expr {$band_a + 16}]
to_bottom classab_XCLS1 $lane(gp) [expr {$band_a + 16}]

set o2_exit [rail_exit $lane(o2) $array(n,top)]
tie O2 $lane(o2) 0 $gm1_y 0.4 [list $o2_exit]
to_bottom classab_XCOY $lane(o2) [expr {$band_a + 16}]
to_bottom cd2 $lane(o2) 54.7

# GY joins the three top plates from a strap below band A
set gy_y [expr {$band_a + 0.5}]
tie GY 83.3 $classab_y $band_a 0.4 [list $gy_y]
cbox m3 83.3 $gy_y 0.5 0.5
via3 83.3 $gy_y
foreach cap {classab_XCLS2 classab_XCLS1 classab_XCOY} {
    set r [lindex [bottom_row $cap] 0]
    top_strap $cap $gy_y [expr {min(83.0, ([lindex $r 0] + [lindex $r 2]) / 2 - 0.5)}] [expr {max(83.6, ([lindex $r 0] + [lindex $r 2]) / 2 + 0.5)}]
}

# OUT: the taps of the sense cascodes and CD2's top plate to the OUT lane,
# which rises from the array's OUT plate to Cc1 and the line-out capacitor
proc out_tap {y} {
    global tracks lane
    foreach track $tracks(OUT) {
        lassign $track ty x1 x2
        if {abs($ty - $y) < 0.01} {
            rect m2 $x1 [expr {$ty - 0.15}] [expr {$lane(out) + 0.2}] [expr {$ty + 0.15}]
            stack $lane(out) $ty 4
            return
        }
    }
    error "no OUT track at $y"
}
foreach track $tracks(OUT) { out_tap [lindex $track 0] }
rect m4 [expr {$lane(out) - 1.5}] 5.0 [expr {$lane(out) + 1.5}] [expr {$field + 40}]
top_strap cd2 50.6 119.0 $lane(out)

# sense replicas' drains to their cascodes
foreach {kind net} {p PXD n NXD} {
    set x $array($kind,sense_x)
    rect m2 [expr {$x - 0.14}] $array(yc) [expr {$x + 0.14}] 18.2
    via2 $x 18.0
    tie $net $x 0 $band_a 0.4 [list 18.0]
}

# Cc1: O1 on its top plates, OUT on its bottom plates, which join the
# line-out capacitor's and the OUT lane on metal3 along the field's foot
rect m3 1.5 [expr {$field - 2.4}] [expr {$lane(out) + 1.0}] [expr {$field - 1.6}]
via3 $lane(out) [expr {$field - 2.0}]
foreach cap {ccl cc1} {
    lassign $dev($cap,box) a b c d
    rect m3 [expr {$a + 1.0}] [expr {$field - 2.0}] [expr {$a + 2.0}] [expr {$b + 2.0}]
    join_bottoms $cap [expr {$b + 10.0}]
}

# ----------------------------------------------------------------------------
# Ties of the stages
# ----------------------------------------------------------------------------
# Each net that appears in more than one row is tied on a metal3 column at
# the x given, over the rows between y1 and y2.
foreach {net x y1 y2} [list \
    CASN 31.0 $classab_y $band_a    CTLN 22.2 $classab_y $band_a \
    NB 35.0 $classab_y $band_a      NV 86.0 $classab_y $band_a \
    SNSN 55.0 $classab_y $band_a    STK 52.0 $classab_y $band_a \
    VN 49.0 $classab_y $band_a      VABN 63.0 $classab_y $band_a \
    VABP 28.5 $classab_y $band_a    SNSP 102.0 $classab_y $band_a \
    CASP 106.0 $classab_y $band_a   IB_AB 4.1 $classab_y $band_a \
    D8 96.1 $damp_y $gm1_y          FOLB 50.0 $damp_y $gm1_y \
    FOLX 53.0 $damp_y $gm1_y        O2F 56.0 $damp_y $gm1_y \
    IB_GM2 69.1 $damp_y $gm1_y      SEG0 17.0 $damp_y $gm1_y \
    SEG_B0 12.0 $damp_y $gm1_y      SEG1 24.0 $damp_y $gm1_y \
    SEG_B1 27.0 $damp_y $gm1_y      SEG2 31.0 $damp_y $gm1_y \
    SEG_B2 34.0 $damp_y $gm1_y      SEG3 41.0 $damp_y $gm1_y \
    SEG_B3 44.0 $damp_y $gm1_y      IB_DAMP 76.0 $damp_gp_y $field \
    RS0 77.0 $damp_y $field         RS1 78.0 $damp_y $field \
    RS2 79.0 $damp_y $field         RS3 80.0 $damp_y $field \
    RET2_S1 90.0 $damp_y $field     RET3_S3 91.0 $damp_y $field \
    RET3_S1 95.0 $sources_y $field  RET3_S2 97.0 $sources_y $field \
    CA 50.0 $gm1_y $sources_y       FA 20.0 $gm1_y $sources_y \
    FB 23.0 $gm1_y $sources_y       IB_GM1 4.1 $gm1_y $field \
    SA 15.3 $gm1_y $sources_y       SB 18.0 $gm1_y $sources_y \
    SBX 29.9 $gm1_y $sources_y      SPX 37.6 $gm1_y $sources_y \
    TAIL 7.1 $gm1_y $sources_y      VBN 10.0 $gm1_y $sources_y \
    RNG 5.0 $damp_gp_y $band_g      RNG_B 6.0 $damp_gp_y $band_g \
    FOLB 10.0 $damp_gp_y $band_g    FOLY 12.0 $damp_gp_y $band_g \
    GPF 14.0 $damp_gp_y $band_g     ENB 16.0 $damp_gp_y $band_g \
    EN 18.0 $damp_gp_y $band_g      FOLP 20.0 $damp_gp_y $band_g \
    FOLX 22.0 $damp_gp_y $band_g    LT 26.0 $damp_gp_y $band_g \
    LS 28.0 $damp_gp_y $band_g      RSS 30.0 $damp_gp_y $band_g \
    RS 32.0 $damp_gp_y $band_g      SEG3 62.0 $damp_gp_y $gm1_y \
    SEG_B3 63.0 $damp_gp_y $gm1_y   \
    MFB 62.0 $miller_y $field       MFX 65.0 $miller_y $field \
    MHOLD 68.0 $miller_y $field     \
    VCN 13.0 $gm1_y $sources_y      VCP 26.5 $gm1_y $sources_y \
    VCS 33.5 $gm1_y $sources_y] {
    tie $net $x $y1 $y2
}

# the damping capacitors' plates; CD0's two units are joined below
foreach {k g cpl} {0 73.6 2.0 1 74.6 88.0 2 112.3 121.0 3 129.6 135.5} {
    set cap damp_XCD$k
    lassign $dev($cap,box) a b c d
    set g_y [expr {($b + $d) / 2}]
    tie G$k $g $damp_y $field 0.4 [list $g_y]
    to_bottom $cap $g $g_y
    if {$k == 0} {
        set via_y [expr {$band_b + 0.4}]
        tie CPL0 $cpl $damp_y $gm1_y 0.4 [list $via_y]
        cbox m3 $cpl $via_y 0.5 0.5
        via3 $cpl $via_y
        top_strap $cap $via_y [expr {$cpl - 0.3}] [expr {[lindex [bottom_row $cap] end 2] - 3.0}]
        join_bottoms $cap $g_y
        continue
    }
    set via_y [expr {$d + 1.8}]
    tie CPL$k $cpl $damp_y $gm1_y 0.4 [list $via_y]
    to_top $cap $cpl $via_y
}

# O1 from gm2 through gm1 and miller to Cc1's top plates, and CCX from
# miller to its capacitor's, on a strap of its own below O1's
set strap_y [expr {$field - 3.2}]
tie O1 58.5 $damp_y $field 0.4 [list $strap_y]
cbox m3 58.5 $strap_y 0.5 0.5
via3 58.5 $strap_y
top_strap cc1 $strap_y [expr {[lindex [bottom_row cc1] 0 0] + 3.0}] 58.8
set ccx_y [expr {$field - 4.4}]
tie CCX 46.0 $miller_y $field 0.4 [list $ccx_y]
cbox m3 46.0 $ccx_y 0.5 0.5
via3 46.0 $ccx_y
top_strap ccl $ccx_y 45.7 [expr {[lindex [bottom_row ccl] end 2] - 3.0}]

# damp_gp's capacitor: G on the bottom plates from the right, CPL on the
# top plates from a strap below
set cap damp_gp_XCD
lassign $dev($cap,box) a b c d
set g_y [expr {($b + $d) / 2}]
tie G 58.0 $damp_gp_y $band_g 0.4 [list $g_y]
to_bottom $cap 58.0 $g_y
join_bottoms $cap $g_y
set via_y [expr {$band_g + 0.4}]
tie CPL 3.4 $damp_gp_y $band_g 0.4 [list $via_y]
cbox m3 3.4 $via_y 0.5 0.5
via3 3.4 $via_y
top_strap $cap $via_y 3.1 [expr {[lindex [bottom_row $cap] end 2] - 3.0}]

# XCAB's top plate to the VDD lane
lassign [top_plate classab_XCAB] a b c d
rect m4 0.2 [expr {$b + 2}] [expr {$a + 1.0}] [expr {$b + 2.6}]
via3 $lane(vdd) [expr {$b + 2.3}]
tie VCTL 16.0 $classab_y $band_a 0.4 [list [expr {$band_a + 16}]]

# supplies
tie VDD $lane(vdd) 0 $top 1.0 [list 1.0 $top]
tie VSS $lane(vss) 0 $top 2.0 [list 1.0 $top]

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------
foreach net {INP INN SEG0 SEG1 SEG2 SEG3 SEG_B0 SEG_B1 SEG_B2 SEG_B3
             RNG RNG_B MIL MIL_B IB_GM1 IB_GM2 IB_DAMP IB_AB} {
    lassign [lindex $tracks($net) 0] y x1 x2
    port_label $net metal2 [expr {$x1 + 0.3}] $y
}

select top cell
lassign [box values] bx1 by1 bx2 by2
set scale [cif scale out]
puts "core size [format %.1f [expr {($bx2 - $bx1) * $scale}]] x [format %.1f [expr {($by2 - $by1) * $scale}]] um"
gds write [file join $root build layout core.gds]
quit -noprompt
