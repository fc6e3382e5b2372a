chertrim fast load step 0.5 to 5 mA
* ------------------------------------------------------------------------------
* fast_load_step.sp    0.5 to 5 mA and back with 100 ns edges
* ------------------------------------------------------------------------------
* As the load-step bench with the edges of a core waking: undershoot from the
* settled 0.5 mA output, overshoot on the release from the settled 5 mA
* output, and pgood through both edges.

.include $ROOT/benches/lib/regulator.sp
.include $ROOT/benches/lib/held_code.sp
.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/pgood_load.sp

vsup     supsrc  0  {vdd}
rsup     supsrc  vin  0.2

xdut     vin 0 vref vout vout cal trim5 trim4 trim3 trim2 trim1 trim0 cmp bias_ok vin_ok
+        ready ref_ok in_band pgood  chertrim
xpgload  pgood vin 0  chertrim_pgood_load

cload    vout  0  1n
vprobe_load  vout  lnode  0
iload    lnode  0  pwl(0 0.5m 20u 0.5m 20.1u 5m 40u 5m 40.1u 0.5m)

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vprobe_load) v(pgood) v(vin)
tran 2n 60u
wrdata fast_load_step.dat v(vout) i(vprobe_load) v(pgood)
meas tran vpre avg v(vout) from=15u to=20u
meas tran vlow min v(vout) from=20u to=40u
meas tran vpost avg v(vout) from=35u to=40u
meas tran vhigh max v(vout) from=40u to=60u
meas tran vend avg v(vout) from=55u to=60u
let undershoot = (vpre - vlow)*1000
let overshoot = (vhigh - vpost)*1000
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "vout_low_v = $&vlow"
echo "vout_high_v = $&vhigh"
echo "vout_end_v = $&vend"

* ref_ok rises over the first microsecond, so the count starts at 5 us.
let pgood_low = v(pgood) lt 0.5*v(vin)
meas tran pgood_low_s integ pgood_low from=5u to=60u
let pgood_low_us = pgood_low_s*1e6
echo "pgood_low_us = $&pgood_low_us"
.endc
.end
