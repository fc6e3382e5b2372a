# ------------------------------------------------------------------------------
# measure.test    Known-answer tests of the measurement procedures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools measure measure.tcl]
namespace import ::chertrim::measure::*

set cases [file join [file dirname [file normalize [info script]]] cases]

# ------------------------------------------------------------------ helpers

# Two-pole loop A0 / ((1 + s/p1)(1 + s/p2)) on a log grid.
proc two_pole {a0 p1 p2 {sign 1.0}} {
    set freq {}
    set gain {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {10.0 ** (1.0 + $k * 7.0 / 400.0)}]
        set x1 [expr {$f / $p1}]
        set x2 [expr {$f / $p2}]
        set den_re [expr {1.0 - $x1 * $x2}]
        set den_im [expr {$x1 + $x2}]
        set mag2 [expr {$den_re * $den_re + $den_im * $den_im}]
        lappend freq $f
        lappend gain [list [expr {$sign * $a0 * $den_re / $mag2}] [expr {-$sign * $a0 * $den_im / $mag2}]]
    }
    return [list $freq $gain]
}

proc exact_margin {a0 p1 p2} {
    set pi [expr {acos(-1.0)}]
    set lo 1.0
    set hi 1e9
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($lo * $hi)}]
        set m [expr {$a0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$m > 1.0} { set lo $f } else { set hi $f }
    }
    return [list $f [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / $pi}]]
}

# ------------------------------------------------------------------ loop gain

test loop_gain-1 {loaded loop: Tv = A + g, Ti = (1 + A)/g gives A/(1 + g)} -body {
    set a 10.0
    set g 1.0
    lassign [lindex [loop_gain [list [expr {$a + $g}]] {0.0} [list [expr {(1 + $a) / $g}]] {0.0}] 0] re im
    format "%.6f %.6f" $re $im
} -result {5.000000 0.000000}

test loop_gain-2 {ideal driver: large Ti leaves Tv} -body {
    lassign [lindex [loop_gain {100.0} {-20.0} {1e9} {0.0}] 0] re im
    format "%.3f %.3f" $re $im
} -result {100.000 -20.000}

test loop_gain-3 {unequal lengths fail} -body {
    loop_gain {1.0 2.0} {0.0} {1.0 2.0} {0.0 0.0}
} -returnCodes error -match glob -result {*unequal*}

test unwrap_phase-1 {phase past -180 degrees stays continuous} -body {
    set points {}
    foreach degrees {-90 -170 -190 -270} {
        set radians [expr {$degrees * acos(-1.0) / 180.0}]
        lappend points [list [expr {cos($radians)}] [expr {sin($radians)}]]
    }
    lmap value [unwrap_phase $points] {format %.0f $value}
} -result {-90 -170 -190 -270}

test phase_margin-1 {two-pole loop against the exact margin} -body {
    lassign [two_pole 1000.0 1e3 1e6] freq gain
    set result [phase_margin $freq $gain]
    lassign [exact_margin 1000.0 1e3 1e6] f pm
    list [expr {abs([dict get $result pm] - $pm) < 0.3}] \
        [expr {abs([dict get $result ugf] / $f - 1.0) < 0.01}] \
        [format %.1f $pm]
} -result {1 1 51.9}

test phase_margin-2 {a factor of 2 in gain moves the margin} -body {
    lassign [two_pole 2000.0 1e3 1e6] freq gain
    set pm [dict get [phase_margin $freq $gain] pm]
    expr {$pm < 45.0 && $pm > 30.0}
} -result 1

test phase_margin-3 {flipped sign is refused} -body {
    lassign [two_pole 1000.0 1e3 1e6 -1.0] freq gain
    phase_margin $freq $gain
} -returnCodes error -match glob -result {*not positive*}

test phase_margin-4 {gain below unity from the start fails} -body {
    lassign [two_pole 0.5 1e3 1e6] freq gain
    phase_margin $freq $gain
} -returnCodes error -match glob -result {*below unity*}

