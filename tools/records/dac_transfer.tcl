# ------------------------------------------------------------------------------
# dac_transfer.tcl    Trim DAC linearity from the held offsets
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. tools measure measure.tcl]

namespace eval dac_transfer {
    namespace import ::chertrim::measure::finite
    namespace import ::chertrim::measure::figure
    variable codes      64
    variable eo_target  1.0
    variable eo_window  0.005
}

# ---------------------------------------------------------------- input
# Lines "transfer CODE VOS_MV EO_V" from benches/dac_transfer.sp. Every code
# must be there once, and eo must sit near its target, because a servo at its
# clamp would report the clamp and not the offset.
proc dac_transfer::read_log {path} {
    variable codes
    variable eo_target
    variable eo_window
    if {![file readable $path]} {
        error "no log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set offsets [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*transfer\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$path: garbled line '$line'"
        }
        lassign $fields -> code vos eo
        foreach value [list $code $vos $eo] {
            if {![finite $value]} {
                error "$path: '$value' in '$line' is not a number"
            }
        }
        if {$code != int($code) || $code < 0 || $code >= $codes} {
            error "$path: code '$code' out of range"
        }
        set code [expr {int($code)}]
        if {[dict exists $offsets $code]} {
            error "$path: code $code given twice"
        }
        if {abs($eo - $eo_target) > $eo_window} {
            error "$path: eo is $eo V at code $code, off its $eo_target V target"
        }
        dict set offsets $code $vos
    }
    if {![regexp -line {^\s*transfer_done\s*=\s*1\s*$} $text]} {
        error "$path: the code loop did not finish"
    }
    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $offsets $code]} {
            error "$path: code $code missing"
        }
        lappend result [dict get $offsets $code]
    }
    return $result
}

proc dac_transfer::check {offsets} {
    variable codes
    if {[llength $offsets] != $codes} {
        error "need $codes offsets, got [llength $offsets]"
    }
    foreach value $offsets {
        if {![finite $value]} {
            error "offset '$value' is not a number"
        }
    }
}

# ---------------------------------------------------------------- linearity
# End-point LSB, signed, so a falling transfer gives positive steps
proc dac_transfer::lsb {offsets} {
    check $offsets
    set span [expr {[lindex $offsets end] - [lindex $offsets 0]}]
    if {$span == 0.0} {
        error "offsets at the end codes are equal"
    }
    return [expr {$span / ([llength $offsets] - 1)}]
}

# Step from code k to k + 1 in LSB, k = 0 to 62
proc dac_transfer::steps {offsets} {
    set lsb [lsb $offsets]
    set result {}
    foreach low [lrange $offsets 0 end-1] high [lrange $offsets 1 end] {
        lappend result [expr {($high - $low) / $lsb}]
    }
    return $result
}

proc dac_transfer::dnl {offsets} {
    lmap step [steps $offsets] {expr {$step - 1.0}}
}

# End-point INL, zero at codes 0 and 63
proc dac_transfer::inl {offsets} {
    set lsb [lsb $offsets]
    set first [lindex $offsets 0]
    set code 0
    set result {}
    foreach value $offsets {
        lappend result [expr {($value - $first) / $lsb - $code}]
        incr code
    }
    return $result
}

# The behavioural model's line: through code 32, with the mean step from
# code 31 to 33
proc dac_transfer::model_line {offsets} {
    check $offsets
    set slope [expr {([lindex $offsets 33] - [lindex $offsets 31]) / 2.0}]
    set centre [lindex $offsets 32]
    set result {}
    for {set code 0} {$code < [llength $offsets]} {incr code} {
        lappend result [expr {$centre + ($code - 32) * $slope}]
    }
    return $result
}

# Model minus transistors at every code, in end-point LSB
proc dac_transfer::model_error {offsets} {
    set lsb [lsb $offsets]
    lmap line [model_line $offsets] value $offsets {
        expr {($line - $value) / $lsb}
    }
}

# Index and signed value of the largest magnitude; the first one on a tie
proc dac_transfer::worst {values} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    set index 0
    set k 0
    foreach value $values {
        if {![finite $value]} {
            error "worst: '$value' is not a number"
        }
        if {abs($value) > abs([lindex $values $index])} {
            set index $k
        }
        incr k
    }
    return [list $index [lindex $values $index]]
}

# ---------------------------------------------------------------- figures
proc dac_transfer::report {offsets} {
    set lsb   [lsb $offsets]
    set steps [steps $offsets]
    set model [model_line $offsets]
    set slope [expr {[lindex $model 33] - [lindex $model 32]}]
    lassign [worst [dnl $offsets]] dnl_code dnl_value
    lassign [worst [inl $offsets]] inl_code inl_value
    set errors [model_error $offsets]
    lassign [worst $errors] error_code error_value

    set lines {}
    lappend lines [figure lsb_mv $lsb]
    lappend lines [figure lsb_model_mv $slope]
    lappend lines [figure model_slope_error_pct [expr {100.0 * ($slope / $lsb - 1.0)}]]
    lappend lines [figure span_mv [expr {[lindex $offsets end] - [lindex $offsets 0]}]]
    lappend lines [figure vos_code32_mv [lindex $offsets 32]]
    lappend lines [figure min_step_lsb [tcl::mathfunc::min {*}$steps]]
    lappend lines [figure max_step_lsb [tcl::mathfunc::max {*}$steps]]
    lappend lines [figure dnl_worst_lsb $dnl_value]
    lappend lines [figure dnl_worst_code $dnl_code]
    lappend lines [figure inl_worst_lsb $inl_value]
    lappend lines [figure inl_worst_code $inl_code]
    lappend lines [figure model_error_0_lsb [lindex $errors 0]]
    lappend lines [figure model_error_63_lsb [lindex $errors end]]
    lappend lines [figure model_error_worst_lsb $error_value]
    lappend lines [figure model_error_worst_code $error_code]
    return $lines
}

# Plot table, one row a code. The step and DNL of a row are those from the
# code below, so code 0 has nan there.
proc dac_transfer::write_table {offsets path source} {
    set dnl   [concat nan [dnl $offsets]]
    set steps [concat nan [steps $offsets]]
    set inl   [inl $offsets]
    set model [model_line $offsets]
    set error [model_error $offsets]

    set handle [open $path w]
    puts $handle "# Generated by tools/records/dac_transfer.tcl from $source"
    puts $handle "# step_lsb and dnl_lsb of a row are those of the step from the code below"
    puts $handle [format "%4s %12s %10s %10s %10s %12s %12s" \
        code vos_mv step_lsb dnl_lsb inl_lsb model_mv model_err_lsb]
    for {set code 0} {$code < [llength $offsets]} {incr code} {
        set row [list $code [format %.6f [lindex $offsets $code]]]
        foreach column [list $steps $dnl $inl] {
            set value [lindex $column $code]
            if {$value ne "nan"} {
                set value [format %.5f $value]
            }
            lappend row $value
        }
        lappend row [format %.6f [lindex $model $code]] [format %.5f [lindex $error $code]]
        puts $handle [format "%4s %12s %10s %10s %10s %12s %12s" {*}$row]
    }
    close $handle
}

# ---------------------------------------------------------------- main
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set log [file join $env(SIGNOFF_DIR) run.log]
    set offsets [dac_transfer::read_log $log]
    set source "corner $env(SIGNOFF_CORNER)"
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
        append source ", seed $env(SIGNOFF_SEED)"
    } else {
        append source ", nominal"
    }
    dac_transfer::write_table $offsets [file join $env(SIGNOFF_DIR) dac_transfer.dat] $source
    puts [join [dac_transfer::report $offsets] "\n"]
}
