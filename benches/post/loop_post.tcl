# ------------------------------------------------------------------------------
# loop_post.tcl    Phase margin from the two Tian injection runs
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. tools measure measure.tcl]
namespace import ::chertrim::measure::*

set path [file join $env(SIGNOFF_DIR) loop.dat]
set table [read_table $path]

set freq [column $table frequency]
set gain [loop_gain [column $table tv_re] [column $table tv_im] \
    [column $table ti_re] [column $table ti_im]]
set result [phase_margin $freq $gain]

# loop gain for the datasheet's plot
set handle [open [file join $env(SIGNOFF_DIR) loop_gain.dat] w]
puts $handle "frequency magnitude_db phase_deg"
foreach f $freq point $gain phase [unwrap_phase $gain] {
    lassign $point re im
    puts $handle [format "%.6e %.4f %.3f" $f [expr {20.0 * log10(hypot($re, $im))}] $phase]
}
close $handle

puts [figure pm_deg [dict get $result pm]]
puts [figure ugf_mhz [expr {[dict get $result ugf] / 1e6}]]
puts [figure gm_db [gain_margin $freq $gain]]
puts [figure loop_dc_db [expr {20.0 * log10([dict get $result dc_gain])}]]
