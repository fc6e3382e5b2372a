# ------------------------------------------------------------------------------
# chertrim_bleed.tcl    Light-load bleeder and pass-device replica layout
# ------------------------------------------------------------------------------

set cell chertrim_bleed

# ---------------------------------------------------------------- floor plan
# One row of devices, diffusions standing on y = 0 with every gate vertical
# as in the pass device's rows, so the replica XRP sees the pass fingers'
# orientation and stress. Each terminal rises on metal2 to its net's metal3
# track in the channel above the row. Taps run under the row.
#
# Device list: name, type, w, l, nf, stripe nets left to right, gate net.
# XRC and XRV sit side by side as the matched cascode, XN1 between its two
# copies XRS and XN2, and XBD beside the bleeder's four fingers.
set pfets {
    XI0 pfet_01v8 2   2    1 {sub vin}               pbias
    XRV pfet_01v8 2   0.5  1 {vout vc}               vc
    XRC pfet_01v8 2   0.5  1 {rd rsum}               vc
    XRP pfet_01v8 7.5 0.15 1 {vin rd}                gate
}
set nfets {
    XRS nfet_01v8 1   0.5  1 {vss vc}                rsum
    XN1 nfet_01v8 1   0.5  1 {vss rsum}              rsum
    XN2 nfet_01v8 1   0.5  1 {vss sub}               rsum
    XBD nfet_01v8 1   0.5  1 {vss sub}               sub
    XBL nfet_01v8 36  0.5  4 {vss vout vss vout vss} sub
}
set tracks {gate pbias rd rsum vc sub vout vss vin}

# ---------------------------------------------------------------- rules (um)
set via_half     0.13
set stub_w       0.28
set gate_reach   0.6
set device_gap   0.8
set group_gap    2.4
set track_pitch  0.8
set track_w      0.4
set channel_gap  1.6
set tap_y        -1.1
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

# Via1 on a vertical metal1 stripe, metal1 stretched along the stripe
proc via1 {x y} {
    global via_half
    rect m1 [expr {$x - $via_half}] [expr {$y - $via_half - 0.05}] \
        [expr {$x + $via_half}] [expr {$y + $via_half + 0.05}]
    rect via1 [expr {$x - $via_half}] [expr {$y - $via_half}] \
        [expr {$x + $via_half}] [expr {$y + $via_half}]
}

# Via2 from a vertical metal2 stub onto a metal3 track
proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Finger pitch of the kit's generator with shared diffusion
proc finger_pitch {l} {
    return [expr {$l < 0.2 ? 0.48 : $l + 0.29}]
}

# Place a device with its diffusion from y = 0 to w, centred on x
proc place {name type x w l nf} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf m 1 guard 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$x - ($x1 - $x0) / 2.0}]] [um [expr {$w / 2.0 - ($y1 - $y0) / 2.0}]]
    select clear
}

# ---------------------------------------------------------------- devices
file delete -force $cell.mag
load $cell
cellname delete (UNNAMED)
units microns
snap internal

# Stubs: {net x y_from}. Each rises from y_from to its net's track.
set stubs {}
set x 0.0
set row_top 0.0
foreach group [list $pfets $nfets] {
    set group_left $x
    foreach {name type w l nf nets gate_net} $group {
        set pitch [finger_pitch $l]
        set half_span [expr {$nf == 1 ? $l / 2.0 + 0.145 : $nf * $pitch / 2.0}]
        set centre [expr {$x + $half_span}]
        place $name $type $centre $w $l $nf
        set row_top [expr {max($row_top, $w)}]

        # Source and drain stripes
        set k 0
        foreach net $nets {
            set stripe_x [expr {$centre - $half_span + $k * 2 * $half_span / $nf}]
            set via_y [expr {$w - 0.25}]
            if {$w < 0.8} {
                set via_y [expr {$w / 2.0}]
            }
            via1 $stripe_x $via_y
            lappend stubs [list $net $stripe_x $via_y]
            incr k
        }

        # Gate pads along the top, joined and carried past the last stripe.
        # The kit leaves a short gate's lower pad under the metal1 area rule.
        set pad_low [expr {$w + ([string match p* $type] ? 0.205 : 0.16)}]
        for {set f 0} {$f < $nf} {incr f} {
            set finger_x [expr {$centre - $half_span + ($f + 0.5) * 2 * $half_span / $nf}]
            rect m1 [expr {$finger_x - 0.2}] [expr {$w - $pad_low}] [expr {$finger_x + 0.2}] [expr {$w - $pad_low - 0.23}]
        }
        set pad_top [expr {$pad_low + 0.23}]
        set gate_x [expr {$centre + $half_span + $gate_reach}]
        set gate_y [expr {($pad_low + $pad_top) / 2.0}]
        rect m1 [expr {$centre - $half_span + 0.2}] $pad_low [expr {$gate_x + 0.18}] $pad_top
        rect m1 [expr {$gate_x - 0.18}] [expr {$gate_y - 0.13}] [expr {$gate_x + 0.18}] [expr {$gate_y + 0.13}]
        rect via1 [expr {$gate_x - $via_half}] [expr {$gate_y - $via_half}] \
            [expr {$gate_x + $via_half}] [expr {$gate_y + $via_half}]
        lappend stubs [list $gate_net $gate_x $gate_y]

        set x [expr {$gate_x + $device_gap}]
    }
    lappend group_edges [list $group_left [expr {$x - $device_gap + 0.4}]]
    set x [expr {$x + $group_gap}]
}

