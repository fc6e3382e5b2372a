# ------------------------------------------------------------------------------
# chertrim_fold.tcl    Folded cascode and decision stage layout
# ------------------------------------------------------------------------------

set cell  chertrim_fold
set ports {vin vss vref fb drv cmp cal nbias pbias tail gate_fb fold_a fold_b eo}

# ---------------------------------------------------------------- floor plan
# Each row holds devices of one type with their diffusion tops aligned and
# every gate contacted below. Source and drain stripes rise on metal1 to a
# channel of metal2 tracks above the row, gates drop to a channel below, and
# metal3 spines left of the rows join a net's tracks. A tap column stands in
# every gap, so each device sees the same neighbours on both sides.
#
# A device is {name model finger_w l nf stripe_nets gate_net}, stripes from
# left to right. Dummies have every terminal on the row's body net.

set nfet    sky130_fd_pr__nfet_01v8
set nfetlvt sky130_fd_pr__nfet_01v8_lvt
set pfet    sky130_fd_pr__pfet_01v8
set pfetlvt sky130_fd_pr__pfet_01v8_lvt

# Loads, common centroid ABBA with the halves in the same orientation
set row_loads [list \
    [list xdummy_load1 $pfetlvt 16 2 1 {vin vin}       vin] \
    [list xload_a1     $pfetlvt 16 2 1 {load_a vin}    diode] \
    [list xload_b1     $pfetlvt 16 2 1 {load_b vin}    diode] \
    [list xload_b2     $pfetlvt 16 2 1 {load_b vin}    diode] \
    [list xload_a2     $pfetlvt 16 2 1 {load_a vin}    diode] \
    [list xdummy_load2 $pfetlvt 16 2 1 {vin vin}       vin]]

# PMOS cascodes: b keeps one shared drain on eo in the centre, a is split
# into halves on either side, so both share a centroid. The output switch
# and the decision stage follow the dummy, so every device on eo and on
# the decision nodes sits in this row or the NMOS cascode row below it. The
# bias replica closes the row at the cascodes' size.
set row_casp [list \
    [list xdummy_casp1 $pfet    12  1    1 {vin vin}              vin] \
    [list xcasp_a1     $pfet    12  1    1 {diode load_a}         vcp] \
    [list xcasp_b      $pfet    12  1    2 {load_b eo load_b}     vcp] \
    [list xcasp_a2     $pfet    12  1    1 {diode load_a}         vcp] \
    [list xdummy_casp2 $pfet    12  1    1 {vin vin}              vin] \
    [list xsiso_p      $pfetlvt 4   0.35 1 {drv eo}               calp] \
    [list xdec_p       $pfet    1   0.15 1 {decide head}          eo] \
    [list xdhead       $pfetlvt 4   0.35 1 {head vin}             calb] \
    [list xbuf1_p      $pfet    1   0.15 1 {decide_b vin}         decide] \
    [list xbuf2_p      $pfet    1   0.15 1 {cmp vin}              decide_b] \
    [list xbiasp_cas   $pfet    12  1    2 {stackp vcp stackp}    vcp]]

# pbias units: tail, sink reference stack and NMOS cascode feed
set row_units [list \
    [list xtail1     $pfet 8 2 1 {tail vin}     pbias] \
    [list xtail2     $pfet 8 2 1 {tail vin}     pbias] \
    [list xtail3     $pfet 8 2 1 {tail vin}     pbias] \
    [list xtail4     $pfet 8 2 1 {tail vin}     pbias] \
    [list xtail5     $pfet 8 2 1 {tail vin}     pbias] \
    [list xsref_top  $pfet 8 2 1 {nsrc vin}     pbias] \
    [list xsref_bot  $pfet 8 2 1 {nsink nsrc}   pbias] \
    [list xbiasn_src $pfet 8 2 1 {vcn vin}      pbias]]

# Small PMOS: input switches, cal inverters and a cascode bias triode
set row_small_p [list \
    [list xsfb_p     $pfetlvt 1   0.35 1 {gate_fb fb}    calp] \
    [list xsshort_p  $pfetlvt 1   0.35 1 {gate_fb vref}  calb] \
    [list xcalb_p    $pfet    1   0.15 1 {calb vin}      cal] \
    [list xcalp_p    $pfet    1   0.15 1 {calp vin}      calb] \
    [list xbiasp_top $pfet    4.5 2    1 {stackp vin}    vcp]]

# Folding sinks, common centroid in four rows: AB, BA, BA, AB
set row_sinks_1 [list \
    [list xdummy_sink1 $nfet 4 8 1 {vss vss}          vss] \
    [list xsink_a1     $nfet 4 8 2 {vss fold_a vss}   nsink] \
    [list xsink_b1     $nfet 4 8 2 {vss fold_b vss}   nsink] \
    [list xdummy_sink2 $nfet 4 8 1 {vss vss}          vss]]

