#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cal_bench.tcl    Search bench of the calibration controller
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] cal_logic.tcl]

if {[catch {
    chertrim::cal_logic::bench chertrim_cal_tb {cases failures} {failures}
} values]} {
    puts stderr "cal_bench: $values"
    exit 1
}
if {[dict get $values cases] == 0} {
    puts stderr "cal_bench: the bench ran no case"
    exit 1
}

puts "failures = [dict get $values failures]"
