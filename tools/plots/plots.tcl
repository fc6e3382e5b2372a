# ------------------------------------------------------------------------------
# plots.tcl    Draws the datasheet's curves in doc/plots
# ------------------------------------------------------------------------------
# Usage: tclsh tools/plots/plots.tcl RUN OFFSET_RUN CONFIG OUTPUT RECORD COMMAND
# Each picture names its run in a footnote, and RECORD lists the runs and the
# sim command, so that a caption can cite them.

package require Tcl 8.6

namespace eval plots {
    variable size  "640,400"
    variable font  ",9"
    variable small ",7"
}

# ------------------------------------------------------------------ inputs

proc plots::need {path} {
    if {![file readable $path]} {
        error "no data $path"
    }
    return $path
}

# One-based gnuplot column of each name in a wrdata header line.
proc plots::columns {path names} {
    set handle [open [need $path] r]
    set header [gets $handle]
    set first [gets $handle]
    close $handle
    set fields [regexp -all -inline {\S+} $header]
    if {[llength $fields] == 0 || [string is double -strict [lindex $fields 0]]} {
        error "$path has no header line"
    }
    if {[llength [regexp -all -inline {\S+} $first]] != [llength $fields]} {
        error "$path: first row does not match its header"
    }
    set result {}
    foreach name $names {
        set index [lsearch -exact $fields $name]
        if {$index < 0} {
            error "$path has no column $name"
        }
        lappend result [expr {$index + 1}]
    }
    return $result
}

# Rows of numbers from a file without a header, each of the given width.
proc plots::rows {path width} {
    set handle [open [need $path] r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set result {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $number has [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend result $fields
    }
    if {[llength $result] < 2} {
        error "$path holds fewer than two rows"
    }
    return $result
}

# [[spec]] rows of a configuration and the files it includes, each as a dict
# of its plain keys (name, figure, min, max, ...). Included paths are relative
# to the project's root, as signoff reads them.
proc plots::spec_rows {config {root .}} {
    set handle [open [need $config] r]
    set lines [split [read $handle] "\n"]
    close $handle

    set rows {}
    set row {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend rows $row
            }
            set inside [expr {$line eq {[[spec]]}}]
            set row [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        regsub {\s+#.*$} $value {} value
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        }
        if {$key eq "include" && !$inside && [dict size $row] == 0} {
            lappend rows {*}[spec_rows [file join $root $value] $root]
            continue
        }
        if {$inside} {
            dict set row $key $value
        }
    }
    if {$inside} {
        lappend rows $row
    }
    return $rows
}

# Samples of one figure from a run's spec/values.csv, as a dict of corner to
# a list of {sample value} pairs in sample order, and the netlists named.
# Rows that judge the same figure repeat its samples, which are kept once.
proc plots::offset_samples {path config figure {root .}} {
    set names {}
    foreach row [spec_rows $config $root] {
        if {[dict exists $row figure] && [dict get $row figure] eq $figure} {
            lappend names [dict get $row name]
        }
    }
    if {[llength $names] == 0} {
        error "$config has no row on $figure"
    }

    if {![file readable $path]} {
        error "no $path: give the folder of a signoff run that holds the offset samples"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header of values.csv"
    }

    set samples [dict create]
    set netlists {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ","]
        if {[llength $fields] != 5} {
            error "$path line $number has [llength $fields] fields, expected 5"
        }
        lassign $fields name where value unit netlist
        if {$name ni $names || ![regexp {^(\S+) sample (\d+)$} $where -> corner sample]} {
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$path line $number: '$value' is not a number"
        }
        if {[dict exists $samples $corner $sample]
                && [dict get $samples $corner $sample] != $value} {
            error "$path: $corner sample $sample has two values"
        }
        dict set samples $corner $sample $value
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
    }
    if {[dict size $samples] == 0} {
        error "$path holds no samples of $figure (rows [join $names {, }])"
    }

    set result [dict create]
    dict for {corner values} $samples {
        set pairs {}
        dict for {sample value} $values {
            lappend pairs [list $sample $value]
        }
        dict set result $corner [lsort -integer -index 0 $pairs]
    }
    return [list $result $netlists]
}

# End of the calibration window: ready's last rise plus a margin, in seconds.
# time and ready are lists, ready in volts against a threshold.
proc plots::calibration_end {time ready threshold margin} {
    set rise ""
    set previous 0
    foreach t $time level $ready {
        set high [expr {$level > $threshold}]
        if {$high && !$previous} {
            set rise $t
        }
        set previous $high
    }
    if {$rise eq "" || !$previous} {
        error "ready does not end high"
    }
    return [expr {$rise + $margin}]
}

# ------------------------------------------------------------------ drawing

proc plots::draw {output name script {pixels ""}} {
    variable font
    variable size
    if {$pixels eq ""} {
        set pixels $size
    }
    set path [file join $output $name.png]
    set terminal "set terminal pngcairo size $pixels font '$font'\nset output '$path'\n"
    # gnuplot says nothing on success, and only warns of an empty data file
    if {[catch {exec gnuplot << $terminal$script 2>@1} message] || $message ne ""} {
        error "gnuplot on $name: $message"
    }
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
    return $path
}

# Small note at the foot of a picture naming its run.
proc plots::footnote {text} {
    variable small
    return "set bmargin 4\nset label 99 \"$text\" at screen 0.01,0.015 left font '$small' textcolor rgb 'gray40' noenhanced\n"
}

proc plots::sources {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "sources of an unknown commit"
    }
    if {[catch {exec git status --porcelain --untracked-files=no} changes] || $changes ne ""} {
        return "sources of $commit with changes"
    }
    return "sources of $commit"
}

