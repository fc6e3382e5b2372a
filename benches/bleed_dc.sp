chertrim_bleed bleed current against the pass current
* ------------------------------------------------------------------------------
* bleed_dc.sp    Light-load bleeder against a swept pass-gate voltage
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------ sources
vsupply  vin     0      {vdd}
vout     vout    0      1.35
vgate    gate    0      {vdd}

* ------------------------------------------------------------------ pbias unit
* one pbias diode at 5 uA, as the bias block's own
ibias    pbias   0      5u
xdiode   pbias   pbias  vin  vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ------------------------------------------------------------------ pass device
* the pass stage's 30 fingers, to read the bleeder against the pass current
xpass    pdrain  gate   vin  vin  sky130_fd_pr__pfet_01v8 w=50 l=0.15 m=30 as=14.5 ad=14.5 ps=100.58 pd=100.58
vpass    pdrain  vout   0

* ------------------------------------------------------------------ bleeder
vbleed   vout    bout   0
xdut     vin     0      bout  gate  pbias  chertrim_bleed

.control
set num_threads=1
save vin gate i(vpass) i(vbleed)

op
let vtop = v(vin)
set vtop_s = "$&vtop"
let vlow = vtop - 1.0
set vlow_s = "$&vlow"
dc vgate $vtop_s $vlow_s -1m
let ipass  = i(vpass)
let ibleed = i(vbleed)

* ------------------------------------------------------------------ figures
let gate_half_ma_v = -1
let bleed_off_v    = -1
meas dc gate_half_ma_v when ipass=0.5m   rise=1
meas dc bleed_off_v    when ibleed=10u   fall=1
let bleed_idle_ua    = 1e6 * ibleed[0]
let pass_idle_ua     = 1e6 * ipass[0]
echo "bleed_idle_ua = $&bleed_idle_ua"
echo "pass_idle_ua = $&pass_idle_ua"

* A crossing that is not found prints nothing, so its row is not measured
if gate_half_ma_v gt 0
  meas dc bleed_half_ma_a find ibleed at=$&gate_half_ma_v
  let bleed_half_ma_ua = 1e6 * bleed_half_ma_a
  echo "bleed_half_ma_ua = $&bleed_half_ma_ua"
end
if bleed_off_v gt 0
  meas dc pass_off_a find ipass at=$&bleed_off_v
  let pass_off_ua = 1e6 * pass_off_a
  echo "pass_off_ua = $&pass_off_ua"
end
.endc
.end