# ---------------------------------------------------------------- taps
# N-tap under the p devices, p-tap under the n devices, each strapped in
# metal1 and carried up to its supply track beyond the row's ends.
proc tap_strip {kind x0 y0 x1 y1} {
    rect ${kind}subdiff $x0 $y0 $x1 $y1
    if {($x1 - $x0) > ($y1 - $y0)} {
        set cy [expr {($y0 + $y1) / 2.0}]
        rect li   [expr {$x0 + 0.04}] [expr {$cy - 0.085}] [expr {$x1 - 0.04}] [expr {$cy + 0.085}]
        rect ${kind}sc [expr {$x0 + 0.12}] [expr {$cy - 0.085}] [expr {$x1 - 0.12}] [expr {$cy + 0.085}]
        rect mcon [expr {$x0 + 0.12}] [expr {$cy - 0.085}] [expr {$x1 - 0.12}] [expr {$cy + 0.085}]
        rect m1   [expr {$x0 + 0.06}] [expr {$cy - 0.145}] [expr {$x1 - 0.06}] [expr {$cy + 0.145}]
    } else {
        set cx [expr {($x0 + $x1) / 2.0}]
        rect li   [expr {$cx - 0.085}] [expr {$y0 + 0.04}] [expr {$cx + 0.085}] [expr {$y1 - 0.04}]
        rect ${kind}sc [expr {$cx - 0.085}] [expr {$y0 + 0.12}] [expr {$cx + 0.085}] [expr {$y1 - 0.12}]
        rect mcon [expr {$cx - 0.085}] [expr {$y0 + 0.12}] [expr {$cx + 0.085}] [expr {$y1 - 0.12}]
        rect m1   [expr {$cx - 0.145}] [expr {$y0 + 0.06}] [expr {$cx + 0.145}] [expr {$y1 - 0.06}]
    }
}

lassign [lindex $group_edges 0] p_left p_right
lassign [lindex $group_edges 1] n_left n_right
set vin_x [expr {$p_left - 1.2}]
set vss_x [expr {$n_right + 1.2}]
tap_strip n [expr {$vin_x - 0.3}] [expr {$tap_y - $tap_half}] $p_right [expr {$tap_y + $tap_half}]
tap_strip p $n_left [expr {$tap_y - $tap_half}] [expr {$vss_x + 0.91}] [expr {$tap_y + $tap_half}]

# XBL stands taller than the latch-up rule's 15 um from the strip below, so
# a second strip runs up its far side.
tap_strip p [expr {$vss_x + 0.5}] [expr {$tap_y - $tap_half}] [expr {$vss_x + 0.91}] $row_top
rect m1 [expr {$vin_x - 0.145}] $tap_y [expr {$vin_x + 0.145}] [expr {$tap_y + 0.6}]
via1 $vin_x [expr {$tap_y + 0.45}]
lappend stubs [list vin $vin_x [expr {$tap_y + 0.45}]]
rect m1 [expr {$vss_x - 0.145}] $tap_y [expr {$vss_x + 0.145}] [expr {$tap_y + 0.6}]
via1 $vss_x [expr {$tap_y + 0.45}]
lappend stubs [list vss $vss_x [expr {$tap_y + 0.45}]]

set well_top 0.0
foreach {name type w l nf nets gate_net} $pfets {
    set well_top [expr {max($well_top, $w + 0.8)}]
}
rect nwell [expr {$vin_x - 0.6}] [expr {$tap_y - $tap_half - 0.3}] [expr {$p_right + 0.5}] $well_top

# ---------------------------------------------------------------- tracks
set channel_y [expr {$row_top + $channel_gap}]
set left  [expr {$vin_x - 1.0}]
set right [expr {$vss_x + 1.0}]
foreach net $tracks {
    set k [lsearch -exact $tracks $net]
    set y [expr {$channel_y + $k * $track_pitch}]
    rect m3 $left [expr {$y - $track_w / 2.0}] $right [expr {$y + $track_w / 2.0}]
    dict set track_y $net $y
}

foreach stub $stubs {
    lassign $stub net sx sy
    set ty [dict get $track_y $net]
    rect m2 [expr {$sx - $stub_w / 2.0}] [expr {$sy - 0.18}] [expr {$sx + $stub_w / 2.0}] [expr {$ty + 0.19}]
    via2 $sx $ty
}

# ---------------------------------------------------------------- ports
set index 1
foreach net {vin vss vout gate pbias} {
    set y [dict get $track_y $net]
    box values [um [expr {$left + 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$left + 0.3}]] [um [expr {$y + 0.1}]]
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
