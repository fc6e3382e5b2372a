# ------------------------------------------------------------------------------
# chertrim_pgood.tcl    Brown-out flag layout
# ------------------------------------------------------------------------------

set cell chertrim_pgood
set ports {vin vss vsense vref pbias ntrim ready vin_ok ref_ok in_band pgood}

# ---------------------------------------------------------------- floor plan
# Distances in um. The cell is a stack of rows, each a line of devices with a
# bank of metal2 tracks below (sources, drains, lower heads) and one above
# (gates, upper heads). Nets that leave a bank climb to a metal3 strap of
# their own in a column of straps on the left; joints within one bank stay
# on short tracks of the bank. Rows from the bottom:
#   sense   sense divider, hysteresis resistor, pgood pull-down
#   pair_b  comparator pair, lower row
#   pair_a  comparator pair, upper row
#   nfet    comparator load and gain stage, filter, gates
#   pfet    tail, gain stage load, filter, gates
# The pair's drains (cmirror) load the comparator's slowest node, so the pair
# sits next to its load row, and the filter's nodes stay between the two
# transistor rows of the output stage.
set track_pitch  0.7
set track_w      0.3
set bank_gap     1.0
set row_gap      2.5
set strap_pitch  0.8
set strap_w      0.4
set stub_w       0.23
set tap_half     0.205