# ------------------------------------------------------------------ pictures

proc plots::startup {run output note} {
    set path [file join $run spec startup tt_iload_5m startup.dat]
    lassign [columns $path {time v(vout) v(ready) v(vin)}] t vout ready vin
    draw $output startup_tt "[footnote $note]
set title 'Power-up at tt, 5 mA'
set xlabel 'time (us)'
set ylabel 'voltage (V)'
set key left top
set grid
plot '$path' using (\$$t*1e6):$vin with lines title 'vin', \\
     '' using (\$$t*1e6):$vout with lines title 'vout', \\
     '' using (\$$t*1e6):$ready with lines title 'ready'
"
    return $path
}

proc plots::loop_gain {run output note} {
    set none  [file join $run spec loop tt_iload_0 loop_gain.dat]
    set light [file join $run spec loop tt_iload_0.5m loop_gain.dat]
    set heavy [file join $run spec loop tt_iload_5m loop_gain.dat]
    lassign [columns $light {frequency magnitude_db phase_deg}] f magnitude phase
    foreach path [list $none $heavy] {
        if {[columns $path {frequency magnitude_db phase_deg}] ne [list $f $magnitude $phase]} {
            error "$path has other columns than $light"
        }
    }
    draw $output loop_gain_tt "[footnote $note]
set multiplot layout 2,1 title 'Loop gain at tt' margins 0.11,0.97,0.16,0.92 spacing 0,0.04
set logscale x
set autoscale xfix
set grid
set key right top
set ylabel 'gain (dB)'
set format x ''
plot '$none' using $f:$magnitude with lines title 'no load', \\
     '$light' using $f:$magnitude with lines title '0.5 mA', \\
     '$heavy' using $f:$magnitude with lines title '5 mA'
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
plot '$none' using $f:$phase with lines title 'no load', \\
     '$light' using $f:$phase with lines title '0.5 mA', \\
     '$heavy' using $f:$phase with lines title '5 mA'
unset multiplot
"
    return [list $none $light $heavy]
}

# Output and load current of a load-step bench's data file.
proc plots::step_picture {path output name title note} {
    lassign [columns $path {time v(vout) i(vprobe_load)}] t vout load
    draw $output $name "[footnote $note]
set title '$title'
set xlabel 'time (us)'
set ylabel 'vout (V)'
set y2label 'load (mA)'
set y2range \[0:6\]
set y2tics
set ytics nomirror
set grid
plot '$path' using (\$$t*1e6):$vout with lines title 'vout', \\
     '' using (\$$t*1e6):(\$$load*1e3) axes x1y2 with lines title 'load'
"
    return $path
}

proc plots::load_step {run output note} {
    set path [file join $run spec load_step tt load_step.dat]
    return [step_picture $path $output load_step_tt {Load step at tt} $note]
}

# psrr.dat holds frequency and vdb(vout) for 1 V on the supply.
proc plots::psrr {run output note} {
    set heavy [file join $run spec psrr tt psrr.dat]
    set light [file join $run spec psrr tt_iload_0.5m psrr.dat]
    rows $heavy 2
    rows $light 2
    draw $output psrr_tt "[footnote $note]
set title 'Supply rejection at tt'
set logscale x
set autoscale xfix
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'PSRR (dB)'
set grid
set key left bottom
plot '$light' using 1:(-\$2) with lines title '0.5 mA', \\
     '$heavy' using 1:(-\$2) with lines title '5 mA'
"
    return [list $light $heavy]
}

proc plots::line_step {run output note} {
    set path [file join $run spec line_step tt_iload_5m line_step.dat]
    lassign [columns $path {time v(vout) v(vin)}] t vout vin
    draw $output line_step_tt "[footnote $note]
set title 'Supply steps of 1 us at tt, 5 mA'
set xlabel 'time (us)'
set ylabel 'vout (V)'
set y2label 'vin (V)'
set y2range \[1.5:2.1\]
set y2tics
set ytics nomirror
set grid
plot '$path' using (\$$t*1e6):$vout with lines title 'vout', \\
     '' using (\$$t*1e6):$vin axes x1y2 with lines title 'vin'
"
    return $path
}