test phase_margin-5 {gain that never crosses fails} -body {
    phase_margin {1.0 10.0 100.0} {{100.0 0.0} {50.0 -1.0} {20.0 -2.0}}
} -returnCodes error -match glob -result {*never falls*}

proc three_pole {a0 p1 p2 p3} {
    set freq {}
    set gain {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {10.0 ** (1.0 + $k * 8.0 / 400.0)}]
        set re 1.0
        set im 0.0
        foreach p [list $p1 $p2 $p3] {
            set x [expr {$f / $p}]
            set next_re [expr {$re - $im * $x}]
            set im [expr {$im + $re * $x}]
            set re $next_re
        }
        set mag2 [expr {$re * $re + $im * $im}]
        lappend freq $f
        lappend gain [list [expr {$a0 * $re / $mag2}] [expr {-$a0 * $im / $mag2}]]
    }
    return [list $freq $gain]
}

test gain_margin-1 {three equal poles: phase -180 where each pole gives 60 degrees} -body {
    lassign [three_pole 2.0 1e5 1e5 1e5] freq gain
    set exact [expr {-20.0 * log10(2.0 / 8.0)}]
    set margin [gain_margin $freq $gain]
    list [expr {abs($margin - $exact) < 0.1}] [format %.1f $exact]
} -result {1 12.0}

test gain_margin-2 {two poles never reach -180 and fail} -body {
    lassign [two_pole 1000.0 1e3 1e6] freq gain
    gain_margin $freq $gain
} -returnCodes error -match glob -result {*never reaches*}

# ------------------------------------------------------------------ time domain

test t_ready-1 {enters, leaves and re-enters the band} -body {
    set time  {0 1 2 3 4 5 6 7}
    set v     {0.0 1.33 1.35 1.30 1.34 1.35 1.35 1.35}
    set ready {0 1 1 1 1 1 1 1}
    t_ready $time $v $ready 1.323 1.377
} -result 4

test t_ready-2 {ready late, output already in band} -body {
    t_ready {0 1 2 3 4} {1.35 1.35 1.35 1.35 1.35} {0 0 0 1 1} 1.323 1.377
} -result 3

test t_ready-3 {overshoot above the band counts} -body {
    t_ready {0 1 2 3 4} {1.30 1.40 1.35 1.38 1.36} {1 1 1 1 1} 1.323 1.377
} -result 4

test t_ready-4 {never settled fails} -body {
    t_ready {0 1 2} {1.35 1.35 1.30} {1 1 1} 1.323 1.377
} -returnCodes error -match glob -result {*not settled*}

test t_ready-5 {ragged input fails} -body {
    t_ready {0 1 2} {1.35 1.35} {1 1 1} 1.323 1.377
} -returnCodes error -match glob -result {*equal length*}

test last_rise-1 {early glitch is passed over} -body {
    last_rise {0 1 2 3 4 5} {0 1 0 0 1 1}
} -result 4

test last_rise-2 {low at the end fails} -body {
    last_rise {0 1 2} {0 1 0}
} -returnCodes error -match glob -result {*low at the end*}

test logic_levels-1 {high only above half a defined supply} -body {
    logic_levels {0.3 0.6 0.4 1.0 0.8} {0.5 0.9 1.2 1.8 1.8}
} -result {0 0 0 1 0}

test logic_levels-2 {unequal lengths fail} -body {
    logic_levels {0.3 0.6} {0.5}
} -returnCodes error -match glob -result {*equal length*}

test logic_levels-3 {garbled sample fails} -body {
    logic_levels {0.3 high} {1.8 1.8}
} -returnCodes error -match glob -result {*not a number pair*}

test worst_clock_delay-1 {edge lands the margin before the last input} -body {
    format %.4f [worst_clock_delay {3.2 10.19 1.0} 9.504 0.5 1.0 0.02]
} -result 0.1660

test worst_clock_delay-2 {the last input wins in either order} -body {
    list [format %.4f [worst_clock_delay {10.03 9.94} 9.504 0.5 1.0 0.02]] \
         [format %.4f [worst_clock_delay {9.94 10.03} 9.504 0.5 1.0 0.02]]
} -result {0.0060 0.0060}

