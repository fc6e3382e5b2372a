# ------------------------------------------------------------------------------
# offset_drift.tcl    Held offset against temperature
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. tools measure measure.tcl]

namespace eval drift {
    namespace import ::chertrim::measure::figure ::chertrim::measure::worst_abs
    variable temperatures {-40 0 27 55 85}
    variable loads        {0m5 5m}
}

# Ends of the temperature range other than the one a corner calibrates at
proc drift::other_ends {temperature} {
    variable temperatures
    label $temperature
    set ends [list [lindex $temperatures 0] [lindex $temperatures end]]
    return [lsearch -all -inline -exact -not $ends $temperature]
}

# Figure names take m40 for -40
proc drift::label {temperature} {
    if {![string is integer -strict $temperature]} {
        error "temperature '$temperature' is not a whole number"
    }
    return [string map {- m} $temperature]
}

# ---------------------------------------------------------------- header
# The corner's header sets the temperature in one .temp line. A header with
# none or several would leave the run at a temperature nobody chose.
proc drift::header_at {text temperature} {
    label $temperature
    set count [regsub -all -line {^\s*\.temp\s+\S+\s*$} $text ".temp $temperature" result]
    if {$count != 1} {
        error "header has $count .temp lines, expected one"
    }
    return $result
}

proc drift::write_header {source target temperature} {
    if {![file readable $source]} {
        error "no header $source"
    }
    set handle [open $source r]
    set text [read $handle]
    close $handle
    set handle [open $target w]
    puts -nonewline $handle [header_at $text $temperature]
    close $handle
}

# ---------------------------------------------------------------- figures
# results maps each temperature to a dict of held_LOAD and open_LOAD offsets
# in mV and temp, the temperature that ngspice reported. reference is the
# temperature of calibration.
proc drift::figures {results reference} {
    variable temperatures
    variable loads
    set names temp
    foreach load $loads {
        lappend names held_$load open_$load
    }
    foreach temperature $temperatures {
        if {![dict exists $results $temperature]} {
            error "no run at $temperature C"
        }
        set run [dict get $results $temperature]
        foreach name $names {
            if {![dict exists $run $name] || ![string is double -strict [dict get $run $name]]} {
                error "run at $temperature C has no number for $name"
            }
        }
        if {abs([dict get $run temp] - $temperature) > 0.01} {
            error "run meant for $temperature C ran at [dict get $run temp] C"
        }
    }
    if {![dict exists $results $reference]} {
        error "no run at the calibration temperature $reference C"
    }
    set base [dict get $results $reference]

    set lines {}
    set every {}
    foreach temperature $temperatures {
        set run [dict get $results $temperature]
        set held [lmap load $loads {dict get $run held_$load}]
        lappend lines [figure drift_temp_[label $temperature]_c [dict get $run temp]]
        lappend lines [figure drift_vos_[label $temperature]_mv [worst_abs $held]]
        lappend every {*}$held
    }
    lappend lines [figure vos_drift_max_mv [worst_abs $every]]

    # change from the calibration temperature, and the trim's part of it
    foreach {end temperature} [list cold [lindex $temperatures 0] hot [lindex $temperatures end]] {
        set run [dict get $results $temperature]
        set shift {}
        set trim {}
        foreach load $loads {
            set held_change [expr {[dict get $run held_$load] - [dict get $base held_$load]}]
            set open_change [expr {[dict get $run open_$load] - [dict get $base open_$load]}]
            lappend shift $held_change
            lappend trim [expr {$held_change - $open_change}]
        }
        lappend lines [figure drift_shift_${end}_mv [worst_abs $shift]]
        lappend lines [figure drift_trim_${end}_mv [worst_abs $trim]]
    }
    return $lines
}
