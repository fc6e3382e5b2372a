chertrim ground current at 0.5 mA
* ------------------------------------------------------------------------------
* ground.sp    Input current less load current, from a transient
* ------------------------------------------------------------------------------

.include $ROOT/benches/lib/regulator.sp
.include $ROOT/benches/lib/held_code.sp
.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/pgood_load.sp
.param iload = 0.5m

vsup     supsrc  0  {vdd}
rsup     supsrc  vin  0.2

xdut     vin 0 vref vout vout cal trim5 trim4 trim3 trim2 trim1 trim0 cmp bias_ok vin_ok
+        ready ref_ok in_band pgood  chertrim
xpgload  pgood vin 0  chertrim_pgood_load

cload    vout  0  1n
vload    vout  lnode  0
iload    lnode  0  {iload}

.control
tran 20n 40u
meas tran isup avg i(vsup) from=30u to=40u
meas tran iout avg i(vload) from=30u to=40u
let ignd = (-isup - iout)*1e6
echo "ignd_ua = $&ignd"
.endc
.end
