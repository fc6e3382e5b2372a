# ------------------------------------------------------------------------------
# model_fit.tcl    Model parameters from the block runs
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide chertrim::model_fit 1.0
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval chertrim::model_fit {
    namespace export amplifier_fit parameters model_card error_pct smaller
    namespace import ::chertrim::measure::finite
    variable pi [expr {acos(-1.0)}]

    # parameter order of the model card
    variable names {
        gm_ea ro_ea c_eo f_p2 i_max v_eo0 vos v_trip lsb half
        c_m r_z c_sl c_ff a_sf v_sf v_sfop f_sf i_1 vsg_1 gm_1 gds_1 i_2 vsg_2 gm_2 gds_2 vsd_op c_out
        k_div r_div
    }
}

# ------------------------------------------------------------------ amplifier

# Row of a column list nearest to a frequency, on a log scale.
proc chertrim::model_fit::nearest {freq target} {
    set best 0
    for {set k 1} {$k < [llength $freq]} {incr k} {
        if {abs(log([lindex $freq $k] / $target)) < abs(log([lindex $freq $best] / $target))} {
            set best $k
        }
    }
    return $best
}

# Reads the gain, output impedance and their ratio from the ea run's table
# (columns as model_ea.sp writes them). gm and ro come from the lowest
# frequency, drv's capacitance from the admittance at 10 kHz, and the
# folding-node pole from the ratio's phase at 2 MHz.
proc chertrim::model_fit::amplifier_fit {table} {
    variable pi
    foreach name {frequency real(ac1.gain) imag(ac1.gain) real(impedance) imag(impedance)
            real(forward) imag(forward)} {
        if {![dict exists $table $name]} {
            error "amplifier_fit: no column $name"
        }
    }
    set freq [dict get $table frequency]
    if {[lindex $freq 0] > 10.0} {
        error "amplifier_fit: lowest frequency [lindex $freq 0] Hz, need 10 Hz or less"
    }

    # low-frequency gain, impedance and transconductance
    set gain_re [lindex [dict get $table real(ac1.gain)] 0]
    set gain_im [lindex [dict get $table imag(ac1.gain)] 0]
    set z_re [lindex [dict get $table real(impedance)] 0]
    set z_im [lindex [dict get $table imag(impedance)] 0]
    set fw_re [lindex [dict get $table real(forward)] 0]
    set fw_im [lindex [dict get $table imag(forward)] 0]
    if {$z_re <= 0 || abs($z_im) > 0.05 * $z_re} {
        error "amplifier_fit: output impedance $z_re + j$z_im at [lindex $freq 0] Hz is not resistive"
    }
    if {$fw_re <= 0 || abs($fw_im) > 0.01 * $fw_re} {
        error "amplifier_fit: gain over impedance $fw_re + j$fw_im is not a positive transconductance"
    }
    set a0 [expr {hypot($gain_re, $gain_im)}]
    set ro $z_re
    set gm $fw_re

    # drv capacitance
    set row [nearest $freq 10e3]
    set f [lindex $freq $row]
    set z_re [lindex [dict get $table real(impedance)] $row]
    set z_im [lindex [dict get $table imag(impedance)] $row]
    set y_im [expr {-$z_im / ($z_re * $z_re + $z_im * $z_im)}]
    if {$y_im <= 0} {
        error "amplifier_fit: drv admittance at $f Hz is not capacitive"
    }
    set c_drv [expr {$y_im / (2 * $pi * $f)}]

    # folding-node pole
    set row [nearest $freq 2e6]
    set f [lindex $freq $row]
    set phase [expr {atan2([lindex [dict get $table imag(forward)] $row], \
        [lindex [dict get $table real(forward)] $row])}]
    if {$phase >= 0 || $phase < -$pi / 3} {
        error "amplifier_fit: phase of gain over impedance at $f Hz is [expr {$phase * 180 / $pi}] deg"
    }
    set f_p2 [expr {$f / tan(-$phase)}]

    return [dict create gm $gm ro $ro a0 $a0 c_drv $c_drv f_p2 $f_p2]
}

# ------------------------------------------------------------------ parameters

# Smaller of two magnitudes, for the amplifier's output current limit.
proc chertrim::model_fit::smaller {first second} {
    foreach value [list $first $second] {
        if {![finite $value] || $value <= 0} {
            error "smaller: '$value' is not a positive current"
        }
    }
    return [expr {min($first, $second)}]
}

proc chertrim::model_fit::need {figures names} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "parameters: figure $name missing"
        }
        if {![finite [dict get $figures $name]]} {
            error "parameters: figure $name is '[dict get $figures $name]'"
        }
    }
}

