# ------------------------------------------------------------------------------
# cal_record.test    Known-answer tests of the calibration record
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools records cal_record.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc rounded {values} {
    lmap value $values {format %.6f $value}
}

proc pick {lines name} {
    set line [lsearch -inline $lines "$name = *"]
    if {$line eq ""} {
        error "no figure $name"
    }
    return [lindex $line 2]
}

# ---------------------------------------------------------------- model card
test card-1 {the three parameters the record needs} -body {
    set card [cal_record::read_card [file join $cases cal_record_card_good.sp]]
    list [dict get $card vos] [dict get $card lsb] [dict get $card k_div]
} -result {0.0002 0.0005 0.333333}

test card-2 {a value with a unit word fails} -body {
    cal_record::read_card [file join $cases cal_record_card_garbled.sp]
} -returnCodes error -match glob -result {*garbled line '+ lsb     = 0.5m V'}

test card-3 {a card without vos fails} -body {
    cal_record::read_card [file join $cases cal_record_card_novos.sp]
} -returnCodes error -match glob -result {*parameter vos missing}

test card-4 {no card fails} -body {
    cal_record::read_card [file join $cases cal_record_card_absent.sp]
} -returnCodes error -match glob -result {no model card *}

test card-5 {the point card takes vos from the point's parameter} -body {
    set path [makeFile {} cal_record_point_card.sp]
    cal_record::point_card [file join $cases cal_record_card_good.sp] $path
    set handle [open $path r]
    set text [read $handle]
    close $handle
    removeFile cal_record_point_card.sp
    list [regexp -all -line {^\+ vos\s+= \{vos_point\}$} $text] [regexp -all {0\.0002\M} $text]
} -result {1 0}

# ---------------------------------------------------------------- sweep
test offsets-1 {steps of half an LSB either side of vos} -body {
    rounded [cal_record::offsets 0.2 0.5 0.5 1.0]
} -result {-0.300000 -0.050000 0.200000 0.450000 0.700000}

test offsets-2 {a negative LSB steps by its size} -body {
    rounded [cal_record::offsets 0.2 -0.5 0.5 1.0]
} -result {-0.300000 -0.050000 0.200000 0.450000 0.700000}

test offsets-3 {the full span at 0.05 LSB has 1321 points} -body {
    llength [cal_record::offsets 0.0 0.5e-3 0.05]
} -result 1321

test offsets-4 {a zero step fails} -body {
    cal_record::offsets 0.2 0.5 0.0 1.0
} -returnCodes error -match glob -result {*must be positive}

# ---------------------------------------------------------------- nearest code
test nearest-1 {1 mV at 0.5 mV a code is cancelled by code 30} -body {
    cal_record::nearest_code 1.0 0.5
} -result 30

test nearest-2 {a negative offset needs a code above 32} -body {
    cal_record::nearest_code -1.0 0.5
} -result 34

test nearest-3 {a falling trim turns the code the other way} -body {
    cal_record::nearest_code 1.0 -0.5
} -result 34

test nearest-4 {rounding, not truncation} -body {
    list [cal_record::nearest_code 0.3 0.5] [cal_record::nearest_code 0.2 0.5]
} -result {31 32}

test nearest-5 {held to the ends of the span} -body {
    list [cal_record::nearest_code -20.0 0.5] [cal_record::nearest_code 20.0 0.5]
} -result {63 0}

test span-1 {the span reaches half an LSB past each end code} -body {
    list [cal_record::in_span 16.2 0.5] [cal_record::in_span 16.3 0.5] \
        [cal_record::in_span -15.7 0.5] [cal_record::in_span -15.8 0.5]
} -result {1 0 1 0}

test nearest-6 {a word as the offset fails} -body {
    cal_record::nearest_code high 0.5
} -returnCodes error -match glob -result {nearest_code: *unusable}

test lsb-1 {0.25 mV at 0.5 mV a step is half an LSB, either sign of step} -body {
    list [cal_record::to_lsb 0.25 0.5e-3] [cal_record::to_lsb -0.25 -0.5e-3]
} -result {0.5 -0.5}

