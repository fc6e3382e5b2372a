# ------------------------------------------------------------------------------
# measure.tcl    Waveform and loop-gain measurements for the benches
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide chertrim::measure 1.0

namespace eval chertrim::measure {
    namespace export read_table column loop_gain unwrap_phase phase_margin gain_margin t_ready \
        logic_levels last_rise peak_after peak_between first_reach time_out_of_band \
        worst_abs mean_between figure read_figures finite gain_error worst_clock_delay
}

# ------------------------------------------------------------------ tables

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames:
# one header line of vector names, then rows of numbers.
proc chertrim::measure::read_table {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 2} {
        error "$path holds no data rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path has no header line"
        }
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $number has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
            dict lappend table $name $field
        }
    }
    return $table
}

proc chertrim::measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column '$name' (have: [dict keys $table])"
    }
    return [dict get $table $name]
}

# ------------------------------------------------------------------ loop gain

# Tian's two-injection result at one break: voltage run gives Tv = -v(y)/v(x),
# current run gives Ti = -j/(j + i_inj). T = (Tv Ti - 1) / (Tv + Ti + 2).
proc chertrim::measure::loop_gain {tv_re tv_im ti_re ti_im} {
    set result {}
    foreach a $tv_re b $tv_im c $ti_re d $ti_im {
        if {$a eq "" || $b eq "" || $c eq "" || $d eq ""} {
            error "loop_gain: vectors of unequal length"
        }
        set num_re [expr {$a * $c - $b * $d - 1.0}]
        set num_im [expr {$a * $d + $b * $c}]
        set den_re [expr {$a + $c + 2.0}]
        set den_im [expr {$b + $d}]
        set mag2 [expr {$den_re * $den_re + $den_im * $den_im}]
        if {$mag2 == 0.0} {
            error "loop_gain: singular point"
        }
        lappend result [list \
            [expr {($num_re * $den_re + $num_im * $den_im) / $mag2}] \
            [expr {($num_im * $den_re - $num_re * $den_im) / $mag2}]]
    }
    return $result
}

# Phase of each {re im} point in degrees, unwrapped along the list.
proc chertrim::measure::unwrap_phase {gain} {
    set pi [expr {acos(-1.0)}]
    set phases {}
    set previous 0.0
    set offset 0.0
    foreach point $gain {
        lassign $point re im
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        set unwrapped [expr {$phase + $offset}]
        while {$unwrapped - $previous > 180.0} {
            set offset [expr {$offset - 360.0}]
            set unwrapped [expr {$phase + $offset}]
        }
        while {$unwrapped - $previous < -180.0} {
            set offset [expr {$offset + 360.0}]
            set unwrapped [expr {$phase + $offset}]
        }
        set previous $unwrapped
        lappend phases $unwrapped
    }
    return $phases
}

# Magnitudes and unwrapped phases of a loop gain against its frequencies.
proc chertrim::measure::polar {caller freq gain} {
    if {[llength $freq] != [llength $gain] || [llength $freq] < 2} {
        error "$caller: need matching frequency and gain lists"
    }
    set magnitudes {}
    foreach point $gain {
        lassign $point re im
        lappend magnitudes [expr {hypot($re, $im)}]
    }
    return [list $magnitudes [unwrap_phase $gain]]
}

# Unity crossing of |T| (first downward one) and the phase margin there,
# interpolated in log frequency. T is a list of {re im}, positive real at DC
# for negative feedback.
proc chertrim::measure::phase_margin {freq gain} {
    lassign [polar phase_margin $freq $gain] magnitudes phases

    if {[lindex $magnitudes 0] <= 1.0} {
        error "phase_margin: loop gain at or below unity at the lowest frequency"
    }
    if {abs([lindex $phases 0]) > 90.0} {
        error "phase_margin: loop gain is not positive at the lowest frequency (positive feedback or wrong direction)"
    }
    for {set k 1} {$k < [llength $freq]} {incr k} {
        set m0 [lindex $magnitudes [expr {$k - 1}]]
        set m1 [lindex $magnitudes $k]
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set f0 [lindex $freq [expr {$k - 1}]]
            set f1 [lindex $freq $k]
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set ugf [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$k - 1}]]
            set p1 [lindex $phases $k]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            return [dict create ugf $ugf pm [expr {180.0 + $phase}] \
                dc_gain [lindex $magnitudes 0]]
        }
    }
    error "phase_margin: loop gain never falls to unity"
}

