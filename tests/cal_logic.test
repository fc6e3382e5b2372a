# ------------------------------------------------------------------------------
# cal_logic.test    Summary parsing of the logic benches
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches commands cal_logic.tcl]
namespace import ::chertrim::cal_logic::*

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case_log {name} {
    read_log [file join $::cases $name]
}

# ------------------------------------------------------------------ search bench

test summary-1 {good log} -body {
    summary [case_log cal_bench_good.log] chertrim_cal_tb {cases failures}
} -result {cases 256 failures 0}

test summary-2 {failures counted, summary ahead of the fatal lines} -body {
    dict get [summary [case_log cal_bench_failures.log] chertrim_cal_tb {cases failures}] failures
} -result 3

test summary-3 {garbled summary fails} -body {
    summary [case_log cal_bench_garbled.log] chertrim_cal_tb {cases failures}
} -returnCodes error -match glob -result {garbled*}

test summary-4 {missing log fails} -body {
    case_log cal_bench_absent.log
} -returnCodes error -match glob -result {no log*}

test summary-5 {log without a summary fails} -body {
    summary "FAIL offset 1.10 LSB: code 30, expected 33\n" chertrim_cal_tb {cases failures}
} -returnCodes error -match glob -result {no summary*}

test summary-6 {another bench's summary is not taken} -body {
    summary [case_log cal_reset_good.log] chertrim_cal_tb {cases failures}
} -returnCodes error -match glob -result {no summary*}

test summary-7 {a missing field fails} -body {
    summary "chertrim_cal_tb: cases = 256\n" chertrim_cal_tb {cases failures}
} -returnCodes error -match glob -result {*lacks failures*}

test summary-8 {fields out of order fail} -body {
    summary "chertrim_cal_tb: failures = 0 cases = 256\n" chertrim_cal_tb {cases failures}
} -returnCodes error -match glob -result {*other fields*}

test summary-9 {a repeated field fails} -body {
    summary "chertrim_cal_tb: cases = 256 failures = 0 failures = 0\n" chertrim_cal_tb {cases failures}
} -returnCodes error -match glob -result {*repeats failures*}

test summary-10 {a negative count is garbled} -body {
    summary "chertrim_cal_tb: cases = 256 failures = -1\n" chertrim_cal_tb {cases failures}
} -returnCodes error -match glob -result {garbled*}

test summary-11 {counts with leading zeros read as decimal} -body {
    summary "chertrim_cal_tb: cases = 0256 failures = 010\n" chertrim_cal_tb {cases failures}
} -result {cases 256 failures 10}

# ------------------------------------------------------------------ reset bench

test summary-12 {reset log} -body {
    summary [case_log cal_reset_good.log] chertrim_cal_reset_tb {checks unknown_outputs failures}
} -result {checks 540 unknown_outputs 0 failures 0}

test summary-13 {unknown outputs counted} -body {
    set values [summary [case_log cal_reset_unknown.log] chertrim_cal_reset_tb \
        {checks unknown_outputs failures}]
    list [dict get $values unknown_outputs] [dict get $values failures]
} -result {9 4}

# ------------------------------------------------------------------ upset bench

set upset_names [list cases corruptions trim_cal_low trim_ready cal_rises ready_falls ready_early \
                     wrong_codes stuck code_upsets failures]
set upset_counters {corruptions failures}

test summary-14 {upset log, corrupted cases counted} -body {
    set text [string cat \
        "CORRUPT code 20, band_second\[1\] flipped after edge 27, set: trim 20 cal 0 ready 1\n" \
        "chertrim_cal_upset_tb: cases = 8643 corruptions = 18 trim_cal_low = 0 trim_ready = 0" \
        " cal_rises = 0 ready_falls = 0 ready_early = 18 wrong_codes = 0 stuck = 0" \
        " code_upsets = 720 failures = 0\n" \
        "FATAL: tb/chertrim_cal_upset_tb.sv:483: chertrim_cal_upset_tb failed\n"]
    set values [summary $text chertrim_cal_upset_tb $upset_names]
    list [dict get $values cases] [dict get $values corruptions] [dict get $values ready_early] \
        [dict get $values code_upsets]
} -result {8643 18 18 720}

