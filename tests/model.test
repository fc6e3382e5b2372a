# ------------------------------------------------------------------------------
# model.test    Known-answer tests of the model parameter fit
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools measure measure.tcl]
source [file join $here .. tools measure decks.tcl]
source [file join $here .. tools measure model_fit.tcl]
namespace import ::chertrim::measure::* ::chertrim::decks::* ::chertrim::model_fit::*

set cases [file join $here cases]

# ------------------------------------------------------------------ helpers

# Table as model_ea.sp writes it for a transconductance gm with a pole at
# fp2 into ro in parallel with c.
proc amplifier_table {gm ro c fp2 {sign 1.0}} {
    set pi [expr {acos(-1.0)}]
    set table [dict create]
    for {set k 0} {$k <= 70} {incr k} {
        set f [expr {10.0 ** ($k / 10.0)}]
        set wrc [expr {2 * $pi * $f * $ro * $c}]
        set z_re [expr {$ro / (1 + $wrc * $wrc)}]
        set z_im [expr {-$ro * $wrc / (1 + $wrc * $wrc)}]
        set x [expr {$f / $fp2}]
        set fw_re [expr {$sign * $gm / (1 + $x * $x)}]
        set fw_im [expr {-$sign * $gm * $x / (1 + $x * $x)}]
        dict lappend table frequency $f
        dict lappend table real(ac1.gain) [expr {$fw_re * $z_re - $fw_im * $z_im}]
        dict lappend table imag(ac1.gain) [expr {$fw_re * $z_im + $fw_im * $z_re}]
        dict lappend table real(impedance) $z_re
        dict lappend table imag(impedance) $z_im
        dict lappend table real(forward) $fw_re
        dict lappend table imag(forward) $fw_im
    }
    return $table
}

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1) <= $tolerance}]
}

# block-run figures of a tt run of the model bench; r_z, c_sl and c_ff are
# those of the present pass stage
set ea [dict create ea_drv_v 0.8955 ea_vos_mv 0.244939 ea_vos_code31_mv -0.281724 \
    ea_vos_code33_mv 0.771892 ea_vos_spare_mv -0.0186709]
set limits [dict create ea_source_ua 12.1897 ea_sink_ua 12.1062 ea_trip_v 1.1879]
set pass [dict create pass_drv_2_v 0.895534 pass_i_1_a 0.00049998 pass_i_2_a 0.00499987 \
    pass_vsg_1_v 0.686171 pass_vsg_2_v 0.852598 pass_vsd_1_v 0.449889 pass_vsd_2_v 0.448989 \
    pass_gm_1_s 0.00767733 pass_gm_2_s 0.0553947 pass_gds_1_s 0.000926459 pass_gds_2_s 0.0069256 \
    pass_sf_gain_2 0.874 pass_sf_drop_2_v -0.0508564 pass_f_sf_hz 8.41476e7 \
    pass_c_vout_f 2.33375e-11 pass_c_m_f 1.99985e-11 pass_r_z_ohm 16063 pass_c_sl_f 7.2e-12 pass_c_ff_f 1.2726e-11]
set divider [dict create div_ratio 0.333333 div_r_ohm 270030]
set fit [dict create gm 1.6546e-4 ro 2.2903e7 c_drv 2.0052e-11 f_p2 2.019e7]

# ------------------------------------------------------------------ amplifier_fit

test fit-1 {gm, ro, capacitance and pole of a known amplifier} -body {
    set result [amplifier_fit [amplifier_table 1.5e-4 2e7 2e-11 2e7]]
    list [near [dict get $result gm] 1.5e-4 1e-3] [near [dict get $result ro] 2e7 1e-3] \
        [near [dict get $result c_drv] 2e-11 1e-3] [near [dict get $result f_p2] 2e7 1e-3] \
        [near [dict get $result a0] 3000 1e-3]
} -result {1 1 1 1 1}

test fit-2 {half the transconductance reads half} -body {
    set result [amplifier_fit [amplifier_table 0.75e-4 2e7 2e-11 2e7]]
    near [dict get $result gm] 0.75e-4 1e-3
} -result 1

test fit-3 {an inverting amplifier is refused} -body {
    amplifier_fit [amplifier_table 1.5e-4 2e7 2e-11 2e7 -1.0]
} -returnCodes error -match glob -result {*not a positive transconductance*}

test fit-4 {the tt run of the model bench} -body {
    set result [amplifier_fit [read_table [file join $cases model_ea_tt.dat]]]
    list [near [dict get $result gm] 1.6546e-4 1e-3] [near [dict get $result ro] 2.2903e7 1e-3] \
        [near [dict get $result c_drv] 2.005e-11 5e-3] [near [dict get $result f_p2] 2.02e7 1e-2]
} -result {1 1 1 1}

test fit-5 {a table that starts at 100 Hz is refused} -body {
    set table [amplifier_table 1.5e-4 2e7 2e-11 2e7]
    foreach name [dict keys $table] {
        dict set table $name [lrange [dict get $table $name] 20 end]
    }
    amplifier_fit $table
} -returnCodes error -match glob -result {*lowest frequency 100*}

