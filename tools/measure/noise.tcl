# ------------------------------------------------------------------------------
# noise.tcl    Flicker and white split of ngspice noise densities
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide chertrim::noise 1.0
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval chertrim::noise {
    namespace export read_spectra generators input_density band_power \
        corner_frequency device_shares
    namespace import ::chertrim::measure::finite
}

# ------------------------------------------------------------------ reading

# Reads the noise1 plot as wrdata writes it with wr_singlescale and
# wr_vecnames. The scale and the frequency vector both appear as "frequency",
# so a repeated name must repeat its values and is kept once.
proc chertrim::noise::read_spectra {path} {
    if {![file readable $path]} {
        error "no noise data $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "$path holds fewer than two frequencies"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path has no header line"
        }
    }
    foreach required {frequency inoise_spectrum onoise_spectrum} {
        if {$required ni $names} {
            error "$path has no column $required"
        }
    }

    set columns [llength $names]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path line $number has [llength $fields] fields, expected $columns"
        }
        if {[regexp -nocase {nan|inf} $line]} {
            error "$path line $number holds a value that is not finite"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    set data {}
    for {set k 0} {$k < $columns} {incr k} {
        lappend data [lmap row $rows {lindex $row $k}]
    }

    set spectra [dict create]
    foreach name $names values $data {
        if {[dict exists $spectra $name]} {
            foreach a [dict get $spectra $name] b $values {
                if {$a != $b} {
                    error "$path repeats column $name with other values"
                }
            }
            continue
        }
        dict set spectra $name $values
    }

    set previous 0.0
    foreach f [dict get $spectra frequency] {
        if {!($f > $previous)} {
            error "$path: frequencies do not rise ($f after $previous)"
        }
        set previous $f
    }
    return $spectra
}

# ------------------------------------------------------------------ generators

# Each noise generator of ngspice is a column named after its device with a
# suffix (m.x1.mn1.1overf, m.x1.mn1.id, r1_thermal, r1_1overf), beside the
# device's own column. Returns a dict of generator column to {device kind},
# where kind is flicker for 1/f generators and white for all others (thermal
# and shot).
proc chertrim::noise::generators {spectra} {
    set names [lsort [dict keys $spectra]]
    set devices {}
    foreach name $names {
        if {[string match onoise?* $name] && $name ne "onoise_spectrum"} {
            lappend devices $name
        }
    }
    set lookup [dict create]
    foreach name $devices {
        dict set lookup $name 1
    }

    set result [dict create]
    foreach name $devices {
        if {![regexp {^(.*)[._]([^._]+)$} $name -> device generator]} {
            continue
        }
        if {![dict exists $lookup $device]} {
            continue
        }
        set kind [expr {$generator eq "1overf" ? "flicker" : "white"}]
        dict set result $name [list [string range $device 7 end] $kind]
    }
    if {[dict size $result] == 0} {
        error "no noise generators in the data (is the summary count of .noise set?)"
    }
    set flicker 0
    dict for {name info} $result {
        if {[lindex $info 1] eq "flicker"} {
            incr flicker
        }
    }
    if {$flicker == 0} {
        error "no flicker generator in the data"
    }
    return $result
}

# Power densities (V^2/Hz) of the flicker and white groups at each frequency,
# at the output and referred to the input, and the input total. The
# generators' squares must add up to the output density within tolerance,
# which catches a column counted twice or left out.
proc chertrim::noise::input_density {spectra generators {tolerance 1e-3}} {
    set frequency [dict get $spectra frequency]
    set output [dict get $spectra onoise_spectrum]
    set input [dict get $spectra inoise_spectrum]
    set count [llength $frequency]

    set flicker [lrepeat $count 0.0]
    set white [lrepeat $count 0.0]
    dict for {name info} $generators {
        set kind [lindex $info 1]
        set k 0
        foreach value [dict get $spectra $name] {
            if {$kind eq "flicker"} {
                lset flicker $k [expr {[lindex $flicker $k] + $value * $value}]
            } else {
                lset white $k [expr {[lindex $white $k] + $value * $value}]
            }
            incr k
        }
    }

    set result [dict create frequency $frequency flicker_output $flicker \
        white_output $white flicker {} white {} total {}]
    foreach f $frequency out $output in $input a $flicker b $white {
        if {!($in > 0.0) || !($out > 0.0)} {
            error "noise density not positive at $f Hz"
        }
        set sum [expr {$a + $b}]
        set error [expr {abs($sum / ($out * $out) - 1.0)}]
        if {$error > $tolerance} {
            error [format "generators add up to %.3g of the output noise at %.4g Hz" \
                [expr {sqrt($sum) / $out}] $f]
        }
        set inverse [expr {($in * $in) / ($out * $out)}]
        dict lappend result flicker [expr {$a * $inverse}]
        dict lappend result white [expr {$b * $inverse}]
        dict lappend result total [expr {$in * $in}]
    }
    return $result
}