test worst_clock_delay-3 {delay wraps into one period} -body {
    format %.4f [worst_clock_delay {10.01} 9.504 0.5 1.0 0.02]
} -result 0.9860

test worst_clock_delay-4 {an edge far from the source's phase fails} -body {
    worst_clock_delay {10.19} 9.9 0.5 1.0 0.02
} -returnCodes error -match glob -result {*not an edge*}

test worst_clock_delay-5 {garbled time fails} -body {
    worst_clock_delay {10.19 nan?} 9.504 0.5 1.0 0.02
} -returnCodes error -match glob -result {*not a number*}

test worst_clock_delay-6 {no inputs fail} -body {
    worst_clock_delay {} 9.504 0.5 1.0 0.02
} -returnCodes error -match glob -result {*no input*}

test peak_after-1 {highest from a time on, not before} -body {
    peak_after {0 1 2 3 4} {2.0 0.5 1.4 1.1 0.9} 1.5
} -result 1.4

test peak_after-2 {a later higher peak wins in either order} -body {
    list [peak_after {0 1 2} {0 1.2 1.5} 0.5] [peak_after {0 1 2} {0 1.5 1.2} 0.5]
} -result {1.5 1.5}

test peak_between-1 {highest inside the window, not outside it} -body {
    peak_between {0 1 2 3 4} {2.0 0.5 1.4 1.1 1.9} 1 3
} -result 1.4

test peak_between-2 {a higher peak wins in either order} -body {
    list [peak_between {0 1 2 3} {0 0.1 0.3 2} 0 2] [peak_between {0 1 2 3} {0 0.3 0.1 2} 0 2]
} -result {0.3 0.3}

test peak_between-3 {empty window fails} -body {
    peak_between {0 1 2} {0 1 2} 1.2 1.8
} -returnCodes error -match glob -result {*no sample*}

test peak_between-4 {reversed window fails} -body {
    peak_between {0 1 2} {0 1 2} 2 1
} -returnCodes error -match glob -result {*ends before*}

test peak_between-5 {garbled sample fails} -body {
    peak_between {0 1 2} {0 x 2} 0 2
} -returnCodes error -match glob -result {*not a number pair*}

test first_reach-1 {interpolated between samples} -body {
    first_reach {0 1 2 3} {0 0.4 0.8 1.2} 0.6
} -result 1.5

test first_reach-2 {the first crossing, not a later one} -body {
    first_reach {0 1 2 3 4} {0 1.0 0.2 0.2 1.0} 0.5
} -result 0.5

test first_reach-3 {never reached fails} -body {
    first_reach {0 1 2} {0 0.2 0.4} 0.6
} -returnCodes error -match glob -result {*never reaches*}

test first_reach-4 {garbled sample fails} -body {
    first_reach {0 1} {0 high} 0.6
} -returnCodes error -match glob -result {*not a number pair*}

