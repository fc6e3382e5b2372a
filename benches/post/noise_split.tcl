# ------------------------------------------------------------------------------
# noise_split.tcl    Decision-noise figures from the noise densities
# ------------------------------------------------------------------------------
# Usage: tclsh benches/post/noise_split.tcl DATA ONOISE_TOTAL F_LOW F_INBAND F_HIGH
# ngspice's inoise_total divides each point's previous density by the present
# point's gain, so it reads high where the gain falls. The input density is
# integrated here instead, and checked through onoise_total, which has no gain
# in it. When a check fails, only an error line is printed.

source [file join [file dirname [file normalize [info script]]] .. .. tools measure noise.tcl]
namespace import ::chertrim::noise::*

proc figure {name value} {
    if {![chertrim::measure::finite $value]} {
        error "figure $name: '$value' is not a number"
    }
    return [format "%s = %.6g" $name $value]
}

proc split_figures {path sweep_total f_low f_inband f_high} {
    foreach value [list $sweep_total $f_low $f_inband $f_high] {
        if {![chertrim::measure::finite $value]} {
            error "argument '$value' is not a number"
        }
    }
    if {!($f_low < $f_inband && $f_inband < $f_high)} {
        error "band edges $f_low, $f_inband, $f_high Hz are out of order"
    }

    set spectra [read_spectra $path]
    set sources [generators $spectra]
    set density [input_density $spectra $sources]
    set frequency [dict get $density frequency]

    # Each group is integrated apart, because each is close to a power law of
    # frequency and their sum is not. The simulator sums its generators' own
    # integrals in the same way.
    set first [lindex $frequency 0]
    set last [lindex $frequency end]
    set sweep [expr {[band_power $frequency [dict get $density flicker_output] $first $last]
        + [band_power $frequency [dict get $density white_output] $first $last]}]
    if {!($sweep_total > 0.0) || abs(sqrt($sweep) / $sweep_total - 1.0) > 2e-3} {
        error [format "output noise integral %.5g V differs from the simulator's %.5g V" \
            [expr {sqrt($sweep)}] $sweep_total]
    }

    # band figures
    set flicker [band_power $frequency [dict get $density flicker] $f_low $f_high]
    set white [band_power $frequency [dict get $density white] $f_low $f_high]
    set total [expr {$flicker + $white}]
    set inband [expr {[band_power $frequency [dict get $density flicker] $f_inband $f_high]
        + [band_power $frequency [dict get $density white] $f_inband $f_high]}]
    set direct [band_power $frequency [dict get $density total] $f_low $f_high]
    if {abs($direct / $total - 1.0) > 0.01} {
        error [format "input noise integral %.5g V differs from its parts' %.5g V" \
            [expr {sqrt($direct)}] [expr {sqrt($total)}]]
    }
    set corner [corner_frequency $frequency [dict get $density flicker] \
        [dict get $density white]]

    set lines {}
    lappend lines [figure vn_uv [expr {1e6 * sqrt($total)}]]
    lappend lines [figure vn_flicker_uv [expr {1e6 * sqrt($flicker)}]]
    lappend lines [figure vn_thermal_uv [expr {1e6 * sqrt($white)}]]
    lappend lines [figure vn_inband_uv [expr {1e6 * sqrt($inband)}]]
    lappend lines [figure f_corner_khz [expr {$corner / 1e3}]]
    lappend lines [figure vn_3sigma_uv [expr {3e6 * sqrt($total)}]]

    # largest contributors, as plain lines that carry no figure
    foreach kind {flicker white} part [list $flicker $white] {
        foreach pair [lrange [device_shares $spectra $sources $kind $f_low $f_high] 0 2] {
            lassign $pair device power
            lappend lines [format "%s share: %5.1f %% from %s" $kind \
                [expr {100.0 * $power / $part}] $device]
        }
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts "noise_split: usage: tclsh noise_split.tcl DATA ONOISE_TOTAL F_LOW F_INBAND F_HIGH"
        exit 2
    }
    if {[catch {split_figures {*}$argv} lines]} {
        puts "noise_split: $lines"
        exit 1
    }
    puts [join $lines "\n"]
}
