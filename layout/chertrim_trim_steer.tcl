# ------------------------------------------------------------------------------
# chertrim_trim_steer.tcl    Trim DAC steering and gate-line driver layout
# ------------------------------------------------------------------------------

set cell  chertrim_trim_steer
set ports {vin vss fold_a fold_b cal trim5 trim4 trim3 trim2 trim1 trim0 ntrim gate
           b5 b4 b3 b2 b1 b0 half}

# ---------------------------------------------------------------- floor plan
# Each row holds devices of one type with their diffusion tops aligned and
# every gate contacted below. Source and drain stripes rise on metal1 to a
# channel of metal2 tracks above the row, gates drop to a channel below, and
# metal3 spines left of the rows join a net's tracks. A tap column stands in
# every gap, so each device sees the same neighbours on both sides.
#
# A device is {name model finger_w l nf stripe_nets gate_net}, stripes from
# left to right. Dummies have every terminal on the row's body net.

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set bits {5 4 3 2 1 0}

# Gate-line replicas, each drawn as an array unit in its own diffusion
set replicas {}
for {set k 1} {$k <= 106} {incr k} {
    lappend replicas [list xgate_d$k $pfet 1 16 1 {gate vin} gate]
}
set rows {}
for {set first 0} {$first < 106} {incr first 6} {
    lappend rows p [lrange $replicas $first [expr {$first + 5}]]
}

# Bit drivers: trim to the b switch gate, then to the a switch gate
set drivers_p {}
set drivers_n {}
foreach bit $bits {
    lappend drivers_p [list xinv${bit}b_p $pfet 1 0.15 1 [list t${bit}b vin] trim$bit]
    lappend drivers_p [list xinv${bit}_p  $pfet 1 0.15 1 [list t$bit vin]    t${bit}b]
    lappend drivers_n [list xinv${bit}b_n $nfet 0.42 0.15 1 [list t${bit}b vss] trim$bit]
    lappend drivers_n [list xinv${bit}_n  $nfet 0.42 0.15 1 [list t$bit vss]    t${bit}b]
}
lappend drivers_p [list xinvcb_p $pfet 1 0.15 1 {calb vin} cal]
lappend drivers_p [list xinvc_p  $pfet 1 0.15 1 {calp vin} calb]
lappend drivers_n [list xinvcb_n $nfet 0.42 0.15 1 {calb vss} cal]
lappend drivers_n [list xinvc_n  $nfet 0.42 0.15 1 {calp vss} calb]
lappend drivers_n [list xgate_snk $nfet 8 8 1 {gate vss} ntrim]

# Steering switches: the a and b switch of a bit side by side in the same
# orientation, and a dummy at each end of the row.
set switches [list [list xdummy_sw1 $nfet 1 0.5 1 {vss vss} vss]]
foreach bit $bits {
    lappend switches [list xsteer${bit}_a $nfet 1 0.5 1 [list b$bit fold_a] t$bit]
    lappend switches [list xsteer${bit}_b $nfet 1 0.5 1 [list b$bit fold_b] t${bit}b]
}
lappend switches [list xspare_b   $nfet 1 0.5 1 {half fold_b} calp]
lappend switches [list xspare_d   $nfet 1 0.5 1 {half vss}    calb]
lappend switches [list xdummy_sw2 $nfet 1 0.5 1 {vss vss}     vss]

lappend rows p $drivers_p n $drivers_n n $switches

# ---------------------------------------------------------------- rules (um)
set tap_w        0.41
set tap_space    0.4
set track_pitch  0.6
set track_w      0.3
set spine_pitch  1.0
set spine_w      0.5
set channel_gap  0.9

# Offsets of a generated device from its bounding box: the PMOS box is its
# own n-well, 0.18 um beyond the diffusion and 0.31 um above it.
set box_left   {n 0.0  p 0.18}
set box_top    {n 0.13 p 0.31}
set gate_pad   {n 0.275 p 0.32}
set body_net   {n vss p vin}
set tap_layers {n {psubdiff psc} p {nsubdiff nsc}}

# ---------------------------------------------------------------- helpers
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# Via1 on a metal1 riser; the riser runs on past it, and the track carries
# the wider metal2 enclosure east and west.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.15}] [expr {$x + 0.18}] [expr {$y + 0.15}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}]  [expr {$y - 0.15}] [expr {$x + 0.2}]  [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.2}]  [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc riser {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
}

# Tap column: diffusion, contacts and metal1 up to the top edge
proc tap {kind x0 y0 x1 y1} {
    global tap_layers
    lassign [dict get $tap_layers $kind] diffusion contact
    set cx [expr {($x0 + $x1) / 2.0}]
    rect $diffusion $x0 $y0 $x1 $y1
    rect locali  [expr {$cx - 0.085}] [expr {$y0 + 0.04}] [expr {$cx + 0.085}] [expr {$y1 - 0.04}]
    rect $contact [expr {$cx - 0.085}] [expr {$y0 + 0.12}] [expr {$cx + 0.085}] [expr {$y1 - 0.12}]
    rect mcon    [expr {$cx - 0.085}] [expr {$y0 + 0.12}] [expr {$cx + 0.085}] [expr {$y1 - 0.12}]
    rect metal1  [expr {$cx - 0.145}] [expr {$y0 + 0.06}] [expr {$cx + 0.145}] [expr {$y1 - 0.06}]
}

