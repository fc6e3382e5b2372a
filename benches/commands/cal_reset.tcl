#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cal_reset.tcl    Reset bench of the calibration controller
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] cal_logic.tcl]

if {[catch {
    chertrim::cal_logic::bench chertrim_cal_reset_tb \
        {checks unknown_outputs failures} {unknown_outputs failures}
} values]} {
    puts stderr "cal_reset: $values"
    exit 1
}
if {[dict get $values checks] == 0} {
    puts stderr "cal_reset: the bench checked no output"
    exit 1
}

puts "unknown_outputs = [dict get $values unknown_outputs]"
puts "wrong_states = [dict get $values failures]"
