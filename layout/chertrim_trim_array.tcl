# ------------------------------------------------------------------------------
# chertrim_trim_array.tcl    Trim DAC unit array drawn in Magic
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] generators trim_map.tcl]

set cell chertrim_trim_array
set nets {b5 b4 b3 b2 b1 b0 half}

# ---------------------------------------------------------------- unit geometry
# Offsets (um) from a unit's own origin, as the kit's generator draws the unit
# with no guard ring and the gate contact on top only. The generator centres
# the device on its extent, 0.485 um above the channel to the top of the gate
# contact and 0.13 um below it, so the channel centre sits 0.18 um low at every
# size. This holds while w is at least the 0.29 um of a diffusion contact.
set unit_width   $trim_map::width
set unit_length  $trim_map::length
set half_width   [expr {$unit_width / 2.0}]
set half_length  [expr {$unit_length / 2.0}]

set channel_y    -0.18
set diff_low     [expr {$channel_y - $half_width}]
set unit_ll_x    [expr {-$half_length - 0.47}]
set unit_ll_y    [expr {$diff_low - 0.31}]
set pad_inner    [expr {$half_length + 0.03}]
set pad_outer    [expr {$half_length + 0.26}]
set gate_pad_low [expr {$channel_y + $half_width + 0.205}]
set gate_pad_top [expr {$gate_pad_low + 0.23}]
set gate_pad_end [expr {$half_length - 0.02}]

# tap strip below every row, 0.27 um from the unit's diffusion
set tap_half     0.205
set tap_y        [expr {$diff_low - 0.27 - $tap_half}]

# ---------------------------------------------------------------- pitches (um)
set pitch_x      [expr {$unit_length + 2.0}]
set pitch_y      [expr {$unit_width + 1.5}]
set track_first  -3.0
set track_pitch  0.5
set track_width  0.2
set bus_pitch    0.6
set via_half     0.13

# ---------------------------------------------------------------- helpers
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Via1 with its metal1 stretched east and west and its metal2 north and
# south, as the kit's own via1 drawing does for the enclosure rules.
proc via1 {x y} {
    global via_half
    set wide [expr {$via_half + 0.05}]
    rect m1 [expr {$x - $wide}] [expr {$y - $via_half}] [expr {$x + $wide}] [expr {$y + $via_half}]
    rect m2 [expr {$x - $via_half}] [expr {$y - $wide}] [expr {$x + $via_half}] [expr {$y + $wide}]
    rect via1 [expr {$x - $via_half}] [expr {$y - $via_half}] \
        [expr {$x + $via_half}] [expr {$y + $via_half}]
}

