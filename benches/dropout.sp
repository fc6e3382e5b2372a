chertrim dropout at 5 mA
* ------------------------------------------------------------------------------
* dropout.sp    Output at the lowest input and full load
* ------------------------------------------------------------------------------

.include $ROOT/benches/lib/regulator.sp
.include $ROOT/benches/lib/held_code.sp
.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/pgood_load.sp
.param iload = 5m

vsup     supsrc  0  {vdd}
rsup     supsrc  vin  0.2

xdut     vin 0 vref vout vout cal trim5 trim4 trim3 trim2 trim1 trim0 cmp bias_ok vin_ok
+        ready ref_ok in_band pgood  chertrim
xpgload  pgood vin 0  chertrim_pgood_load

cload    vout  0  1n
iload    vout  0  {iload}

.control
tran 20n 30u
meas tran vout_v avg v(vout) from=25u to=30u
meas tran vin_v avg v(vin) from=25u to=30u
let headroom = vin_v - vout_v
echo "headroom_v = $&headroom"
.endc
.end
