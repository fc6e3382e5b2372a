# ------------------------------------------------------------------------------
# offset_bench.tcl    Calibrate one sample, then measure offset held
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. tools measure measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. tools measure decks.tcl]
source [file join [file dirname [file normalize [info script]]] offset_drift.tcl]
namespace import ::chertrim::measure::*

set root    [pwd]
set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

# ------------------------------------------------------------------ decks

# Each deck holds a title, the corner's header, the cells, then the body.
# header is changed by the drift runs, so it is read at each call.
proc run_deck {name source required {replace {}}} {
    global root dir header netlist
    return [::chertrim::decks::run_deck $root $dir $name "chertrim offset run $name" \
        [list ".include $header" ".include $netlist"] $source $required $replace]
}

proc held {code} {
    global env root
    if {$code < 0 || $code > 63} {
        error "code $code out of range"
    }
    set figures [run_deck hold_$code [file join $root benches offset_hold.sp] \
        {vos_0m5_mv vos_5m_mv vout_error_0m5_mv vout_error_5m_mv eo_0m5_v eo_5m_v
         a0_0m5_db a0_5m_db vos_low_0m5_mv vos_low_5m_mv vos_high_0m5_mv vos_high_5m_mv
         reset_drift_uv} \
        [list {.param code  = 32} ".param code  = $code" corner_vdd $env(SIGNOFF_VDD)]]
    if {abs([dict get $figures reset_drift_uv]) > 1.0} {
        error "reset moved the held offset by [dict get $figures reset_drift_uv] uV"
    }
    return $figures
}

proc flag {name} {
    global env
    set key SIGNOFF_[string toupper $name]
    return [expr {[info exists env($key)] && $env($key) ne "" && $env($key) != 0}]
}

# Calibration transient. Returns the code, ready, the settled offset and
# output, and the path of the waveform it wrote.
proc calibrate {name {replace {}}} {
    global root dir
    set figures [run_deck $name [file join $root benches offset_cal.sp] \
        {code ready vos_run_mv vout_run_v} $replace]
    set waveform [file join $dir $name.dat]
    file rename -force [file join $dir calibration.dat] $waveform
    dict set figures waveform $waveform
    return $figures
}

# ------------------------------------------------------------------ run

::chertrim::decks::link_logic $root $dir
::chertrim::decks::spice_init $dir
cd $dir

# A slow supply ramp with en tied high calibrates while the supply is still
# rising. The supply reaches 1.40 V, below vin_ok's threshold, in 10 us and
# then rises at the slope of a 1 ms ramp to the corner's supply. The run stops
# 50 us after the supply passes 1.60 V, once the code is found and the loop
# has closed, so the supply is still rising at its end. The fast first part
# only shortens the run.
set tied {{.param en_tied = 0} {.param en_tied = 1}}
if {[flag ramp_slow]} {
    set slope [expr {$env(SIGNOFF_VDD) / 1e-3}]
    set slow_ramp [format %.6g [expr {10e-6 + ($env(SIGNOFF_VDD) - 1.40) / $slope}]]
    set slow_stop [format %.6g [expr {10e-6 + (1.60 - 1.40) / $slope + 50e-6}]]
    set calibration [calibrate calibration_slow [concat $tied [list \
        {.param tramp = 10u} ".param tramp = $slow_ramp" \
        {.param tknee = {tramp / 2}} {.param tknee = 10u} \
        {.param vknee = {vdd / 2}} {.param vknee = 1.40} \
        {.param tend = 0} ".param tend = $slow_stop"]]]
} else {
    set calibration [calibrate calibration]
}
if {[dict get $calibration ready] != 1} {
    error "calibration did not reach ready"
}
set code [expr {int([dict get $calibration code])}]

set trimmed [held $code]
set carry [run_deck carry [file join $root benches offset_carry.sp] \
    {carry_vos_0 carry_vos_15 carry_vos_16 carry_vos_31 carry_vos_32 carry_vos_47 carry_vos_48 carry_vos_63}]