# Tap strip along one side: nsubdiff, contact, li, mcon and a metal1 strap.
proc tap_strip {x1 y1 x2 y2} {
    set horizontal [expr {($x2 - $x1) > ($y2 - $y1)}]
    rect nsubdiff $x1 $y1 $x2 $y2
    if {$horizontal} {
        set cy [expr {($y1 + $y2) / 2.0}]
        rect li  [expr {$x1 + 0.04}] [expr {$cy - 0.085}] [expr {$x2 - 0.04}] [expr {$cy + 0.085}]
        rect nsc [expr {$x1 + 0.12}] [expr {$cy - 0.085}] [expr {$x2 - 0.12}] [expr {$cy + 0.085}]
        rect m1  [expr {$x1 + 0.06}] [expr {$cy - 0.145}] [expr {$x2 - 0.06}] [expr {$cy + 0.145}]
        rect mcon [expr {$x1 + 0.12}] [expr {$cy - 0.085}] [expr {$x2 - 0.12}] [expr {$cy + 0.085}]
    } else {
        set cx [expr {($x1 + $x2) / 2.0}]
        rect li  [expr {$cx - 0.085}] [expr {$y1 + 0.04}] [expr {$cx + 0.085}] [expr {$y2 - 0.04}]
        rect nsc [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
        rect m1  [expr {$cx - 0.145}] [expr {$y1 + 0.06}] [expr {$cx + 0.145}] [expr {$y2 - 0.06}]
        rect mcon [expr {$cx - 0.085}] [expr {$y1 + 0.12}] [expr {$cx + 0.085}] [expr {$y2 - 0.12}]
    }
}

# ---------------------------------------------------------------- grid
# Grid rows run top to bottom as the map prints, so row 0 is the top dummy row.
set map   [trim_map::map]
set grid  $trim_map::grid
set last  [expr {$grid + 1}]

proc origin_x {c} {
    global pitch_x
    return [expr {$c * $pitch_x}]
}

proc origin_y {g} {
    global pitch_y last
    return [expr {($last - $g) * $pitch_y}]
}

proc track_x {c k} {
    global track_first track_pitch
    return [expr {[origin_x $c] + $track_first + $k * $track_pitch}]
}

file delete -force $cell.mag
load $cell
cellname delete (UNNAMED)
units microns
snap internal

# ---------------------------------------------------------------- units
for {set g 0} {$g <= $last} {incr g} {
    for {set c 0} {$c <= $last} {incr c} {
        set x [origin_x $c]
        set y [origin_y $g]
        set dummy [expr {$g == 0 || $g == $last || $c == 0 || $c == $last}]
        set name [expr {$dummy ? "xdummy_r${g}c${c}" : "xunit_r${g}c${c}"}]

        box values [um [expr {$x + $unit_ll_x}]] [um [expr {$y + $unit_ll_y}]] \
            [um [expr {$x + $unit_ll_x}]] [um [expr {$y + $unit_ll_y}]]
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name \
            w $unit_width l $unit_length nf 1 m 1 guard 0 topc 1 botc 0

        # source down to the row's vin strap
        set tap [expr {$y + $tap_y}]
        rect m1 [expr {$x + $pad_inner}] $tap [expr {$x + $pad_outer}] [expr {$y + $diff_low}]

        if {$dummy} {
            rect m1 [expr {$x - $pad_outer}] $tap [expr {$x - $pad_inner}] [expr {$y + $diff_low}]
            rect m1 [expr {$x + $gate_pad_end - 0.1}] [expr {$y + $diff_low}] \
                [expr {$x + $pad_outer}] [expr {$y + $gate_pad_top}]
            continue
        }

        # Every unit's drain jog spans all seven tracks, so the wiring of
        # each unit is the same apart from where its via lands.
        set owner [dict get $map [expr {$g - 1}],[expr {$c - 1}]]
        set k [lsearch -exact $nets [trim_map::drain_net $owner]]
        set jog_end [expr {[track_x $c [expr {[llength $nets] - 1}]] + $via_half}]
        rect m1 [expr {$x - $pad_outer}] [expr {$y + $channel_y - $via_half}] \
            $jog_end [expr {$y + $channel_y + $via_half}]
        via1 [track_x $c $k] [expr {$y + $channel_y}]
    }
}

# ---------------------------------------------------------------- vin straps and well
set left   [expr {[origin_x 0] + $unit_ll_x - 0.6}]
set right  [expr {[origin_x $last] - $unit_ll_x + 0.6}]
set top    [expr {[origin_y -1] + $tap_y + $tap_half}]
set bottom [expr {[origin_y $last] + $tap_y - $tap_half}]

for {set g -1} {$g <= $last} {incr g} {
    set cy [expr {[origin_y $g] + $tap_y}]
    tap_strip $left [expr {$cy - $tap_half}] $right [expr {$cy + $tap_half}]
}
tap_strip $left $bottom [expr {$left + 2 * $tap_half}] $top
tap_strip [expr {$right - 2 * $tap_half}] $bottom $right $top

rect nwell [expr {$left - 0.18}] [expr {$bottom - 0.18}] [expr {$right + 0.18}] [expr {$top + 0.18}]

# ---------------------------------------------------------------- gate line
set strap_x [expr {([origin_x $grid] + [origin_x $last]) / 2.0}]
set bus_top [expr {$bottom - 0.5}]
set bus_low [expr {$bus_top - ([llength $nets] - 1) * $bus_pitch}]

for {set g 1} {$g <= $grid} {incr g} {
    set y [origin_y $g]
    rect m1 [expr {[origin_x 1] - $gate_pad_end}] [expr {$y + $gate_pad_low}] \
        [expr {$strap_x + $via_half}] [expr {$y + $gate_pad_top}]
    via1 $strap_x [expr {$y + ($gate_pad_low + $gate_pad_top) / 2.0}]
}
rect m2 [expr {$strap_x - 0.15}] [expr {$bus_low - 0.5}] [expr {$strap_x + 0.15}] \
    [expr {[origin_y 1] + ($gate_pad_low + $gate_pad_top) / 2.0 + $via_half}]

# ---------------------------------------------------------------- bit tracks and buses
set bus_left  [expr {[track_x 1 0] - 1.0}]
set bus_right [expr {[track_x $grid [expr {[llength $nets] - 1}]] + $via_half}]
set track_top [expr {[origin_y 0] + $channel_y + $via_half}]

foreach net $nets {
    set k [lsearch -exact $nets $net]
    set bus_y [expr {$bus_top - $k * $bus_pitch}]
    rect m1 $bus_left [expr {$bus_y - $via_half}] $bus_right [expr {$bus_y + $via_half}]
    for {set c 1} {$c <= $grid} {incr c} {
        set x [track_x $c $k]
        rect m2 [expr {$x - $track_width / 2.0}] [expr {$bus_y - $via_half}] \
            [expr {$x + $track_width / 2.0}] $track_top
        via1 $x $bus_y
    }
}

# ---------------------------------------------------------------- ports
proc port_label {name layer x y number} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $number
}

port_label vin  metal1 [expr {$left + $tap_half}] [expr {($top + $bottom) / 2.0}] 1
port_label gate metal2 $strap_x [expr {$bus_low - 0.3}] 2
set number 3
foreach net $nets {
    set k [lsearch -exact $nets $net]
    port_label $net metal1 [expr {$bus_left + 0.2}] [expr {$bus_top - $k * $bus_pitch}] $number
    incr number
}

# ---------------------------------------------------------------- write
select top cell
puts [format "%s: %.2f x %.2f um" $cell [box width] [box height]]
writeall force
gds write $cell
quit -noprompt
