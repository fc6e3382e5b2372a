chertrim line step 1.65 to 1.98 V
* ------------------------------------------------------------------------------
* line_step.sp    Supply steps between 1.65 and 1.98 V with 1 us edges
* ------------------------------------------------------------------------------
* The supply rises from 1.65 to 1.98 V in 1 us and falls back in 1 us, at
* every corner: the output's largest move from its settled value before the
* rise, and pgood through both edges. The logic's outputs follow vin.

.include $ROOT/benches/lib/regulator.sp
.include $ROOT/benches/lib/held_code_vin.sp
.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/pgood_load.sp
.param iload = 5m

vsup     supsrc  0  pwl(0 1.65 20u 1.65 21u 1.98 40u 1.98 41u 1.65)
rsup     supsrc  vin  0.2

xdut     vin 0 vref vout vout cal trim5 trim4 trim3 trim2 trim1 trim0 cmp bias_ok vin_ok
+        ready ref_ok in_band pgood  chertrim
xpgload  pgood vin 0  chertrim_pgood_load

cload    vout  0  1n
iload    vout  0  {iload}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(pgood)
tran 5n 60u
wrdata line_step.dat v(vout) v(vin) v(pgood)
meas tran vpre avg v(vout) from=15u to=20u
meas tran vmax max v(vout) from=20u to=60u
meas tran vmin min v(vout) from=20u to=60u
let rise_mv = (vmax - vpre)*1000
let fall_mv = (vpre - vmin)*1000
let line_step_mv = max(rise_mv, fall_mv)
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "line_step_mv = $&line_step_mv"

* ref_ok rises over the first microsecond, so the count starts at 5 us.
let pgood_low = v(pgood) lt 0.5*v(vin)
meas tran pgood_low_s integ pgood_low from=5u to=60u
let pgood_low_us = pgood_low_s*1e6
echo "pgood_low_us = $&pgood_low_us"
.endc
.end
