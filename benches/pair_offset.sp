chertrim_pair input offset with a mirrored tail
* ------------------------------------------------------------------------------
* pair_offset.sp    Input pair offset at equal drain currents
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
vsup     vdd   0     {vdd}

* ---------------------------------------------------------------- tail mirror
* one pbias unit as the diode, five as the tail, as in the amplifier
ibias    pbias 0     5u
xdiode   pbias pbias vdd vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtail1   tail  pbias vdd vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtail2   tail  pbias vdd vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtail3   tail  pbias vdd vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtail4   tail  pbias vdd vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtail5   tail  pbias vdd vdd  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ---------------------------------------------------------------- pair
xdut     tail  ga    gb  da  db   chertrim_pair

* ---------------------------------------------------------------- inputs
vgb      gbsrc 0     0.45
rgb      gbsrc gb    1k
vga      gasrc 0     0.45
rga      gasrc ga    1k

* ---------------------------------------------------------------- folding nodes
* Both drains sit at the folding-node voltage, each through its own ammeter.
vfold    fold  0     0.32
vida     da    fold  0
vidb     db    fold  0

.control
set num_threads=1
save v(ga) v(gb) v(tail) i(vida) i(vidb) i(vsup)
dc vga 0.40 0.50 0.05m
let idiff = i(vida) - i(vidb)
let vin = v(ga) - v(gb)
let itot = i(vida) + i(vidb)

* offset and the operating point at that input
meas dc vos_v find vin when idiff=0
meas dc itail_a find itot when idiff=0
meas dc vtail_v find v(tail) when idiff=0
let pair_vos_mv = 1e3 * vos_v
let tail_ua = 1e6 * itail_a
echo "pair_vos_mv = $&pair_vos_mv"
echo "tail_ua = $&tail_ua"
echo "tail_v = $&vtail_v"
.endc
.end
