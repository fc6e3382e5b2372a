chertrim_pgood comparator thresholds at fb with ideal bias
* ------------------------------------------------------------------------------
* pgood_comparator.sp    Flag thresholds referred to fb, block alone
* ------------------------------------------------------------------------------
* vsense falls from 1.35 to 1.25 V and rises back at 0.5 mV/us. The
* thresholds are read on in_band, ahead of the falling-edge filter, and
* referred to fb as a third of vsense, the feedback divider's ratio.

vsup     vin     0  {vdd}
vref     vref    0  0.45
vsense   vsense  0  pwl(0 1.35 20u 1.35 220u 1.25 240u 1.25 440u 1.35 460u 1.35)

* pbias from a stack of two pbias units and ntrim from its diode, each fed
* its typical current
ipbias   pbias   0   4.76u
xpba     pbias   pbias  pp   vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpbb     pp      pbias  vin  vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
intrim   vin     ntrim  5.05u
xntrim   ntrim   ntrim  0    0    sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* calibrated, supply and reference valid
vready   ready   0  {vdd}
vvinok   vin_ok  0  {vdd}
vrefok   ref_ok  0  {vdd}

xflag    vin 0 vsense vref pbias ntrim ready vin_ok ref_ok in_band pgood  chertrim_pgood
cband    in_band  0  10f
cpgood   pgood    0  1p

.control
set num_threads=1
save v(vsense) v(in_band) v(vin)
tran 50n 460u
let ratio = v(in_band)/v(vin)
meas tran band_start min ratio from=5u to=20u
meas tran t_fall when ratio=0.5 fall=1
meas tran t_rise when ratio=0.5 rise=1 from=t_fall
meas tran v_fall find v(vsense) at=t_fall
meas tran v_rise find v(vsense) at=t_rise
let falling_fb_v = v_fall / 3
let rising_fb_v = v_rise / 3
let falling_pct = 100 * falling_fb_v / 0.45
let hysteresis_fb_mv = 1000 * (rising_fb_v - falling_fb_v)
echo "band_start = $&band_start"
echo "falling_fb_v = $&falling_fb_v"
echo "rising_fb_v = $&rising_fb_v"
echo "falling_pct = $&falling_pct"
echo "hysteresis_fb_mv = $&hysteresis_fb_mv"
.endc
.end