# ---------------------------------------------------------------- helpers
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Horizontal tap strip: diffusion, contacts and li, with mcon unless the
# strip runs under metal1 of other nets
proc tap_strip {type x0 x1 y {mcon 1}} {
    global tap_half
    set diff [expr {$type eq "n" ? "nsd" : "psd"}]
    set contact [expr {$type eq "n" ? "nsc" : "psc"}]
    rect $diff   $x0 [expr {$y - $tap_half}] $x1 [expr {$y + $tap_half}]
    rect locali  [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    if {$mcon} {
        rect mcon [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    }
}

# ---------------------------------------------------------------- device geometry
# Offsets from a device's reference point as the kit's generators draw it
# (no guard ring, one gate contact on top). A transistor's reference is the
# lower edge of its channel at the gate's centre, a resistor's its centre.
# A snake resistor has an odd count of fingers nx, each l long with its
# heads; its first head is at the bottom of the left finger, its last at the
# top of the right one.
set finger_space 0.48

proc model_kind {model {nx 1}} {
    if {[string match *res_* $model]} { return [expr {$nx > 1 ? "snake" : "res"}] }
    if {[string match *pfet* $model]} { return pfet }
    return nfet
}

proc snake_width {w nx} {
    global finger_space
    return [expr {($nx - 1) * ($w + $finger_space) + $w}]
}

# Finger length of a 0.35 um snake that Magic extracts as one device of the
# given length. Each finger counts 0.13 um more than drawn and the two heads
# 4.29 um less in all, as measured on the kit's generator.
proc snake_finger {length nx} {
    return [expr {round((($length + 4.29) / $nx - 0.13) * 100) / 100.0}]
}

# Lower left corner of the generator's cell
proc device_corner {model w l {nx 1}} {
    switch [model_kind $model $nx] {
        pfet  { return [list [expr {-$l / 2.0 - 0.47}] -0.31] }
        nfet  { return [list [expr {-$l / 2.0 - 0.29}] -0.13] }
        res   {
            set half_h [expr {($l - 0.16) / 2.0 + 2.16}]
            return [list [expr {-$w / 2.0}] [expr {-$half_h}]]
        }
        snake { return [list [expr {-[snake_width $w $nx] / 2.0}] [expr {-$l / 2.0}]] }
    }
}

# Width a device takes in its row
proc device_width {model w l {nx 1}} {
    switch [model_kind $model $nx] {
        pfet  { return [expr {$l + 0.94}] }
        nfet  { return [expr {$l + 0.58}] }
        res   { return $w }
        snake { return [snake_width $w $nx] }
    }
}

# Terminals as {net x y side}: a stub runs from x,y to the bank on that side
proc device_terminals {model w l nets {nx 1}} {
    switch [model_kind $model $nx] {
        res {
            lassign $nets upper lower
            set half_h [expr {($l - 0.16) / 2.0 + 2.16}]
            return [list \
                [list $upper 0 [expr {$half_h - 1.0}] top] \
                [list $lower 0 [expr {-$half_h + 1.0}] bottom]]
        }
        snake {
            lassign $nets upper lower
            set end_x [expr {([snake_width $w $nx] - $w) / 2.0}]
            return [list \
                [list $upper $end_x [expr {$l / 2.0 - 1.0}] top] \
                [list $lower -$end_x [expr {-$l / 2.0 + 1.0}] bottom]]
        }
        default {
            lassign $nets drain gate source
            set gate_y [expr {$w + ([model_kind $model] eq "pfet" ? 0.3 : 0.26)}]
            set side_x [expr {$l / 2.0 + 0.145}]
            return [list \
                [list $drain  [expr {-$side_x}] [expr {$w / 2.0}] bottom] \
                [list $gate   0 $gate_y top] \
                [list $source $side_x [expr {$w / 2.0}] bottom]]
        }
    }
}

# Top and bottom of a device about its reference
proc device_span {model w l {nx 1}} {
    switch [model_kind $model $nx] {
        res {
            set half_h [expr {($l - 0.16) / 2.0 + 2.16}]
            return [list [expr {-$half_h}] $half_h]
        }
        snake { return [list [expr {-$l / 2.0}] [expr {$l / 2.0}]] }
        pfet  { return [list -0.31 [expr {$w + 0.5}]] }
        nfet  { return [list -0.13 [expr {$w + 0.44}]] }
    }
}

# A snake's heads get li, contacts and metal1 as the straight generator
# draws them, since the snake generator leaves its heads bare.
proc snake_heads {x0 y0 w l nx} {
    set x1 [expr {$x0 + [snake_width $w $nx] - $w}]
    foreach {x y} [list $x0 $y0 $x1 [expr {$y0 + $l - 2.16}]] {
        set middle [expr {$x + $w / 2.0}]
        rect locali $x $y [expr {$x + $w}] [expr {$y + 2.16}]
        rect mcon   [expr {$middle - 0.095}] [expr {$y + 0.085}] [expr {$middle + 0.095}] [expr {$y + 2.07}]
        rect metal1 [expr {$middle - 0.125}] [expr {$y + 0.025}] [expr {$middle + 0.125}] [expr {$y + 2.135}]
    }
}

# ---------------------------------------------------------------- devices
set pfet  sky130_fd_pr__pfet_01v8
set lvt   sky130_fd_pr__pfet_01v8_lvt
set nfet  sky130_fd_pr__nfet_01v8
set rhigh sky130_fd_pr__res_high_po

# Sense divider, two chains placed S B S S B ... about the centre unit, so
# the upper (19) and lower (10) parts of the tap ratio share a centroid. The
# units alternate in direction along a chain, so its joints fall on
# alternate ends.
set half_pattern {S B S S B S S B S S B S S B}
set pattern [concat $half_pattern S [lreverse $half_pattern]]
set chains [dict create \
    S [concat vsense [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18} {set _ s$k}] tap] \
    B [concat tap [lmap k {1 2 3 4 5 6 7 8 9} {set _ b$k}] hys]]
set count {S 0 B 0}

proc chain_unit {nodes k} {
    set a [lindex $nodes $k]
    set b [lindex $nodes [expr {$k + 1}]]
    return [expr {$k % 2 == 0 ? [list $a $b] : [list $b $a]}]
}

set sense_row [list [list xrdl $rhigh 0.69 40 {vss vss}]]
foreach part $pattern {
    set k [dict get $count $part]
    set names [dict create S xrs B xrb]
    lappend sense_row [list [dict get $names $part][expr {$k + 1}] $rhigh 0.69 40 \
        [chain_unit [dict get $chains $part] $k]]
    dict incr count $part
}
lappend sense_row [list xrdr $rhigh 0.69 40 {vss vss}]
lappend sense_row [list xrh $rhigh 0.69 3.7 {hys vss}]

# 1 MOhm pull-down as one snake, as tall as the divider units
lappend sense_row [list xrpd $rhigh 0.35 [snake_finger 1000 23] {pgood vss} 23]

set nfet_row [list \
    [list xmld  $nfet 2   8    {cdiode cdiode vss}] \
    [list xmlm  $nfet 2   8    {cmirror cdiode vss}] \
    [list xmgn  $nfet 2   8    {above cmirror vss}] \
    [list xmh   $nfet 4   0.15 {hys band_n vss}] \
    [list xian  $nfet 0.5 0.15 {band_n above vss}] \
    [list xibn  $nfet 0.5 0.15 {in_band band_n vss}] \
    [list xmfs  $nfet 1   0.15 {hold band_n fsink}] \
    [list xmfi  $nfet 2   16   {fsink ntrim vss}] \
    [list xcf   $nfet 10  8    {vss hold vss}] \
    [list xihn  $nfet 0.5 0.15 {held_n hold vss}] \
    [list xign  $nfet 0.5 0.15 {held held_n vss}] \
    [list xnn1  $nfet 1   0.15 {pgood_n ready n1}] \
    [list xnn2  $nfet 1   0.15 {n1 vin_ok n2}] \
    [list xnn3  $nfet 1   0.15 {n2 ref_ok n3}] \
    [list xnn4  $nfet 1   0.15 {n3 held vss}] \
    [list xon   $nfet 1   0.15 {pgood pgood_n vss}]]

set pfet_row [list \
    [list xmt   $pfet 4   2    {ctail pbias vin}] \
    [list xmgp  $pfet 4   4    {above pbias vin}] \
    [list xiap  $pfet 1   0.15 {band_n above vin}] \
    [list xibp  $pfet 1   0.15 {in_band band_n vin}] \
    [list xmfc  $pfet 1   0.15 {hold band_n vin}] \
    [list xihp  $pfet 1   0.15 {held_n hold vin}] \
    [list xigp  $pfet 1   0.15 {held held_n vin}] \
    [list xnp1  $pfet 1   0.15 {pgood_n ready vin}] \
    [list xnp2  $pfet 1   0.15 {pgood_n vin_ok vin}] \
    [list xnp3  $pfet 1   0.15 {pgood_n ref_ok vin}] \
    [list xnp4  $pfet 1   0.15 {pgood_n held vin}] \
    [list xop   $pfet 2   0.15 {pgood pgood_n vin}]]

# Comparator pair: A (tap) and B (vref) as ABBAABBA over BAABBAAB, so both
# sides share a centroid in x and y, with a dummy at each end of a row.
proc pair_row {pattern} {
    global lvt
    set row [list [list xdummy_[incr ::dummies] $lvt 8 4 {vin vin vin}]]
    foreach side $pattern {
        set k [incr ::pair_count($side)]
        if {$side eq "A"} {
            lappend row [list xma$k $lvt 8 4 {cmirror tap ctail}]
        } else {
            lappend row [list xmb$k $lvt 8 4 {cdiode vref ctail}]
        }
    }
    lappend row [list xdummy_[incr ::dummies] $lvt 8 4 {vin vin vin}]
    return $row
}
set dummies 0
array set pair_count {A 0 B 0}
set pair_a [pair_row {A B B A A B B A}]
set pair_b [pair_row {B A A B B A A B}]

# name, tap type and body net, device gap, devices
set rows [list \
    [list sense  p vss 1.3 $sense_row] \
    [list pair_b n vin 1.0 $pair_b] \
    [list pair_a n vin 1.0 $pair_a] \
    [list nfet   p vss 1.0 $nfet_row] \
    [list pfet   n vin 1.0 $pfet_row]]

# ---------------------------------------------------------------- placement in x
# Devices sit in a line from x = 0, each at its reference point.
set places {}
set terminals {}
foreach row $rows {
    lassign $row name tap body gap devices
    set x 0.0
    set row_terminals {}
    foreach device $devices {
        lassign $device instance model w l nets nx
        if {$nx eq ""} { set nx 1 }
        set width [device_width $model $w $l $nx]
        set center [expr {$x + $width / 2.0}]
        dict set places $name $instance $center
        foreach terminal [device_terminals $model $w $l $nets $nx] {
            lassign $terminal net dx dy side
            lappend row_terminals [list $net [expr {$center + $dx}] $dy $side]
        }
        set x [expr {$x + $width + $gap}]
    }
    dict set terminals $name $row_terminals
    dict set row_right $name [expr {$x - $gap}]
}

# ---------------------------------------------------------------- nets with straps
# A port, or a net seen in more than one bank, gets a strap.
set banks_of {}
dict for {name row_terminals} $terminals {
    foreach terminal $row_terminals {
        lassign $terminal net x y side
        dict lappend banks_of $net $name/$side
    }
}
set inner {}
dict for {net banks} $banks_of {
    if {[llength [lsort -unique $banks]] > 1 && $net ni $ports} {
        lappend inner $net
    }
}

# Column order of the straps, which the bank tracks follow too. A node and
# the inverter or gain stage that reads it must not run side by side, since
# the coupling then acts as a Miller capacitance and slows the flag. A net
# that holds still during a fall stands between every two straps that move,
# and a bank leaves an empty level between two moving tracks.
set order {
    vin cmirror vss above vref band_n pbias hold ntrim held_n ready ctail
    vin_ok cdiode ref_ok held vsense pgood_n in_band tap pgood hys
}
set moving {cmirror cdiode ctail above band_n hold held_n held pgood_n in_band tap}
set strapped {}
foreach net $order {
    if {$net in $ports || $net in $inner} { lappend strapped $net }
}
foreach net [concat $ports $inner] {
    if {$net ni $strapped} { lappend strapped $net }
}
set strap_left -[expr {[llength $strapped] * $strap_pitch + 2.0}]
proc strap_x {net} {
    global strapped strap_left strap_pitch
    return [expr {$strap_left + [lsearch -exact $strapped $net] * $strap_pitch}]
}

# ---------------------------------------------------------------- track levels
# Strapped nets take a level each, nearest the devices first; the joints of
# one bank share levels where their spans do not overlap.
set levels {}
set spans {}
dict for {name row_terminals} $terminals {
    foreach side {top bottom} {
        set span {}
        foreach terminal $row_terminals {
            lassign $terminal net x y terminal_side
            if {$terminal_side ne $side} { continue }
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] x0 x1
                dict set span $net [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
            } else {
                dict set span $net [list $x $x]
            }
        }
        set level 0
        set local {}
        set by_strap [lsort -command {apply {{a b} {
            expr {[lsearch -exact $::strapped $a] - [lsearch -exact $::strapped $b]}}}} [dict keys $span]]
        set last_moving 0
        foreach net $by_strap {
            set range [dict get $span $net]
            lassign $range x0 x1
            if {$net in $strapped} {
                # an empty level between two moving nets
                set is_moving [expr {$net in $moving}]
                if {$is_moving && $last_moving} { incr level }
                set last_moving $is_moving
                dict set levels $name/$side/$net $level
                dict set spans $name/$side/$net [list [strap_x $net] [expr {$x1 + 0.2}]]
                incr level
            } else {
                lappend local [list $net [expr {$x0 - 0.2}] [expr {$x1 + 0.2}]]
            }
        }
        set ends {}
        foreach joint [lsort -real -index 1 $local] {
            lassign $joint net x0 x1
            set chosen -1
            for {set k 0} {$k < [llength $ends]} {incr k} {
                if {[lindex $ends $k] < $x0 - 0.5} { set chosen $k; break }
            }
            if {$chosen < 0} {
                set chosen [llength $ends]
                lappend ends $x1
            } else {
                lset ends $chosen $x1
            }
            dict set levels $name/$side/$net [expr {$level + $chosen}]
            dict set spans $name/$side/$net [list $x0 $x1]
        }
        dict set depth $name/$side [expr {$level + [llength $ends]}]
    }
}

