chertrim offset in regulation with the trim code held
* ------------------------------------------------------------------------------
* offset_hold.sp    Operating points at a held code, both loads, three supplies
* ------------------------------------------------------------------------------
* The regulator is the first instance in every offset deck, so it draws the
* same mismatch sample as in the calibration run.

.include $ROOT/benches/lib/regulator.sp
.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/pgood_load.sp

.param vsupply = {vdd}
vsup     supsrc  0  {vsupply}
rsup     supsrc  vin  0.2

xdut     vin 0 vref vout vout cal trim5 trim4 trim3 trim2 trim1 trim0 cmp bias_ok vin_ok
+        ready ref_ok in_band pgood  chertrim
xpgload  pgood vin 0  chertrim_pgood_load

.include $ROOT/benches/lib/held_code.sp

* The small-signal load current only excites the loop for the gain of the
* amplifier, eo over its own differential input, at the operating point.
vload    vout  lnode  0
iload    lnode  0  dc 0.5m ac 1u
cload    vout  0  1n

.control
set num_threads=1

* corner supply, with the open-loop gain at 1 mHz, far below the amplifier's
* pole inside the closed loop
op
let vos = (v(xdut.fb) - v(vref))*1000
let err = (v(vout) - 1.35)*1000
let eo = v(xdut.xea.eo)
set vos_first = $&vos
echo "vos_0m5_mv = $&vos"
echo "vout_error_0m5_mv = $&err"
echo "eo_0m5_v = $&eo"
ac lin 1 1m 1m
let a0 = db(v(xdut.xea.eo) / (v(xdut.xea.gate_fb) - v(vref)))
echo "a0_0m5_db = $&a0"
destroy all
alter iload dc = 5m
op
let vos = (v(xdut.fb) - v(vref))*1000
let err = (v(vout) - 1.35)*1000
let eo = v(xdut.xea.eo)
echo "vos_5m_mv = $&vos"
echo "vout_error_5m_mv = $&err"
echo "eo_5m_v = $&eo"
ac lin 1 1m 1m
let a0 = db(v(xdut.xea.eo) / (v(xdut.xea.gate_fb) - v(vref)))
echo "a0_5m_db = $&a0"
destroy all

* lowest supply
alterparam vsupply = 1.65
alterparam vtrim = 1.65
reset
op
let vos = (v(xdut.fb) - v(vref))*1000
echo "vos_low_0m5_mv = $&vos"
alter iload dc = 5m
op
let vos = (v(xdut.fb) - v(vref))*1000
echo "vos_low_5m_mv = $&vos"

* highest supply
alterparam vsupply = 1.98
alterparam vtrim = 1.98
reset
op
let vos = (v(xdut.fb) - v(vref))*1000
echo "vos_high_0m5_mv = $&vos"
alter iload dc = 5m
op
let vos = (v(xdut.fb) - v(vref))*1000
echo "vos_high_5m_mv = $&vos"

* The first point again. reset must keep the mismatch sample, and this is
* where a change would show. The offset bench writes the corner's supply in
* place of corner_vdd, since alterparam takes no expression.
alterparam vsupply = corner_vdd
alterparam vtrim = corner_vdd
reset
op
let vos = (v(xdut.fb) - v(vref))*1000
let drift = (vos - $vos_first)*1000
echo "reset_drift_uv = $&drift"
.endc
.end