test peak_after-3 {no sample after the start fails} -body {
    peak_after {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*no sample*}

test peak_after-4 {garbled sample fails} -body {
    peak_after {0 1 2} {0 x 2} 0
} -returnCodes error -match glob -result {*not a number pair*}

test time_out_of_band-1 {edge intervals count half} -body {
    format %.3f [time_out_of_band {0 1 2 3 4 5} {1.0 1.0 1.0 1.35 1.35 1.35} {0 1 1 1 1 1} 1.323 1.377]
} -result 2.000

test time_out_of_band-2 {low gate never counts} -body {
    time_out_of_band {0 1 2} {0.0 0.0 2.0} {0 0 0} 1.323 1.377
} -result 0.0

test time_out_of_band-3 {above the band counts too} -body {
    format %.3f [time_out_of_band {0 2 4} {1.5 1.5 1.35} {1 1 1} 1.323 1.377]
} -result 3.000

test time_out_of_band-4 {unequal lengths fail} -body {
    time_out_of_band {0 1 2} {1 1} {1 1 1} 1.323 1.377
} -returnCodes error -match glob -result {*equal length*}

test time_out_of_band-5 {garbled gate fails} -body {
    time_out_of_band {0 1} {1 1} {1 maybe} 1.323 1.377
} -returnCodes error -match glob -result {*not a sample*}

test time_out_of_band-6 {time running backwards fails} -body {
    time_out_of_band {0 2 1} {1 1 1} {1 1 1} 1.323 1.377
} -returnCodes error -match glob -result {*backwards*}

test mean_between-1 {mean of a ramp} -body {
    format %.4f [mean_between {0 1 2 3 4} {0 1 2 3 4} 1 3]
} -result 2.0000

test mean_between-2 {window outside the record fails} -body {
    mean_between {0 1 2} {0 1 2} 1 5
} -returnCodes error -match glob -result {*cover*}

test gain_error-1 {60 dB and 0.1 V above the trip give 0.1 mV} -body {
    format %.6f [expr {1e3 * [gain_error 1.5 1.4 60.0]}]
} -result 0.100000

test gain_error-2 {eo below the trip gives a negative shift, twice as large at 6 dB less} -body {
    list [format %.6f [expr {1e3 * [gain_error 1.2 1.4 60.0]}]] \
         [format %.4f [expr {1e3 * [gain_error 1.2 1.4 53.9794]}]]
} -result {-0.200000 -0.4000}

test gain_error-3 {garbled gain fails} -body {
    gain_error 1.0 1.1 nan
} -returnCodes error -match glob -result {gain_error: a0_db is 'nan'*}

test gain_error-4 {missing trip fails} -body {
    gain_error 1.0 {} 60.0
} -returnCodes error -match glob -result {gain_error: trip is ''*}

test gain_error-5 {a gain of 0 dB or less fails} -body {
    gain_error 1.0 1.1 -3.0
} -returnCodes error -match glob -result {*no amplifier}

test worst_abs-1 {negative worst, both orders} -body {
    list [worst_abs {0.3 -0.7}] [worst_abs {-0.7 0.3}]
} -result {-0.7 -0.7}

test worst_abs-2 {positive worst, both orders} -body {
    list [worst_abs {0.9 -0.2}] [worst_abs {-0.2 0.9}]
} -result {0.9 0.9}

test worst_abs-3 {garbled value fails} -body {
    worst_abs {0.1 nan2}
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------ files

test read_table-1 {wrdata table with header} -body {
    set table [read_table [file join $cases wrdata_good.txt]]
    list [column $table time] [column $table v(vout)]
} -result {{0.0 1e-06 2e-06} {0.0 1.2 1.35}}

test read_table-2 {missing file fails} -body {
    read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {no data file*}

test read_table-3 {garbled row fails} -body {
    read_table [file join $cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test read_table-4 {short row fails} -body {
    read_table [file join $cases wrdata_short.txt]
} -returnCodes error -match glob -result {*fields*}

test read_table-5 {no header fails} -body {
    read_table [file join $cases wrdata_noheader.txt]
} -returnCodes error -match glob -result {*no header*}

test column-1 {missing column fails} -body {
    column [read_table [file join $cases wrdata_good.txt]] v(ready)
} -returnCodes error -match glob -result {no column*}

test read_figures-1 {figures from a log} -body {
    set figures [read_figures [file join $cases ngspice_good.log] {code vos_mv}]
    list [dict get $figures code] [dict get $figures vos_mv]
} -result {41 -0.213}

test read_figures-2 {a missing figure fails} -body {
    read_figures [file join $cases ngspice_good.log] {code vos_5m_mv}
} -returnCodes error -match glob -result {*missing*}

test read_figures-3 {a garbled figure fails} -body {
    read_figures [file join $cases ngspice_garbled.log] {code}
} -returnCodes error -match glob -result {*not a number*}

test figure-1 {figure line} -body {
    figure pm_deg 61.23456
} -result {pm_deg = 61.2346}

cleanupTests
