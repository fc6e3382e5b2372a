# ------------------------------------------------------------------------------
# trim_array.test    Known-answer tests of the trim array figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches post trim_array_post.tcl]
source [file join [file dirname [file normalize [info script]]] .. layout generators trim_map.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc rounded {values} {
    lmap value $values {format %.6f $value}
}

# ---------------------------------------------------------------- steps
test steps-1 {ideal binary weights give 63 steps of one LSB} -body {
    set steps [trim_array::steps {1 2 4 8 16 32}]
    list [llength $steps] [lsort -unique [rounded $steps]]
} -result {63 1.000000}

test steps-2 {bit 5 one unit heavy: LSB is full scale / 63} -body {
    set steps [trim_array::steps {1 2 4 8 16 33}]
    list [format %.6f [trim_array::lsb {1 2 4 8 16 33}]] \
        [format %.6f [lindex $steps 30]] [format %.6f [lindex $steps 31]]
} -result {1.015873 0.984375 1.968750}

test min_step-1 {smallest step at the middle carry} -body {
    format %.6f [trim_array::min_step {1 2 4 8 16 31}]
} -result {0.000000}

test min_step-2 {smallest step at the first code} -body {
    format %.6f [trim_array::min_step {0.5 2 4 8 16 32}]
} -result {0.504000}

# ---------------------------------------------------------------- carry DNL
test carry_dnl-1 {each carry, signed} -body {
    rounded [dict values [trim_array::carry_dnl {1 2 4 8 17 31}]]
} -result {1.000000 -2.000000 1.000000}

test worst_carry_dnl-1 {negative worst after a smaller positive one} -body {
    format %.6f [trim_array::worst_carry_dnl {1 2 4 8 17 31}]
} -result {-2.000000}

test worst_carry_dnl-2 {positive worst after a smaller negative one} -body {
    format %.6f [trim_array::worst_carry_dnl {1 2 4 8 15 33}]
} -result {2.000000}

test worst_carry_dnl-3 {worst at the first carry, ahead of a smaller one} -body {
    format %.5f [trim_array::worst_carry_dnl {1 2 4 8 17 33}]
} -result {0.93846}

# ---------------------------------------------------------------- bad input
test check_currents-1 {five currents fail} -body {
    trim_array::steps {1 2 4 8 16}
} -returnCodes error -match glob -result {need 6 bit currents*}

test check_currents-2 {a word among the currents fails} -body {
    trim_array::steps {1 2 4 nan? 16 32}
} -returnCodes error -match glob -result {*not a number*}

test check_currents-3 {a current of nan fails} -body {
    trim_array::steps {1 2 4 nan 16 32}
} -returnCodes error -result {bit current 'nan' is not a number}

test check_currents-4 {no full-scale current fails} -body {
    trim_array::lsb {0 0 0 0 0 0}
} -returnCodes error -match glob -result {*not positive*}

# ---------------------------------------------------------------- report
test report-1 {figures from a log} -body {
    set lines [trim_array::report [file join $cases trim_array_good.log]]
    list [llength $lines] [lsearch -inline $lines lsb_na*] [lsearch -inline $lines step_31_lsb*] \
        [lsearch -inline $lines min_step_lsb*] [lsearch -inline $lines dnl_carry_lsb*]
} -result {71 {lsb_na = 47.746} {step_31_lsb = 1.96875} {min_step_lsb = 0.984375} {dnl_carry_lsb = 0.96875}}

test report-2 {a missing bit current fails} -body {
    trim_array::report [file join $cases trim_array_missing.log]
} -returnCodes error -match glob -result {*i_b3_na*missing*}

test report-3 {a garbled bit current fails} -body {
    trim_array::report [file join $cases trim_array_garbled.log]
} -returnCodes error -match glob -result {*i_b2_na*not a number*}

test report-4 {no log fails} -body {
    trim_array::report [file join $cases no_such.log]
} -returnCodes error -match glob -result {no log*}

# ---------------------------------------------------------------- unit device
test unit_device-1 {junctions follow the unit width} -setup {
    set saved [list $trim_map::width $trim_map::length]
    set trim_map::width  2
    set trim_map::length 12
} -body {
    trim_map::unit_device
} -cleanup {
    lassign $saved trim_map::width trim_map::length
} -result {sky130_fd_pr__pfet_01v8 w=2 l=12 as=0.58 ad=0.58 ps=4.58 pd=4.58}

cleanupTests
