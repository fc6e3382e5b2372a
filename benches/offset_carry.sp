chertrim trim steps at the major carries
* ------------------------------------------------------------------------------
* offset_carry.sp    Held offset at the ends and major carries of the trim
* ------------------------------------------------------------------------------
* The regulator is the first instance in every offset deck, so it draws the
* same mismatch sample as in the calibration run.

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

.control
set num_threads=1
foreach held 0 15 16 31 32 47 48 63
    alterparam code = $held
    reset
    op
    let vos = (v(xdut.fb) - v(vref))*1000
    echo "carry_vos_$held = $&vos"
end
.endc
.end
