# ------------------------------------------------------------------------------
# cal_logic.tcl    Icarus runs and report parsing for the logic benches
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide chertrim::cal_logic 1.0

namespace eval chertrim::cal_logic {
    namespace export summary agrees read_log simulate bench runt_cases \
        report_sections worst_path route_violations
    variable build build/logic
    variable rtl   rtl/chertrim_cal.sv
}

# ------------------------------------------------------------------ parsing

# The summary is the last line that starts with "TAG:". $fatal prints its own
# lines after it, so the very last line of a failing log is not the summary.
proc chertrim::cal_logic::summary {text tag names} {
    set found {}
    foreach line [split $text "\n"] {
        set line [string trimright $line "\r"]
        if {[string match "$tag:*" $line]} {
            set found $line
        }
    }
    if {$found eq ""} {
        error "no summary line from $tag"
    }

    set body [string range $found [string length "$tag:"] end]
    set pattern {^( [a-z_]+ = [0-9]+)+$}
    if {![regexp $pattern $body]} {
        error "garbled summary line: $found"
    }

    set values [dict create]
    foreach {- name value} [regexp -all -inline { ([a-z_]+) = ([0-9]+)} $body] {
        if {[dict exists $values $name]} {
            error "summary line repeats $name: $found"
        }
        dict set values $name [scan $value %d]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "summary line lacks $name: $found"
        }
    }
    if {[dict keys $values] ne [list {*}$names]} {
        error "summary line holds other fields than $names: $found"
    }
    return $values
}

# A bench exits non-zero exactly when it counted a failure. Anything else
# means the run stopped early or the log is not its own.
proc chertrim::cal_logic::agrees {values status counters} {
    set failed 0
    foreach name $counters {
        if {[dict get $values $name] != 0} {
            set failed 1
        }
    }
    if {$failed != ($status != 0)} {
        error "exit status $status does not match the summary [dict get $values]"
    }
}

# The runt bench prints one line a case before its summary:
#   TAG case: bit B offset O expected E found F cal_fall C ready R
# Returns a list of dicts, in the order printed, checked against the summary's
# case and wrong-code counts.
proc chertrim::cal_logic::runt_cases {text tag values} {
    set pattern [string cat {^} $tag { case: bit ([0-5]) offset (-?[0-9]+\.[0-9]+)}  \
                     { expected ([0-9]+) found ([0-9]+) cal_fall ([0-9]+) ready ([0-9]+)$}]
    set cases {}
    set wrong 0
    foreach line [split $text "\n"] {
        set line [string trimright $line "\r"]
        if {![string match "$tag case:*" $line]} {
            continue
        }
        if {![regexp $pattern $line - bit offset expected found cal_fall ready]} {
            error "garbled case line: $line"
        }
        foreach code [list $expected $found] {
            if {[scan $code %d] > 63} {
                error "code $code out of range: $line"
            }
        }
        set case [dict create bit $bit offset $offset expected [scan $expected %d] \
                      found [scan $found %d] cal_fall [scan $cal_fall %d] ready [scan $ready %d]]
        if {[dict get $case found] != [dict get $case expected]} {
            incr wrong
        }
        lappend cases $case
    }
    if {[llength $cases] != [dict get $values cases]} {
        error "[llength $cases] case lines, the summary counts [dict get $values cases]"
    }
    if {$wrong != [dict get $values wrong_codes]} {
        error "$wrong wrong codes listed, the summary counts [dict get $values wrong_codes]"
    }
    return $cases
}

# ------------------------------------------------------------------ running

proc chertrim::cal_logic::read_log {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc chertrim::cal_logic::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not installed"
    }
    return [lindex $path 0]
}

# Compiles TB with the RTL and runs it. Returns the exit status and the log.
proc chertrim::cal_logic::simulate {tb} {
    variable build
    variable rtl

    set iverilog [tool iverilog]
    set vvp      [tool vvp]
    file mkdir $build
    set image [file join $build $tb.vvp]
    set log   [file join $build $tb.log]
    file delete -force $image $log

    set compile [list $iverilog -g2012 -Wall -s $tb -o $image $rtl tb/$tb.sv]
    if {[catch {exec {*}$compile 2>@1} output]} {
        error "compile failed: $output"
    }
    if {![file exists $image]} {
        error "compile wrote no $image"
    }

    set status 0
    if {[catch {exec $vvp -n $image > $log 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "vvp did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [read_log $log]]
}

# Runs TB and returns its summary, checked against the exit status
proc chertrim::cal_logic::bench {tb names counters} {
    lassign [simulate $tb] status text
    set values [summary $text $tb $names]
    agrees $values $status $counters
    return $values
}

# ------------------------------------------------------------------ flow reports

# Splits an ORFS report into its sections, each headed by a ruled title
proc chertrim::cal_logic::report_sections {text} {
    set sections [dict create]
    set lines [split $text "\n"]
    set count [llength $lines]
    set title ""
    for {set index 0} {$index < $count} {incr index} {
        set line [string trimright [lindex $lines $index] "\r"]
        if {[regexp {^={20,}$} $line]} {
            set title [string trim [lindex $lines [incr index]]]
            if {![regexp {^-{20,}$} [lindex $lines [incr index]]]} {
                error "section '$title' has no rule under its title"
            }
            dict set sections $title {}
        } elseif {$title ne ""} {
            dict append sections $title "$line\n"
        }
    }
    return $sections
}

# Least slack of the paths in one section of the finish report, with the
# corner that it was found at
proc chertrim::cal_logic::worst_path {sections title} {
    if {![dict exists $sections $title]} {
        error "no section '$title'"
    }
    set corner ""
    set worst {}
    foreach line [split [dict get $sections $title] "\n"] {
        if {[regexp {^Startpoint:} $line]} {
            set corner ""
        } elseif {[regexp {^Corner: (\S+)$} $line - name]} {
            set corner $name
        } elseif {[regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)$} $line - value]} {
            if {![string is double -strict $value]} {
                error "slack '$value' in '$title' is not a number"
            }
            if {$corner eq ""} {
                error "a path in '$title' names no corner"
            }
            if {$worst eq "" || $value < [lindex $worst 0]} {
                set worst [list $value $corner]
            }
        }
    }
    if {$worst eq ""} {
        error "no path slack in '$title'"
    }
    return $worst
}

# Detailed-route violations, counted in the DRC report and taken from the
# step's metrics. The two must agree.
proc chertrim::cal_logic::route_violations {drc_report metrics} {
    package require json

    set listed [regexp -all -line {^\s*violation type:} [read_log $drc_report]]
    if {[catch {json::json2dict [read_log $metrics]} values]} {
        error "metrics $metrics are not JSON: $values"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $values $key]} {
        error "metrics $metrics hold no $key"
    }
    set counted [dict get $values $key]
    if {![string is integer -strict $counted] || $counted < 0} {
        error "$key is '$counted'"
    }
    if {$counted != $listed} {
        error "$drc_report lists $listed violations, the metrics $counted"
    }
    return $counted
}