set vos_trimmed [worst_abs [list [dict get $trimmed vos_0m5_mv] [dict get $trimmed vos_5m_mv]]]
set vos_supply [worst_abs [list [dict get $trimmed vos_low_0m5_mv] [dict get $trimmed vos_low_5m_mv] \
    [dict get $trimmed vos_high_0m5_mv] [dict get $trimmed vos_high_5m_mv]]]
set supply_shift {}
foreach load {0m5 5m} {
    foreach end {low high} {
        lappend supply_shift [expr {[dict get $trimmed vos_${end}_${load}_mv] - [dict get $trimmed vos_${load}_mv]}]
    }
}
set vos_untrimmed [dict get $carry carry_vos_32]
set vout_error [worst_abs [list [dict get $trimmed vout_error_0m5_mv] [dict get $trimmed vout_error_5m_mv]]]

# The search balances the amplifier where eo crosses the decision stage's
# trip, and regulation holds eo elsewhere.
set trip [dict get [run_deck trip [file join $root benches offset_trip.sp] {trip_v}] trip_v]
set gain_errors {}
foreach load {0m5 5m} {
    set shift [gain_error [dict get $trimmed eo_${load}_v] $trip [dict get $trimmed a0_${load}_db]]
    lappend gain_errors [expr {$shift * 1e3}]
}

# The code found here held at the other ends of the temperature range. Each
# temperature is a run of its own, with the .temp line of a copy of the
# corner's header changed, so the models see the temperature as a corner of
# that temperature would set it.
set corner_header $header
set temperature_held {}
foreach temperature [drift::other_ends $env(SIGNOFF_TEMP)] {
    set label [drift::label $temperature]
    set header [file join $dir header_$label.spice]
    drift::write_header $corner_header $header $temperature
    set run [run_deck held_$label [file join $root benches offset_drift.sp] \
        {drift_temp_c drift_held_0m5_mv drift_held_5m_mv} \
        [list {.param code  = 32} ".param code  = $code"]]
    if {abs([dict get $run drift_temp_c] - $temperature) > 0.01} {
        error "run meant for $temperature C ran at [dict get $run drift_temp_c] C"
    }
    set held [worst_abs [list [dict get $run drift_held_0m5_mv] [dict get $run drift_held_5m_mv]]]
    puts [figure vos_temp_${label}_mv $held]
    lappend temperature_held $held
}
set header $corner_header

# trim steps in units of the mean step over the whole span
set full_scale [expr {[dict get $carry carry_vos_63] - [dict get $carry carry_vos_0]}]
set lsb [expr {$full_scale / 63.0}]
if {abs($lsb) < 1e-3} {
    error "trim span is only $full_scale mV"
}
set carry_dnl {}
foreach low {15 31 47} {
    set high [expr {$low + 1}]
    set step [expr {([dict get $carry carry_vos_$high] - [dict get $carry carry_vos_$low]) / $lsb}]
    puts [figure step_${low}_lsb $step]
    lappend carry_dnl [expr {$step - 1.0}]
}

# The transient's settled offset and the held operating point see one sample.
# The slow ramp's run ends with the supply still rising, so it has no settled
# point at the corner's supply to compare.
set agreement [expr {[dict get $calibration vos_run_mv] - [dict get $trimmed vos_0m5_mv]}]
if {![flag ramp_slow] && abs($agreement) > 0.1} {
    error "calibration run and held operating point disagree by $agreement mV"
}

# en raised 40 us after the ramp must find the same code
if {[flag en_late]} {
    set late [calibrate calibration_late [list {.param en_delay = 0} {.param en_delay = 40u}]]
    if {[dict get $late ready] != 1} {
        error "late calibration did not reach ready"
    }
    puts [figure code_late [dict get $late code]]
    puts [figure code_late_delta [expr {abs([dict get $late code] - $code)}]]
}

