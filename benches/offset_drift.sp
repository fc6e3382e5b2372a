chertrim held offset at one temperature
* ------------------------------------------------------------------------------
* offset_drift.sp    Held and untrimmed offset, both loads
* ------------------------------------------------------------------------------
* The regulator is the first instance in every offset deck, so it draws the
* same mismatch sample as in the calibration run. The offset bench sets the
* temperature in its copy of the corner's header.

.include $ROOT/benches/lib/regulator.sp
.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/pgood_load.sp

vsup     supsrc  0  {vdd}
rsup     supsrc  vin  0.2

xdut     vin 0 vref vout vout cal trim5 trim4 trim3 trim2 trim1 trim0 cmp bias_ok vin_ok
+        ready ref_ok in_band pgood  chertrim
xpgload  pgood vin 0  chertrim_pgood_load

.include $ROOT/benches/lib/held_code.sp

vload    vout  lnode  0
iload    lnode  0  0.5m
cload    vout  0  1n

* temperature that ngspice applies
btemp    temp_c  0  v = temper

.control
set num_threads=1

* held code
op
let vos = (v(xdut.fb) - v(vref))*1000
let temp_used = v(temp_c)
echo "drift_temp_c = $&temp_used"
echo "drift_held_0m5_mv = $&vos"
alter iload dc = 5m
op
let vos = (v(xdut.fb) - v(vref))*1000
echo "drift_held_5m_mv = $&vos"

* untrimmed, so the trim's share can be told apart
alterparam code = 32
reset
op
let vos = (v(xdut.fb) - v(vref))*1000
echo "drift_open_0m5_mv = $&vos"
alter iload dc = 5m
op
let vos = (v(xdut.fb) - v(vref))*1000
echo "drift_open_5m_mv = $&vos"
.endc
.end
