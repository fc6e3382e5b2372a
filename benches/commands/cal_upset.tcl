#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cal_upset.tcl    Upset bench of the calibration controller
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] cal_logic.tcl]

# failures counts undisturbed calibrations that went wrong, cases whose state
# before the upset was not the undisturbed one and forces that did not take:
# the bench could not judge, so it gives no figure. code_upsets is outside
# corruptions and does not fail the bench.
set names {cases corruptions trim_cal_low trim_ready cal_rises ready_falls ready_early \
               wrong_codes stuck code_upsets failures}

if {[catch {
    chertrim::cal_logic::bench chertrim_cal_upset_tb $names {corruptions failures}
} values]} {
    puts stderr "cal_upset: $values"
    exit 1
}
if {[dict get $values cases] == 0} {
    puts stderr "cal_upset: the bench ran no case"
    exit 1
}
if {[dict get $values failures] != 0} {
    puts stderr "cal_upset: [dict get $values failures] cases could not be set up,\
                 see build/logic/chertrim_cal_upset_tb.log"
    exit 1
}

foreach name [lrange $names 0 end-1] {
    puts "$name = [dict get $values $name]"
}
