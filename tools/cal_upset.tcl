#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cal_upset.tcl    Upset bench of the calibration controller
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] cal_logic.tcl]

# failures counts calibrations that did not reach their code before the upset
# and forces that did not take: the bench could not judge, so it gives no figure.
set names {cases corruptions trim_cal_low trim_ready cal_rises ready_falls stuck failures}

if {[catch {
    chertrim::cal_logic::bench chertrim_cal_upset_tb $names {corruptions stuck failures}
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

foreach name {cases corruptions trim_cal_low trim_ready cal_rises ready_falls stuck} {
    puts "$name = [dict get $values $name]"
}