test lsb-2 {nan as the residue fails} -body {
    cal_record::to_lsb nan 0.5e-3
} -returnCodes error -match glob -result {to_lsb: *unusable}

# ---------------------------------------------------------------- statistics
test stats-1 {min, max, mean, rms and worst of a known set} -body {
    set figures [cal_record::stats {0.3 -0.1 0.1 -0.3 0.5}]
    rounded [lmap name {count min max mean rms worst} {dict get $figures $name}]
} -result {5.000000 -0.300000 0.500000 0.100000 0.300000 0.500000}

test stats-2 {the larger negative wins, after a smaller positive} -body {
    dict get [cal_record::stats {0.3 -0.4}] worst
} -result -0.4

test stats-3 {the larger negative wins, before a smaller positive} -body {
    dict get [cal_record::stats {-0.4 0.3}] worst
} -result -0.4

test stats-4 {the larger positive wins in either order} -body {
    list [dict get [cal_record::stats {0.4 -0.3}] worst] [dict get [cal_record::stats {-0.3 0.4}] worst]
} -result {0.4 0.4}

test stats-5 {nan among the values fails} -body {
    cal_record::stats {0.1 nan}
} -returnCodes error -result {stats: 'nan' is not a number}

test stats-6 {no values fail} -body {
    cal_record::stats {}
} -returnCodes error -result {stats: no values}

test histogram-1 {bins of 0.1, keyed by lower edge, an edge in the bin above} -body {
    cal_record::histogram {0.05 0.15 0.12 -0.05 -0.1 0.2}
} -result {-1 2 0 1 1 2 2 1}

test histogram-2 {a wider bin merges them} -body {
    cal_record::histogram {0.05 0.15 0.12 -0.05 -0.1 0.2} 0.2
} -result {-1 2 0 3 1 1}

test histogram-3 {a garbled value fails} -body {
    cal_record::histogram {0.05 0.1.5}
} -returnCodes error -result {histogram: '0.1.5' is not a number}

test share-1 {three of four within half an LSB, the edge counting inside} -body {
    cal_record::share_within {0.4 -0.6 0.5 -0.2} 0.5
} -result 0.75

test share-2 {a limit of twice the size takes them all} -body {
    cal_record::share_within {0.4 -0.6 0.5 -0.2} 1.0
} -result 1.0

# ---------------------------------------------------------------- one point
test point-1 {the figures of a good run} -body {
    set point [cal_record::read_point [file join $cases cal_record_point_good.log]]
    lmap name {status code ready residue_mv vout_v} {dict get $point $name}
} -result {ok 31 1 -0.20245 1.35012}

test point-2 {a trim bit between the rails is X} -body {
    dict get [cal_record::read_point [file join $cases cal_record_point_x.log]] status
} -result trim_x

test point-3 {ready never high} -body {
    dict get [cal_record::read_point [file join $cases cal_record_point_noready.log]] status
} -result no_ready

test point-4 {a failed meas voids the point} -body {
    dict get [cal_record::read_point [file join $cases cal_record_point_meas.log]] status
} -result ngspice

test point-5 {a missing figure voids the point} -body {
    dict get [cal_record::read_point [file join $cases cal_record_point_cut.log]] status
} -result no_figures

test point-6 {a garbled figure voids the point} -body {
    dict get [cal_record::read_point [file join $cases cal_record_point_garbled.log]] status
} -result no_figures

test point-7 {no log is a failed point} -body {
    dict get [cal_record::read_point [file join $cases cal_record_point_absent.log]] status
} -result no_log

# ---------------------------------------------------------------- data file
test data-1 {every row is kept, the failed one too} -body {
    set rows [cal_record::read_data [file join $cases cal_record_good.dat]]
    list [llength $rows] [dict get [lindex $rows 5] status] [dict get [lindex $rows 5] offset_mv]
} -result {8 ngspice 5.000000}

test data-2 {a garbled code fails} -body {
    cal_record::read_data [file join $cases cal_record_garbled.dat]
} -returnCodes error -match glob -result {*code '3l' is not a number}

