# ============================================================================
# chart.tcl : line charts drawn by ImageMagick
# ============================================================================

namespace eval chart {
    variable width  640
    variable height 400
    variable left   70
    variable right  20
    variable top    36
    variable bottom 52
}

# ----------------------------------------------------------------------------
# Axis ticks
# ----------------------------------------------------------------------------
# Decades on a log axis, or about six round steps on a linear one.
proc chart::ticks {low high log} {
    set ticks {}
    if {$log} {
        for {set e [expr {int(floor(log10($low)))}]} {$e <= int(ceil(log10($high)))} {incr e} {
            set value [expr {pow(10, $e)}]
            if {$value >= $low * 0.999 && $value <= $high * 1.001} {
                lappend ticks $value
            }
        }
        return $ticks
    }
    set raw [expr {($high - $low) / 6.0}]
    set magnitude [expr {pow(10, floor(log10($raw)))}]
    foreach step {1 2 5 10} {
        if {$step * $magnitude >= $raw} break
    }
    set step [expr {$step * $magnitude}]
    for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + $step * 1e-6} {set value [expr {$value + $step}]} {
        lappend ticks $value
    }
    return $ticks
}

proc chart::label {value log} {
    if {$log} {
        set units {1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 {} 1e3 k 1e6 M 1e9 G}
        foreach {scale suffix} [lreverse $units] {
            if {$value >= $suffix * 0.999} {
                return "[expr {round($value / $suffix)}]$scale"
            }
        }
        return [format %g $value]
    }
    return [format %g [expr {abs($value) < 1e-12 ? 0 : $value}]]
}

# ----------------------------------------------------------------------------
# One chart
# ----------------------------------------------------------------------------
# series: a list of {name colour points}, points a flat list x y x y ...
# options: -xlog, -xrange, -yrange, -limit (a dashed level and its name)
proc chart::draw {path title xlabel ylabel series args} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    array set option {-xlog 0 -xrange {} -yrange {} -limit {}}
    array set option $args

    if {[llength $series] == 0} {
        error "chart $path has no series"
    }
    set xs {}
    set ys {}
    foreach entry $series {
        lassign $entry name colour points
        if {[llength $points] < 4 || [llength $points] % 2} {
            error "series '$name' of chart $path has no points"
        }
        foreach {x y} $points {
            lappend xs $x
            lappend ys $y
        }
    }
    lassign [expr {$option(-xrange) ne "" ? $option(-xrange) : [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]}] xlow xhigh
    lassign [expr {$option(-yrange) ne "" ? $option(-yrange) : [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]}] ylow yhigh
    if {$yhigh <= $ylow} {
        set yhigh [expr {$ylow + 1}]
    }
    set log $option(-xlog)
    if {$log && $xlow <= 0} {
        error "chart $path has a log axis with x at or below 0"
    }

    set plotw [expr {$width - $left - $right}]
    set ploth [expr {$height - $top - $bottom}]
    set px [list apply {{value xlow xhigh log left plotw} {
        if {$log} {
            return [expr {$left + $plotw * (log10($value) - log10($xlow)) / (log10($xhigh) - log10($xlow))}]
        }
        return [expr {$left + $plotw * ($value - $xlow) / double($xhigh - $xlow)}]
    }}]
    set py [list apply {{value ylow yhigh top ploth} {
        return [expr {$top + $ploth * ($yhigh - $value) / double($yhigh - $ylow)}]
    }}]

    set mvg {}
    lappend mvg "font-family 'DejaVu Sans'" "font-size 12"

    # grid and ticks
    lappend mvg "stroke #d0d0d0" "stroke-width 1" "fill none"
    foreach value [chart::ticks $xlow $xhigh $log] {
        set x [{*}$px $value $xlow $xhigh $log $left $plotw]
        lappend mvg [format "line %.1f %d %.1f %d" $x $top $x [expr {$top + $ploth}]]
    }
    foreach value [chart::ticks $ylow $yhigh 0] {
        set y [{*}$py $value $ylow $yhigh $top $ploth]
        lappend mvg [format "line %d %.1f %d %.1f" $left $y [expr {$left + $plotw}] $y]
    }
    lappend mvg "stroke black" [format "rectangle %d %d %d %d" $left $top [expr {$left + $plotw}] [expr {$top + $ploth}]]
    lappend mvg "stroke none" "fill black"
    foreach value [chart::ticks $xlow $xhigh $log] {
        set x [{*}$px $value $xlow $xhigh $log $left $plotw]
        lappend mvg [format "text %.1f %d '%s'" [expr {$x - 10}] [expr {$top + $ploth + 16}] [chart::label $value $log]]
    }
    foreach value [chart::ticks $ylow $yhigh 0] {
        set y [{*}$py $value $ylow $yhigh $top $ploth]
        lappend mvg [format "text %d %.1f '%s'" [expr {$left - 44}] [expr {$y + 4}] [chart::label $value 0]]
    }
    lappend mvg "font-size 14" [format "text %d %d '%s'" $left 22 $title] "font-size 12"
    lappend mvg [format "text %d %d '%s'" [expr {$left + $plotw / 2 - 40}] [expr {$height - 12}] $xlabel]
    lappend mvg [format "text %d %d '%s'" 8 [expr {$top - 8}] $ylabel]

    # limit
    if {$option(-limit) ne ""} {
        lassign $option(-limit) level name
        set y [{*}$py $level $ylow $yhigh $top $ploth]
        lappend mvg "push graphic-context" "stroke #c00000" "stroke-dasharray 6 4" "fill none"
        lappend mvg [format "line %d %.1f %d %.1f" $left $y [expr {$left + $plotw}] $y]
        lappend mvg "pop graphic-context" "stroke none" "fill #c00000"
        lappend mvg [format "text %d %.1f '%s'" [expr {$left + 6}] [expr {$y - 4}] $name]
    }

    # series and legend
    set row 0
    foreach entry $series {
        lassign $entry name colour points
        set coordinates {}
        foreach {x y} $points {
            if {$x < $xlow || $x > $xhigh} continue
            set y [expr {min(max($y, $ylow), $yhigh)}]
            lappend coordinates [format "%.1f,%.1f" [{*}$px $x $xlow $xhigh $log $left $plotw] [{*}$py $y $ylow $yhigh $top $ploth]]
        }
        lappend mvg "stroke $colour" "stroke-width 2" "fill none" "polyline [join $coordinates { }]"
        set ly [expr {$top + 14 + 16 * $row}]
        set lx [expr {$left + $plotw - 170}]
        lappend mvg [format "line %d %d %d %d" $lx [expr {$ly - 4}] [expr {$lx + 20}] [expr {$ly - 4}]]
        lappend mvg "stroke none" "fill black" [format "text %d %d '%s'" [expr {$lx + 26}] $ly $name]
        incr row
    }

    # ImageMagick's policy here refuses a draw file, so the primitives go on
    # the command line
    exec convert -size ${width}x$height xc:white -draw [join $mvg "\n"] -strip -depth 8 $path
}
