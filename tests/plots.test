# ------------------------------------------------------------------------------
# plots.test    Tests of the inputs read for the datasheet's curves
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools plots plots.tcl]

set cases [file join $root tests cases]
set config [file join $cases plots_config.toml]

# ------------------------------------------------------------------ configuration

test spec_rows-1 {rows of the file and of its include, comments dropped} -body {
    lmap row [plots::spec_rows $config $root] {
        list [dict get $row name] [dict get $row figure] [dict get $row max]
    }
} -result {{offset_typical offset.vos_trimmed_mv 1.0} {offset_corners offset.vos_trimmed_mv 1.0} {supply_ends offset.vos_supply_mv 1.0}}

test spec_rows-2 {missing include fails} -body {
    plots::spec_rows $config [file join $root tests]
} -returnCodes error -match glob -result {no data *plots_limits.toml}

# ------------------------------------------------------------------ offset samples

test offset_samples-1 {corners in order met, samples in number order, repeats kept once} -body {
    lassign [plots::offset_samples [file join $cases plots_values_good.csv] \
        $config offset.vos_trimmed_mv $root] samples netlists
    list [dict keys $samples] [dict get $samples tt] [dict get $samples ff_hot] $netlists
} -result {{tt ff_hot ss_cold} {{1 0.125} {2 -0.25} {10 0.5}} {{1 0.375}} schematic}

test offset_samples-2 {other figures and runs without a sample number are left out} -body {
    lassign [plots::offset_samples [file join $cases plots_values_good.csv] \
        $config offset.vos_trimmed_mv $root] samples
    lsearch -all -inline [concat {*}[dict values $samples]] {* 0.75}
} -result {}

test offset_samples-3 {garbled value fails} -body {
    plots::offset_samples [file join $cases plots_values_garbled.csv] \
        $config offset.vos_trimmed_mv $root
} -returnCodes error -match glob -result {*line 3: '-0.2S' is not a number}

test offset_samples-4 {one sample with two values fails} -body {
    plots::offset_samples [file join $cases plots_values_twice.csv] \
        $config offset.vos_trimmed_mv $root
} -returnCodes error -match glob -result {*tt sample 1 has two values}

test offset_samples-5 {a run without offset samples fails} -body {
    plots::offset_samples [file join $cases plots_values_none.csv] \
        $config offset.vos_trimmed_mv $root
} -returnCodes error -match glob -result {*holds no samples of offset.vos_trimmed_mv*}

test offset_samples-6 {a missing run fails with its remedy} -body {
    plots::offset_samples [file join $cases plots_absent.csv] \
        $config offset.vos_trimmed_mv $root
} -returnCodes error -match glob -result {no *plots_absent.csv: give the folder of a signoff run*}

test offset_samples-7 {a figure that no row judges fails} -body {
    plots::offset_samples [file join $cases plots_values_good.csv] \
        $config offset.vos_untrimmed_mv $root
} -returnCodes error -match glob -result {*has no row on offset.vos_untrimmed_mv}

# ------------------------------------------------------------------ data files

test columns-1 {columns found by name} -body {
    plots::columns [file join $cases plots_startup_good.dat] {v(ready) time}
} -result {3 1}

test columns-2 {missing column fails} -body {
    plots::columns [file join $cases plots_startup_good.dat] {time v(vin)}
} -returnCodes error -match glob -result {*has no column v(vin)}

test columns-3 {file without header fails} -body {
    plots::columns [file join $cases plots_startup_noheader.dat] {time}
} -returnCodes error -match glob -result {*has no header line}

test rows-1 {two-column data} -body {
    llength [plots::rows [file join $cases plots_psrr_good.dat] 2]
} -result 2

test rows-2 {nan fails} -body {
    plots::rows [file join $cases plots_psrr_garbled.dat] 2
} -returnCodes error -match glob -result {*line 2: 'nan' is not a number}

test rows-3 {wrong width fails} -body {
    plots::rows [file join $cases plots_psrr_good.dat] 12
} -returnCodes error -match glob -result {*line 1 has 2 fields, expected 12}

# ------------------------------------------------------------------ calibration window

test calibration_end-1 {last rise of ready, after an early glitch} -body {
    plots::calibration_end {0 1 2 3 4 5} {0 1.8 0 0 1.8 1.8} 0.9 0.5
} -result 4.5

test calibration_end-2 {ready falling again fails} -body {
    plots::calibration_end {0 1 2 3} {0 1.8 1.8 0} 0.9 0.5
} -returnCodes error -result {ready does not end high}

test calibration_end-3 {ready never high fails} -body {
    plots::calibration_end {0 1 2} {0 0 0} 0.9 0.5
} -returnCodes error -result {ready does not end high}

cleanupTests
