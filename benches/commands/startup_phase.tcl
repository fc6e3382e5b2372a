# ------------------------------------------------------------------------------
# startup_phase.tcl    Power-up with the clock at its worst phase
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. tools measure measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. tools measure decks.tcl]
namespace import ::chertrim::measure::*

set root    [pwd]
set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set deck    [file join $root benches startup.sp]

set period 1e-6
set margin 20e-9
set source_delay 0.5e-6

proc run_deck {name required replace} {
    global root dir header netlist deck
    return [::chertrim::decks::run_deck $root $dir $name "chertrim power-up run $name" \
        [list ".include $header" ".include $netlist"] $deck $required $replace]
}

# Times at which the controller's inputs turn valid as its input bridges see
# them, and the last clock edge before the run's end.
proc input_measures {} {
    set lines {}
    lappend lines "save v(xlogic.en_b) v(xlogic.bias_ok_b) v(xlogic.vin_ok_b) v(xlogic.ref_ok_b) v(xlogic.clk_b)"
    lappend lines {tran $&tstep $&tstop}
    foreach input {en bias_ok vin_ok ref_ok} {
        lappend lines "meas tran t_$input when v(xlogic.${input}_b)=0.8 rise=last"
        lappend lines "let t_${input}_us = t_$input * 1e6"
        lappend lines "echo \"t_${input}_us = \$&t_${input}_us\""
    }
    return $lines
}

set common {}
if {[info exists env(SIGNOFF_ILOAD)] && $env(SIGNOFF_ILOAD) ne ""} {
    lappend common {.param iload = 5m} ".param iload = $env(SIGNOFF_ILOAD)"
}

::chertrim::decks::link_logic $root $dir
::chertrim::decks::spice_init $dir
cd $dir

# ------------------------------------------------------------------ inputs
# The run stops a few microseconds after the ramp, once every input is valid.
set lines [input_measures]
lappend lines {meas tran t_clk when v(xlogic.clk_b)=0.8 rise=last}
lappend lines {let t_clk_us = t_clk * 1e6}
lappend lines {echo "t_clk_us = $&t_clk_us"}
set inputs [run_deck inputs {t_en_us t_bias_ok_us t_vin_ok_us t_ref_ok_us t_clk_us} [concat $common [list \
    {.csparam tstop = {max(tramp, ref_start + 10u) + 40u}} {.csparam tstop = {max(tramp, ref_start + 11u) + 3u}} \
    {tran $&tstep $&tstop} [join $lines "\n"]]]]

set valid {}
foreach input {en bias_ok vin_ok ref_ok} {
    lappend valid [expr {[dict get $inputs t_${input}_us] * 1e-6}]
}
set release [tcl::mathfunc::max {*}$valid]
set delay [worst_clock_delay $valid [expr {[dict get $inputs t_clk_us] * 1e-6}] \
    $source_delay $period $margin]

# ------------------------------------------------------------------ power-up
# The same sample with the clock moved. The clock's edge must come just
# before the inputs turn valid, and the inputs must turn valid when they did.
set lines [input_measures]
set from [format %.6g [expr {$release - 2.0 * $margin}]]
lappend lines "meas tran t_edge when v(xlogic.clk_b)=0.8 rise=1 td=$from"
lappend lines {let t_edge_us = t_edge * 1e6}
lappend lines {echo "t_edge_us = $&t_edge_us"}
set run [run_deck startup {code t_en_us t_bias_ok_us t_vin_ok_us t_ref_ok_us t_edge_us} [concat $common [list \
    {.param clk_delay = 0.5u} ".param clk_delay = [format %.6g $delay]" \
    {tran $&tstep $&tstop} [join $lines "\n"]]]]

set moved {}
foreach input {en bias_ok vin_ok ref_ok} {
    lappend moved [expr {[dict get $run t_${input}_us] * 1e-6}]
}
set release_moved [tcl::mathfunc::max {*}$moved]
if {abs($release_moved - $release) > 2e-9} {
    error "inputs turned valid at [expr {$release_moved * 1e6}] us with the clock moved, [expr {$release * 1e6}] us before"
}
set lead [expr {$release_moved - [dict get $run t_edge_us] * 1e-6}]
if {$lead <= 0.0 || $lead > 2.0 * $margin} {
    error "clock edge [expr {$lead * 1e9}] ns before the inputs turned valid, wanted about [expr {$margin * 1e9}] ns"
}

# ------------------------------------------------------------------ figures
if {[catch {exec tclsh [file join $root benches post startup_post.tcl] 2>@1} post]} {
    error "startup_post failed: $post"
}
puts $post
puts [figure code [dict get $run code]]
puts [figure release_us [expr {$release * 1e6}]]
puts [figure clock_delay_us [expr {$delay * 1e6}]]
puts [figure edge_lead_ns [expr {$lead * 1e9}]]