# ---------------------------------------------------------------- placement in y
# Each row's reference line, with its banks and tap strip about it.
set y 0.0
foreach row $rows {
    lassign $row name tap body gap devices
    set low 0.0
    set high 0.0
    foreach device $devices {
        lassign $device instance model w l nets nx
        if {$nx eq ""} { set nx 1 }
        lassign [device_span $model $w $l $nx] bottom top
        set low [expr {min($low, $bottom)}]
        set high [expr {max($high, $top)}]
    }
    set bottom_depth [dict get $depth $name/bottom]
    set top_depth [dict get $depth $name/top]
    set first_bottom [expr {$low - $bank_gap}]
    set tap_offset [expr {$first_bottom - $bottom_depth * $track_pitch - 0.8}]
    set base [expr {$y - $tap_offset + $tap_half + 0.5}]
    dict set row_base $name $base
    dict set row_low $name [expr {$base + $low}]
    dict set row_high $name [expr {$base + $high}]
    dict set tap_y $name [expr {$base + $tap_offset}]
    dict set first_track $name/bottom [expr {$base + $first_bottom}]
    dict set first_track $name/top [expr {$base + $high + $bank_gap}]
    set y [expr {$base + $high + $bank_gap + $top_depth * $track_pitch + $row_gap}]
}
set cell_top $y

