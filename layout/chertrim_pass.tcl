# ------------------------------------------------------------------------------
# chertrim_pass.tcl    Pass stage, plate arrays and bleeder layout
# ------------------------------------------------------------------------------

set cell chertrim_pass

# ---------------------------------------------------------------- floor plan
# Distances in um. The small devices stand in one row along the bottom with
# a channel of metal3 tracks, one a net, above them. Over the channel sit,
# left to right: two columns of feed-forward plates, the vin spine, three
# rows of pass fingers, the vout spine, the Miller column, the slope and
# close column and the two resistors. The bleeder sits at the right end of
# the channel. Plate arrays, spines and resistors reach their channel tracks
# by metal4 drops.
#
# Device list: name, type, w, l, stripe nets left to right, gate net. XMTR
# and XMTP stand side by side in one orientation, because XMTP is compared
# with XMTR at the same size. The switch pairs sit side by side as well.
set pfets {
    XICP pfet_01v8     1   0.15 {calb vin}     cal
    XIDP pfet_01v8     1   0.15 {calh vin}     calb
    XIRP pfet_01v8     1   0.15 {readyb vin}   ready
    XMPU pfet_01v8     16  0.15 {gate vin}     calb
    XSCP pfet_01v8     4   0.15 {hold vout}    ready
    XMTR pfet_01v8_lvt 16  0.5  {track_top track} track
    XMTP pfet_01v8_lvt 16  0.5  {vout lift}    track
}
set nfets {
    XICN nfet_01v8     0.5 0.15 {calb vss}     cal
    XIDN nfet_01v8     0.5 0.15 {calh vss}     calb
    XIRN nfet_01v8     0.5 0.15 {readyb vss}   ready
    XMCL nfet_01v8_lvt 1   0.15 {vin drv}      calh
    XSCN nfet_01v8     4   0.15 {hold vout}    readyb
    XSFB nfet_01v8     2   0.15 {cmn ffn}      calb
    XSFA nfet_01v8     2   0.15 {ffn cmp_a}    calh
    XMTD nfet_01v8_lvt 2   0.5  {drv lift}     lift
    XMTK nfet_01v8     2   8    {lift vss}     nbias
    XMTS nfet_01v8     8   8    {track vss}    ntrim
    XMSB nfet_01v8     13.3 2   {gate vss}     nbias
}

# The native follower is thick oxide, so it stands apart at the row's end
set natives {
    XMSF nfet_03v3_nvt 10  0.5  {vin gate}     drv
}

set tracks {
    vin vss drv vout cal nbias pbias cmn cmp_a ready calb calh readyb gate
    hold ffn track track_top lift ntrim
}

# ---------------------------------------------------------------- rules (um)
set via_half     0.13
set stub_w       0.28
set gate_reach   0.6
set device_gap   0.8
set group_gap    2.4
set native_gap   3.0
set track_pitch  0.8
set track_w      0.4
set channel_gap  1.6
set tap_y        -1.1
set tap_half     0.205
set drop_w       0.6

# Pass rows: ten fingers of 50 um each, stripes on a 0.48 um pitch as the
# generator draws them with gate contacts alternating top and bottom
set pass_w       50
set pass_nf      10
set pass_pitch   0.48
set row_pitch    54.0
set band_pitch   5.0
set band_h       1.0

