chertrim supply rejection at 5 mA
* ------------------------------------------------------------------------------
* psrr.sp    Supply rejection with the loop closed
* ------------------------------------------------------------------------------

.include $ROOT/benches/lib/regulator.sp
.include $ROOT/benches/lib/held_code.sp
.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/pgood_load.sp
.param iload = 5m

vsup     supsrc  0  {vdd} ac 1
rsup     supsrc  vin  0.2

xdut     vin 0 vref vout vout cal trim5 trim4 trim3 trim2 trim1 trim0 cmp bias_ok vin_ok
+        ready ref_ok in_band pgood  chertrim
xpgload  pgood vin 0  chertrim_pgood_load

cload    vout  0  1n
iload    vout  0  {iload}

.control
op
ac dec 20 1k 10meg
meas ac gain_100k find vdb(vout) at=100k
meas ac gain_10k find vdb(vout) at=10k
let psrr_100k = -gain_100k
let psrr_10k = -gain_10k
echo "psrr_100k_db = $&psrr_100k"
echo "psrr_10k_db = $&psrr_10k"
wrdata psrr.dat vdb(vout)
.endc
.end