# ------------------------------------------------------------------ integration

# Power of a sampled density over [f1, f2], with the density a power law of
# frequency between samples, as ngspice integrates it. The band must lie
# within the samples.
proc chertrim::noise::band_power {frequency density f1 f2} {
    if {[llength $frequency] != [llength $density] || [llength $frequency] < 2} {
        error "band_power: need matching frequency and density lists"
    }
    if {!($f1 < $f2)} {
        error "band_power: empty band $f1 to $f2"
    }
    set first [lindex $frequency 0]
    set last [lindex $frequency end]
    if {$f1 < $first * (1.0 - 1e-9) || $f2 > $last * (1.0 + 1e-9)} {
        error "band_power: band $f1 to $f2 Hz is outside the sweep $first to $last Hz"
    }

    set power 0.0
    for {set k 1} {$k < [llength $frequency]} {incr k} {
        set fa [lindex $frequency [expr {$k - 1}]]
        set fb [lindex $frequency $k]
        set sa [lindex $density [expr {$k - 1}]]
        set sb [lindex $density $k]
        set lo [expr {max($fa, $f1)}]
        set hi [expr {min($fb, $f2)}]
        if {!($lo < $hi)} {
            continue
        }
        if {$sa < 0.0 || $sb < 0.0} {
            error "band_power: negative density near $fa Hz"
        }
        if {$sa == 0.0 || $sb == 0.0} {
            set s_lo [expr {$sa + ($sb - $sa) * ($lo - $fa) / ($fb - $fa)}]
            set s_hi [expr {$sa + ($sb - $sa) * ($hi - $fa) / ($fb - $fa)}]
            set power [expr {$power + 0.5 * ($s_lo + $s_hi) * ($hi - $lo)}]
            continue
        }
        set slope [expr {log($sb / $sa) / log($fb / $fa)}]
        set s_lo [expr {$sa * pow($lo / $fa, $slope)}]
        if {abs($slope + 1.0) < 1e-10} {
            set power [expr {$power + $s_lo * $lo * log($hi / $lo)}]
        } else {
            set power [expr {$power + $s_lo * $lo / ($slope + 1.0)
                * (pow($hi / $lo, $slope + 1.0) - 1.0)}]
        }
    }
    return $power
}

# Frequency at which the flicker density first falls to the white density,
# interpolated in log frequency and log ratio.
proc chertrim::noise::corner_frequency {frequency flicker white} {
    if {[llength $frequency] != [llength $flicker] || [llength $frequency] != [llength $white]} {
        error "corner_frequency: lists of unequal length"
    }
    set ratios {}
    foreach a $flicker b $white {
        if {!($a > 0.0) || !($b > 0.0)} {
            error "corner_frequency: density not positive"
        }
        lappend ratios [expr {log($a / $b)}]
    }
    if {[lindex $ratios 0] < 0.0} {
        error "corner_frequency: flicker is below the white density at the lowest frequency"
    }
    for {set k 1} {$k < [llength $frequency]} {incr k} {
        set r0 [lindex $ratios [expr {$k - 1}]]
        set r1 [lindex $ratios $k]
        if {$r0 >= 0.0 && $r1 < 0.0} {
            set f0 [lindex $frequency [expr {$k - 1}]]
            set f1 [lindex $frequency $k]
            set share [expr {$r0 / ($r0 - $r1)}]
            return [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        }
    }
    error "corner_frequency: flicker stays above the white density to the end of the sweep"
}

# Input-referred power of each device's generators of one kind over [f1, f2],
# as a list of {device power} pairs, largest first.
proc chertrim::noise::device_shares {spectra generators kind f1 f2} {
    set frequency [dict get $spectra frequency]
    set inverse {}
    foreach in [dict get $spectra inoise_spectrum] out [dict get $spectra onoise_spectrum] {
        lappend inverse [expr {($in * $in) / ($out * $out)}]
    }

    set densities [dict create]
    dict for {name info} $generators {
        lassign $info device generator_kind
        if {$generator_kind ne $kind} {
            continue
        }
        set values [dict get $spectra $name]
        if {![dict exists $densities $device]} {
            dict set densities $device [lmap value $values {expr {$value * $value}}]
            continue
        }
        dict set densities $device [lmap sum [dict get $densities $device] value $values {
            expr {$sum + $value * $value}
        }]
    }

    set pairs {}
    dict for {device density} $densities {
        set scaled [lmap value $density scale $inverse {expr {$value * $scale}}]
        lappend pairs [list $device [band_power $frequency $scaled $f1 $f2]]
    }
    return [lsort -real -decreasing -index 1 $pairs]
}