set row_sinks_2 [list \
    [list xdummy_sink3 $nfet 4 8 1 {vss vss}          vss] \
    [list xsink_b2     $nfet 4 8 2 {vss fold_b vss}   nsink] \
    [list xsink_a2     $nfet 4 8 2 {vss fold_a vss}   nsink] \
    [list xdummy_sink4 $nfet 4 8 1 {vss vss}          vss]]

set row_sinks_3 [list \
    [list xdummy_sink5 $nfet 4 8 1 {vss vss}          vss] \
    [list xsink_b3     $nfet 4 8 2 {vss fold_b vss}   nsink] \
    [list xsink_a3     $nfet 4 8 2 {vss fold_a vss}   nsink] \
    [list xdummy_sink6 $nfet 4 8 1 {vss vss}          vss]]

set row_sinks_4 [list \
    [list xdummy_sink7 $nfet 4 8 1 {vss vss}          vss] \
    [list xsink_a4     $nfet 4 8 2 {vss fold_a vss}   nsink] \
    [list xsink_b4     $nfet 4 8 2 {vss fold_b vss}   nsink] \
    [list xdummy_sink8 $nfet 4 8 1 {vss vss}          vss]]

# NMOS cascodes, arranged as the PMOS ones
set row_casn [list \
    [list xdummy_casn1 $nfet 6 1.5 1 {vss vss}            vss] \
    [list xcasn_a1     $nfet 6 1.5 1 {diode fold_a}       vcn] \
    [list xcasn_b      $nfet 6 1.5 2 {fold_b eo fold_b}   vcn] \
    [list xcasn_a2     $nfet 6 1.5 1 {diode fold_a}       vcn] \
    [list xdummy_casn2 $nfet 6 1.5 1 {vss vss}            vss] \
    [list xsiso_n      $nfetlvt 2    0.15 1 {drv eo}      calb] \
    [list xdec_n       $nfet    2    2    1 {decide vss}  nbias] \
    [list xdhold       $nfet    0.42 0.15 1 {decide vss}  calb] \
    [list xbuf1_n      $nfet    0.42 0.15 1 {decide_b vss} decide] \
    [list xbuf2_n      $nfet    0.42 0.15 1 {cmp vss}     decide_b] \
    [list xbiasn_cas   $nfet 6 1.5 2 {stackn vcn stackn}  vcn]]

# Small NMOS and the sink reference
set row_small_n [list \
    [list xsfb_n     $nfetlvt 1    0.15 1 {gate_fb fb}     calb] \
    [list xsshort_n  $nfetlvt 1    0.15 1 {gate_fb vref}   calp] \
    [list xcalb_n    $nfet    0.42 0.15 1 {calb vss}       cal] \
    [list xcalp_n    $nfet    0.42 0.15 1 {calp vss}       calb] \
    [list xbiasp_snk $nfet    2    2    1 {vcp vss}        nbias] \
    [list xbiasn_bot $nfet    1    3.3  1 {stackn vss}     vcn] \
    [list xsref      $nfet    4    17   2 {vss nsink vss}  nsink]]

# Rows from top to bottom, each {type devices}, the two cascode rows
# adjacent
set rows [list \
    p $row_small_p p $row_units p $row_loads p $row_casp \
    n $row_casn n $row_small_n n $row_sinks_1 n $row_sinks_2 \
    n $row_sinks_3 n $row_sinks_4]

# ---------------------------------------------------------------- rules (um)
set tap_w        0.41
set tap_space    0.4
set track_pitch  0.6
set track_w      0.3
set spine_pitch  1.0
set spine_w      0.5
set local_w      0.3

# The capacitance of eo and of the decision nodes sets the comparator's
# recovery, so they take the tracks nearest each row and narrow spines over
# their own devices.
set local_nets {eo decide decide_b}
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

    # local nets take the track nearest the row
    foreach list_name {upper_nets lower_nets} {
        set near {}
        set far {}
        foreach net [set $list_name] {
            if {$net in $local_nets} { lappend near $net } else { lappend far $net }
        }
        set $list_name [concat $near $far]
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
# one channel or is a port. A local net's spine runs over its own devices
# instead, a column clear of the other local spines.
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
    if {$net in $local_nets} {
        set xs {}
        foreach channel $channels {
            foreach pin [lindex $channel 1] {
                if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] }
            }
        }
        set x [grid [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
        foreach other [dict values $spine_x] {
            if {abs($other - $x) < $spine_pitch} {
                set x [expr {$other + $spine_pitch}]
            }
        }
        dict set spine_x $net $x
        continue
    }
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
            set x0 [expr {min($x0, [dict get $spine_x $net] - 0.2)}]
            set x1 [expr {max($x1, [dict get $spine_x $net] + 0.2)}]
            via2 [dict get $spine_x $net] $y
        }
        rect metal2 $x0 [expr {$y - $track_w / 2.0}] $x1 [expr {$y + $track_w / 2.0}]
    }
}

dict for {net x} $spine_x {
    set ys [dict get $uses $net]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    set half [expr {($net in $local_nets ? $local_w : $spine_w) / 2.0}]
    rect metal3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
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