test data-3 {a short row fails} -body {
    cal_record::read_data [file join $cases cal_record_short.dat]
} -returnCodes error -match glob -result {*has 8 fields, expected 9}

test data-4 {no header fails} -body {
    cal_record::read_data [file join $cases cal_record_noheader.dat]
} -returnCodes error -match glob -result {*header is not*}

test data-5 {no file fails} -body {
    cal_record::read_data [file join $cases cal_record_absent.dat]
} -returnCodes error -match glob -result {no data file *}

test data-6 {written rows read back as written} -body {
    set path [makeFile {} cal_record_written.dat]
    set rows [cal_record::read_data [file join $cases cal_record_good.dat]]
    cal_record::write_data $path $rows test
    set again [cal_record::read_data $path]
    removeFile cal_record_written.dat
    expr {$again eq $rows}
} -result 1

# ---------------------------------------------------------------- picks
test nearest-7 {the one row off the nearest code} -body {
    set rows [cal_record::read_data [file join $cases cal_record_good.dat]]
    lmap row [cal_record::not_nearest $rows] {dict get $row index}
} -result 4

test ends-1 {end codes with their counts and offset ranges} -body {
    set ends [cal_record::end_codes [cal_record::read_data [file join $cases cal_record_good.dat]]]
    list [lsort -integer [dict keys $ends]] [dict get $ends 0] [dict get $ends 63]
} -result {{0 63} {count 2 low 16.2 high 16.7} {count 1 low -16.3 high -16.3}}

test ends-2 {the range holds in either row order} -body {
    set rows [lreverse [cal_record::read_data [file join $cases cal_record_good.dat]]]
    dict get [cal_record::end_codes $rows] 0
} -result {count 2 low 16.2 high 16.7}

test ends-3 {no end code reached} -body {
    set rows [lrange [cal_record::read_data [file join $cases cal_record_good.dat]] 1 4]
    dict size [cal_record::end_codes $rows]
} -result 0

# ---------------------------------------------------------------- summary
test summary-1 {figures of the known answer} -body {
    lassign [cal_record::summary [cal_record::read_data [file join $cases cal_record_good.dat]] 0.5e-3 test] \
        lines text
    list [pick $lines points] [pick $lines failed] [pick $lines in_span] [pick $lines residue_min_lsb] \
        [pick $lines residue_max_lsb] [pick $lines residue_mean_lsb] [pick $lines residue_rms_lsb] \
        [pick $lines within_half_lsb_pct] [pick $lines within_half_lsb_all_pct] [pick $lines not_nearest]
} -result {8 1 5 -0.6 0.4 0.1 0.412311 80 57.1429 1}

test summary-2 {histogram, end and failure lines} -body {
    lassign [cal_record::summary [cal_record::read_data [file join $cases cal_record_good.dat]] 0.5e-3 test] \
        lines text
    list [lsearch -all -inline $lines histogram*] [lsearch -all -inline $lines {end code*}] \
        [lsearch -all -inline $lines failed*:*]
} -result {{{histogram test:  -0.6 to  -0.5 LSB     1} {histogram test:  -0.1 to  +0.0 LSB     1} {histogram test:  +0.4 to  +0.5 LSB     3}} {{end code test 0: 2 points, offset 16.2000 to 16.7000 mV} {end code test 63: 1 points, offset -16.3000 to -16.3000 mV}} {{failed test: offset 5.000000 mV, ngspice}}}

test summary-3 {the one-line summary} -body {
    lindex [cal_record::summary [cal_record::read_data [file join $cases cal_record_good.dat]] 0.5e-3 test] 1
} -result {test: 8 points, 1 failed, residue -0.600 to 0.400 LSB, mean 0.100, rms 0.412, 80.0 % within 0.5 LSB, 1 not nearest, end codes 0,63}

test summary-4 {no point inside the span fails} -body {
    set rows [cal_record::read_data [file join $cases cal_record_good.dat]]
    cal_record::summary [list [lindex $rows 0] [lindex $rows 6]] 0.5e-3 test
} -returnCodes error -match glob -result {*no calibrated point inside the trim span}

cleanupTests
