# ------------------------------------------------------------------------------
# drift.test    Known-answer tests of the held-offset drift figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches commands offset_drift.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc pick {lines name} {
    set line [lsearch -inline $lines "$name = *"]
    if {$line eq ""} {
        error "no figure $name"
    }
    return [lindex $line 2]
}

# ---------------------------------------------------------------- labels
test label-1 {a negative temperature takes m} -body {
    list [drift::label -40] [drift::label 0] [drift::label 85]
} -result {m40 0 85}

test label-2 {a fractional temperature fails} -body {
    drift::label 27.5
} -returnCodes error -result {temperature '27.5' is not a whole number}

# ---------------------------------------------------------------- other ends
test other_ends-1 {the typical temperature is held at both ends} -body {
    drift::other_ends 27
} -result {-40 85}

test other_ends-2 {each end is held at the other one} -body {
    list [drift::other_ends -40] [drift::other_ends 85]
} -result {85 -40}

test other_ends-3 {a garbled temperature fails} -body {
    drift::other_ends 2x7
} -returnCodes error -match glob -result {temperature '2x7'*}

# ---------------------------------------------------------------- header
test header-1 {the .temp line is replaced, nothing else} -body {
    set text [slurp [file join $cases drift_header_good.spice]]
    set changed [drift::header_at $text -40]
    list [regexp -all -line {^\.temp -40$} $changed] [regexp -all -line {^\.temp 27$} $changed] \
        [string equal [string map {".temp -40" ".temp 27"} $changed] $text]
} -result {1 0 1}

test header-2 {a header with no .temp line fails} -body {
    drift::header_at [slurp [file join $cases drift_header_none.spice]] 85
} -returnCodes error -result {header has 0 .temp lines, expected one}

test header-3 {a header with two .temp lines fails} -body {
    drift::header_at [slurp [file join $cases drift_header_two.spice]] 85
} -returnCodes error -result {header has 2 .temp lines, expected one}

test header-4 {a missing header fails} -body {
    drift::write_header [file join $cases drift_header_absent.spice] [makeFile {} drift_out.spice] 0
} -returnCodes error -match glob -result {no header *}

test header-5 {the copy is written} -body {
    set target [makeFile {} drift_out.spice]
    drift::write_header [file join $cases drift_header_good.spice] $target 55
    set text [slurp $target]
    removeFile drift_out.spice
    regexp -all -inline -line {^\.temp.*$} $text
} -result {{.temp 55}}

# ---------------------------------------------------------------- figures
# In the good case the larger offset is at 0.5 mA at -40 C and at 5 mA at
# 85 C, and so are the larger shifts, so a pick that ignores one load fails.
test figures-1 {offsets at each temperature and the largest} -body {
    set lines [drift::figures [slurp [file join $cases drift_results_good.txt]] 27]
    list [pick $lines drift_vos_m40_mv] [pick $lines drift_vos_0_mv] [pick $lines drift_vos_85_mv] \
        [pick $lines vos_drift_max_mv] [pick $lines drift_temp_m40_c]
} -result {-0.3 0.05 -0.45 -0.45 -40}

test figures-2 {shift from 27 C to each end, and the trim's part} -body {
    set lines [drift::figures [slurp [file join $cases drift_results_good.txt]] 27]
    list [pick $lines drift_shift_cold_mv] [pick $lines drift_trim_cold_mv] \
        [pick $lines drift_shift_hot_mv] [pick $lines drift_trim_hot_mv]
} -result {-0.4 -0.5 -0.4 0.3}

test figures-3 {a shift is taken from the calibration temperature given} -body {
    set lines [drift::figures [slurp [file join $cases drift_results_good.txt]] 0]
    list [pick $lines drift_shift_cold_mv] [pick $lines drift_shift_hot_mv]
} -result {-0.35 -0.43}

test figures-4 {a run at the wrong temperature fails} -body {
    drift::figures [slurp [file join $cases drift_results_wrong_temp.txt]] 27
} -returnCodes error -result {run meant for -40 C ran at 27 C}

test figures-5 {a missing temperature fails} -body {
    drift::figures [slurp [file join $cases drift_results_missing.txt]] 27
} -returnCodes error -result {no run at 55 C}

test figures-6 {a garbled offset fails} -body {
    drift::figures [slurp [file join $cases drift_results_garbled.txt]] 27
} -returnCodes error -result {run at 55 C has no number for held_5m}

test figures-7 {no run at the calibration temperature fails} -body {
    drift::figures [slurp [file join $cases drift_results_good.txt]] 125
} -returnCodes error -result {no run at the calibration temperature 125 C}

cleanupTests
