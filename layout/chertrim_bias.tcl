# ------------------------------------------------------------------------------
# chertrim_bias.tcl    Reference, start-up and supply detector layout
# ------------------------------------------------------------------------------

set cell chertrim_bias
set ports {vin vss vref nbias pbias ntrim bias_ok vin_ok}

# ---------------------------------------------------------------- floor plan
# Distances in um. The cell is a stack of rows, each a line of devices with a
# bank of metal2 tracks below (sources, drains, lower heads) and one above
# (gates, upper heads). Nets that leave a bank climb to a metal3 strap of
# their own in a column of straps on the left; joints within one bank stay
# on short tracks of the bank. Rows from the bottom:
#   detector  supply detector divider
#   rcore     core and trim resistors, detector tail resistor
# The long resistors are snakes of the kit's generator, one device for each
# resistor of the schematic.
#   core      nbias units of the beta multiplier
#   nfet      trim amplifier, detector and output nfets
#   pfet      pbias line, trim amplifier, start-up and output pfets
#   mirror    lvt mirrors of the core and of the trim current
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
set nlvt  sky130_fd_pr__nfet_01v8_lvt
set nvt   sky130_fd_pr__nfet_03v3_nvt
set rhigh sky130_fd_pr__res_high_po

# Supply detector divider, one snake for each of XRT1 to XRT3 and for each
# half of XRB, placed T1 B T2 B T3 so both sides of the tap share a centroid.
# Devices stand at the finger pitch, so every finger inside the dummies has
# the same neighbours. A straight dummy's l is a finger less its 4.16 um of
# heads.
set upper_finger [snake_finger 471 11]
set lower_finger [snake_finger 287.02 7]
set detector_row [list \
    [list xrdl $rhigh 0.35 [expr {$upper_finger - 4.16}] {vss vss}] \
    [list xrt1 $rhigh 0.35 $upper_finger {rt1 vin} 11] \
    [list xrba $rhigh 0.35 $lower_finger {tap rb1} 7] \
    [list xrt2 $rhigh 0.35 $upper_finger {rt1 rt2} 11] \
    [list xrbb $rhigh 0.35 $lower_finger {rhys rb1} 7] \
    [list xrt3 $rhigh 0.35 $upper_finger {tap rt2} 11] \
    [list xrdr $rhigh 0.35 [expr {$upper_finger - 4.16}] {vss vss}] \
    [list xrh  $rhigh 0.35 27.4 {rhys vss}]]

# Core resistor between the two halves of the trim resistor, both of one
# kind and in one place, since the trim step follows their ratio. The
# detector's tail resistor follows as one snake.
set trim_finger [snake_finger 61.93 3]
set rcore_row [list \
    [list xrdc1 $rhigh 0.35 [expr {$trim_finger - 4.16}] {vss vss}] \
    [list xrtra $rhigh 0.35 $trim_finger {rtrim rtr} 3] \
    [list xrc   $rhigh 0.35 [snake_finger 54.43 3] {core vss} 3] \
    [list xrtrb $rhigh 0.35 $trim_finger {vss rtr} 3] \
    [list xrdc2 $rhigh 0.35 [expr {$trim_finger - 4.16}] {vss vss}] \
    [list xrtl  $rhigh 0.35 [snake_finger 1500 41] {vin tail} 41]]

# nbias units: the diode pair sits in the middle of the eight pairs of the
# degenerated side, so both sides of the core share a centroid, with a dummy
# at each end. The start-up copy stands at the left, the pbias copy at the
# right.
set core_row [list \
    [list xmns4 $nfet 2 2 {ns3 nbias vss}] \
    [list xmns3 $nfet 2 2 {ns2 nbias ns3}] \
    [list xmns2 $nfet 2 2 {ns1 nbias ns2}] \
    [list xmns1 $nfet 2 2 {sense nbias ns1}] \
    [list xdummy_n1 $nfet 2 2 {vss vss vss}]]
foreach pair {a c e g} {
    set upper [string toupper $pair]
    set lower [string toupper [format %c [expr {[scan $pair %c] + 1}]]]
    lappend core_row [list xmn2$upper $nfet 2 2 [list pgate nbias n2$pair]]
    lappend core_row [list xmn2$lower $nfet 2 2 [list n2$pair nbias core]]
}
lappend core_row [list xmn1a $nfet 2 2 {nbias nbias n1}]
lappend core_row [list xmn1b $nfet 2 2 {n1 nbias vss}]
foreach pair {i k m o} {
    set upper [string toupper $pair]
    set lower [string toupper [format %c [expr {[scan $pair %c] + 1}]]]
    lappend core_row [list xmn2$upper $nfet 2 2 [list pgate nbias n2$pair]]
    lappend core_row [list xmn2$lower $nfet 2 2 [list n2$pair nbias core]]
}
lappend core_row [list xdummy_n2 $nfet 2 2 {vss vss vss}]
lappend core_row [list xmnpa $nfet 2 2 {pbias nbias np}]
lappend core_row [list xmnpb $nfet 2 2 {np nbias vss}]