proc plots::fast_load_step {run output note} {
    set path [file join $run spec fast_load_step tt fast_load_step.dat]
    return [step_picture $path $output fast_load_step_tt {Load step with 100 ns edges at tt} $note]
}

# function.dat holds time and value pairs of en, clk, cal, code, ready and
# vout.
proc plots::calibration {run output note} {
    set path [file join $run spec function tt function.dat]
    set data [rows $path 12]
    set time [lmap row $data {lindex $row 0}]
    set ready [lmap row $data {lindex $row 9}]
    set end [calibration_end $time $ready 0.9 5e-6]
    set limit [expr {ceil($end * 1e6 / 5.0) * 5.0}]

    set panels {
        2  en    {-0.2:2.1}  {0, 1.8}
        4  clk   {-0.2:2.1}  {0, 1.8}
        6  cal   {-0.2:2.1}  {0, 1.8}
        8  code  {-4:67}     {0, 32, 63}
        10 ready {-0.2:2.1}  {0, 1.8}
        12 vout  {-0.1:1.6}  {0, 1.35}
    }
    set script "[footnote $note]
set multiplot layout 6,1 title 'Calibration at tt' margins 0.12,0.97,0.11,0.93 spacing 0,0.012
set xrange \[0:$limit\]
set grid xtics
set key off
set format x ''
set ytics font ',7'
"
    set count 0
    foreach {column label range ticks} $panels {
        incr count
        if {$count == 6} {
            append script "set format x '%g'\nset xlabel 'time (us)'\n"
        }
        append script "set yrange \[$range\]\nset ytics ($ticks)\nset ylabel '$label' offset 1,0\n"
        append script "plot '$path' using (\$1*1e6):$column with lines lw 1\n"
    }
    append script "unset multiplot\n"
    draw $output calibration_tt $script "640,480"
    return $path
}

proc plots::offset {run config output note} {
    set values [file join $run spec values.csv]
    lassign [offset_samples $values $config offset.vos_trimmed_mv] samples netlists
    set limits {}
    foreach row [spec_rows $config] {
        if {[dict exists $row figure] && [dict get $row figure] eq "offset.vos_trimmed_mv"
                && [dict exists $row min] && [dict exists $row max]} {
            set limits [list [dict get $row min] [dict get $row max]]
            break
        }
    }
    if {$limits eq ""} {
        error "$config gives no limits for offset.vos_trimmed_mv"
    }
    lassign $limits low high

    set block "\$samples << EOD\n"
    set plot {}
    set index 0
    set most 0
    dict for {corner pairs} $samples {
        foreach pair $pairs {
            append block [join $pair " "] "\n"
            set most [expr {max($most, [lindex $pair 0])}]
        }
        append block "\n\n"
        lappend plot "\$samples index $index using 1:2 with points pt [expr {$index + 5}] ps 1.2 title '$corner' noenhanced"
        incr index
    }
    append block "EOD\n"

    # signoff labels a run schematic while any cell is undrawn, though the
    # cells with a layout key are extracted in it
    draw $output offset_seeds "[footnote "$note, netlist labelled [join $netlists {, }], drawn cells extracted"]$block
set title 'Trimmed offset over seeds'
set xlabel 'seed'
set ylabel 'offset (mV)'
set xrange \[0:[expr {$most + 1}]\]
set xtics [expr {max(1, int(ceil($most / 10.0)))}]
set yrange \[[expr {1.2 * $low}]:[expr {1.2 * $high}]\]
set grid
set key outside right top
set arrow 1 from graph 0, first $high to graph 1, first $high nohead dt 2 lc rgb 'red'
set arrow 2 from graph 0, first $low to graph 1, first $low nohead dt 2 lc rgb 'red'
plot [join $plot {, }]
"
    return $values
}

# ------------------------------------------------------------------ main

proc plots::main {run offset_run config output record command} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    file mkdir $output
    set sources [sources]
    set note "make plots: $run, $sources"

    set lines {}
    lappend lines "# Runs behind the datasheet's curves"
    lappend lines "typical-corner runs: $command"
    foreach {name proc} {
        startup_tt     startup
        loop_gain_tt   loop_gain
        load_step_tt   load_step
        psrr_tt        psrr
        line_step_tt   line_step
        fast_load_step_tt fast_load_step
        calibration_tt calibration
    } {
        set data [$proc $run $output $note]
        lappend lines "$name.png: $run ($sources), from [join $data {, }]"
    }
    set data [offset $offset_run $config $output "make plots: $offset_run, $sources"]
    lappend lines "offset_seeds.png: $offset_run, from $data"

    file mkdir [file dirname $record]
    set handle [open $record w]
    puts $handle [join $lines "\n"]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 6} {
        puts stderr "usage: tclsh tools/plots/plots.tcl RUN OFFSET_RUN CONFIG OUTPUT RECORD COMMAND"
        exit 2
    }
    if {[catch {plots::main {*}$argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