test fit-6 {a missing column is refused} -body {
    amplifier_fit [dict remove [amplifier_table 1.5e-4 2e7 2e-11 2e7] imag(forward)]
} -returnCodes error -match glob -result {*no column imag(forward)*}

test fit-7 {a garbled table is refused} -body {
    amplifier_fit [read_table [file join $cases model_ea_garbled.dat]]
} -returnCodes error -match glob -result {*is not a number*}

test fit-8 {a missing table is refused} -body {
    amplifier_fit [read_table [file join $cases model_ea_none.dat]]
} -returnCodes error -match glob -result {no data file*}

# ------------------------------------------------------------------ smaller

test smaller-1 {smaller current, first given first} -body {
    smaller 12.1062 12.1897
} -result 12.1062

test smaller-2 {smaller current, first given second} -body {
    smaller 12.1897 12.1062
} -result 12.1062

test smaller-3 {a negative current is refused} -body {
    smaller -12.1 12.2
} -returnCodes error -match glob -result {*not a positive current*}

test smaller-4 {a garbled current is refused} -body {
    smaller 12.1 abc
} -returnCodes error -match glob -result {*not a positive current*}

# ------------------------------------------------------------------ parameters

test parameters-1 {trim step, spare unit, capacitances and current limit} -body {
    set p [parameters $ea $limits $pass $divider $fit]
    list [near [dict get $p lsb] 0.526808e-3 1e-4] [near [dict get $p half] -0.50039 1e-3] \
        [near [dict get $p c_eo] 5.35e-14 1e-2] [near [dict get $p c_out] 3.339e-12 1e-3] \
        [near [dict get $p i_max] 12.1062e-6 1e-6] [near [dict get $p vos] 0.244939e-3 1e-6] \
        [near [dict get $p vsd_op] 0.449439 1e-5]
} -result {1 1 1 1 1 1 1}

test parameters-2 {a trim step of the other sign is kept with its sign} -body {
    set swapped [dict replace $ea ea_vos_code31_mv 0.771892 ea_vos_code33_mv -0.281724]
    near [dict get [parameters $swapped $limits $pass $divider $fit] lsb] -0.526808e-3 1e-4
} -result 1

test parameters-3 {a missing figure is refused} -body {
    parameters [dict remove $ea ea_vos_spare_mv] $limits $pass $divider $fit
} -returnCodes error -match glob -result {*ea_vos_spare_mv missing*}

test parameters-4 {a garbled figure is refused} -body {
    parameters $ea $limits [dict replace $pass pass_gm_2_s nan] $divider $fit
} -returnCodes error -match glob -result {*pass_gm_2_s is 'nan'*}

test parameters-5 {pass operating points in the wrong order are refused} -body {
    set swapped [dict replace $pass pass_i_1_a 0.00499987 pass_i_2_a 0.00049998]
    parameters $ea $limits $swapped $divider $fit
} -returnCodes error -match glob -result {*5 mA point*}

test parameters-6 {a Miller capacitor larger than drv's own is refused} -body {
    parameters $ea $limits [dict replace $pass pass_c_m_f 3e-11] $divider $fit
} -returnCodes error -match glob -result {*lies under c_m*}

test parameters-7 {a remainder within 1 % of c_m is read as no capacitance} -body {
    set p [parameters $ea $limits [dict replace $pass pass_c_m_f 2.01e-11] $divider $fit]
    list [dict get $p c_eo] [near [dict get $p r_z] 16063 1e-6] [near [dict get $p c_ff] 1.2726e-11 1e-6]
} -result {0.0 1 1}

# ------------------------------------------------------------------ model card

test card-1 {every parameter on the card} -body {
    set card [model_card chertrim_model [parameters $ea $limits $pass $divider $fit]]
    set missing {}
    foreach name $::chertrim::model_fit::names {
        if {![regexp "\\+ $name +=" $card]} {
            lappend missing $name
        }
    }
    list [lindex [split $card "\n"] 0] $missing
} -result {{.model chertrim_model chertrim_va} {}}

test card-2 {a missing parameter is refused} -body {
    model_card chertrim_model [dict remove [parameters $ea $limits $pass $divider $fit] f_sf]
} -returnCodes error -match glob -result {*f_sf missing*}

# ------------------------------------------------------------------ error_pct

test error-1 {model above the transistors} -body {
    format %.4f [error_pct 27.947 27.478]
} -result 1.7068

test error-2 {model below the transistors} -body {
    format %.4f [error_pct 27.478 27.947]
} -result -1.6782

test error-3 {a zero transistor figure is refused} -body {
    error_pct 27.9 0
} -returnCodes error -match glob -result {*not positive*}

test error-4 {a garbled figure is refused} -body {
    error_pct 27.9 {}
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------ decks

test decks-1 {a missing deck is refused} -body {
    expand $here [file join $here no_such_deck.sp]
} -returnCodes error -match glob -result {no deck*}

test decks-2 {a replacement that is not in the deck is refused} -body {
    run_deck [file join $here ..] [temporaryDirectory] check "title" {} \
        [file join $here .. benches model_divider.sp] {div_ratio} {{.param absent = 1} {}}
} -returnCodes error -match glob -result {*'.param absent = 1' is not in model_divider.sp*}

cleanupTests
