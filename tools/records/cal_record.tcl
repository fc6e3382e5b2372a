# ------------------------------------------------------------------------------
# cal_record.tcl    Calibration record over input offset, model
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. tools measure measure.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. tools measure decks.tcl]

namespace eval cal_record {
    namespace import ::chertrim::measure::finite
    variable codes      64
    variable mid_scale  32
    variable bin_lsb    0.1
    variable span_lsb   33.0
    variable needed     {vos lsb k_div}
    variable figures    {record_code record_ready record_ready_peak record_trim_margin
                         record_vout_v record_residue_mv}
    variable columns    {index offset_mv offset_lsb code nearest ready residue_mv residue_lsb status}
    # a trim bit nearer mid-supply than this share of the supply is taken as X
    variable x_margin   0.3
}

# ---------------------------------------------------------------- model card
# Parameters of a card as model_fit writes it, one "+ name = value" a line
proc cal_record::read_card {path} {
    variable needed
    if {![file readable $path]} {
        error "no model card $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    if {![regexp {^\.model\s+\S+\s+chertrim_va\s*$} [lindex $lines 0]]} {
        error "$path: first line is not a chertrim_va model"
    }
    set card [dict create]
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\+\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path: garbled line '$line'"
        }
        if {![finite $value]} {
            error "$path: $name = '$value' is not a number"
        }
        dict set card $name $value
    }
    foreach name $needed {
        if {![dict exists $card $name]} {
            error "$path: parameter $name missing"
        }
    }
    if {[dict get $card lsb] == 0.0} {
        error "$path: lsb is zero"
    }
    return $card
}

# The card with vos taken from .param vos_point
proc cal_record::point_card {path card_out} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set count [regsub -line {^\+\s*vos\s*=\s*\S+\s*$} $text "+ vos     = {vos_point}" text]
    if {$count != 1} {
        error "$path: vos is given $count times"
    }
    set handle [open $card_out w]
    puts -nonewline $handle $text
    close $handle
}

# ---------------------------------------------------------------- sweep
# Offsets in steps of step_lsb either side of vos, out to span_lsb
proc cal_record::offsets {vos lsb step_lsb {span {}}} {
    variable span_lsb
    if {$span eq ""} {
        set span $span_lsb
    }
    foreach value [list $vos $lsb $step_lsb $span] {
        if {![finite $value]} {
            error "offsets: '$value' is not a number"
        }
    }
    if {$step_lsb <= 0 || $span <= 0} {
        error "offsets: step $step_lsb and span $span must be positive"
    }
    set last [expr {int(round($span / $step_lsb))}]
    set result {}
    for {set k -$last} {$k <= $last} {incr k} {
        lappend result [expr {$vos + $k * $step_lsb * abs($lsb)}]
    }
    return $result
}

# Code whose residue offset + lsb (code - 32) is nearest zero, held to the span
proc cal_record::nearest_code {offset lsb} {
    variable codes
    variable mid_scale
    if {![finite $offset] || ![finite $lsb] || $lsb == 0.0} {
        error "nearest_code: offset '$offset' or lsb '$lsb' unusable"
    }
    set code [expr {int(round($mid_scale - double($offset) / $lsb))}]
    return [expr {min(max($code, 0), $codes - 1)}]
}

# Residue in mV over the size of the step, so its sign follows the output
proc cal_record::to_lsb {residue_mv lsb} {
    if {![finite $residue_mv] || ![finite $lsb] || $lsb == 0.0} {
        error "to_lsb: residue '$residue_mv' or lsb '$lsb' unusable"
    }
    return [expr {$residue_mv / (1000.0 * abs($lsb))}]
}

# Whether an offset lies inside the trim span, so some code brings its
# residue within half an LSB
proc cal_record::in_span {offset lsb} {
    variable codes
    variable mid_scale
    set ideal [expr {$mid_scale - double($offset) / $lsb}]
    return [expr {$ideal >= -0.5 && $ideal <= $codes - 0.5}]
}

