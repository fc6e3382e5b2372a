# ------------------------------------------------------------------------------
# noise.test    Known-answer tests of the decision-noise split
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set post [file join [file dirname [file normalize [info script]]] .. benches post]
source [file join $post noise_split.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# ------------------------------------------------------------------ helpers

# Flat gain of 100 from the input to the output. One transistor has flicker
# k/f and white noise w1, one resistor white noise w2 (input-referred power
# densities), on a grid of ten points a decade from 0.1 Hz to 1 MHz.
proc synthetic {path k w1 w2} {
    set gain 100.0
    set handle [open $path w]
    puts $handle [join {frequency frequency inoise_spectrum onoise_spectrum
        onoise.m.x1.mn1 onoise.m.x1.mn1.1overf onoise.m.x1.mn1.id
        onoise_r1 onoise_r1_1overf onoise_r1_thermal}]
    for {set i 0} {$i <= 70} {incr i} {
        set f [expr {0.1 * 10.0 ** ($i / 10.0)}]
        set flicker [expr {$gain * sqrt($k / $f)}]
        set white1 [expr {$gain * sqrt($w1)}]
        set white2 [expr {$gain * sqrt($w2)}]
        set device [expr {hypot($flicker, $white1)}]
        set output [expr {hypot($device, $white2)}]
        puts $handle [format "%.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e" \
            $f $f [expr {$output / $gain}] $output $device $flicker $white1 $white2 0.0 $white2]
    }
    close $handle
}

proc sweep_output {k w1 w2} {
    expr {100.0 * sqrt($k * log(1e6 / 0.1) + ($w1 + $w2) * (1e6 - 0.1))}
}

proc figures {lines} {
    set result [dict create]
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc near {value expected {tolerance 1e-5}} {
    expr {abs($value / $expected - 1.0) < $tolerance}
}

set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $scratch noise_test_[pid]]
file mkdir $work
set base [file join $work base.dat]
synthetic $base 1e-12 1e-16 2.5e-17

# ------------------------------------------------------------------ band power

test band_power-1 {1/f density over a band off the grid: k ln(f2/f1)} -body {
    set freq {0.1 1.0 10.0 100.0 1000.0}
    set density [lmap f $freq {expr {2e-12 / $f}}]
    near [band_power $freq $density 0.3 700.0] [expr {2e-12 * log(700.0 / 0.3)}]
} -result 1

test band_power-2 {flat density: s (f2 - f1)} -body {
    set freq {1.0 10.0 100.0}
    near [band_power $freq {4e-16 4e-16 4e-16} 2.0 50.0] [expr {4e-16 * 48.0}]
} -result 1

test band_power-3 {rising f^2 density} -body {
    set freq {1.0 10.0 100.0}
    set density [lmap f $freq {expr {1e-18 * $f * $f}}]
    near [band_power $freq $density 1.0 100.0] [expr {1e-18 * (1e6 - 1.0) / 3.0}]
} -result 1

test band_power-4 {band beyond the sweep fails} -body {
    band_power {1.0 10.0} {1.0 1.0} 1.0 20.0
} -returnCodes error -match glob -result {*outside the sweep*}

test band_power-5 {negative density fails} -body {
    band_power {1.0 10.0} {1.0 -1.0} 1.0 10.0
} -returnCodes error -match glob -result {*negative*}

# ------------------------------------------------------------------ corner

test corner_frequency-1 {k/f meets w at k/w} -body {
    set freq {}
    for {set i 0} {$i <= 40} {incr i} {
        lappend freq [expr {10.0 ** ($i / 5.0)}]
    }
    set flicker [lmap f $freq {expr {1e-12 / $f}}]
    set white [lmap f $freq {expr {1.25e-16}}]
    format %.1f [corner_frequency $freq $flicker $white]
} -result 8000.0

test corner_frequency-2 {twice the flicker moves the corner up twofold} -body {
    set freq {}
    for {set i 0} {$i <= 40} {incr i} {
        lappend freq [expr {10.0 ** ($i / 5.0)}]
    }
    set flicker [lmap f $freq {expr {2e-12 / $f}}]
    set white [lmap f $freq {expr {1.25e-16}}]
    format %.1f [corner_frequency $freq $flicker $white]
} -result 16000.0

test corner_frequency-3 {white above flicker from the start fails} -body {
    corner_frequency {1.0 10.0} {1.0 0.1} {2.0 2.0}
} -returnCodes error -match glob -result {*below the white density at the lowest*}

test corner_frequency-4 {no crossing in the sweep fails} -body {
    corner_frequency {1.0 10.0} {5.0 3.0} {2.0 2.0}
} -returnCodes error -match glob -result {*to the end of the sweep*}

# ------------------------------------------------------------------ reading

test read_spectra-1 {repeated frequency column is kept once} -body {
    set spectra [read_spectra [file join $cases noise_good.dat]]
    list [dict get $spectra frequency] [llength [dict keys $spectra]]
} -result {{1 10 100} 9}

test read_spectra-2 {garbled number fails} -body {
    read_spectra [file join $cases noise_garbled.dat]
} -returnCodes error -match glob -result {*line 3: '1e-O4' is not a number}

test read_spectra-3 {short row fails} -body {
    read_spectra [file join $cases noise_short.dat]
} -returnCodes error -match glob -result {*line 3 has 6 fields, expected 7}

test read_spectra-4 {nan fails} -body {
    read_spectra [file join $cases noise_nan.dat]
} -returnCodes error -match glob -result {*not finite*}

test read_spectra-5 {missing header fails} -body {
    read_spectra [file join $cases noise_noheader.dat]
} -returnCodes error -match glob -result {*no header line}

test read_spectra-6 {two frequency columns that disagree fail} -body {
    read_spectra [file join $cases noise_scale.dat]
} -returnCodes error -match glob -result {*repeats column frequency*}

test read_spectra-7 {missing file fails} -body {
    read_spectra [file join $cases noise_absent.dat]
} -returnCodes error -match glob -result {no noise data*}

# ------------------------------------------------------------------ generators

test generators-1 {transistor and resistor generators, device columns left out} -body {
    set spectra [read_spectra [file join $cases noise_good.dat]]
    set result {}
    dict for {name info} [generators $spectra] {
        lappend result $name $info
    }
    set result
} -result {onoise.m.x1.mn1.1overf {m.x1.mn1 flicker} onoise.m.x1.mn1.id {m.x1.mn1 white} onoise_r1_1overf {r1 flicker} onoise_r1_thermal {r1 white}}

test input_density-1 {split referred to the input through the gain of 100} -body {
    set spectra [read_spectra [file join $cases noise_good.dat]]
    set density [input_density $spectra [generators $spectra]]
    list [lmap value [dict get $density flicker] {format %.3g $value}] \
        [lmap value [dict get $density white] {format %.3g $value}]
} -result {{5.76e-12 3.6e-13 0} {3.24e-12 6.4e-13 2.5e-13}}

test input_density-2 {a generator left out fails the sum check} -body {
    set spectra [read_spectra [file join $cases noise_good.dat]]
    set sources [generators $spectra]
    dict unset sources onoise_r1_thermal
    input_density $spectra $sources
} -returnCodes error -match glob -result {generators add up to 0.6 of the output noise at 100 Hz}

test input_density-3 {a generator counted twice fails the sum check} -body {
    set spectra [read_spectra [file join $cases noise_good.dat]]
    set sources [generators $spectra]
    dict set sources onoise.m.x1.mn1 {m.x1.mn1 white}
    input_density $spectra $sources
} -returnCodes error -match glob -result {generators add up to 1.41 of the output noise at 1 Hz}

# ------------------------------------------------------------------ shares

test device_shares-1 {largest device first, transistor ahead} -body {
    set path [file join $work shares_a.dat]
    synthetic $path 1e-12 1e-16 4e-16
    set spectra [read_spectra $path]
    lmap pair [device_shares $spectra [generators $spectra] white 1.0 1e5] {lindex $pair 0}
} -result {r1 m.x1.mn1}

test device_shares-2 {largest device first, resistor ahead} -body {
    set path [file join $work shares_b.dat]
    synthetic $path 1e-12 4e-16 1e-16
    set spectra [read_spectra $path]
    set pairs [device_shares $spectra [generators $spectra] white 1.0 1e5]
    list [lmap pair $pairs {lindex $pair 0}] [near [lindex $pairs 0 1] [expr {4e-16 * (1e5 - 1.0)}]]
} -result {{m.x1.mn1 r1} 1}

# ------------------------------------------------------------------ figures

test split_figures-1 {band figures against their closed forms} -body {
    set result [figures [split_figures $base [sweep_output 1e-12 1e-16 2.5e-17] 0.1 50e3 250e3]]
    set flicker [expr {1e-12 * log(250e3 / 0.1)}]
    set white [expr {1.25e-16 * (250e3 - 0.1)}]
    set inband [expr {1e-12 * log(5.0) + 1.25e-16 * 200e3}]
    list [near [dict get $result vn_flicker_uv] [expr {1e6 * sqrt($flicker)}]] \
        [near [dict get $result vn_thermal_uv] [expr {1e6 * sqrt($white)}]] \
        [near [dict get $result vn_uv] [expr {1e6 * sqrt($flicker + $white)}]] \
        [near [dict get $result vn_inband_uv] [expr {1e6 * sqrt($inband)}]] \
        [near [dict get $result vn_3sigma_uv] [expr {3e6 * sqrt($flicker + $white)}]] \
        [near [dict get $result f_corner_khz] 8.0]
} -result {1 1 1 1 1 1}

test split_figures-2 {device shares printed without a figure} -body {
    set lines [split_figures $base [sweep_output 1e-12 1e-16 2.5e-17] 0.1 50e3 250e3]
    lsearch -all -inline -glob $lines {*share*}
} -result {{flicker share: 100.0 % from m.x1.mn1} {flicker share:   0.0 % from r1} {white share:  80.0 % from m.x1.mn1} {white share:  20.0 % from r1}}

test split_figures-3 {output total off by a factor of 2 fails} -body {
    split_figures $base [expr {2.0 * [sweep_output 1e-12 1e-16 2.5e-17]}] 0.1 50e3 250e3
} -returnCodes error -match glob -result {output noise integral*differs*}

test split_figures-4 {band past the sweep fails} -body {
    split_figures $base [sweep_output 1e-12 1e-16 2.5e-17] 0.1 50e3 2e6
} -returnCodes error -match glob -result {*outside the sweep*}

test split_figures-5 {band edges out of order fail} -body {
    split_figures $base [sweep_output 1e-12 1e-16 2.5e-17] 0.1 250e3 50e3
} -returnCodes error -match glob -result {*out of order}

test script-1 {a failed check prints one error line and no figure} -body {
    set code [catch {exec [info nameofexecutable] [file join $post noise_split.tcl] \
        $base 1.0 0.1 50e3 250e3} output]
    list $code [regexp {=} $output] [string match "noise_split: *" $output]
} -result {1 0 1}

test script-2 {a good run prints six figures} -body {
    set output [exec [info nameofexecutable] [file join $post noise_split.tcl] \
        $base [sweep_output 1e-12 1e-16 2.5e-17] 0.1 50e3 250e3]
    dict keys [figures [split $output "\n"]]
} -result {vn_uv vn_flicker_uv vn_thermal_uv vn_inband_uv f_corner_khz vn_3sigma_uv}

file delete -force $work
cleanupTests