# Plates: the generator's 30 x 30 um cell, bottom plate 31.86 x 30.4 um and
# the bottom plate's metal4 lead along its right edge
set plate_half_x 15.93
set plate_half_y 15.2
set top_half_x0  -15.535
set top_half_x1  14.075
set top_half_y   14.805
set lead_x0      15.43
set plate_dx     33.0
set plate_dy     32.0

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
    global via_half
    rect m1 [expr {$x - $via_half}] [expr {$y - $via_half - 0.05}] \
        [expr {$x + $via_half}] [expr {$y + $via_half + 0.05}]
    rect via1 [expr {$x - $via_half}] [expr {$y - $via_half}] \
        [expr {$x + $via_half}] [expr {$y + $via_half}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Metal1 to metal4 at one point
proc stack {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via2 $x $y
    via3 $x $y
}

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

# Place a generated cell centred on x, y
proc place_at {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$x - ($x1 - $x0) / 2.0}]] [um [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
}

# ---------------------------------------------------------------- start
file delete -force $cell.mag

# The bleeder's ports, read from its own cell
units microns
snap internal
load chertrim_bleed
select top cell
lassign [box values] bleed_x0 bleed_y0 bleed_x1 bleed_y1
foreach net {vin vss vout gate pbias} {
    findlabel $net
    lassign [box values] lx0 ly0 lx1 ly1
    dict set bleed_ports $net [list $lx0 [expr {($ly0 + $ly1) / 2.0}]]
}

load $cell
cellname delete (UNNAMED)

# ================================================================= small devices
# Diffusions stand on y = 0. Each terminal rises on metal2 to its track.
set stubs {}
set x 0.0
set row_top 0.0
set group_edges {}
foreach group [list $pfets $nfets $natives] {
    if {$group eq $natives} {
        set x [expr {$x - $group_gap + $native_gap}]
    }
    set group_left $x
    foreach {name type w l nets gate_net} $group {
        set half_span [expr {$l / 2.0 + 0.145}]
        set centre [expr {$x + $half_span}]
        place_at $name $type $centre [expr {$w / 2.0}] w $w l $l nf 1 m 1 guard 0
        set row_top [expr {max($row_top, $w)}]

        # Source and drain stripes
        set via_y [expr {$w < 0.8 ? $w / 2.0 : $w - 0.25}]
        foreach net $nets stripe_x [list [expr {$centre - $half_span}] [expr {$centre + $half_span}]] {
            via1 $stripe_x $via_y
            lappend stubs [list $net $stripe_x $via_y]
        }

        # Gate: the top pad carried past the right stripe; the lower pad
        # widened, as the kit's is under the metal1 area rule at l = 0.15
        set pad_low [expr {$w + ([string match p* $type] ? 0.205 : 0.16)}]
        set pad_top [expr {$pad_low + 0.23}]
        set gate_x [expr {$centre + $half_span + $gate_reach}]
        set gate_y [expr {($pad_low + $pad_top) / 2.0}]
        rect m1 [expr {$centre - 0.2}] [expr {$w - $pad_low}] [expr {$centre + 0.2}] [expr {$w - $pad_top}]
        rect m1 [expr {$centre - 0.1}] $pad_low [expr {$gate_x + 0.18}] $pad_top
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
# Strips under and over the row, joined at the outer ends, because the
# 16 um devices stand taller than the latch-up rule allows from one strip.
lassign [lindex $group_edges 0] p_left p_right
lassign [lindex $group_edges 1] n_left n_right
lassign [lindex $group_edges 2] f_left f_right
set upper_y [expr {$row_top + 0.9}]
set vin_x [expr {$p_left - 1.2}]
set vss_x [expr {$f_right + 1.2}]
foreach y [list $tap_y $upper_y] {
    tap_strip n [expr {$vin_x - 0.2}] [expr {$y - $tap_half}] $p_right [expr {$y + $tap_half}]
    tap_strip p $n_left [expr {$y - $tap_half}] [expr {$vss_x + 0.2}] [expr {$y + $tap_half}]
}
tap_strip n [expr {$vin_x - 0.2}] [expr {$tap_y - $tap_half}] [expr {$vin_x + 0.2}] [expr {$upper_y + $tap_half}]
tap_strip p [expr {$vss_x - 0.2}] [expr {$tap_y - $tap_half}] [expr {$vss_x + 0.2}] [expr {$upper_y + $tap_half}]
foreach {net tx} [list vin $vin_x vss $vss_x] {
    via1 $tx [expr {$row_top / 2.0}]
    lappend stubs [list $net $tx [expr {$row_top / 2.0}]]
}
rect nwell [expr {$vin_x - 0.6}] [expr {$tap_y - $tap_half - 0.3}] [expr {$p_right + 0.5}] \
    [expr {$upper_y + $tap_half + 0.3}]

# ---------------------------------------------------------------- channel
set channel_y [expr {$upper_y + $tap_half + 1.2}]
set chan_left  [expr {$vin_x - 2.0}]
set chan_right 172.0
foreach net $tracks {
    set y [expr {$channel_y + [lsearch -exact $tracks $net] * $track_pitch}]
    rect m3 $chan_left [expr {$y - $track_w / 2.0}] $chan_right [expr {$y + $track_w / 2.0}]
    dict set track_y $net $y
}
set channel_top [expr {$channel_y + [llength $tracks] * $track_pitch}]

foreach stub $stubs {
    lassign $stub net sx sy
    set ty [dict get $track_y $net]
    rect m2 [expr {$sx - $stub_w / 2.0}] [expr {$sy - 0.18}] [expr {$sx + $stub_w / 2.0}] [expr {$ty + 0.19}]
    via2 $sx $ty
}

# A metal4 drop from y_top down to a net's track
proc drop {net x y_top} {
    global track_y drop_w
    set ty [dict get $track_y $net]
    rect m4 [expr {$x - $drop_w / 2.0}] [expr {$ty - 0.25}] [expr {$x + $drop_w / 2.0}] $y_top
    via3 $x $ty
}

# ================================================================= upper half
set base_y [expr {max($channel_top, $bleed_y1 - $bleed_y0 + 0.5) + 4.0}]

# Columns, x of the plate centres and edges
set c4_x     16.0
set c3_x     [expr {$c4_x + $plate_dx}]
set vin_x0   [expr {$c3_x + $plate_half_x - 0.4}]
set vin_x1   [expr {$c3_x + $plate_half_x + 3.6}]
set tap_x    [expr {$vin_x1 + 1.2}]
set stripe0  [expr {$tap_x + 1.6}]
set stripe_n [expr {$stripe0 + $pass_nf * $pass_pitch}]
set spine_g  [expr {$stripe_n + 1.0}]
set vout_x0  [expr {$spine_g + 0.8}]
set c1_x     [expr {$vout_x0 + 3.6 + $plate_half_x}]
set vout_x1  [expr {$c1_x - $plate_half_x + 0.4}]
set c2_x     [expr {$c1_x + $plate_dx}]

# ---------------------------------------------------------------- pass rows
# Every finger's gate runs vertically, as the replica XRP's does in the
# bleeder, so the replica shares the pass device's orientation.
#
# Metal for the pass current. Sky130's average-current limits at 90 C are
# 2.8 mA/um on metal1 and metal2, 6.8 mA/um on metal3 and 0.29 mA a via1,
# 0.48 mA a via2. Each 0.23 um finger stripe carries two fingers' share,
# 0.33 mA at 5 mA, under its 0.64 mA. Ten bands of 1 um metal2 a row, five
# each side, carry 0.33 mA each against 2.8 mA, with five via1 a stripe and
# three via2 a band end. The 3.6 um spines carry 24 mA, so a 10 mA start-up
# peak leaves room.
set pass_top 0.0
for {set row 0} {$row < 3} {incr row} {
    set y0 [expr {$base_y + 1.0 + $row * $row_pitch}]
    set centre [expr {$stripe0 + $pass_nf * $pass_pitch / 2.0}]
    place_at XMP[expr {$row + 1}] pfet_01v8 $centre [expr {$y0 + $pass_w / 2.0}] \
        w $pass_w l 0.15 nf $pass_nf m 1 guard 0

    # Bands: vin on even, vout on odd
    for {set band 0} {$band < 10} {incr band} {
        set by [expr {$y0 + $band_pitch / 2.0 + $band * $band_pitch}]
        set b0 [expr {$by - $band_h / 2.0}]
        set b1 [expr {$by + $band_h / 2.0}]
        if {$band % 2 == 0} {
            rect m2 [expr {$vin_x0 + 0.4}] $b0 [expr {$stripe_n + 0.2}] $b1
            for {set k 0} {$k <= $pass_nf} {incr k 2} {
                via1 [expr {$stripe0 + $k * $pass_pitch}] $by
            }
            via1 $tap_x $by
            foreach dx {0.8 1.8 2.8} {
                via2 [expr {$vin_x0 + $dx}] $by
            }
        } else {
            rect m2 [expr {$stripe0 + 0.2}] $b0 [expr {$vout_x0 + 3.2}] $b1
            for {set k 1} {$k <= $pass_nf} {incr k 2} {
                via1 [expr {$stripe0 + $k * $pass_pitch}] $by
            }
            foreach dx {0.6 1.6 2.6} {
                via2 [expr {$vout_x0 + $dx}] $by
            }
        }
    }

    # Gate bars over the alternate contacts at both ends
    foreach {first y_low} [list 1 [expr {$y0 + $pass_w + 0.205}] 0 [expr {$y0 - 0.435}]] {
        set fx [expr {$stripe0 + ($first + 0.5) * $pass_pitch}]
        rect m1 [expr {$fx - 0.145}] $y_low [expr {$spine_g + 0.25}] [expr {$y_low + 0.23}]
    }

    tap_strip n [expr {$tap_x - 0.205}] $y0 [expr {$tap_x + 0.205}] [expr {$y0 + $pass_w}]
    set pass_top [expr {$y0 + $pass_w}]
}
set pass_low [expr {$base_y + 1.0}]
rect nwell [expr {$tap_x - 0.6}] [expr {$pass_low - 0.7}] [expr {$stripe_n + 0.5}] [expr {$pass_top + 0.7}]

# Gate spine, down to the channel
rect m1 [expr {$spine_g - 0.25}] [expr {$pass_low - 2.0}] [expr {$spine_g + 0.25}] [expr {$pass_top + 0.435}]
stack $spine_g [expr {$pass_low - 1.6}]
drop gate $spine_g [expr {$pass_low - 1.6}]

# ---------------------------------------------------------------- plates
# Columns hold one pair of nets each, so bottom plates join in metal3 and
# top plates in metal4 straight up the column. The Miller and feed-forward
# plates are the same cell joined the same way, so their fringe adds the
# same fraction to each (4.6 % extracted) and the supply cancellation holds.
set columns [list \
    c4 $c4_x {XCF5 XCF6 XCF7 XCF8}      vin  ffn \
    c3 $c3_x {XCF1 XCF2 XCF3 XCF4}      vin  ffn \
    c1 $c1_x {XCM1 XCM2 XCM3 XCM4 XCM5 XCM6} vout cmt \
    c2 $c2_x {XCD1 XCD2 XCD3 XCD4 XCC1} vout ffn]

proc plate_y {row} {
    global base_y plate_half_y plate_dy
    return [expr {$base_y + $plate_half_y + $row * $plate_dy}]
}

foreach {column cx names bottom top} $columns {
    set row 0
    foreach name $names {
        set cy [plate_y $row]
        place_at $name cap_mim_m3_1 $cx $cy w 30 l 30
        incr row
    }
}

# Joins inside each column, the close plate XCC1 left alone
foreach {column cx names bottom top} $columns {
    set count [llength $names]
    if {$column eq "c2"} {
        set count 4
    }
    for {set row 0} {$row < $count - 1} {incr row} {
        set y_low [expr {[plate_y $row] + $plate_half_y - 0.1}]
        set y_high [expr {[plate_y [expr {$row + 1}]] - $plate_half_y + 0.1}]
        rect m3 [expr {$cx - $plate_half_x}] $y_low [expr {$cx + $plate_half_x}] $y_high
        set t_low [expr {[plate_y $row] + $top_half_y - 0.1}]
        set t_high [expr {[plate_y [expr {$row + 1}]] - $top_half_y + 0.1}]
        rect m4 [expr {$cx - 10.0}] $t_low [expr {$cx + 10.0}] $t_high
    }
}

# Bottom plates: c4 to c3, c3 to the vin spine, c1 to the vout spine, c2's
# slope plates to c1
set plates_top [expr {[plate_y 5] + $plate_half_y}]
rect m3 [expr {$c4_x + $plate_half_x - 0.1}] $base_y [expr {$c3_x - $plate_half_x + 0.1}] \
    [expr {[plate_y 3] + $plate_half_y}]
rect m3 $vin_x0 [expr {$pass_low - 1.2}] $vin_x1 [expr {max($pass_top, [plate_y 3] + $plate_half_y)}]
rect m3 $vout_x0 [expr {$pass_low - 1.2}] $vout_x1 $plates_top
rect m3 [expr {$c1_x + $plate_half_x - 0.1}] $base_y [expr {$c2_x - $plate_half_x + 0.1}] \
    [expr {[plate_y 3] + $plate_half_y}]

# The fifth slope plate stands over the feed-forward column c3, clear of the
# vin spine's top. Its top joins the column's across the empty fifth row,
# and its bottom plate reaches the vout spine by a metal3 strap over the
# pass rows.
set xcd5_y [plate_y 5]
place_at XCD5 cap_mim_m3_1 $c3_x $xcd5_y w 30 l 30
rect m4 [expr {$c3_x - 10.0}] [expr {[plate_y 3] + $top_half_y - 0.1}] \
    [expr {$c3_x + 10.0}] [expr {$xcd5_y - $top_half_y + 0.1}]
rect m3 [expr {$c3_x + $plate_half_x - 0.4}] [expr {$xcd5_y - 10.0}] \
    [expr {$vout_x0 + 1.0}] [expr {$xcd5_y + 10.0}]

# Feed-forward and slope tops down to ffn, spines down to their tracks
foreach cx [list $c4_x $c3_x $c2_x] {
    set t_low [expr {[plate_y 0] - $top_half_y + 0.1}]
    drop ffn [expr {$cx - 5.0}] $t_low
}
via3 [expr {$vin_x0 + 1.8}] [expr {$pass_low - 0.6}]
drop vin [expr {$vin_x0 + 1.8}] [expr {$pass_low - 0.6}]
via3 [expr {$vout_x0 + 1.8}] [expr {$pass_low - 0.6}]
drop vout [expr {$vout_x0 + 1.8}] [expr {$pass_low - 0.6}]

# ---------------------------------------------------------------- resistors
# XRZ over XRT in one column right of the plates. Leads leave each head on
# metal1 to their own metal4 drop, placed so no two metal4 runs cross.
set res_x    [expr {$c2_x + $plate_half_x + 14.0}]
set hold_x   [expr {$c2_x + $plate_half_x + 3.5}]
set drv_x    [expr {$c2_x + $plate_half_x + 6.0}]
set cmt_x    [expr {$res_x + 3.0}]
set rt_top_x [expr {$res_x + 3.0}]
set rt_low_x [expr {$res_x + 5.0}]

set rz_half  36.38
set rt_half  36.08
set rz_y     [expr {$plates_top - $rz_half}]
set rt_y     [expr {$base_y + $rt_half}]
place_at XRZ res_high_po_1p41 $res_x $rz_y w 1.41 l 68.6 guard 0
place_at XRT res_high_po_0p69 $res_x $rt_y w 0.69 l 68 guard 0

proc lead {x0 y x1} {
    rect m1 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    stack $x1 $y
}

# cmt: Miller column top to XRZ's upper head
set rz_upper [expr {$rz_y + $rz_half - 1.05}]
set rz_lower [expr {$rz_y - $rz_half + 1.05}]
set over_y   [expr {$plates_top + 3.0}]
rect m4 [expr {$c1_x - 2.0}] [expr {[plate_y 5] + $top_half_y - 0.1}] [expr {$c1_x + 2.0}] [expr {$over_y + 1.0}]
rect m4 [expr {$c1_x - 2.0}] $over_y [expr {$cmt_x + 0.3}] [expr {$over_y + 1.0}]
rect m4 [expr {$cmt_x - 0.3}] $rz_upper [expr {$cmt_x + 0.3}] [expr {$over_y + 1.0}]
lead $res_x $rz_upper $cmt_x

# drv: close plate's top over the empty slot, down past XRZ's lower head
set slot_y [expr {[plate_y 5]}]
rect m4 [expr {$c2_x - 2.0}] [expr {[plate_y 4] + $top_half_y - 0.1}] [expr {$c2_x + 2.0}] [expr {$slot_y + 1.0}]
rect m4 [expr {$c2_x - 2.0}] $slot_y [expr {$drv_x + 0.3}] [expr {$slot_y + 1.0}]
drop drv $drv_x [expr {$slot_y + 1.0}]
lead $res_x $rz_lower $drv_x

# hold: close plate's bottom lead
set lead_x [expr {$c2_x + $lead_x0 + 0.24}]
rect m4 [expr {$lead_x - 0.24}] [expr {[plate_y 4] - 0.5}] [expr {$hold_x + 0.3}] [expr {[plate_y 4] + 0.5}]
drop hold $hold_x [expr {[plate_y 4] + 0.5}]

# XRT between vin and track_top
set rt_upper [expr {$rt_y + $rt_half - 1.05}]
set rt_lower [expr {$rt_y - $rt_half + 1.05}]
lead $res_x $rt_upper $rt_top_x
drop vin $rt_top_x $rt_upper
lead $res_x $rt_lower $rt_low_x
drop track_top $rt_low_x $rt_lower

# ================================================================= bleeder
# Far enough right that its port links clear the vin spine's drop
set bx [expr {max($vss_x + 8.0, $vin_x0 + 9.6)}]
set by 0.0
box values [um $bx] [um $by] [um $bx] [um $by]
getcell chertrim_bleed
identify xbleed
select cell xbleed
move to [um [expr {$bx + $bleed_x0}]] [um [expr {$by + $bleed_y0}]]
select clear

# Port tracks carried left and tied to the channel by metal4 links
set link_x [expr {$bx - 6.0}]
foreach net {vin vss vout gate pbias} {
    lassign [dict get $bleed_ports $net] px py
    set py [expr {$py + $by}]
    set px [expr {$px + $bx}]
    rect m3 [expr {$link_x - 0.3}] [expr {$py - 0.2}] [expr {$px + 0.4}] [expr {$py + 0.2}]
    via3 $link_x $py
    set ty [dict get $track_y $net]
    rect m4 [expr {$link_x - $drop_w / 2.0}] [expr {min($ty, $py) - 0.25}] \
        [expr {$link_x + $drop_w / 2.0}] [expr {max($ty, $py) + 0.25}]
    via3 $link_x $ty
    set link_x [expr {$link_x + 1.2}]
}

# ================================================================= ports
set index 1
foreach {net layer x y} [list \
        vin   metal3 [expr {$vin_x0 + 1.8}]  [expr {$pass_low + 20.0}] \
        vss   metal3 [expr {$chan_left + 0.3}] [dict get $track_y vss] \
        drv   metal3 [expr {$chan_left + 0.3}] [dict get $track_y drv] \
        vout  metal3 [expr {$vout_x0 + 1.8}] [expr {$pass_low + 20.0}] \
        cal   metal3 [expr {$chan_left + 0.3}] [dict get $track_y cal] \
        nbias metal3 [expr {$chan_left + 0.3}] [dict get $track_y nbias] \
        pbias metal3 [expr {$chan_left + 0.3}] [dict get $track_y pbias] \
        cmn   metal3 [expr {$chan_left + 0.3}] [dict get $track_y cmn] \
        cmp_a metal3 [expr {$chan_left + 0.3}] [dict get $track_y cmp_a] \
        ready metal3 [expr {$chan_left + 0.3}] [dict get $track_y ready] \
        ntrim metal3 [expr {$chan_left + 0.3}] [dict get $track_y ntrim]] {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
    incr index
}

# ---------------------------------------------------------------- write
select top cell
puts [format "%s: %.2f x %.2f um" $cell [box width] [box height]]
writeall force $cell
foreach name [cellname list children $cell] {
    if {$name ne "chertrim_bleed"} {
        writeall force $name
    }
}
gds write $cell
quit -noprompt
