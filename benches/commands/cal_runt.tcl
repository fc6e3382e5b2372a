#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cal_runt.tcl    Runt clock bench of the calibration controller
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] cal_logic.tcl]

set tb chertrim_cal_runt_tb

# The bench fails only when its calibrations without a runt go wrong; the
# wrong codes that a runt leaves are its figure.
if {[catch {
    lassign [chertrim::cal_logic::simulate $tb] status text
    set values [chertrim::cal_logic::summary $text $tb {cases wrong_codes failures}]
    chertrim::cal_logic::agrees $values $status {failures}
    set cases [chertrim::cal_logic::runt_cases $text $tb $values]
} message]} {
    puts stderr "cal_runt: $message"
    exit 1
}
if {[dict get $values cases] == 0} {
    puts stderr "cal_runt: the bench ran no case"
    exit 1
}

foreach case $cases {
    dict with case {
        if {$found == $expected} {
            set outcome "kept"
        } else {
            set outcome "MISS"
        }
        puts [format "runt in the trial of bit %d, offset %+.2f LSB: expected code %d, found %d,\
                      cal fell on clock edge %d (22 without a runt), %s" $bit $offset $expected $found $cal_fall $outcome]
    }
}
puts "cases = [dict get $values cases]"
puts "wrong_codes = [dict get $values wrong_codes]"
