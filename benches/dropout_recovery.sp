chertrim recovery from a supply dip
* ------------------------------------------------------------------------------
* dropout_recovery.sp    Supply dip to 1.30 V for 20 us at 5 mA
* ------------------------------------------------------------------------------
* The supply falls from the corner's value to 1.30 V in 1 us, stays there
* 20 us with the output in dropout, and returns in 1 us. Figures: the output's
* peak after the return above its settled value, and the time pgood reads
* high while the flag's comparator reads the output below its thresholds,
* from 2 us (the response row's time) after the comparator's fall to the end.

.include $ROOT/benches/lib/regulator.sp
.include $ROOT/benches/lib/held_code_vin.sp
.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/pgood_load.sp
.param iload = 5m

vsup     supsrc  0  pwl(0 {vdd} 20u {vdd} 21u 1.30 41u 1.30 42u {vdd})
rsup     supsrc  vin  0.2

xdut     vin 0 vref vout vout cal trim5 trim4 trim3 trim2 trim1 trim0 cmp bias_ok vin_ok
+        ready ref_ok in_band pgood  chertrim
xpgload  pgood vin 0  chertrim_pgood_load

cload    vout  0  1n
iload    vout  0  {iload}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(pgood) v(in_band) v(vin_ok)
tran 5n 90u
wrdata dropout_recovery.dat v(vout) v(vin) v(pgood) v(in_band) v(vin_ok)
meas tran vdip min v(vout) from=21u to=41u
meas tran vpeak max v(vout) from=41u to=90u
meas tran vsettled avg v(vout) from=85u to=90u
let peak_mv = (vpeak - vsettled)*1000
echo "vout_dip_v = $&vdip"
echo "vout_settled_v = $&vsettled"
echo "recovery_peak_mv = $&peak_mv"

* the comparator's fall in the dip, and pgood against it from 2 us later
let inb_low = v(in_band) lt 0.5*v(vin)
let pg_high = v(pgood) gt 0.5*v(vin)
meas tran t_inb_fall when v(in_band)=0.6 fall=1 from=20u
let t_from = t_inb_fall + 2u
let pg_wrong = pg_high * inb_low * (time gt t_from)
meas tran pg_wrong_s integ pg_wrong from=20u to=90u
let pgood_wrong_us = pg_wrong_s*1e6
echo "pgood_wrong_us = $&pgood_wrong_us"
meas tran t_pg_rise when v(pgood)=0.6 rise=1 from=41u
meas tran vout_pg_rise find v(vout) at=t_pg_rise
echo "pgood_return_v = $&vout_pg_rise"
.endc
.end
