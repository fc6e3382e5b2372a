#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# gen_gate_replicas.tcl    Types out the trim gate-line replica diodes
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] trim_map.tcl]

set count  106
set device [trim_map::unit_device]

for {set k 1} {$k <= $count} {incr k} {
    puts [format "%-10s gate  gate  vin  vin  %s   \$ as the array unit, so Iu tracks it" xgate_d$k $device]
}