test summary-15 {upset log without the early-ready count fails} -body {
    summary [string cat "chertrim_cal_upset_tb: cases = 8643 corruptions = 0 trim_cal_low = 0" \
                 " trim_ready = 0 cal_rises = 0 ready_falls = 0 wrong_codes = 0 stuck = 0" \
                 " code_upsets = 0 failures = 0\n"] \
        chertrim_cal_upset_tb $upset_names
} -returnCodes error -match glob -result {*lacks ready_early*}

test summary-16 {upset log of a clean run, with the review cases ahead of it} -body {
    set values [summary [case_log cal_upset_good.log] chertrim_cal_upset_tb $upset_names]
    agrees $values 0 $upset_counters
    list [dict get $values cases] [dict get $values corruptions] [dict get $values code_upsets]
} -result {11235 0 0}

test summary-17 {garbled upset summary fails} -body {
    summary [case_log cal_upset_garbled.log] chertrim_cal_upset_tb $upset_names
} -returnCodes error -match glob -result {garbled*}

test agrees-6 {a corrupted upset case must set the status} -body {
    set values {cases 9 corruptions 1 trim_cal_low 1 trim_ready 0 cal_rises 0 ready_falls 0
        ready_early 0 wrong_codes 0 stuck 0 code_upsets 0 failures 0}
    agrees $values 0 $upset_counters
} -returnCodes error -match glob -result {exit status 0*}

test agrees-7 {code upsets alone leave the status at 0} -body {
    set values {cases 9 corruptions 0 trim_cal_low 0 trim_ready 0 cal_rises 0 ready_falls 0
        ready_early 0 wrong_codes 0 stuck 0 code_upsets 4 failures 0}
    agrees $values 0 $upset_counters
} -result {}

# ------------------------------------------------------------------ runt bench

set runt_text [string cat \
    "chertrim_cal_runt_tb case: bit 3 offset -11.70 expected 20 found 24 cal_fall 21 ready 27\n" \
    "chertrim_cal_runt_tb case: bit 0 offset 12.30 expected 44 found 44 cal_fall 21 ready 27\n" \
    "chertrim_cal_runt_tb: cases = 2 wrong_codes = 1 failures = 0\n"]

test runt_cases-1 {cases in order, with their codes} -body {
    set values [summary $runt_text chertrim_cal_runt_tb {cases wrong_codes failures}]
    set listed {}
    foreach case [runt_cases $runt_text chertrim_cal_runt_tb $values] {
        lappend listed [dict get $case bit] [dict get $case offset] \
            [dict get $case expected] [dict get $case found] [dict get $case cal_fall]
    }
    set listed
} -result {3 -11.70 20 24 21 0 12.30 44 44 21}

test runt_cases-2 {a garbled case line fails} -body {
    runt_cases "chertrim_cal_runt_tb case: bit 3 offset -11.70 expected 20 found x cal_fall 21 ready 27\n" \
        chertrim_cal_runt_tb {cases 1 wrong_codes 1 failures 0}
} -returnCodes error -match glob -result {garbled case line*}

test runt_cases-3 {a bit outside the code fails} -body {
    runt_cases "chertrim_cal_runt_tb case: bit 6 offset -11.70 expected 20 found 24 cal_fall 21 ready 27\n" \
        chertrim_cal_runt_tb {cases 1 wrong_codes 1 failures 0}
} -returnCodes error -match glob -result {garbled case line*}

test runt_cases-4 {a code above 63 fails} -body {
    runt_cases "chertrim_cal_runt_tb case: bit 3 offset -11.70 expected 20 found 64 cal_fall 21 ready 27\n" \
        chertrim_cal_runt_tb {cases 1 wrong_codes 1 failures 0}
} -returnCodes error -match glob -result {code 64 out of range*}

test runt_cases-5 {missing case lines fail} -body {
    runt_cases "chertrim_cal_runt_tb: cases = 2 wrong_codes = 1 failures = 0\n" \
        chertrim_cal_runt_tb {cases 2 wrong_codes 1 failures 0}
} -returnCodes error -match glob -result {0 case lines, the summary counts 2}

test runt_cases-6 {wrong codes that disagree with the summary fail} -body {
    runt_cases $runt_text chertrim_cal_runt_tb {cases 2 wrong_codes 0 failures 0}
} -returnCodes error -match glob -result {1 wrong codes listed, the summary counts 0}