# Gain margin in dB: the largest |T| where the unwrapped phase crosses an odd
# multiple of -180 degrees, interpolated in log frequency. A sweep whose phase
# never reaches -180 degrees cannot give a margin and fails.
proc chertrim::measure::gain_margin {freq gain} {
    lassign [polar gain_margin $freq $gain] magnitudes phases

    set worst {}
    for {set k 1} {$k < [llength $freq]} {incr k} {
        set p0 [lindex $phases [expr {$k - 1}]]
        set p1 [lindex $phases $k]
        set turn0 [expr {floor(($p0 + 180.0) / 360.0)}]
        set turn1 [expr {floor(($p1 + 180.0) / 360.0)}]
        if {$turn0 == $turn1} {
            continue
        }
        set line [expr {360.0 * max($turn0, $turn1) - 180.0}]
        set share [expr {($line - $p0) / ($p1 - $p0)}]
        set m0 [lindex $magnitudes [expr {$k - 1}]]
        set m1 [lindex $magnitudes $k]
        set m [expr {exp(log($m0) + $share * (log($m1) - log($m0)))}]
        if {$worst eq "" || $m > $worst} {
            set worst $m
        }
    }
    if {$worst eq ""} {
        error "gain_margin: phase never reaches -180 degrees in the sweep"
    }
    return [expr {-20.0 * log10($worst)}]
}

# ------------------------------------------------------------------ time domain

# Time after which ready stays high and v stays inside [low, high] to the end
# of the record. The record must end settled.
proc chertrim::measure::t_ready {time v ready low high {threshold 0.5}} {
    set count [llength $time]
    if {$count < 2 || [llength $v] != $count || [llength $ready] != $count} {
        error "t_ready: need time, v and ready of equal length"
    }
    if {$low >= $high} {
        error "t_ready: empty band"
    }
    set settled ""
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set value [lindex $v $k]
        set ok [expr {[lindex $ready $k] > $threshold && $value >= $low && $value <= $high}]
        if {!$ok} {
            break
        }
        set settled $k
    }
    if {$settled eq ""} {
        error "t_ready: not settled at the end of the record"
    }
    if {$settled == 0} {
        return [lindex $time 0]
    }
    return [lindex $time $settled]
}

# Start of the final run of samples in which level is true.
proc chertrim::measure::last_rise {time level} {
    if {[llength $time] != [llength $level] || [llength $time] == 0} {
        error "last_rise: need time and level of equal length"
    }
    if {![lindex $level end]} {
        error "last_rise: level is low at the end of the record"
    }
    set rise [lindex $time 0]
    foreach t $time value $level {
        if {!$value} {
            set rise ""
        } elseif {$rise eq ""} {
            set rise $t
        }
    }
    return $rise
}

# 1 where a logic output reads high: the supply has reached min_supply and the
# output is above half of it. Below min_supply no CMOS output is defined, and a
# buffer with both devices off floats near half the supply.
proc chertrim::measure::logic_levels {level supply {min_supply 1.0}} {
    if {[llength $level] != [llength $supply] || [llength $level] == 0} {
        error "logic_levels: need level and supply of equal length"
    }
    set result {}
    foreach value $level rail $supply {
        if {![string is double -strict $value] || ![string is double -strict $rail]} {
            error "logic_levels: '$value $rail' is not a number pair"
        }
        lappend result [expr {$rail >= $min_supply && $value > 0.5 * $rail}]
    }
    return $result
}

# Delay of a clock source whose edge reaches the logic margin before the
# last of its inputs turns valid, so that input is first sampled a whole
# period later. edge is an edge seen by the logic with the source delayed by
# delay, which gives the lag from the source to the logic.
proc chertrim::measure::worst_clock_delay {valid edge delay period margin} {
    foreach value [concat $valid [list $edge $delay $period $margin]] {
        if {![string is double -strict $value]} {
            error "worst_clock_delay: '$value' is not a number"
        }
    }
    if {[llength $valid] == 0} {
        error "worst_clock_delay: no input times"
    }
    if {$period <= 0.0 || $margin <= 0.0 || $margin >= $period / 2.0} {
        error "worst_clock_delay: margin $margin outside half the period $period"
    }
    set cycles [expr {floor(($edge - $delay) / $period)}]
    set lag [expr {$edge - $delay - $cycles * $period}]
    if {$cycles < 0 || $lag > $period / 10.0} {
        error "worst_clock_delay: edge at $edge is not an edge of a source delayed by $delay"
    }
    set release [tcl::mathfunc::max {*}$valid]
    set wanted [expr {$release - $margin - $lag}]
    return [expr {$wanted - floor($wanted / $period) * $period}]
}

# Highest v from t_start to the end of the record.
proc chertrim::measure::peak_after {time v t_start} {
    if {[llength $time] == 0} {
        error "peak_after: need time and v of equal length"
    }
    set t_end [lindex $time end]
    if {[string is double -strict $t_end] && $t_end < $t_start} {
        set t_end $t_start
    }
    return [peak_between $time $v $t_start $t_end]
}