# Place a device with its diffusion's upper left corner at x, y_top and
# return the x of its stripes and gate fingers and the y of its gate pads.
proc place {kind device x y_top} {
    global box_left box_top gate_pad
    lassign $device name model finger_w l nf
    box values [grid [expr {$x - [dict get $box_left $kind]}]]um 0um \
        [grid [expr {$x - [dict get $box_left $kind]}]]um 0um
    magic::gencell sky130::$model $name w $finger_w l $l nf $nf m 1 guard 0 topc 0 botc 1
    select cell $name
    set shift [grid [expr {$y_top + [dict get $box_top $kind] - [lindex [box values] 3]}]]
    if {$shift > 0} {
        move n ${shift}um
    } elseif {$shift < 0} {
        move s [expr {-$shift}]um
    }
    select clear

    set pitch [expr {$l + 0.29}]
    set stripes {}
    set fingers {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x + 0.145 + $k * $pitch}]
        if {$k < $nf} {
            lappend fingers [expr {$x + 0.145 + ($k + 0.5) * $pitch}]
        }
    }
    set pad_y [expr {$y_top - $finger_w - [dict get $gate_pad $kind]}]
    return [list $stripes $fingers $pad_y [expr {$x + 0.29 + $nf * $pitch}]]
}

# ---------------------------------------------------------------- devices
file delete -force $cell.mag
load $cell
cellname delete (UNNAMED)
units microns
snap internal

# Each channel is {nets pins}, a pin being {net x end_y}: the riser runs
# from end_y to the net's track.
set channels {}
set y_cursor 0.0
set x_right  0.0

foreach {kind devices} $rows {
    set body [dict get $body_net $kind]

    # nets of the row's two channels, in order of first use
    set upper_nets [list $body]
    set lower_nets {}
    foreach device $devices {
        foreach net [lindex $device 5] {
            if {$net ni $upper_nets} { lappend upper_nets $net }
        }
        set gate [lindex $device 6]
        if {$gate ni $lower_nets} { lappend lower_nets $gate }
    }

    set y_top [expr {$y_cursor - [llength $upper_nets] * $track_pitch - 0.3}]
    set upper_pins {}
    set lower_pins {}
    set pad_low $y_top
    set diff_low $y_top

    set x 0.0
    set tap_xs {}
    foreach device $devices {
        lappend tap_xs $x
        lappend upper_pins [list $body [expr {$x + $tap_w / 2.0}] [expr {$y_top - 0.3}]]
        set x [expr {$x + $tap_w + $tap_space}]

        lassign [place $kind $device $x $y_top] stripes fingers pad_y x_end
        foreach stripe_x $stripes net [lindex $device 5] {
            lappend upper_pins [list $net $stripe_x [expr {$y_top - 0.2}]]
        }
        foreach finger_x $fingers {
            lappend lower_pins [list [lindex $device 6] $finger_x $pad_y]
        }
        set pad_low  [expr {min($pad_low, $pad_y - 0.115)}]
        set diff_low [expr {min($diff_low, $y_top - [lindex $device 2])}]
        set x [expr {$x_end + $tap_space}]
    }
    lappend tap_xs $x
    lappend upper_pins [list $body [expr {$x + $tap_w / 2.0}] [expr {$y_top - 0.3}]]
    set x_right [expr {max($x_right, $x + $tap_w)}]

    # Taps run the full height of the row for the latch-up distance, and
    # one well covers the row with its gate pads.
    foreach tap_x $tap_xs {
        tap $kind $tap_x $diff_low [expr {$tap_x + $tap_w}] $y_top
    }
    if {$kind eq "p"} {
        rect nwell -0.2 [expr {$pad_low - 0.25}] [expr {$x + $tap_w + 0.2}] [expr {$y_top + 0.35}]
    }

    # tracks above, nearest first
    set tracks {}
    set k 0
    foreach net $upper_nets {
        dict set tracks $net [expr {$y_top + 0.6 + $k * $track_pitch}]
        incr k
    }
    lappend channels [list $tracks $upper_pins]

    set tracks {}
    set k 0
    foreach net $lower_nets {
        dict set tracks $net [expr {$pad_low - 0.5 - $k * $track_pitch}]
        incr k
    }
    lappend channels [list $tracks $lower_pins]

    set y_cursor [expr {$pad_low - 0.5 - ([llength $lower_nets] - 1) * $track_pitch - $channel_gap}]
}

# ---------------------------------------------------------------- spines
# A net gets a metal3 spine left of the rows when it has tracks in more than
# one channel or is a port.
set uses {}
foreach channel $channels {
    foreach net [dict keys [lindex $channel 0]] {
        dict lappend uses $net [dict get [lindex $channel 0] $net]
    }
}
set spine_x {}
set column 0
foreach net [lsort [dict keys $uses]] {
    if {[llength [dict get $uses $net]] < 2 && $net ni $ports} continue
    incr column
    dict set spine_x $net [expr {-1.0 - $column * $spine_pitch}]
}

# ---------------------------------------------------------------- tracks and risers
foreach channel $channels {
    lassign $channel tracks pins
    foreach net [dict keys $tracks] {
        set y [dict get $tracks $net]
        set xs {}
        foreach pin $pins {
            lassign $pin pin_net x end_y
            if {$pin_net ne $net} continue
            lappend xs $x
            riser $x $end_y [expr {$y + ($y > $end_y ? 0.18 : -0.18)}]
            via1 $x $y
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
        if {[dict exists $spine_x $net]} {
            set x0 [expr {[dict get $spine_x $net] - 0.2}]
            via2 [dict get $spine_x $net] $y
        }
        rect metal2 $x0 [expr {$y - $track_w / 2.0}] $x1 [expr {$y + $track_w / 2.0}]
    }
}

dict for {net x} $spine_x {
    set ys [dict get $uses $net]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect metal3 [expr {$x - $spine_w / 2.0}] $y0 [expr {$x + $spine_w / 2.0}] $y1
}

# ---------------------------------------------------------------- ports
set index 1
foreach net $ports {
    set x [dict get $spine_x $net]
    set y [lindex [dict get $uses $net] 0]
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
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