# The reference starts 10 us after the end of a 20 us ramp with en tied high.
# The code must match the normal one, and ready must never be high with vout
# out of band.
if {[flag ref_late]} {
    set late [calibrate calibration_ref_late [concat $tied \
        {{.param ref_start = 0} {.param ref_start = 30u} {.param tramp = 10u} {.param tramp = 20u}}]]
    if {[dict get $late ready] != 1} {
        error "calibration with a late reference did not reach ready"
    }
    set table [read_table [dict get $late waveform]]
    set time  [column $table time]
    set vin   [column $table v(vin)]
    set ready_level [logic_levels [column $table v(ready)] $vin]
    set out_of_band [time_out_of_band $time [column $table v(vout)] $ready_level 1.323 1.377]
    puts [figure code_ref_late [dict get $late code]]
    puts [figure code_ref_late_delta [expr {abs([dict get $late code] - $code)}]]
    puts [figure vout_ref_late_v [dict get $late vout_run_v]]
    puts [figure ready_out_of_band_us [expr {$out_of_band * 1e6}]]
}

puts [figure vos_trimmed_mv $vos_trimmed]
puts [figure vos_supply_mv $vos_supply]
puts [figure vos_supply_shift_mv [worst_abs $supply_shift]]
puts [figure vos_untrimmed_mv $vos_untrimmed]
puts [figure vout_error_mv $vout_error]
puts [figure code $code]
puts [figure lsb_mv [expr {abs($lsb)}]]
puts [figure residue_lsb [expr {$vos_trimmed / abs($lsb)}]]
puts [figure dnl_carry_lsb [worst_abs $carry_dnl]]
puts [figure eo_0m5_v [dict get $trimmed eo_0m5_v]]
puts [figure eo_5m_v [dict get $trimmed eo_5m_v]]
puts [figure a0_0m5_db [dict get $trimmed a0_0m5_db]]
puts [figure a0_5m_db [dict get $trimmed a0_5m_db]]
puts [figure trip_v $trip]
puts [figure gain_error_mv [worst_abs $gain_errors]]
puts [figure vos_temp_held_mv [worst_abs $temperature_held]]
puts [figure vos_low_0m5_mv [dict get $trimmed vos_low_0m5_mv]]
puts [figure vos_high_0m5_mv [dict get $trimmed vos_high_0m5_mv]]
puts [figure run_agreement_mv $agreement]

# ------------------------------------------------------------------ drift

# The code found above is held from -40 to 85 C. Each temperature is a run of
# its own, with the .temp line of a copy of the corner's header changed, so the
# models see the temperature as a corner of that temperature would set it.
if {[flag drift]} {
    if {[lsearch -exact $drift::temperatures $env(SIGNOFF_TEMP)] < 0} {
        error "corner temperature $env(SIGNOFF_TEMP) C is not among $drift::temperatures"
    }
    set corner_header $header
    set results [dict create]
    foreach temperature $drift::temperatures {
        set label [drift::label $temperature]
        set header [file join $dir header_$label.spice]
        drift::write_header $corner_header $header $temperature
        set run [run_deck drift_$label [file join $root benches offset_drift.sp] \
            {drift_temp_c drift_held_0m5_mv drift_held_5m_mv drift_open_0m5_mv drift_open_5m_mv} \
            [list {.param code  = 32} ".param code  = $code"]]
        dict set results $temperature [dict create temp [dict get $run drift_temp_c] \
            held_0m5 [dict get $run drift_held_0m5_mv] held_5m [dict get $run drift_held_5m_mv] \
            open_0m5 [dict get $run drift_open_0m5_mv] open_5m [dict get $run drift_open_5m_mv]]
    }
    set header $corner_header

    # at the corner's own temperature the drift runs repeat points already taken
    set base [dict get $results $env(SIGNOFF_TEMP)]
    foreach {mine theirs} [list held_0m5 [dict get $trimmed vos_0m5_mv] \
            held_5m [dict get $trimmed vos_5m_mv] open_0m5 [dict get $carry carry_vos_32]] {
        if {abs([dict get $base $mine] - $theirs) > 0.01} {
            error "drift run at $env(SIGNOFF_TEMP) C gives $mine = [dict get $base $mine] mV, the held runs $theirs mV"
        }
    }
    puts [join [drift::figures $results $env(SIGNOFF_TEMP)] "\n"]
}
