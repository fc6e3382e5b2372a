# ------------------------------------------------------------------------------
# trim_array_post.tcl    Code steps and carry DNL of the trim array
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. tools measure measure.tcl]

namespace eval trim_array {
    variable bits    6
    variable carries {15 31 47}
}

# ---------------------------------------------------------------- arithmetic
# Bit currents are listed from bit 0 up. Full scale is code 63 and the LSB is
# full scale / 63, so the spare unit takes no part.
proc trim_array::check_currents {currents} {
    variable bits
    if {[llength $currents] != $bits} {
        error "need $bits bit currents, got [llength $currents]"
    }
    # string is double takes nan and inf, which ngspice can print
    foreach current $currents {
        if {![string is double -strict $current] || [catch {expr {abs($current) < 1e30}} finite]
                || !$finite} {
            error "bit current '$current' is not a number"
        }
    }
    set full 0.0
    foreach current $currents {
        set full [expr {$full + $current}]
    }
    if {!($full > 0.0)} {
        error "full-scale current $full is not positive"
    }
    return $full
}

proc trim_array::lsb {currents} {
    variable bits
    set full [check_currents $currents]
    return [expr {$full / ((1 << $bits) - 1)}]
}

proc trim_array::code_current {currents code} {
    set total 0.0
    set bit 0
    foreach current $currents {
        if {($code >> $bit) & 1} {
            set total [expr {$total + $current}]
        }
        incr bit
    }
    return $total
}

# Step from code k to k + 1 in LSB, for k = 0 to 62
proc trim_array::steps {currents} {
    variable bits
    set lsb [lsb $currents]
    set result {}
    for {set code 0} {$code < (1 << $bits) - 1} {incr code} {
        set step [expr {[code_current $currents [expr {$code + 1}]] - [code_current $currents $code]}]
        lappend result [expr {$step / $lsb}]
    }
    return $result
}

proc trim_array::min_step {currents} {
    return [tcl::mathfunc::min {*}[steps $currents]]
}

# DNL at each major carry, as a dict from the lower code
proc trim_array::carry_dnl {currents} {
    variable carries
    set steps [steps $currents]
    set result [dict create]
    foreach code $carries {
        dict set result $code [expr {[lindex $steps $code] - 1.0}]
    }
    return $result
}

# Signed carry DNL of the largest magnitude
proc trim_array::worst_carry_dnl {currents} {
    set worst {}
    dict for {code dnl} [carry_dnl $currents] {
        if {$worst eq {} || abs($dnl) > abs($worst)} {
            set worst $dnl
        }
    }
    return $worst
}

# ---------------------------------------------------------------- figures
proc trim_array::report {log} {
    set names {i_b0_na i_b1_na i_b2_na i_b3_na i_b4_na i_b5_na}
    set figures [chertrim::measure::read_figures $log [concat $names i_half_na]]
    set currents [lmap name $names {dict get $figures $name}]

    set lsb  [lsb $currents]
    set half [dict get $figures i_half_na]
    set lines {}
    lappend lines [chertrim::measure::figure lsb_na $lsb]
    lappend lines [chertrim::measure::figure unit_na [expr {($lsb * 63.0 + $half) / 64.0}]]
    lappend lines [chertrim::measure::figure half_lsb [expr {$half / $lsb}]]
    set code 0
    foreach step [steps $currents] {
        lappend lines [chertrim::measure::figure [format step_%02d_lsb $code] $step]
        incr code
    }
    dict for {code dnl} [carry_dnl $currents] {
        lappend lines [chertrim::measure::figure dnl_${code}_lsb $dnl]
    }
    lappend lines [chertrim::measure::figure min_step_lsb [min_step $currents]]
    lappend lines [chertrim::measure::figure dnl_carry_lsb [worst_carry_dnl $currents]]
    return $lines
}

# ---------------------------------------------------------------- main
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts [join [trim_array::report [file join $env(SIGNOFF_DIR) run.log]] "\n"]
}
