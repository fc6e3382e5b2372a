chertrim_fold input-referred offset with an ideal pair
* ------------------------------------------------------------------------------
* fold_offset.sp    Folding stage offset at the decision trip
* ------------------------------------------------------------------------------
* The pair is two controlled sources of 12.5 uA a side and gm1 = 200 uS in
* all, and the fold runs as in calibration. The loop drives their input vd
* until decide sits at mid-supply, so vd is the input-referred offset. The
* loop gain of 100 on top of the fold's keeps decide within microvolts.

* ---------------------------------------------------------------- supply and bias
vsup     vin    0      {vdd}
ipb      pbias  0      5u
xpb      pbias  pbias  vin  vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
inb      vin    nbias  5u
xnb      nbias  nbias  0    0    sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ---------------------------------------------------------------- calibration state
vcal     cal    0      {vdd}
vref     vref   0      0.45
vfb      fb     0      0.45
vdrv     drv    0      0.9
vtail    tail   0      {vdd - 0.45}

* ---------------------------------------------------------------- ideal pair
* fb above vref takes current from fold_a and gives it to fold_b
bpair_a  vin    fold_a  i = 12.5u - 100u * v(vd)
bpair_b  vin    fold_b  i = 12.5u + 100u * v(vd)

* ---------------------------------------------------------------- fold
xdut     vin 0 vref fb drv cmp cal nbias pbias tail gate_fb fold_a fold_b eo  chertrim_fold

* ---------------------------------------------------------------- loop
bloop    vd     0      v = 100 * (v(xdut.decide) - 0.5 * v(vin))
.nodeset v(vd)=0 v(xdut.decide)={vdd / 2}

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9
op

* the loop must hold decide at mid-supply
let miss_mv = 1e3 * abs(v(xdut.decide) - 0.5 * v(vin))
let fold_vos_mv = 1e3 * v(vd)
let eo_v = v(eo)
echo "decide_miss_mv = $&miss_mv"
if miss_mv < 1
  echo "fold_vos_mv = $&fold_vos_mv"
end
echo "eo_trip_v = $&eo_v"
.endc
.end
