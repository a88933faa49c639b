# ============================================================================
# test_margins.tcl : cases for benches/lib/margins.tcl
# ============================================================================

source [file join $root benches lib margins.tcl]
set cases [file join $root tests cases]

# points of a loop gain given as gain in dB and phase in degrees
proc polar_points {table} {
    set pi [expr {acos(-1)}]
    set points {}
    foreach {frequency gain phase} $table {
        set magnitude [expr {pow(10, $gain / 20.0)}]
        set angle [expr {$phase * $pi / 180}]
        lappend points [list $frequency [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
    }
    return $points
}

# A / (1 + j f / 1 MHz)^3, 40 points a decade from 10 Hz to 1 GHz
proc third_order {gain {sign 1}} {
    set points {}
    for {set k 0} {$k <= 320} {incr k} {
        set frequency [expr {10 * pow(10, $k / 40.0)}]
        set x [expr {$frequency / 1e6}]
        # (1 + jx)^3 = (1 - 3x^2) + j(3x - x^3)
        set real [expr {1 - 3 * $x * $x}]
        set imaginary [expr {3 * $x - $x * $x * $x}]
        set norm [expr {$real * $real + $imaginary * $imaginary}]
        lappend points [list $frequency [expr {$sign * $gain * $real / $norm}] [expr {-$sign * $gain * $imaginary / $norm}]]
    }
    return $points
}

# known answers of the third-order loop
# Unity gain at x = sqrt(A^(2/3) - 1), -180 degrees at x = sqrt(3) where the
# gain is A/8.
set pi [expr {acos(-1)}]
foreach gain {2 4} {
    set pm [expr {180 - 3 * atan(sqrt(pow($gain, 2.0 / 3) - 1)) * 180 / $pi}]
    set gm [expr {20 * log10(8.0 / $gain)}]
    check third_order_pm_$gain {margins::phase_margin [third_order $gain]} $pm 0.005
    check third_order_gm_$gain {margins::gain_margin [third_order $gain]} $gm 0.005
}

# an inverted loop starts at 180 degrees
check_error inverted_pm {margins::phase_margin [third_order 2 -1]} {*not negative feedback*}
check_error inverted_gm {margins::gain_margin [third_order 2 -1]} {*not negative feedback*}

# the worse of the first and last crossings, in both orders
set first_worse {10 40 -10  1e3 20 -150  1e5 -10 -150  2e5 10 -120  3e5 5 -120  1e6 -20 -120  1e7 -40 -200  1e8 -60 -250}
set last_worse  {10 40 -10  1e3 20 -120  1e5 -10 -120  2e5 10 -150  3e5 5 -150  1e6 -20 -150  1e7 -40 -200  1e8 -60 -250}
check pm_first_worse {margins::phase_margin [polar_points $first_worse]} 30 1e-6
check pm_last_worse  {margins::phase_margin [polar_points $last_worse]}  30 1e-6
set gm_first_worse {10 40 -10  1e3 20 -90  1e5 -10 -90  1e6 -10 -200  2e6 -30 -200  3e6 -30 -160  1e7 -50 -250}
set gm_last_worse  {10 40 -10  1e3 20 -90  1e5 -30 -90  1e6 -30 -200  2e6 -30 -160  3e6 -10 -160  1e7 -10 -250}
check gm_first_worse {margins::gain_margin [polar_points $gm_first_worse]} 10 1e-6
check gm_last_worse  {margins::gain_margin [polar_points $gm_last_worse]}  10 1e-6

# a phase crossing above 0 dB gives a negative gain margin
check gm_above_unity {margins::gain_margin [polar_points {10 40 -10  100 30 -170  1e3 20 -200  1e5 10 -200  1e6 -20 -200}]} [expr {-(30 - 10.0 / 3)}] 1e-6

# loop data files
check read_points {llength [margins::read_data [file join $cases loop_ok.data]]} 3
check read_value  {lindex [margins::read_data [file join $cases loop_ok.data]] 2 1} -2.0e-01
check file_pm {margins::phase_margin [margins::read_data [file join $cases loop_ok.data]]} 114.625 1e-4
check_error no_phase_crossing {margins::gain_margin [margins::read_data [file join $cases loop_ok.data]]} {*never reaches -180*}
check_error no_gain_crossing  {margins::phase_margin [polar_points {10 -3 0  1e3 -6 -90  1e5 -40 -170}]} {*never crosses 0 dB*}
check_error data_missing    {margins::read_data [file join $cases no_such.data]}          *missing*
check_error data_garbled    {margins::read_data [file join $cases loop_garbled.data]}     {*not a number*}
check_error data_nan        {margins::read_data [file join $cases loop_nan.data]}         {*'nan' is not a number*}
check_error data_inf        {margins::read_data [file join $cases loop_inf.data]}         {*'-Inf' is not a number*}
check_error data_short_line {margins::read_data [file join $cases loop_short_line.data]}  {*cannot read the line*}
check_error data_falling    {margins::read_data [file join $cases loop_falling.data]}     {*does not rise*}
check_error data_one_point  {margins::read_data [file join $cases loop_one_point.data]}   {*fewer than two*}