set nfet_row [list \
    [list xisn  $nfet 0.5 0.15 {okay sense vss}] \
    [list xmtc  $nlvt 8   2    {tmir tmir vss}] \
    [list xmtd  $nlvt 8   2    {tout tmir vss}] \
    [list xmtn  $nfet 8   8    {ntrim ntrim vss}] \
    [list xmtf  $nvt  1   0.5  {tdrn tout rtrim}] \
    [list xmcc  $nfet 2   2    {mirror mirror vss}] \
    [list xmcd  $nfet 2   2    {compare mirror vss}] \
    [list xmh   $nfet 2   0.5  {rhys low vss}] \
    [list xmg   $nfet 1   0.5  {supply compare vss}] \
    [list xibn  $nfet 0.5 0.15 {okayb okay vss}] \
    [list xion  $nfet 0.5 0.15 {bias_ok okayb vss}] \
    [list xiln  $nfet 0.5 0.15 {low supply vss}] \
    [list xivn  $nfet 0.5 0.15 {vin_ok low vss}]]

# Start-up devices first, beside the strap column, so the sense net stays short
set pfet_row [list \
    [list xmps  $lvt  5.33 8    {sense pgate vin}] \
    [list xisp  $pfet 1    0.15 {okay sense vin}] \
    [list xibp  $pfet 1    0.15 {okayb okay vin}] \
    [list xiop  $pfet 1    0.15 {bias_ok okayb vin}] \
    [list xmk1  $pfet 0.42 15   {sense okay pk1}] \
    [list xmk2  $pfet 0.42 15   {pk1 okay pk2}] \
    [list xmk3  $pfet 0.42 15   {pk2 okay pk3}] \
    [list xmk4  $pfet 0.42 15   {pk3 okay vin}] \
    [list xmj   $pfet 2    1    {nbias okay vin}] \
    [list xmppa $pfet 8    2    {pbias pbias pp}] \
    [list xmppb $pfet 8    2    {pp pbias vin}] \
    [list xmtt  $pfet 4    2    {ttail pbias vin}] \
    [list xmta  $lvt  8    4    {tmir vref ttail}] \
    [list xmtb  $lvt  8    4    {tout rtrim ttail}] \
    [list xmts  $pfet 2    2.3  {ntrim pbias vin}] \
    [list xmca  $lvt  4    2    {compare tap tail}] \
    [list xmcb  $lvt  4    2    {mirror vref tail}] \
    [list xmgl  $pfet 0.42 4    {supply vss vin}] \
    [list xilp  $pfet 1    0.15 {low supply vin}] \
    [list xivp  $pfet 1    0.15 {vin_ok low vin}]]

# Both lvt mirrors in one line between two dummies, every device with a
# device of its size on either side
set mirror_row [list \
    [list xdummy_p1 $lvt 16 8 {vin vin vin}] \
    [list xmtp  $lvt 16 8 {tdrn tdrn vin}] \
    [list xmtq  $lvt 16 8 {ntrim tdrn vin}] \
    [list xmpd  $lvt 16 8 {pgate pgate vin}] \
    [list xmpm  $lvt 16 8 {nbias pgate vin}] \
    [list xdummy_p2 $lvt 16 8 {vin vin vin}]]

# name, tap type and body net, device gap, devices
set rows [list \
    [list detector p vss $finger_space $detector_row] \
    [list rcore    p vss $finger_space $rcore_row] \
    [list core     p vss 1.0 $core_row] \
    [list nfet     p vss 1.2 $nfet_row] \
    [list pfet     n vin 1.0 $pfet_row] \
    [list mirror   n vin 1.0 $mirror_row]]
set upper_tap_rows {core nfet pfet mirror}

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
set strapped $ports
dict for {net banks} $banks_of {
    if {[llength [lsort -unique $banks]] > 1 && $net ni $strapped} {
        lappend strapped $net
    }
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
        dict for {net range} $span {
            lassign $range x0 x1
            if {$net in $strapped} {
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
    # MOS rows get a second strip along their top. Gate stubs cross it on
    # metal1, so it carries li only and meets the lower strip at the left.
    set well_top [expr {[dict get $row_high $name] + 0.2}]
    if {$name in $upper_tap_rows} {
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

# ---------------------------------------------------------------- capacitors
# The MIM capacitors stand in a column right of the mirror row, near the
# start-up devices, so the sense net stays short. A top
# plate runs to its strap on metal4 from its left edge, a bottom plate from
# the metal4 strip on its right, up and over the top.
set caps {
    xcsn  3   sense vin
    xctc  10  tout  vss
}
set cap_x [expr {[dict get $row_right mirror] + 12.0}]
set cap_low [dict get $row_base mirror]
foreach {instance size top bottom} $caps {
    set half [expr {$size / 2.0}]
    set cap_y [expr {$cap_low + $half + 0.2}]
    box values [um [expr {$cap_x - $half - 0.93}]] [um [expr {$cap_y - $half - 0.2}]] \
        [um [expr {$cap_x - $half - 0.93}]] [um [expr {$cap_y - $half - 0.2}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $size l $size

    set x [strap_x $top]
    rect metal4 [expr {$x - 0.25}] [expr {$cap_y - 0.5}] [expr {$cap_x - $half}] [expr {$cap_y + 0.5}]
    via3 $x $cap_y
    dict lappend strap_ends $top $cap_y

    set x [strap_x $bottom]
    set y [expr {$cap_y + $half + 1.7}]
    rect metal4 [expr {$cap_x + $half + 0.43}] [expr {$cap_y + $half}] \
        [expr {$cap_x + $half + 0.91}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$cap_x + $half + 0.91}] [expr {$y + 0.3}]
    via3 $x $y
    dict lappend strap_ends $bottom $y
    set cap_low [expr {$y + 3.0}]
}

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
