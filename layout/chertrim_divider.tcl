# ------------------------------------------------------------------------------
# chertrim_divider.tcl    Feedback divider layout
# ------------------------------------------------------------------------------

set cell chertrim_divider

# ---------------------------------------------------------------- floor plan
# Distances in um. One row of fourteen vertical units, every unit drawn alike
# with a head at each end. Columns run left to right, dummies at both ends.
# Segments a (vout to mid), b (mid to fb) and c (fb to vss) are placed
# a b c c b a a b c c b a, so each has its centroid at the row's centre and
# every unit has a unit on either side.
set unit_w     5.73
set unit_l     197.2
set pitch      7.4
set map        {dummy_top a b c c b a a b c c b a dummy_bottom}

# Generator geometry: the unit's lower left corner sits this far from its
# centre, and its metal1 head runs from head_in to head_out above and below.
# The body is drawn 0.16 um short and each head is 2.16 um long.
set half_w     [expr {$unit_w / 2.0}]
set half_h     [expr {($unit_l - 0.16) / 2.0 + 2.16}]
set head_in    [expr {$half_h - 2.0}]
set head_out   [expr {$half_h - 0.06}]

set stub_w     0.5
set track_w    0.4
set track_gap  0.8
set ring_w     0.41
set ring_gap_x 2.0
set ring_gap_y 1.0

# Nodes of each segment from its upper end down
set segments {
    a {vout upper1 upper2 upper3 mid}
    b {mid middle1 middle2 middle3 fb}
    c {fb lower1 lower2 lower3 vss}
}

# Tracks above and below the row, nearest first
set tracks {
    top    {vout upper2 mid middle2 fb lower2 vss}
    bottom {upper1 upper3 middle1 middle3 lower1 lower3 vout vss}
}

# ---------------------------------------------------------------- helpers
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc track_y {side index} {
    global head_out track_gap
    set offset [expr {$head_out + 1.0 + $index * $track_gap}]
    return [expr {$side eq "top" ? $offset : -$offset}]
}

# ---------------------------------------------------------------- head nets
# Units alternate in direction along a segment, so the chain's joints fall
# on alternate ends and every joint joins two heads at the same end.
set heads {}
foreach {segment nodes} $segments {
    set count 0
    foreach column [lsearch -all -exact $map $segment] {
        set upper [lindex $nodes $count]
        set lower [lindex $nodes [expr {$count + 1}]]
        if {$count % 2 == 0} {
            dict set heads $column [list top $upper bottom $lower]
        } else {
            dict set heads $column [list top $lower bottom $upper]
        }
        incr count
    }
}
dict set heads 0 {top vout bottom vout}
dict set heads [expr {[llength $map] - 1}] {top vss bottom vss}

# ---------------------------------------------------------------- units
file delete -force $cell.mag
load $cell
cellname delete (UNNAMED)
units microns
snap internal

set column 0
foreach segment $map {
    set x [expr {$column * $pitch}]
    box values [um [expr {$x - $half_w}]] [um -$half_h] [um [expr {$x - $half_w}]] [um -$half_h]
    magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 xr_${segment}_c$column \
        w $unit_w l $unit_l guard 0
    incr column
}

# ---------------------------------------------------------------- stubs and tracks
# Every head's stub crosses all tracks of its side, so the heads see the same
# metal whichever track they land on.
set last   [expr {([llength $map] - 1) * $pitch}]
set left   [expr {-$half_w - $ring_gap_x}]
set right  [expr {$last + $half_w + $ring_gap_x}]

foreach side {top bottom} sign {1 -1} {
    set nets [dict get $tracks $side]
    set far [expr {abs([track_y $side [expr {[llength $nets] - 1}]]) + 0.3}]
    for {set column 0} {$column < [llength $map]} {incr column} {
        set x [expr {$column * $pitch}]
        set y0 [expr {$sign * $head_in}]
        set y1 [expr {$sign * $far}]
        rect metal1 [expr {$x - $stub_w / 2.0}] [expr {min($y0, $y1)}] \
            [expr {$x + $stub_w / 2.0}] [expr {max($y0, $y1)}]
        set net [dict get [dict get $heads $column] $side]
        via1 $x [track_y $side [lsearch -exact $nets $net]]
    }
    set index 0
    foreach net $nets {
        set y [track_y $side $index]
        set x0 [expr {$net eq "vss" ? $left - $ring_w : $left + 0.5}]
        set x1 [expr {$net eq "vss" ? $right + $ring_w : $right - 0.5}]
        rect metal2 $x0 [expr {$y - $track_w / 2.0}] $x1 [expr {$y + $track_w / 2.0}]
        incr index
    }
}

# The top dummy's lower head reaches vout by a strap outside the row
set strap_x [expr {-$half_w - 0.8}]
set strap_y0 [track_y bottom [lsearch -exact [dict get $tracks bottom] vout]]
set strap_y1 [track_y top [lsearch -exact [dict get $tracks top] vout]]
rect metal1 [expr {$strap_x - 0.2}] [expr {$strap_y0 - 0.13}] [expr {$strap_x + 0.2}] [expr {$strap_y1 + 0.13}]
via1 $strap_x $strap_y0
via1 $strap_x $strap_y1

# ---------------------------------------------------------------- substrate ring
# A p-tap ring ties the substrate under the units to vss, and the vss tracks
# land on its sides.
set ring_y1 [expr {[track_y top [expr {[llength [dict get $tracks top]] - 1}]] + 0.3 + $ring_gap_y + $ring_w}]
set ring_y0 [expr {[track_y bottom [expr {[llength [dict get $tracks bottom]] - 1}]] - 0.3 - $ring_gap_y - $ring_w}]
set ring_x0 [expr {$left - $ring_w}]
set ring_x1 [expr {$right + $ring_w}]

set sides [list \
    [list $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + $ring_w}]] \
    [list $ring_x0 [expr {$ring_y1 - $ring_w}] $ring_x1 $ring_y1] \
    [list $ring_x0 $ring_y0 $left $ring_y1] \
    [list $right $ring_y0 $ring_x1 $ring_y1]]
foreach side $sides {
    lassign $side x0 y0 x1 y1
    rect psd    $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    rect psc    [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect mcon   [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
}

foreach side {top bottom} {
    set y [track_y $side [lsearch -exact [dict get $tracks $side] vss]]
    via1 [expr {$ring_x0 + $ring_w / 2.0}] $y
    via1 [expr {$ring_x1 - $ring_w / 2.0}] $y
}

# ---------------------------------------------------------------- ports
set index 1
foreach net {vout fb vss} {
    set y [track_y top [lsearch -exact [dict get $tracks top] $net]]
    set x [expr {$left + 1.0}]
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal2
    port make $index
    incr index
}

# ---------------------------------------------------------------- write
select top cell
puts [format "%s: %.2f x %.2f um" $cell [box width] [box height]]
writeall force
gds write $cell
quit -noprompt