# Highest v from t1 to t2, both ends included.
proc chertrim::measure::peak_between {time v t1 t2} {
    if {[llength $time] != [llength $v] || [llength $time] == 0} {
        error "peak_between: need time and v of equal length"
    }
    if {$t2 < $t1} {
        error "peak_between: window ends before it starts"
    }
    set peak ""
    foreach t $time value $v {
        if {![string is double -strict $t] || ![string is double -strict $value]} {
            error "peak_between: '$t $value' is not a number pair"
        }
        if {$t < $t1 || $t > $t2} {
            continue
        }
        if {$peak eq "" || $value > $peak} {
            set peak $value
        }
    }
    if {$peak eq ""} {
        error "peak_between: no sample from $t1 to $t2"
    }
    return $peak
}

# First time at which v reaches level, interpolated between samples.
proc chertrim::measure::first_reach {time v level} {
    if {[llength $time] != [llength $v] || [llength $time] == 0} {
        error "first_reach: need time and v of equal length"
    }
    set previous_t ""
    foreach t $time value $v {
        if {![string is double -strict $t] || ![string is double -strict $value]} {
            error "first_reach: '$t $value' is not a number pair"
        }
        if {$value >= $level} {
            if {$previous_t eq ""} {
                return $t
            }
            set fraction [expr {($level - $previous_v) / ($value - $previous_v)}]
            return [expr {$previous_t + $fraction * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $value
    }
    error "first_reach: never reaches $level"
}

# Total time in which gate is true and v is outside [low, high]. Each interval
# counts half for each end that meets the condition, so an edge between two
# samples is split evenly.
proc chertrim::measure::time_out_of_band {time v gate low high} {
    set count [llength $time]
    if {$count < 2 || [llength $v] != $count || [llength $gate] != $count} {
        error "time_out_of_band: need time, v and gate of equal length"
    }
    if {$low >= $high} {
        error "time_out_of_band: empty band"
    }
    set total 0.0
    set previous_t ""
    foreach t $time value $v on $gate {
        if {![string is double -strict $t] || ![string is double -strict $value]
                || ![string is boolean -strict $on]} {
            error "time_out_of_band: '$t $value $on' is not a sample"
        }
        set out [expr {$on && ($value < $low || $value > $high) ? 1 : 0}]
        if {$previous_t ne ""} {
            if {$t < $previous_t} {
                error "time_out_of_band: time runs backwards at $t"
            }
            set total [expr {$total + 0.5 * ($previous_out + $out) * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_out $out
    }
    return $total
}

# Trapezoidal mean of v over [t1, t2], with the samples given.
proc chertrim::measure::mean_between {time v t1 t2} {
    if {$t2 <= $t1} {
        error "mean_between: empty window"
    }
    set area 0.0
    set span 0.0
    set previous_t ""
    foreach t $time value $v {
        if {$previous_t ne "" && $t > $t1 && $previous_t < $t2} {
            set a [expr {max($previous_t, $t1)}]
            set b [expr {min($t, $t2)}]
            set area [expr {$area + 0.5 * ($previous_v + $value) * ($b - $a)}]
            set span [expr {$span + $b - $a}]
        }
        set previous_t $t
        set previous_v $value
    }
    if {$span < 0.99 * ($t2 - $t1)} {
        error "mean_between: record does not cover the window"
    }
    return [expr {$area / $span}]
}

# Signed value of largest magnitude.
proc chertrim::measure::worst_abs {values} {
    if {[llength $values] == 0} {
        error "worst_abs: no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "worst_abs: '$value' is not a number"
        }
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Input-referred shift, in V, between the decision at the decision stage's trip and
# regulation with eo elsewhere, for an open-loop gain a0_db at that eo.
proc chertrim::measure::gain_error {eo trip a0_db} {
    foreach {name value} [list eo $eo trip $trip a0_db $a0_db] {
        if {![finite $value]} {
            error "gain_error: $name is '$value', not a number"
        }
    }
    if {$a0_db <= 0.0} {
        error "gain_error: gain of $a0_db dB is no amplifier"
    }
    return [expr {($eo - $trip) / 10.0 ** ($a0_db / 20.0)}]
}

# A finite number. Tcl takes nan and inf as doubles, and ngspice prints both.
proc chertrim::measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < 1e300}} ok]} {
        return 0
    }
    return $ok
}

# One figure line as signoff reads it.
proc chertrim::measure::figure {name value} {
    if {![string is double -strict $value]} {
        error "figure $name: '$value' is not a number"
    }
    return [format "%s = %.6g" $name $value]
}

# ------------------------------------------------------------------ logs

# Figures an ngspice run printed as "name = number"; a name given in
# required that is missing or not a number is an error.
proc chertrim::measure::read_figures {path required} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "$path: figure '$name' missing"
        }
        if {![string is double -strict [dict get $figures $name]]} {
            error "$path: figure '$name' is '[dict get $figures $name]', not a number"
        }
    }
    return $figures
}
