# ------------------------------------------------------------------------------
# dac_transfer.test    Known-answer tests of the trim DAC linearity
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools records dac_transfer.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc rounded {values} {
    lmap value $values {format %.6f $value}
}

# Offsets of a line, one per code, with optional {code change} pairs added
proc line {first lsb {changes {}}} {
    set offsets {}
    for {set code 0} {$code < 64} {incr code} {
        lappend offsets [expr {$first + $lsb * $code}]
    }
    foreach {code change} $changes {
        lset offsets $code [expr {[lindex $offsets $code] + $change}]
    }
    return $offsets
}

proc pick {lines name} {
    set line [lsearch -inline $lines "$name = *"]
    if {$line eq ""} {
        error "no figure $name"
    }
    return [lindex $line 2]
}

# ---------------------------------------------------------------- ideal line
test ideal-1 {a straight line: LSB, unit steps, no DNL or INL} -body {
    set offsets [line -16 0.5]
    list [format %.6f [dac_transfer::lsb $offsets]] [llength [dac_transfer::steps $offsets]] \
        [lsort -unique [rounded [dac_transfer::steps $offsets]]] \
        [lsort -unique [rounded [dac_transfer::inl $offsets]]]
} -result {0.500000 63 1.000000 0.000000}

test ideal-2 {a falling line gives a negative LSB and positive steps} -body {
    set offsets [line 10 -0.25]
    list [format %.6f [dac_transfer::lsb $offsets]] [lsort -unique [rounded [dac_transfer::steps $offsets]]]
} -result {-0.250000 1.000000}

# ---------------------------------------------------------------- one code raised
test bump-1 {code 40 a quarter LSB high: DNL either side, INL at 40} -body {
    set offsets [line -16 0.5 {40 0.125}]
    set dnl [dac_transfer::dnl $offsets]
    set inl [dac_transfer::inl $offsets]
    list [format %.6f [lindex $dnl 38]] [format %.6f [lindex $dnl 39]] [format %.6f [lindex $dnl 40]] \
        [format %.6f [lindex $inl 40]] [format %.6f [lindex $inl 41]]
} -result {0.000000 0.250000 -0.250000 0.250000 0.000000}

test bump-2 {on a falling line, a code moved further along has positive INL} -body {
    set offsets [line 10 -0.5 {40 -0.125}]
    list [format %.6f [lindex [dac_transfer::inl $offsets] 40]] \
        [format %.6f [lindex [dac_transfer::dnl $offsets] 39]]
} -result {0.250000 0.250000}

test bump-3 {a heavy top end changes the end-point LSB} -body {
    set offsets [line 0 1.0 {63 6.3}]
    list [format %.6f [dac_transfer::lsb $offsets]] [format %.6f [lindex [dac_transfer::inl $offsets] 31]]
} -result {1.100000 -2.818182}

# ---------------------------------------------------------------- worst pick
test worst-1 {larger negative after a smaller positive} -body {
    dac_transfer::worst {0.1 -0.3 0.2}
} -result {1 -0.3}

test worst-2 {larger positive after a smaller negative} -body {
    dac_transfer::worst {-0.1 0.3 -0.2}
} -result {1 0.3}

test worst-3 {larger first, smaller after} -body {
    dac_transfer::worst {-0.4 0.3}
} -result {0 -0.4}

test worst-4 {a tie keeps the first} -body {
    dac_transfer::worst {0.2 -0.2}
} -result {0 0.2}

# ---------------------------------------------------------------- model line
test model-1 {a bowed transfer: the model line misses most at code 0} -body {
    set offsets {}
    for {set code 0} {$code < 64} {incr code} {
        lappend offsets [expr {0.5 * $code + 0.0005 * ($code - 32) ** 2}]
    }
    set errors [dac_transfer::model_error $offsets]
    list [format %.6f [lindex [dac_transfer::model_line $offsets] 0]] \
        [format %.6f [lindex $errors 0]] [format %.6f [lindex $errors end]] \
        [format %.6f [lindex $errors 32]] [lindex [dac_transfer::worst $errors] 0]
} -result {0.000000 -1.025025 -0.961962 0.000000 0}

test model-2 {the model's slope is the mean step from 31 to 33} -body {
    set offsets [line 0 0.5 {33 0.1}]
    set model [dac_transfer::model_line $offsets]
    format %.6f [expr {[lindex $model 1] - [lindex $model 0]}]
} -result {0.550000}

# ---------------------------------------------------------------- bad input
test check-1 {63 offsets fail} -body {
    dac_transfer::lsb [lrange [line 0 0.5] 0 end-1]
} -returnCodes error -result {need 64 offsets, got 63}

test check-2 {nan among the offsets fails} -body {
    dac_transfer::steps [lreplace [line 0 0.5] 7 7 nan]
} -returnCodes error -result {offset 'nan' is not a number}

test check-3 {equal end codes fail} -body {
    dac_transfer::inl [lreplace [line 0 0.5] end end 0.0]
} -returnCodes error -match glob -result {*end codes are equal*}

test worst-5 {a word among the values fails} -body {
    dac_transfer::worst {0.1 high 0.2}
} -returnCodes error -result {worst: 'high' is not a number}

# ---------------------------------------------------------------- logs
test log-1 {figures of the known answer} -body {
    set lines [dac_transfer::report [dac_transfer::read_log [file join $cases dac_transfer_good.log]]]
    list [pick $lines lsb_mv] [pick $lines lsb_model_mv] [pick $lines dnl_worst_lsb] \
        [pick $lines dnl_worst_code] [pick $lines inl_worst_lsb] [pick $lines inl_worst_code] \
        [pick $lines min_step_lsb] [pick $lines model_error_0_lsb] [pick $lines model_error_worst_lsb] \
        [pick $lines model_error_worst_code]
} -result {0.5 0.5 0.25 39 0.25 40 0.75 0 -0.25 40}

test log-2 {a missing code fails} -body {
    dac_transfer::read_log [file join $cases dac_transfer_missing.log]
} -returnCodes error -match glob -result {*code 17 missing}

test log-3 {a log cut off before the loop ends fails} -body {
    dac_transfer::read_log [file join $cases dac_transfer_cut.log]
} -returnCodes error -match glob -result {*did not finish}

test log-4 {a garbled offset fails} -body {
    dac_transfer::read_log [file join $cases dac_transfer_garbled.log]
} -returnCodes error -match glob -result {*'-4.5e-0z'*not a number}

test log-5 {the servo at its clamp fails} -body {
    dac_transfer::read_log [file join $cases dac_transfer_clamped.log]
} -returnCodes error -match glob -result {*eo is 1.048000 V at code 5*}

test log-6 {no log fails} -body {
    dac_transfer::read_log [file join $cases dac_transfer_absent.log]
} -returnCodes error -match glob -result {no log *}

test table-1 {plot table: a row a code, nan where code 0 has no step} -body {
    set path [makeFile {} dac_transfer_table.dat]
    dac_transfer::write_table [dac_transfer::read_log [file join $cases dac_transfer_good.log]] $path test
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    removeFile dac_transfer_table.dat
    list [llength $lines] [lindex $lines 0] [regexp -all -inline {\S+} [lindex $lines 3]] \
        [regexp -all -inline {\S+} [lindex $lines 43]]
} -result {67 {# Generated by tools/records/dac_transfer.tcl from test} {0 -16.000000 nan nan 0.00000 -16.000000 0.00000} {40 4.125000 1.25000 0.25000 0.25000 4.000000 -0.25000}}

cleanupTests
