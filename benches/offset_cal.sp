chertrim calibration run of one mismatch sample
* ------------------------------------------------------------------------------
* offset_cal.sp    Power-up calibration, then settled regulation
* ------------------------------------------------------------------------------

.include $ROOT/benches/lib/regulator.sp
.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/pgood_load.sp

xdut     vin 0 vref vout vout cal trim5 trim4 trim3 trim2 trim1 trim0 cmp bias_ok vin_ok
+        ready ref_ok in_band pgood  chertrim
xpgload  pgood vin 0  chertrim_pgood_load

.include $ROOT/benches/lib/chertrim_logic.sp
.include $ROOT/benches/lib/logic_sources.sp
* tend > 0 stops the run there instead, before the end of a slow ramp
.param tend = 0
.csparam tstop = {tend > 0 ? tend : max(tramp, ref_start + 10u) + 35u + en_delay}

* one straight ramp unless the knee is moved
.param tknee = {tramp / 2}
.param vknee = {vdd / 2}
vsup     supsrc  0  pwl(0 0 {tknee} {vknee} {tramp} {vdd})
rsup     supsrc  vin  0.2

rload    vout  0  2.7k
cload    vout  0  1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(ready) v(vin) v(vref) v(xdut.fb) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 20n $&tstop
let tsettled = tstop - 3u
let tread = tstop - 0.1u
meas tran ready_v find v(ready) at=$&tread
meas tran vin_end find v(vin) at=$&tread
meas tran vos_cal avg v(xdut.fb) from=$&tsettled to=$&tread
meas tran vref_cal avg v(vref) from=$&tsettled to=$&tread
meas tran vout_cal avg v(vout) from=$&tsettled to=$&tread
wrdata calibration.dat v(vout) v(ready) v(vin)
let half = vin_end/2
let code = 32*(v(trim5) gt half) + 16*(v(trim4) gt half) + 8*(v(trim3) gt half) + 4*(v(trim2) gt half) + 2*(v(trim1) gt half) + (v(trim0) gt half)
let code_end = code[length(code) - 1]
let ready_end = ready_v gt half
let vos_run = (vos_cal - vref_cal)*1000
echo "code = $&code_end"
echo "ready = $&ready_end"
echo "vos_run_mv = $&vos_run"
echo "vout_run_v = $&vout_cal"
.endc
.end
