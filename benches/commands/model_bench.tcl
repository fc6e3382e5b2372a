# ------------------------------------------------------------------------------
# model_bench.tcl    Model from block runs, load step against transistors
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set library [file join $here .. .. tools measure]
source [file join $library measure.tcl]
source [file join $library decks.tcl]
source [file join $library model_fit.tcl]
namespace import ::chertrim::measure::* ::chertrim::decks::* ::chertrim::model_fit::*

set root    [pwd]
set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set cells   [list ".include $header" ".include $netlist"]

proc block {name required {replace {}}} {
    global root dir cells
    return [run_deck $root $dir $name "chertrim model run $name" $cells \
        [file join $root benches $name.sp] $required $replace]
}

::chertrim::decks::spice_init $dir
cd $dir

# ------------------------------------------------------------------ block runs

set pass [block model_pass {pass_drv_1_v pass_drv_2_v pass_i_1_a pass_i_2_a pass_vsg_1_v
    pass_vsg_2_v pass_vsd_1_v pass_vsd_2_v pass_gm_1_s pass_gm_2_s pass_gds_1_s pass_gds_2_s
    pass_sf_gain_1 pass_sf_gain_2 pass_sf_drop_1_v pass_sf_drop_2_v pass_f_sf_hz pass_c_vout_f
    pass_c_m_f pass_r_z_ohm pass_c_sl_f pass_c_ff_f}]
foreach {name target} {pass_i_1_a 0.5e-3 pass_i_2_a 5e-3} {
    if {abs([dict get $pass $name] / $target - 1) > 0.01} {
        error "pass run: $name = [dict get $pass $name], not $target"
    }
}

set ea [block model_ea {ea_iout_ma ea_drv_v ea_vos_mv ea_vos_code31_mv ea_vos_code33_mv
    ea_vos_spare_mv}]
if {abs([dict get $ea ea_iout_ma] - 5.0) > 0.05} {
    error "ea run: the servo left the pass current at [dict get $ea ea_iout_ma] mA"
}
set fit [amplifier_fit [read_table [file join $dir model_ea.dat]]]

set limits [block model_ea_limits {ea_source_ua ea_sink_ua ea_trip_v} \
    [list {.param vdrv  = 0.9} ".param vdrv  = [dict get $pass pass_drv_2_v]"]]
if {[dict get $limits ea_trip_v] < 0.61 || [dict get $limits ea_trip_v] > 1.59} {
    error "ea limits run: trip point [dict get $limits ea_trip_v] V at the end of its search"
}

set divider [block model_divider {div_ratio div_r_ohm}]

set parameters [parameters $ea $limits $pass $divider $fit]
foreach name $::chertrim::model_fit::names {
    puts [figure $name [dict get $parameters $name]]
}
puts [figure a0_db [expr {20 * log10([dict get $fit a0])}]]

# ------------------------------------------------------------------ model build

set source [file join $root model chertrim.va]
set library [file join $dir chertrim.osdi]
if {[catch {exec openvaf $source -o $library 2>@1} message]} {
    error "openvaf failed: $message"
}
if {![file exists $library]} {
    error "openvaf wrote no $library"
}

# ------------------------------------------------------------------ load steps

set steps {undershoot_mv overshoot_mv load_regulation_mv}
set transistors [block load_step $steps]

set card [open [file join $dir model_card.sp] w]
puts $card [model_card chertrim_model $parameters]
close $card
# The model's deck is the transistors' own with the regulator swapped, so
# both see the same sources, load and step.
set handle [open [file join $root benches load_step.sp] r]
set text [read $handle]
close $handle
set swap {.include $ROOT/benches/lib/regulator.sp}
if {[string first $swap $text] < 0} {
    error "load_step.sp does not include the regulator as '$swap'"
}
set handle [open [file join $dir load_step_source.sp] w]
puts -nonewline $handle [string map [list $swap {.include $ROOT/benches/lib/regulator_model.sp}] $text]
close $handle
set model_head [list ".include $header" ".include [file join $dir model_card.sp]" \
    ".control" "pre_osdi $library" ".endc"]
set model [run_deck $root $dir load_step_model "chertrim model run load_step_model" $model_head \
    [file join $dir load_step_source.sp] $steps]

foreach name $steps {
    puts [figure transistor_$name [dict get $transistors $name]]
    puts [figure model_$name [dict get $model $name]]
}
puts [figure undershoot_error_pct [error_pct [dict get $model undershoot_mv] \
    [dict get $transistors undershoot_mv]]]