proc track_y {name side level} {
    global first_track track_pitch
    set first [dict get $first_track $name/$side]
    return [expr {$side eq "top" ? $first + $level * $track_pitch : $first - $level * $track_pitch}]
}

# ---------------------------------------------------------------- devices
file delete -force $cell.mag
load $cell
cellname delete (UNNAMED)
units microns
snap internal

foreach row $rows {
    lassign $row name tap body gap devices
    set base [dict get $row_base $name]
    foreach device $devices {
        lassign $device instance model w l nets nx
        if {$nx eq ""} { set nx 1 }
        set center [dict get $places $name $instance]
        lassign [device_corner $model $w $l $nx] dx dy
        set x0 [expr {$center + $dx}]
        set y0 [expr {$base + $dy}]
        box values [um $x0] [um $y0] [um $x0] [um $y0]
        set width [string map {. p} [format %.2f $w]]
        switch [model_kind $model $nx] {
            res {
                magic::gencell sky130::${model}_$width $instance w $w l $l guard 0
            }
            snake {
                magic::gencell sky130::${model}_$width $instance w $w l $l nx $nx snake 1 guard 0
                snake_heads $x0 $y0 $w $l $nx
            }
            default {
                magic::gencell sky130::$model $instance w $w l $l nf 1 guard 0 topc 1 botc 0
            }
        }
    }
}

