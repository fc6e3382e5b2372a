chertrim pgood with a sagging reference
* ------------------------------------------------------------------------------
* pgood_reference.sp    Reference falling from 0.45 to 0.40 V in regulation
* ------------------------------------------------------------------------------
* The output follows vref down to 1.20 V, and the flag's thresholds scale with
* vref, so only ref_ok can bring pgood low. The bandgap's valid flag falls
* 0.5 us into the 1 us fall of its output.

.include $ROOT/benches/lib/regulator.sp
.include $ROOT/benches/lib/held_code.sp
.include $ROOT/benches/lib/pgood_load.sp
.param iload = 5m
.param t_step = 20u
.csparam t_step_s = {t_step}

vsup     supsrc  0  {vdd}
rsup     supsrc  vin  0.2

* bandgap buffer output and its valid flag
vrefsrc  refsrc  0  pwl(0 0.45 {t_step} 0.45 {t_step + 1u} 0.40)
rref     refsrc  vref  1k
cref     vref    0     1p
vrefok   refoksrc  0  pwl(0 {vdd} {t_step + 0.5u} {vdd} {t_step + 0.505u} 0)
rrefok   refoksrc  ref_ok  1k
crefok   ref_ok    0       10f

xdut     vin 0 vref vout vout cal trim5 trim4 trim3 trim2 trim1 trim0 cmp bias_ok vin_ok
+        ready ref_ok in_band pgood  chertrim
xpgload  pgood vin 0  chertrim_pgood_load

cload    vout  0  1n
iload    vout  0  {iload}

.control
set num_threads=1
save v(vout) v(pgood) v(vin)
tran 20n 40u
let ratio = v(pgood)/v(vin)
meas tran high_before min ratio from=10u to=$&t_step_s
meas tran t_low when ratio=0.5 fall=1 from=$&t_step_s
meas tran vout_after avg v(vout) from=35u to=40u
let response = (t_low - t_step_s)*1e6
echo "high_before = $&high_before"
echo "response_us = $&response"
echo "vout_after_v = $&vout_after"
.endc
.end