test runt_cases-7 {another bench's case lines are not taken} -body {
    runt_cases [string map {chertrim_cal_runt_tb chertrim_cal_tb} $runt_text] \
        chertrim_cal_runt_tb {cases 2 wrong_codes 1 failures 0}
} -returnCodes error -match glob -result {0 case lines*}

# ------------------------------------------------------------------ exit status

test agrees-1 {clean run, status 0} -body {
    agrees {cases 256 failures 0} 0 {failures}
} -result {}

test agrees-2 {failures with status 1} -body {
    agrees {cases 256 failures 3} 1 {failures}
} -result {}

test agrees-3 {non-zero status with no failure counted fails} -body {
    agrees {cases 256 failures 0} 134 {failures}
} -returnCodes error -match glob -result {exit status 134*}

test agrees-4 {failures counted with status 0 fails} -body {
    agrees {cases 256 failures 2} 0 {failures}
} -returnCodes error -match glob -result {exit status 0*}

test agrees-5 {either counter of the reset bench sets the status} -body {
    list [catch {agrees {checks 9 unknown_outputs 0 failures 1} 1 {unknown_outputs failures}}] \
         [catch {agrees {checks 9 unknown_outputs 1 failures 0} 1 {unknown_outputs failures}}] \
         [catch {agrees {checks 9 unknown_outputs 1 failures 0} 0 {unknown_outputs failures}}]
} -result {0 0 1}

# ------------------------------------------------------------------ flow reports

proc case_sections {name} {
    report_sections [case_log $name]
}

set setup_title "finish report_checks -path_delay max"
set hold_title  "finish report_checks -path_delay min"

test worst_path-1 {setup and hold with their corners} -body {
    set sections [case_sections flow_finish_good.rpt]
    list [worst_path $sections $setup_title] [worst_path $sections $hold_title]
} -result {{797.44 slow} {0.09 fast}}

test worst_path-2 {paths in the other order, and a negative slack} -body {
    set sections [case_sections flow_finish_swapped.rpt]
    list [worst_path $sections $setup_title] [worst_path $sections $hold_title]
} -result {{797.44 slow} {-0.03 fast}}

test worst_path-3 {a missing section fails} -body {
    worst_path [case_sections flow_finish_good.rpt] "finish report_checks -unconstrained"
} -returnCodes error -match glob -result {no section*}

test worst_path-4 {a path with no corner fails} -body {
    worst_path [case_sections flow_finish_nocorner.rpt] $setup_title
} -returnCodes error -match glob -result {*names no corner*}

test worst_path-5 {a garbled slack fails} -body {
    worst_path [case_sections flow_finish_garbled.rpt] $hold_title
} -returnCodes error -match glob -result {*not a number*}

test worst_path-6 {a section without paths fails} -body {
    worst_path [case_sections flow_finish_good.rpt] "finish report_worst_slack"
} -returnCodes error -match glob -result {no path slack*}

test worst_path-7 {a missing report fails} -body {
    case_sections flow_finish_absent.rpt
} -returnCodes error -match glob -result {no log*}

test report_sections-1 {a title without its rule fails} -body {
    report_sections "==========================================================================\nfinish report_tns\ntns max 0.00\n"
} -returnCodes error -match glob -result {*no rule*}

test route_violations-1 {clean route} -body {
    route_violations [file join $cases flow_drc_none.rpt] [file join $cases flow_route_none.json]
} -result 0

test route_violations-2 {two violations, listed and counted} -body {
    route_violations [file join $cases flow_drc_two.rpt] [file join $cases flow_route_two.json]
} -result 2

test route_violations-3 {report and metrics disagree} -body {
    route_violations [file join $cases flow_drc_none.rpt] [file join $cases flow_route_two.json]
} -returnCodes error -match glob -result {*lists 0 violations, the metrics 2}

test route_violations-4 {violations listed but metrics clean} -body {
    route_violations [file join $cases flow_drc_two.rpt] [file join $cases flow_route_none.json]
} -returnCodes error -match glob -result {*lists 2 violations, the metrics 0}

test route_violations-5 {garbled metrics fail} -body {
    route_violations [file join $cases flow_drc_none.rpt] [file join $cases flow_route_garbled.json]
} -returnCodes error -match glob -result {*not JSON*}

test route_violations-6 {missing DRC report fails} -body {
    route_violations [file join $cases flow_drc_absent.rpt] [file join $cases flow_route_none.json]
} -returnCodes error -match glob -result {no log*}

cleanupTests
