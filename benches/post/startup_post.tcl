# ------------------------------------------------------------------------------
# startup_post.tcl    Ready time and output figures of a power-up
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. tools measure measure.tcl]
namespace import ::chertrim::measure::*

# 2 % band around 1.35 V
set low  1.323
set high 1.377

set path  [file join $env(SIGNOFF_DIR) startup.dat]
set table [read_table $path]
set time  [column $table time]
set vout  [column $table v(vout)]
set ready [column $table v(ready)]
set vin   [column $table v(vin)]
set cal   [column $table v(cal)]
set isup  [column $table isup]
set iload [column $table iload]
set pgood [column $table v(pgood)]
set band  [column $table v(in_band)]

# ------------------------------------------------------------------ logic levels
set ready_level [logic_levels $ready $vin]
set cal_low {}
foreach level [logic_levels $cal $vin] {
    lappend cal_low [expr {!$level}]
}

# ------------------------------------------------------------------ edges
# A floating output during the early ramp can read high, so each edge is the
# start of the final stretch at its level.
set t_edge [last_rise $time $ready_level]
set t_close [last_rise $time $cal_low]
if {$t_close <= [lindex $time 0]} {
    error "$path: cal never went high"
}

# ------------------------------------------------------------------ close
set excess {}
foreach supply $isup load $iload {
    lappend excess [expr {$supply - $load}]
}

set t_settled [t_ready $time $vout $ready_level $low $high 0.5]
set t_end [lindex $time end]

# ------------------------------------------------------------------ figures
puts [figure t_ready_us [expr {$t_settled * 1e6}]]
puts [figure vout_v [mean_between $time $vout [expr {$t_end - 2e-6}] $t_end]]
puts [figure t_ready_edge_us [expr {$t_edge * 1e6}]]
puts [figure t_close_us [expr {$t_close * 1e6}]]
puts [figure vout_peak_v [peak_after $time $vout $t_close]]
puts [figure isup_peak_ma [expr {[peak_after $time $excess $t_close] * 1e3}]]
puts [figure ileak_cal_ua [expr {[mean_between $time $iload [expr {$t_close - 2e-6}] $t_close] * 1e6}]]
puts [figure ready_out_of_band_us \
    [expr {[time_out_of_band $time $vout $ready_level $low $high] * 1e6}]]

# ------------------------------------------------------------------ flag
# ready must wait for the flag's comparator, and pgood must stay low from a
# supply of 0.6 V until ready rises.
set t_band [last_rise $time [logic_levels $band $vin]]
set t_pgood_defined [first_reach $time $vin 0.6]
puts [figure ready_early_us [expr {max(0.0, $t_band - $t_edge) * 1e6}]]
puts [figure pgood_power_up_v [peak_between $time $pgood $t_pgood_defined $t_edge]]
