# ------------------------------------------------------------------------------
# offset_bench.tcl    Calibrate one sample, then measure offset held
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]
namespace import ::chertrim::measure::*

set root    [pwd]
set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

# ------------------------------------------------------------------ decks

# Inlines every ".include $ROOT/..." line, as signoff does for its own decks.
proc expand {path} {
    global root
    if {![file readable $path]} {
        error "no deck $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set out {}
    foreach line $lines {
        if {[regexp {^\s*\.include\s+\$ROOT/(\S+)\s*$} $line -> relative]} {
            lappend out [expand [file join $root $relative]]
        } else {
            lappend out $line
        }
    }
    return [join $out "\n"]
}

# Writes and runs one deck: title, the corner's header, the cells, then the
# body. Returns the figures named in required.
proc run_deck {name source required {replace {}}} {
    global dir header netlist
    set body [expand $source]
    set body [join [lrange [split $body "\n"] 1 end] "\n"]
    # ngspice lowers the case of d_cosim paths, so the logic image is linked
    # into the run folder under a lower-case name
    set body [string map [list {$ROOT/build/logic/chertrim_cal.vvp} ./chertrim_cal.vvp \
        {$ROOT} $::root] $body]
    foreach {from to} $replace {
        if {[string first $from $body] < 0} {
            error "run_deck: '$from' is not in [file tail $source]"
        }
    }
    set body [string map $replace $body]
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle "chertrim offset run $name"
    puts $handle ".include $header"
    puts $handle ".include $netlist"
    puts $handle $body
    close $handle

    set log [file join $dir $name.log]
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed on $name: $message"
    }
    # A failed meas keeps an old value, so it voids the run like an error
    foreach pattern {{(?i)\merror\M} {aborted} {(?i)no convergence} {(?i)timestep too small}
            {(?i)meas[^\n]*failed}} {
        if {[regexp $pattern $text match]} {
            error "ngspice reported '$match' on $name (see $log)"
        }
    }
    return [read_figures $log $required]
}

proc held {code} {
    global env root
    if {$code < 0 || $code > 63} {
        error "code $code out of range"
    }
    set figures [run_deck hold_$code [file join $root benches offset_hold.sp] \
        {vos_0m5_mv vos_5m_mv vout_error_0m5_mv vout_error_5m_mv eo_0m5_v eo_5m_v
         vos_low_0m5_mv vos_low_5m_mv vos_high_0m5_mv vos_high_5m_mv reset_drift_uv} \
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

set image [file join $root build logic chertrim_cal.vvp]
if {![file readable $image]} {
    error "no logic image $image (make logic)"
}
cd $dir
file delete -force chertrim_cal.vvp
file link -symbolic chertrim_cal.vvp $image
set init [open .spiceinit w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
close $init

# A slow supply ramp with en tied high calibrates while the supply is still
# rising. The supply reaches 1.40 V, below vin_ok's threshold, in 10 us and
# then rises at 10 mV/us, so the 12 us search spans 0.12 V where the range
# allows it. The fast first part only shortens the run.
set tied {{.param en_tied = 0} {.param en_tied = 1}}
if {[flag ramp_slow]} {
    set slow_ramp [format %.6g [expr {10e-6 + ($env(SIGNOFF_VDD) - 1.40) * 100e-6}]]
    set calibration [calibrate calibration_slow [concat $tied [list \
        {.param tramp = 10u} ".param tramp = $slow_ramp" \
        {.param tknee = {tramp / 2}} {.param tknee = 10u} \
        {.param vknee = {vdd / 2}} {.param vknee = 1.40}]]]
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

# the transient's settled offset and the held operating point see one sample
set agreement [expr {[dict get $calibration vos_run_mv] - [dict get $trimmed vos_0m5_mv]}]
if {abs($agreement) > 0.1} {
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
puts [figure vos_low_0m5_mv [dict get $trimmed vos_low_0m5_mv]]
puts [figure vos_high_0m5_mv [dict get $trimmed vos_high_0m5_mv]]
puts [figure run_agreement_mv $agreement]
