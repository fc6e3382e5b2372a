chertrim_pgood thresholds on a slow fall and rise of the output
* ------------------------------------------------------------------------------
* pgood_threshold.sp    Falling and rising thresholds of the flag
* ------------------------------------------------------------------------------
* The output falls from 1.35 to 1.25 V and rises back at 0.5 mV/us, so the
* filter's delay moves a threshold by under 1 mV.

.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/pgood_load.sp

vsup     supsrc  0  {vdd}
rsup     supsrc  vin  0.2

* output of the regulator, from a source with the pass device's impedance
vout     outsrc  0  pwl(0 1.35 20u 1.35 220u 1.25 240u 1.25 440u 1.35 460u 1.35)
rout     outsrc  vsense  10

* calibration finished
vready   readysrc  0  pwl(0 0 1u 0 1.005u {vdd})
rready   readysrc  ready  1k
cready   ready  0  10f

xbias    vin 0 vref nbias pbias ntrim bias_ok vin_ok  chertrim_bias
xflag    vin 0 vsense vref pbias ntrim ready vin_ok ref_ok in_band pgood  chertrim_pgood
xload    pgood vin 0  chertrim_pgood_load

* bias line loads of the regulator
cnbias   nbias  0  10p
cpbias   pbias  0  3p
cntrim   ntrim  0  1p

.control
set num_threads=1
save v(vsense) v(pgood) v(vin)
tran 50n 460u
let ratio = v(pgood)/v(vin)
meas tran pgood_start min ratio from=5u to=20u
meas tran t_fall when ratio=0.5 fall=1
meas tran t_rise when ratio=0.5 rise=1 from=t_fall
meas tran v_fall find v(vsense) at=t_fall
meas tran v_rise find v(vsense) at=t_rise
let hysteresis = (v_rise - v_fall)*1000
echo "high_before = $&pgood_start"
echo "falling_v = $&v_fall"
echo "rising_v = $&v_rise"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
