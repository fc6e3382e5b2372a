chertrim whole sequence at every load and line state
* ------------------------------------------------------------------------------
* function.sp    Calibrate, then regulate through load and line states
* ------------------------------------------------------------------------------

.include $ROOT/benches/lib/regulator.sp
.include $ROOT/benches/lib/chertrim_logic.sp
.include $ROOT/benches/lib/logic_sources.sp
.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/pgood_load.sp

* line: 1.8 V, then 1.65 V, then 1.98 V, then 1.65 V, 5 us edges
vsup     supsrc  0  pwl(0 0 10u 1.8 75u 1.8 80u 1.65 100u 1.65 105u 1.98
+                      145u 1.98 150u 1.65)
rsup     supsrc  vin  0.2

xdut     vin 0 vref vout vout cal trim5 trim4 trim3 trim2 trim1 trim0 cmp bias_ok vin_ok
+        ready ref_ok in_band pgood  chertrim
xpgload  pgood vin 0  chertrim_pgood_load

* 0.5 mA resistive through power-up, 4.5 mA more from 50 us to 125 us
rload    vout  0  2.7k
iload    vout  0  pwl(0 0 50u 0 55u 4.5m 125u 4.5m 130u 0)
cload    vout  0  1n

.control
save v(vout) v(ready) v(vin) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
save v(en) v(clk) v(cal)
tran 20n 175u
meas tran vout_1v80_0m5 avg v(vout) from=43u  to=48u
meas tran vout_1v80_5m  avg v(vout) from=68u  to=73u
meas tran vout_1v65_5m  avg v(vout) from=93u  to=98u
meas tran vout_1v98_5m  avg v(vout) from=118u to=123u
meas tran vout_1v98_0m5 avg v(vout) from=140u to=145u
meas tran vout_1v65_0m5 avg v(vout) from=168u to=173u
meas tran t_ready when v(ready)=0.9 rise=1
echo "vout_v = $&vout_1v80_0m5"
echo "vout_v = $&vout_1v80_5m"
echo "vout_v = $&vout_1v65_5m"
echo "vout_v = $&vout_1v98_5m"
echo "vout_v = $&vout_1v98_0m5"
echo "vout_v = $&vout_1v65_0m5"
let half = 0.9
let code = 32*(v(trim5) gt half) + 16*(v(trim4) gt half)  + 8*(v(trim3) gt half) + 4*(v(trim2) gt half) + 2*(v(trim1) gt half) + (v(trim0) gt half)
let code_end = code[length(code) - 1]
echo "code = $&code_end"
wrdata function.dat v(en) v(clk) v(cal) code v(ready) v(vout)
.endc
.end
