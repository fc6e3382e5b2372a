chertrim_pass headroom and calibration leakage
* ------------------------------------------------------------------------------
* pass_dc.sp    Pass stage transfer from drv, with the real bias
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------ sources
Vsupply  vin     0      {vdd}
Vband    band    0      0.45
Rband    band    vref   2k
Vdrive   drive   0      0.8
Rdrive   drive   drv    1k
Vcal     calin   0      0
Rcal     calin   cal    1k
Vout     vout    0      1.35

* ------------------------------------------------------------------ devices
XB  vin 0 vref nbias pbias ntrim bias_ok vin_ok  chertrim_bias
XP  vin 0 drv vout cal nbias pbias fold fold vin ntrim  chertrim_pass
Vfold    fold    0      0.28
Cnbias   nbias   0      10p

.control
set num_threads=1
save vin drv xp.gate i(Vout) i(Vsupply)

* ------------------------------------------------------------------ transfer
op
let vtop    = v(vin)
set vtop_s  = "$&vtop"
dc Vdrive 0 $vtop_s 2m
let vtop    = $vtop_s
let ipass   = i(Vout)
let gate    = v(xp.gate)
let gm      = deriv(ipass) / deriv(gate)

let drv_5ma_v   = -1
let drv_05ma_v  = -1
meas dc drv_5ma_v   when ipass=5m   fall=1
meas dc drv_05ma_v  when ipass=0.5m fall=1
let gate_5ma_v  = -1
let gate_05ma_v = -1
meas dc gate_5ma_v  find gate at=$&drv_5ma_v
meas dc gate_05ma_v find gate at=$&drv_05ma_v
let gm_5ma      = -1
let gm_05ma     = -1
meas dc gm_5ma      find gm at=$&drv_5ma_v
meas dc gm_05ma     find gm at=$&drv_05ma_v

* follower reach at the amplifier's own swing limits
let drv_low     = 0.3
let drv_high    = vtop - 0.3
let gate_low_v  = -1
let gate_high_v = -1
meas dc gate_low_v  find gate at=$&drv_low
meas dc gate_high_v find gate at=$&drv_high

* ------------------------------------------------------------------ transfer figures
set ok_s = 0
if gate_5ma_v gt 0
  if gate_05ma_v gt 0
    if gate_low_v gt 0
      if gate_high_v gt 0
        set ok_s = 1
      end
    end
  end
end
let sf_vgs_5ma_v  = drv_5ma_v - gate_5ma_v
let sf_vgs_05ma_v = drv_05ma_v - gate_05ma_v
let gm_5ma_ms     = -gm_5ma * 1e3
let gm_05ma_ms    = -gm_05ma * 1e3
set vgs5_s  = "$&sf_vgs_5ma_v"
set vgs05_s = "$&sf_vgs_05ma_v"
set gm5_s   = "$&gm_5ma_ms"
set gm05_s  = "$&gm_05ma_ms"

* ------------------------------------------------------------------ calibration hold
alter Vcal dc = $vtop_s
alter Vdrive dc = $vtop_s
op
let ileak        = i(Vout)
let leak_cal_ua  = ileak * 1e6
let gate_drop_mv = ($vtop_s - v(xp.gate)) * 1e3

* ------------------------------------------------------------------ figures
if $ok_s gt 0
  echo "sf_vgs_5ma_v = $vgs5_s"
  echo "sf_vgs_05ma_v = $vgs05_s"
  echo "gm_5ma_ms = $gm5_s"
  echo "gm_05ma_ms = $gm05_s"
  echo "leak_cal_ua = $&leak_cal_ua"
  echo "gate_drop_cal_mv = $&gate_drop_mv"
else
  echo "ERROR: a transfer point was not reached"
end
.endc

.end