# Model parameters in SI units from the figures of the four block runs and
# the amplifier fit.
proc chertrim::model_fit::parameters {ea limits pass divider fit} {
    variable names
    need $ea {ea_drv_v ea_vos_mv ea_vos_code31_mv ea_vos_code33_mv ea_vos_spare_mv}
    need $limits {ea_source_ua ea_sink_ua ea_trip_v}
    need $pass {pass_drv_2_v pass_i_1_a pass_i_2_a pass_vsg_1_v pass_vsg_2_v pass_vsd_1_v
        pass_vsd_2_v pass_gm_1_s pass_gm_2_s pass_gds_1_s pass_gds_2_s pass_sf_gain_2
        pass_sf_drop_2_v pass_f_sf_hz pass_c_vout_f pass_c_m_f pass_r_z_ohm pass_c_sl_f pass_c_ff_f}
    need $divider {div_ratio div_r_ohm}
    need $fit {gm ro c_drv f_p2}

    set lsb [expr {([dict get $ea ea_vos_code33_mv] - [dict get $ea ea_vos_code31_mv]) / 2e3}]
    if {abs($lsb) < 1e-5} {
        error "parameters: trim step $lsb V is too small"
    }
    set c_m [dict get $pass pass_c_m_f]

    # eo's own capacitance is the remainder of two readings near c_m. The
    # feed-forward capacitor on the folding node moves the cascode's output
    # impedance at 10 kHz by about 1 % of c_m, so a remainder within that
    # is read as no capacitance.
    set c_eo [expr {[dict get $fit c_drv] - $c_m}]
    if {$c_eo < -0.01 * $c_m} {
        error "parameters: drv capacitance [dict get $fit c_drv] F lies under c_m $c_m F"
    }
    set c_eo [expr {max($c_eo, 0.0)}]
    set p [dict create \
        gm_ea  [dict get $fit gm] \
        ro_ea  [dict get $fit ro] \
        c_eo   $c_eo \
        f_p2   [dict get $fit f_p2] \
        i_max  [expr {1e-6 * [smaller [dict get $limits ea_source_ua] [dict get $limits ea_sink_ua]]}] \
        v_eo0  [dict get $ea ea_drv_v] \
        vos    [expr {[dict get $ea ea_vos_mv] / 1e3}] \
        v_trip [dict get $limits ea_trip_v] \
        lsb    $lsb \
        half   [expr {([dict get $ea ea_vos_spare_mv] - [dict get $ea ea_vos_mv]) / 1e3 / $lsb}] \
        c_m    $c_m \
        r_z    [dict get $pass pass_r_z_ohm] \
        c_sl   [dict get $pass pass_c_sl_f] \
        c_ff   [dict get $pass pass_c_ff_f] \
        a_sf   [dict get $pass pass_sf_gain_2] \
        v_sf   [dict get $pass pass_sf_drop_2_v] \
        v_sfop [dict get $pass pass_drv_2_v] \
        f_sf   [dict get $pass pass_f_sf_hz] \
        i_1    [dict get $pass pass_i_1_a] \
        vsg_1  [dict get $pass pass_vsg_1_v] \
        gm_1   [dict get $pass pass_gm_1_s] \
        gds_1  [dict get $pass pass_gds_1_s] \
        i_2    [dict get $pass pass_i_2_a] \
        vsg_2  [dict get $pass pass_vsg_2_v] \
        gm_2   [dict get $pass pass_gm_2_s] \
        gds_2  [dict get $pass pass_gds_2_s] \
        vsd_op [expr {([dict get $pass pass_vsd_1_v] + [dict get $pass pass_vsd_2_v]) / 2}] \
        c_out  [expr {[dict get $pass pass_c_vout_f] - $c_m}] \
        k_div  [dict get $divider div_ratio] \
        r_div  [dict get $divider div_r_ohm]]

    # the model's equations need these signs and orders
    foreach name {gm_ea ro_ea f_p2 c_m r_z c_sl c_ff a_sf f_sf i_1 gm_1 gds_1 i_2 gm_2 gds_2 vsd_op c_out r_div} {
        if {[dict get $p $name] <= 0} {
            error "parameters: $name = [dict get $p $name] must be positive"
        }
    }
    if {[dict get $p i_2] <= [dict get $p i_1] || [dict get $p vsg_2] <= [dict get $p vsg_1]} {
        error "parameters: the 5 mA point must lie above the 0.5 mA point"
    }
    if {[dict get $p k_div] <= 0 || [dict get $p k_div] >= 1} {
        error "parameters: divider ratio [dict get $p k_div]"
    }
    set n_pass [expr {([dict get $p vsg_2] - [dict get $p vsg_1]) \
        / ([dict get $p i_2] / [dict get $p gm_2] - [dict get $p i_1] / [dict get $p gm_1])}]
    if {$n_pass <= 1.0 || $n_pass > 10.0} {
        error "parameters: pass power law exponent $n_pass outside 1 to 10"
    }
    return $p
}

# ------------------------------------------------------------------ model card

proc chertrim::model_fit::model_card {name p} {
    variable names
    set lines [list ".model $name chertrim_va"]
    foreach key $names {
        if {![dict exists $p $key]} {
            error "model_card: parameter $key missing"
        }
        lappend lines [format "+ %-7s = %.8g" $key [dict get $p $key]]
    }
    return [join $lines "\n"]
}

# ------------------------------------------------------------------ agreement

# Model against transistors, in percent of the transistors' figure.
proc chertrim::model_fit::error_pct {model transistors} {
    foreach value [list $model $transistors] {
        if {![finite $value]} {
            error "error_pct: '$value' is not a number"
        }
    }
    if {$transistors <= 0} {
        error "error_pct: transistor figure $transistors is not positive"
    }
    return [expr {100.0 * ($model - $transistors) / $transistors}]
}
