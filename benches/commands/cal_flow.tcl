#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cal_flow.tcl    OpenROAD flow of the calibration controller
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] cal_logic.tcl]

set work    build/flow
set config  flow/config.mk
set design  sky130hd/chertrim_cal/base
set reports [file join $work reports $design]
set logs    [file join $work logs $design]

proc give_up {message} {
    puts stderr "cal_flow: $message"
    exit 1
}

# ------------------------------------------------------------------ run

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        give_up "$name is not set to a folder"
    }
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        give_up "$tool is not installed"
    }
}

# Stale reports must not stand in for this run's
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder $design]
}
file mkdir $work

set flow_log [file join $work flow.log]
set command  [list make -f [file join $env(FLOW_HOME) Makefile] \
                  DESIGN_CONFIG=$config WORK_HOME=$work]
set started  [clock seconds]
if {[catch {exec {*}$command > $flow_log 2>@1}]} {
    give_up "the flow failed, see $flow_log"
}
puts stderr "cal_flow: flow took [expr {[clock seconds] - $started}] s"

# ------------------------------------------------------------------ reports

# Each figure is the worst path over both corners, so it can only be lower
# than the named corner's own. The corner it came from goes to stderr.
if {[catch {
    set sections [chertrim::cal_logic::report_sections \
                      [chertrim::cal_logic::read_log [file join $reports 6_finish.rpt]]]
    lassign [chertrim::cal_logic::worst_path $sections "finish report_checks -path_delay max"] \
        setup setup_corner
    lassign [chertrim::cal_logic::worst_path $sections "finish report_checks -path_delay min"] \
        hold hold_corner

    set quoted [string trim [dict get $sections "finish report_worst_slack"]]
    if {![regexp {^worst slack max (\S+)$} $quoted - reported]
            || ![string is double -strict $reported]
            || abs($reported - $setup) > 0.006} {
        error "worst setup path $setup disagrees with '$quoted'"
    }

    set violations [chertrim::cal_logic::route_violations \
                        [file join $reports 5_route_drc.rpt] \
                        [file join $logs 5_2_route.json]]
} message]} {
    give_up $message
}

puts stderr "cal_flow: setup worst at $setup_corner, hold worst at $hold_corner"
puts "route_violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
