chertrim_pgood response to a dip and to a lasting fall of the output
* ------------------------------------------------------------------------------
* pgood_step.sp    Glitch rejection and response time of the flag
* ------------------------------------------------------------------------------
* The output dips from 1.35 to 1.25 V in 100 ns for 0.6 us and returns in
* 100 ns, then falls to 1.25 V in 100 ns and stays there.

.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/pgood_load.sp

.param t_dip  = 20u
.param t_fall = 40u
.csparam t_dip_s  = {t_dip}
.csparam t_fall_s = {t_fall}

vsup     supsrc  0  {vdd}
rsup     supsrc  vin  0.2

vout     outsrc  0  pwl(0 1.35 {t_dip} 1.35 {t_dip + 100n} 1.25 {t_dip + 700n} 1.25
+                         {t_dip + 800n} 1.35 {t_fall} 1.35 {t_fall + 100n} 1.25 {t_fall + 10u} 1.25)
rout     outsrc  vsense  10

vready   readysrc  0  pwl(0 0 1u 0 1.005u {vdd})
rready   readysrc  ready  1k
cready   ready  0  10f

xbias    vin 0 vref nbias pbias ntrim bias_ok vin_ok  chertrim_bias
xflag    vin 0 vsense vref pbias ntrim ready vin_ok ref_ok in_band pgood  chertrim_pgood
xload    pgood vin 0  chertrim_pgood_load

cnbias   nbias  0  10p
cpbias   pbias  0  3p
cntrim   ntrim  0  1p

.control
set num_threads=1
save v(vsense) v(pgood) v(vin)
tran 10n 50u
let ratio = v(pgood)/v(vin)

* the dip
meas tran high_before min ratio from=10u to=$&t_dip_s
let t_dip_end = t_dip_s + 10u
let low = ratio lt 0.5
meas tran dip_low integ low from=$&t_dip_s to=$&t_dip_end
let glitch_low = dip_low*1e6

* the lasting fall
meas tran high_at_fall find ratio at=$&t_fall_s
meas tran t_low when ratio=0.5 fall=1 from=$&t_fall_s
let response = (t_low - t_fall_s)*1e6
echo "high_before = $&high_before"
echo "high_at_fall = $&high_at_fall"
echo "glitch_low_us = $&glitch_low"
echo "response_us = $&response"
.endc
.end