# ---------------------------------------------------------------- stubs, tracks, straps
set strap_ends {}
dict for {name row_terminals} $terminals {
    set base [dict get $row_base $name]
    foreach terminal $row_terminals {
        lassign $terminal net x dy side
        set y0 [expr {$base + $dy}]
        set far [track_y $name $side [expr {[dict get $depth $name/$side] - 1}]]
        set far [expr {$side eq "top" ? $far + 0.2 : $far - 0.2}]
        rect metal1 [expr {$x - $stub_w / 2.0}] $y0 [expr {$x + $stub_w / 2.0}] $far
        via1 $x [track_y $name $side [dict get $levels $name/$side/$net]]
    }
}
dict for {key level} $levels {
    lassign [split $key /] name side net
    set y [track_y $name $side $level]
    lassign [dict get $spans $key] x0 x1
    rect metal2 $x0 [expr {$y - $track_w / 2.0}] $x1 [expr {$y + $track_w / 2.0}]
    if {$net in $strapped} {
        via2 [strap_x $net] $y
        dict lappend strap_ends $net $y
    }
}

# ---------------------------------------------------------------- taps and wells
foreach row $rows {
    lassign $row name tap body gap devices
    set y [dict get $tap_y $name]
    set right [expr {[dict get $row_right $name] + 0.5}]
    tap_strip $tap -0.5 $right $y
    set x [strap_x $body]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    via1 $x $y
    via2 $x $y
    dict lappend strap_ends $body $y
    # The wide devices lie beyond latch-up reach of the lower strip, so the
    # transistor rows get a second strip along their top. Gate stubs cross
    # it on metal1, so it carries li only and meets the lower strip at the
    # left.
    set well_top [expr {[dict get $row_high $name] + 0.2}]
    if {$name in {nfet pfet}} {
        set upper [expr {[dict get $row_high $name] + 0.45}]
        tap_strip $tap -0.8 $right $upper 0
        rect locali -0.8 [expr {$upper - 0.17}] -0.2 [expr {$upper + 0.17}]
        rect mcon -0.6 [expr {$upper - 0.085}] -0.43 [expr {$upper + 0.085}]
        rect metal1 -0.66 [expr {$y - 0.15}] -0.37 [expr {$upper + 0.15}]
        set well_top [expr {$upper + $tap_half + 0.2}]
    }
    if {$tap eq "n"} {
        rect nwell -1.0 [expr {$y - $tap_half - 0.2}] [expr {$right + 0.5}] $well_top
    }
}

