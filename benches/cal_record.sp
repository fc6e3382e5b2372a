chertrim calibration record point through the model
* ------------------------------------------------------------------------------
* cal_record.sp    Power-up calibration of the model, then regulation
* ------------------------------------------------------------------------------
* tools/records/cal_record.tcl puts the corner's header, a model card whose vos is
* .param vos_point, and the compiled model ahead of this deck.

.include $ROOT/benches/lib/regulator_model.sp
.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/pgood_load.sp

* The model has no flags, so the testbench raises bias_ok and vin_ok together
* at the end of the supply ramp, each through 1 kOhm with a 5 ns edge.
xdut     vin 0 vref vout vout cal trim5 trim4 trim3 trim2 trim1 trim0 cmp
+        model_bias_ok model_vin_ok  ready ref_ok in_band pgood  chertrim
xpgload  pgood vin 0  chertrim_pgood_load

.include $ROOT/benches/lib/chertrim_logic.sp
.include $ROOT/benches/lib/logic_sources.sp
.csparam tstop = {tramp + 35u}

.param divider_ratio = 0.333333
.csparam divider_ratio = {divider_ratio}

* ------------------------------------------------------------------ supply and flags
vsup     supsrc   0        pwl(0 0 {tramp} {vdd})
rsup     supsrc   vin      0.2

vflags   flagsrc  0        pwl(0 0 {tramp} 0 {tramp + 5n} {vdd})
rbiasok  flagsrc  bias_ok  1k
cbiasok  bias_ok  0        10f
rvinok   flagsrc  vin_ok   1k
cvinok   vin_ok   0        10f

* ------------------------------------------------------------------ load
rload    vout  0  2.7k
cload    vout  0  1n

.control
set num_threads=1
save v(vout) v(vref) v(vin) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* A 100 ns step limit gives the same code and residue as 20 ns, because the
* clock and bridge edges set the step through the search.
tran 100n $&tstop

let tsettled = tstop - 3u
let tread = tstop - 0.1u
meas tran vout_settled avg v(vout) from=$&tsettled to=$&tread
meas tran vref_settled avg v(vref) from=$&tsettled to=$&tread

* levels at the end of the run
let last = length(time) - 1
let supply = v(vin)[last]
let half = supply / 2
let code_end = 32*(v(trim5)[last] gt half) + 16*(v(trim4)[last] gt half) + 8*(v(trim3)[last] gt half) + 4*(v(trim2)[last] gt half) + 2*(v(trim1)[last] gt half) + (v(trim0)[last] gt half)
let ready_end = v(ready)[last] gt half
let ready_peak = vecmax(v(ready)) / supply

* A bit left at X sits between the rails, so the smallest distance of a trim
* bit from mid-supply, over the supply, shows it.
let margins = vector(6)
let margins[0] = abs(v(trim5)[last] - half)
let margins[1] = abs(v(trim4)[last] - half)
let margins[2] = abs(v(trim3)[last] - half)
let margins[3] = abs(v(trim2)[last] - half)
let margins[4] = abs(v(trim1)[last] - half)
let margins[5] = abs(v(trim0)[last] - half)
let trim_margin = vecmin(margins) / supply

let residue = (divider_ratio * vout_settled - vref_settled) * 1000
echo "record_code = $&code_end"
echo "record_ready = $&ready_end"
echo "record_ready_peak = $&ready_peak"
echo "record_trim_margin = $&trim_margin"
echo "record_vout_v = $&vout_settled"
echo "record_residue_mv = $&residue"
.endc
.end
