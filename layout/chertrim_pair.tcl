# ------------------------------------------------------------------------------
# chertrim_pair.tcl    Error amplifier input pair layout
# ------------------------------------------------------------------------------

set cell chertrim_pair

# ---------------------------------------------------------------- floor plan
# Distances in um. Row 1 is the upper row, both rows face the channel between
# them, and every gate is contacted at both ends.
set columns    6
set pitch      2.4
set row_y      {1 23.5 2 0.0}
set width      [expr {($columns - 1) * $pitch}]
set stripe_x   0.645
set near_y     10.32
set far_y      11.25
set drain_y    4.0
set tail_ys    {-8.0 0.0 8.0}
set ring_in_x  1.5
set ring_in_y  11.8
set ring_w     0.41
set strap_w    0.8
set strap_x    {da -3.0 ga -4.4}

# The generator places its cell by the lower left corner of the well, which
# lies this far from the device centre.
set half_w     0.97
set half_h     10.5

# Tap ring, outer edges
set ring_x0    [expr {-$ring_in_x - $ring_w}]
set ring_x1    [expr {$width + $ring_in_x + $ring_w}]
set ring_y0    [expr {[dict get $row_y 2] - $ring_in_y - $ring_w}]
set ring_y1    [expr {[dict get $row_y 1] + $ring_in_y + $ring_w}]

# Column 1 and 6 are dummies
set map {
    1 {dummy a b b a dummy}
    2 {dummy b a a b dummy}
}

# Near and far gate tracks at each end of a row. Swapping them between the
# ends gives every finger one near and one far contact.
set gate_tracks {top {ga gb} bottom {gb ga}}

# ---------------------------------------------------------------- helpers
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via1 {x y height} {
    set h [expr {$height / 2.0}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - $h - 0.03}] [expr {$x + 0.13}] [expr {$y + $h + 0.03}]
    rect via1   [expr {$x - 0.13}] [expr {$y - $h}]        [expr {$x + 0.13}] [expr {$y + $h}]
}