# ---------------------------------------------------------------- speed-up capacitor
# XCS sits right of the sense row. Its top plate (vsense) and the metal4
# strip of its bottom plate (tap) run to their straps on metal4.
set cap_x [expr {[dict get $row_right sense] + 10.0}]
set cap_y [dict get $row_base sense]
box values [um [expr {$cap_x - 7.93}]] [um [expr {$cap_y - 7.2}]] \
    [um [expr {$cap_x - 7.93}]] [um [expr {$cap_y - 7.2}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcs w 14 l 14

set x [strap_x vsense]
rect metal4 [expr {$x - 0.2}] [expr {$cap_y - 0.5}] [expr {$cap_x - 7.0}] [expr {$cap_y + 0.5}]
via3 $x $cap_y
dict lappend strap_ends vsense $cap_y

set x [strap_x tap]
set y [expr {$cap_y + 8.7}]
rect metal4 [expr {$cap_x + 7.43}] [expr {$cap_y + 7.0}] [expr {$cap_x + 7.91}] [expr {$y + 0.3}]
rect metal4 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$cap_x + 7.91}] [expr {$y + 0.3}]
via3 $x $y
dict lappend strap_ends tap $y

# ---------------------------------------------------------------- straps and ports
foreach net $strapped {
    set x [strap_x $net]
    set ends [lsort -real [dict get $strap_ends $net]]
    set y0 [expr {[lindex $ends 0] - 0.2}]
    set y1 [expr {max([lindex $ends end] + 0.2, $y0 + 1.0)}]
    rect metal3 [expr {$x - $strap_w / 2.0}] $y0 [expr {$x + $strap_w / 2.0}] $y1
    dict set strap_mid $net [expr {($y0 + $y1) / 2.0}]
}

set index 1
foreach net $ports {
    set x [strap_x $net]
    set y [dict get $strap_mid $net]
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal3
    port make $index
    incr index
}

# ---------------------------------------------------------------- write
select top cell
puts [format "%s: %.2f x %.2f um" $cell [box width] [box height]]
writeall force
gds write $cell
quit -noprompt
