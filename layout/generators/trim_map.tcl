# ------------------------------------------------------------------------------
# trim_map.tcl    Placement map and unit device of the trim array
# ------------------------------------------------------------------------------

namespace eval trim_map {
    variable grid   8
    variable model  sky130_fd_pr__pfet_01v8
    variable width  1
    variable length 16
}

# ---------------------------------------------------------------- placement
# Every bit except bit 0 and the spare owns whole point-symmetric pairs of
# cells, so its centroid is the array centre. Bit 5 takes the odd
# checkerboard, the other bits share the even one in ruler order outward.
proc trim_map::place_units {grid} {
    set centre [expr {($grid - 1) / 2.0}]
    set pairs  {}
    for {set r 0} {$r < $grid} {incr r} {
        for {set c 0} {$c < $grid} {incr c} {
            set mirror_r [expr {$grid - 1 - $r}]
            set mirror_c [expr {$grid - 1 - $c}]
            if {$r * $grid + $c >= $mirror_r * $grid + $mirror_c} continue
            if {($r + $c) % 2 == 1} {
                dict set map $r,$c 5
                dict set map $mirror_r,$mirror_c 5
                continue
            }
            set distance [expr {hypot($r - $centre, $c - $centre)}]
            set angle    [expr {atan2($r - $centre, $c - $centre)}]
            lappend pairs [list $distance $angle $r $c $mirror_r $mirror_c]
        }
    }
    set pairs [lsort -real -index 1 $pairs]
    set pairs [lsort -real -index 0 $pairs]

    set centre_pair [lindex $pairs 0]
    dict set map [lindex $centre_pair 2],[lindex $centre_pair 3] 0
    dict set map [lindex $centre_pair 4],[lindex $centre_pair 5] half

    set ruler {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
    foreach pair [lrange $pairs 1 end] bit $ruler {
        lassign $pair distance angle r c mirror_r mirror_c
        dict set map $r,$c $bit
        dict set map $mirror_r,$mirror_c $bit
    }
    return $map
}

# ---------------------------------------------------------------- checks
proc trim_map::check_map {map grid} {
    set centre [expr {($grid - 1) / 2.0}]
    foreach bit {0 1 2 3 4 5 half} {
        set count 0
        set sum_r 0.0
        set sum_c 0.0
        dict for {cell owner} $map {
            if {$owner ne $bit} continue
            lassign [split $cell ,] r c
            incr count
            set sum_r [expr {$sum_r + $r}]
            set sum_c [expr {$sum_c + $c}]
        }
        set expected [expr {$bit eq "half" ? 1 : 1 << $bit}]
        if {$count != $expected} {
            error "bit $bit has $count units, expected $expected"
        }
        if {$bit ni {0 half}} {
            if {abs($sum_r / $count - $centre) > 1e-9 || abs($sum_c / $count - $centre) > 1e-9} {
                error "bit $bit is off centre"
            }
        }
    }
}

# ---------------------------------------------------------------- unit device
# Model, size and junctions of one unit, as a SPICE device tail. The gate line
# replicas use it too, so the mirror ratio holds at every corner.
proc trim_map::unit_device {} {
    variable model
    variable width
    variable length
    set area      [format %.4g [expr {0.29 * $width}]]
    set perimeter [format %.4g [expr {2.0 * ($width + 0.29)}]]
    return "$model w=$width l=$length as=$area ad=$area ps=$perimeter pd=$perimeter"
}

# ---------------------------------------------------------------- net names
# Drain net of the unit that a map entry names
proc trim_map::drain_net {owner} {
    return [expr {$owner eq "half" ? "half" : "b$owner"}]
}

# Checked map of the array
proc trim_map::map {} {
    variable grid
    set map [place_units $grid]
    check_map $map $grid
    return $map
}