proc via2 {x y size} {
    set h [expr {$size / 2.0}]
    rect via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ---------------------------------------------------------------- devices
# Start from an empty cell, not the one written by the last run
file delete -force $cell.mag
load $cell
box values 0 0 0 0

foreach {row y} $row_y {
    set column 0
    foreach side [dict get $map $row] {
        set x [expr {$column * $pitch}]
        incr column
        box values [expr {$x - $half_w}]um [expr {$y - $half_h}]um \
            [expr {$x - $half_w}]um [expr {$y - $half_h}]um
        magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt ${side}_r${row}c${column} \
            w 20 l 1 nf 1 guard 0
    }
}

# ---------------------------------------------------------------- tracks
# Each track is {net y height}; all run the full width between the straps.
set left  [expr {[dict get $strap_x ga] - $strap_w / 2.0}]
set right [expr {$width - $left}]
set tracks {}
foreach {row y} $row_y {
    foreach end {top bottom} sign {1 -1} {
        lassign [dict get $gate_tracks $end] near far
        lappend tracks [list $near [expr {$y + $sign * $near_y}] 0.5]
        lappend tracks [list $far  [expr {$y + $sign * $far_y}]  0.5]
    }
    set upper [expr {$row == 1 ? "db" : "da"}]
    set lower [expr {$row == 1 ? "da" : "db"}]
    lappend tracks [list $upper [expr {$y + $drain_y}] 1.0]
    lappend tracks [list $lower [expr {$y - $drain_y}] 1.0]
    foreach offset $tail_ys {
        lappend tracks [list tail [expr {$y + $offset}] 1.0]
    }
}

foreach track $tracks {
    lassign $track net y height
    set h [expr {$height / 2.0}]
    if {$net eq "tail"} {
        rect metal2 $ring_x0 [expr {$y - $h}] $ring_x1 [expr {$y + $h}]
    } else {
        rect metal2 $left [expr {$y - $h}] $right [expr {$y + $h}]
    }
}

# ---------------------------------------------------------------- device vias
foreach {row y} $row_y {
    set column 0
    foreach side [dict get $map $row] {
        set x [expr {$column * $pitch}]
        incr column
        set drain_x [expr {$x - $stripe_x}]
        set source_x [expr {$x + $stripe_x}]

        # Sources on every tail track
        foreach offset $tail_ys {
            via1 $source_x [expr {$y + $offset}] 0.6
        }

        if {$side eq "dummy"} {
            # Dummy gate, drain and source tied at both ends
            foreach sign {1 -1} {
                set y0 [expr {$y + $sign * 9.9}]
                set y1 [expr {$y + $sign * 10.435}]
                rect metal1 [expr {$x - 0.76}] [expr {min($y0, $y1)}] \
                    [expr {$x + 0.76}] [expr {max($y0, $y1)}]
            }
            foreach offset $tail_ys {
                via1 $drain_x [expr {$y + $offset}] 0.6
            }
            continue
        }

        # Drain on its own track
        set drain_offset [expr {($row == 1) == ($side eq "b") ? $drain_y : -$drain_y}]
        via1 $drain_x [expr {$y + $drain_offset}] 0.6

        # Gate at both ends, near track on one and far track on the other
        foreach end {top bottom} sign {1 -1} {
            lassign [dict get $gate_tracks $end] near far
            set gate_y [expr {$y + $sign * $near_y}]
            if {$near eq "g$side"} {
                via1 $x $gate_y 0.26
            } else {
                set track_y [expr {$y + $sign * $far_y}]
                set stub_end [expr {$track_y + $sign * 0.16}]
                rect metal1 [expr {$x - 0.16}] [expr {min($gate_y, $stub_end)}] \
                    [expr {$x + 0.16}] [expr {max($gate_y, $stub_end)}]
                via1 $x $track_y 0.26
            }
        }
    }
}

# ---------------------------------------------------------------- straps
# Side a straps on the left, side b mirrored on the right
set bottom [expr {[dict get $row_y 2] - $far_y - 0.25}]
set top    [expr {[dict get $row_y 1] + $far_y + 0.25}]
foreach {net x} $strap_x {
    set mirror_net [string map {a b} $net]
    set mirror_x [expr {$width - $x}]
    foreach n [list $net $mirror_net] sx [list $x $mirror_x] {
        rect metal3 [expr {$sx - $strap_w / 2.0}] $bottom [expr {$sx + $strap_w / 2.0}] $top
        foreach track $tracks {
            lassign $track tnet y height
            if {$tnet eq $n} {
                via2 $sx $y [expr {$height > 0.5 ? 0.6 : 0.28}]
            }
        }
    }
}

# ---------------------------------------------------------------- tap ring
# An n-tap ring in the shared well carries tail, and the tail tracks land on
# its left and right sides.
set sides [list \
    [list $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + $ring_w}]] \
    [list $ring_x0 [expr {$ring_y1 - $ring_w}] $ring_x1 $ring_y1] \
    [list $ring_x0 $ring_y0 [expr {$ring_x0 + $ring_w}] $ring_y1] \
    [list [expr {$ring_x1 - $ring_w}] $ring_y0 $ring_x1 $ring_y1]]
foreach side $sides {
    lassign $side x0 y0 x1 y1
    rect nsd    $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    rect nsc    [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect mcon   [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
}
rect nwell [expr {$ring_x0 - 0.18}] [expr {$ring_y0 - 0.18}] [expr {$ring_x1 + 0.18}] [expr {$ring_y1 + 0.18}]

foreach track $tracks {
    lassign $track net y height
    if {$net eq "tail"} {
        via1 [expr {$ring_x0 + $ring_w / 2.0}] $y 0.6
        via1 [expr {$ring_x1 - $ring_w / 2.0}] $y 0.6
    }
}

# ---------------------------------------------------------------- ports
set port_y [expr {[dict get $row_y 2] + ([dict get $row_y 1] - [dict get $row_y 2]) / 2.0}]
set index 1
foreach {net layer x y} [list \
        tail metal2 -1.0 [dict get $row_y 2] \
        ga   metal3 [dict get $strap_x ga] $port_y \
        gb   metal3 [expr {$width - [dict get $strap_x ga]}] $port_y \
        da   metal3 [dict get $strap_x da] $port_y \
        db   metal3 [expr {$width - [dict get $strap_x da]}] $port_y] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make $index
    incr index
}

# ---------------------------------------------------------------- write
select top cell
foreach name [list $cell {*}[cellname list children $cell]] {
    writeall force $name
}
gds write $cell.gds
quit -noprompt