# ---------------------------------------------------------------- one point
# Figures of one point's log. A point that did not run, or whose controller
# never asserted ready or left a trim bit at X, has a status other than ok.
proc cal_record::read_point {path} {
    variable figures
    variable x_margin
    if {![file readable $path]} {
        return [dict create status no_log]
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach pattern {{(?i)\merror\M} {aborted} {(?i)no convergence} {(?i)timestep too small}
            {(?i)meas[^\n]*failed} {(?i)mismatched XSPICE}} {
        if {[regexp $pattern $text]} {
            return [dict create status ngspice]
        }
    }
    if {[catch {::chertrim::measure::read_figures $path $figures} values]} {
        return [dict create status no_figures]
    }
    foreach name $figures {
        if {![finite [dict get $values $name]]} {
            return [dict create status no_figures]
        }
    }
    set result [dict create status ok code [expr {int([dict get $values record_code])}] \
        ready [expr {int([dict get $values record_ready])}] \
        residue_mv [dict get $values record_residue_mv] vout_v [dict get $values record_vout_v]]
    if {[dict get $values record_trim_margin] < $x_margin} {
        dict set result status trim_x
    } elseif {[dict get $values record_ready_peak] < 0.5} {
        dict set result status no_ready
    } elseif {[dict get $result ready] != 1} {
        dict set result status ready_lost
    }
    return $result
}

# ---------------------------------------------------------------- data file
proc cal_record::write_data {path rows comment} {
    variable columns
    set handle [open $path w]
    puts $handle "# Generated by tools/records/cal_record.tcl, $comment"
    puts $handle [format "%6s %12s %11s %5s %8s %6s %12s %12s %s" {*}$columns]
    foreach row $rows {
        set values {}
        foreach name $columns {
            lappend values [dict get $row $name]
        }
        puts $handle [format "%6s %12s %11s %5s %8s %6s %12s %12s %s" {*}$values]
    }
    close $handle
}

# Rows of a data file as dicts. Every row has every column, offsets and
# figures of an ok row are numbers, and a failed row keeps its offset.
proc cal_record::read_data {path} {
    variable columns
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set lines [lsearch -all -inline -not -regexp $lines {^\s*#}]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $columns} {
        error "$path: header is not '$columns'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path row $number has [llength $fields] fields, expected [llength $columns]"
        }
        set row [dict create]
        foreach name $columns field $fields {
            dict set row $name $field
        }
        foreach name {index offset_mv offset_lsb} {
            if {![finite [dict get $row $name]]} {
                error "$path row $number: $name '[dict get $row $name]' is not a number"
            }
        }
        if {[dict get $row status] eq "ok"} {
            foreach name {code nearest ready residue_mv residue_lsb} {
                if {![finite [dict get $row $name]]} {
                    error "$path row $number: $name '[dict get $row $name]' is not a number"
                }
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

# ---------------------------------------------------------------- statistics
proc cal_record::stats {values} {
    if {[llength $values] == 0} {
        error "stats: no values"
    }
    set sum 0.0
    set squares 0.0
    foreach value $values {
        if {![finite $value]} {
            error "stats: '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set count [llength $values]
    return [dict create count $count min [tcl::mathfunc::min {*}$values] \
        max [tcl::mathfunc::max {*}$values] mean [expr {$sum / $count}] \
        rms [expr {sqrt($squares / $count)}] worst [::chertrim::measure::worst_abs $values]]
}

# Counts in bins of width, keyed by the lower edge in units of the width
proc cal_record::histogram {values {width {}}} {
    variable bin_lsb
    if {$width eq ""} {
        set width $bin_lsb
    }
    if {$width <= 0} {
        error "histogram: width $width"
    }
    set bins [dict create]
    foreach value $values {
        if {![finite $value]} {
            error "histogram: '$value' is not a number"
        }
        # a hair of slack keeps a value on an edge in the bin above it
        set bin [expr {int(floor($value / $width + 1e-9))}]
        dict incr bins $bin
    }
    set result {}
    foreach bin [lsort -integer [dict keys $bins]] {
        lappend result $bin [dict get $bins $bin]
    }
    return $result
}

proc cal_record::share_within {values limit} {
    if {[llength $values] == 0} {
        error "share_within: no values"
    }
    set inside 0
    foreach value $values {
        if {![finite $value]} {
            error "share_within: '$value' is not a number"
        }
        if {abs($value) <= $limit} {
            incr inside
        }
    }
    return [expr {double($inside) / [llength $values]}]
}

# Rows whose code is not the nearest one
proc cal_record::not_nearest {rows} {
    set result {}
    foreach row $rows {
        if {[dict get $row status] eq "ok" && [dict get $row code] != [dict get $row nearest]} {
            lappend result $row
        }
    }
    return $result
}

# For each end code reached, the number of rows at it and the offset range
# (mV) over which the calibration settled there
proc cal_record::end_codes {rows} {
    variable codes
    set result [dict create]
    foreach row $rows {
        if {[dict get $row status] ne "ok"} {
            continue
        }
        set code [dict get $row code]
        if {$code != 0 && $code != $codes - 1} {
            continue
        }
        set offset [dict get $row offset_mv]
        if {![dict exists $result $code]} {
            dict set result $code [dict create count 0 low $offset high $offset]
        }
        dict with result $code {
            incr count
            set low [expr {min($low, $offset)}]
            set high [expr {max($high, $offset)}]
        }
    }
    return $result
}

# Figures and one summary line for the rows of one corner
proc cal_record::summary {rows lsb corner} {
    variable bin_lsb
    set failed {}
    set residues {}
    set all_ok {}
    foreach row $rows {
        if {[dict get $row status] ne "ok"} {
            lappend failed $row
            continue
        }
        lappend all_ok [dict get $row residue_lsb]
        if {[in_span [expr {[dict get $row offset_mv] / 1000.0}] $lsb]} {
            lappend residues [dict get $row residue_lsb]
        }
    }
    set lines {}
    lappend lines [::chertrim::measure::figure points [llength $rows]]
    lappend lines [::chertrim::measure::figure failed [llength $failed]]
    foreach row $failed {
        lappend lines "failed $corner: offset [dict get $row offset_mv] mV, [dict get $row status]"
    }
    if {[llength $residues] == 0} {
        error "summary: no calibrated point inside the trim span"
    }
    set figures [stats $residues]
    lappend lines [::chertrim::measure::figure in_span [dict get $figures count]]
    foreach name {min max mean rms worst} {
        lappend lines [::chertrim::measure::figure residue_${name}_lsb [dict get $figures $name]]
    }
    set share [share_within $residues 0.5]
    lappend lines [::chertrim::measure::figure within_half_lsb_pct [expr {100.0 * $share}]]
    lappend lines [::chertrim::measure::figure within_half_lsb_all_pct \
        [expr {100.0 * [share_within $all_ok 0.5]}]]
    set missed [not_nearest $rows]
    lappend lines [::chertrim::measure::figure not_nearest [llength $missed]]
    foreach {bin count} [histogram $residues] {
        lappend lines [format "histogram %s: %+5.1f to %+5.1f LSB %5d" $corner \
            [expr {$bin * $bin_lsb}] [expr {($bin + 1) * $bin_lsb}] $count]
    }
    set ends [end_codes $rows]
    foreach code [lsort -integer [dict keys $ends]] {
        set end [dict get $ends $code]
        lappend lines [format "end code %s %d: %d points, offset %.4f to %.4f mV" $corner \
            $code [dict get $end count] [dict get $end low] [dict get $end high]]
    }
    set text [format "%s: %d points, %d failed, residue %.3f to %.3f LSB, mean %.3f, rms %.3f, %.1f %% within 0.5 LSB, %d not nearest, end codes %s" \
        $corner [llength $rows] [llength $failed] [dict get $figures min] [dict get $figures max] \
        [dict get $figures mean] [dict get $figures rms] [expr {100.0 * $share}] [llength $missed] \
        [expr {[dict size $ends] ? [join [lsort -integer [dict keys $ends]] ,] : "none"}]]
    return [list $lines $text]
}

# ---------------------------------------------------------------- runs
# Runs ngspice on every deck, jobs at a time, each writing its own log
proc cal_record::run_all {decks jobs} {
    variable pending $decks
    variable running 0
    variable done 0
    set total [llength $decks]
    while {$done < $total} {
        while {$running < $jobs && [llength $pending] > 0} {
            set deck [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set log [open [file rootname $deck].log w]
            set channel [open |[list ngspice -b $deck 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list cal_record::copy $channel $log]
            incr running
        }
        vwait cal_record::done
    }
}

proc cal_record::copy {channel log} {
    variable running
    variable done
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    # a non-zero exit shows in the log, which read_point judges
    if {[catch {close $channel} message]} {
        puts $log "\nngspice exit: $message"
    }
    close $log
    incr running -1
    incr done
}

# ---------------------------------------------------------------- main
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 6} {
        puts stderr "usage: tclsh tools/records/cal_record.tcl CORNER MODEL_DIR RUN_DIR DATA STEP_LSB JOBS"
        exit 2
    }
    lassign $argv corner model_dir run_dir data step jobs
    set root [pwd]
    set model_dir [file normalize $model_dir]
    set run_dir [file normalize $run_dir]

    set card [cal_record::read_card [file join $model_dir model_card.sp]]
    set vos [dict get $card vos]
    set lsb [dict get $card lsb]
    foreach name {header.spice chertrim.osdi} {
        if {![file readable [file join $model_dir $name]]} {
            error "no $name in $model_dir"
        }
    }

    # run folder
    file delete -force $run_dir
    file mkdir $run_dir
    ::chertrim::decks::link_logic $root $run_dir
    ::chertrim::decks::spice_init $run_dir
    cal_record::point_card [file join $model_dir model_card.sp] [file join $run_dir model_card.sp]

    # circuit shared by every point
    set source [file join $root benches cal_record.sp]
    set body [::chertrim::decks::expand $root $source]
    set body [join [lrange [split $body "\n"] 1 end] "\n"]
    set ratio {.param divider_ratio = 0.333333}
    if {[string first $ratio $body] < 0} {
        error "cal_record.sp has no '$ratio'"
    }
    set body [string map [list $ratio ".param divider_ratio = [dict get $card k_div]" \
        {$ROOT/build/logic/chertrim_cal.vvp} ./chertrim_cal.vvp {$ROOT} $root] $body]
    set handle [open [file join $run_dir circuit.sp] w]
    puts $handle "* Generated by tools/records/cal_record.tcl from benches/cal_record.sp, corner $corner"
    puts $handle ".include [file join $model_dir header.spice]"
    puts $handle ".include [file join $run_dir model_card.sp]"
    puts $handle ".control\npre_osdi [file join $model_dir chertrim.osdi]\n.endc"
    puts $handle $body
    close $handle

    set offsets [cal_record::offsets $vos $lsb $step]
    set decks {}
    set index 0
    foreach offset $offsets {
        set deck [file join $run_dir [format point_%04d.sp $index]]
        set handle [open $deck w]
        puts $handle "chertrim calibration record $corner point $index"
        puts $handle [format ".param vos_point = %.10g" $offset]
        puts $handle ".include [file join $run_dir circuit.sp]"
        close $handle
        lappend decks $deck
        incr index
    }
    set started [clock seconds]
    cd $run_dir
    cal_record::run_all $decks $jobs
    cd $root

    set rows {}
    set index 0
    foreach offset $offsets deck $decks {
        set point [cal_record::read_point [file rootname $deck].log]
        set row [dict create index $index offset_mv [format %.6f [expr {1000.0 * $offset}]] \
            offset_lsb [format %.4f [expr {($offset - $vos) / abs($lsb)}]] \
            nearest [cal_record::nearest_code $offset $lsb] status [dict get $point status] \
            code nan ready nan residue_mv nan residue_lsb nan]
        if {[dict exists $point code]} {
            dict set row code [dict get $point code]
            dict set row ready [dict get $point ready]
            dict set row residue_mv [format %.6f [dict get $point residue_mv]]
            dict set row residue_lsb [format %.5f [cal_record::to_lsb [dict get $point residue_mv] $lsb]]
        }
        lappend rows $row
        incr index
    }
    cal_record::write_data $data $rows [format "corner %s, vos %.6g mV, lsb %.6g mV, step %s LSB, run %s" \
        $corner [expr {1000.0 * $vos}] [expr {1000.0 * $lsb}] $step $run_dir]

    # statistics from the file as written
    set rows [cal_record::read_data $data]
    lassign [cal_record::summary $rows $lsb $corner] lines text
    puts [join $lines "\n"]
    puts [::chertrim::measure::figure cpu_wall_s [expr {[clock seconds] - $started}]]
    set handle [open [file rootname $data].txt w]
    puts $handle $text
    close $handle
    puts $text
    set failures [llength [lsearch -all -not [lmap row $rows {dict get $row status}] ok]]
    exit [expr {$failures > 0}]
}
