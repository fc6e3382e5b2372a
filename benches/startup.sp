chertrim power-up and calibration
* ------------------------------------------------------------------------------
* startup.sp    Supply ramp to calibrated and regulating
* ------------------------------------------------------------------------------

.include $ROOT/benches/lib/regulator.sp
.include $ROOT/benches/lib/chertrim_logic.sp
.include $ROOT/benches/lib/logic_sources.sp
.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/pgood_load.sp
.param iload = 5m
.param rload = {1.35/iload}
.csparam rload_ohm = {rload}

* A late reference holds calibration until ref_ok, so the run ends 40 us
* after the later of the supply ramp and the reference.
.csparam tstop = {max(tramp, ref_start + 10u) + 40u}

* A ramp slower than 100 us runs at a coarser largest step, which the clock's
* edges and the solver's own step control still break up where things move.
.csparam tstep = {tramp > 100u ? 100n : 20n}

* ------------------------------------------------------------------ supply
* one straight ramp unless the knee is moved
.param tknee = {tramp / 2}
.param vknee = {vdd / 2}
vsup     supsrc  0  pwl(0 0 {tknee} {vknee} {tramp} {vdd})
rsup     supsrc  vin  0.2

* ------------------------------------------------------------------ regulator
xdut     vin 0 vref vout vout cal trim5 trim4 trim3 trim2 trim1 trim0 cmp bias_ok vin_ok
+        ready ref_ok in_band pgood  chertrim
xpgload  pgood vin 0  chertrim_pgood_load

* resistive load, so the output cannot be driven below ground while the pass
* device is held off
rload    vout  0  {rload}
cload    vout  0  1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(ready) v(vin) v(cal) v(pgood) v(in_band) i(vsup) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran $&tstep $&tstop

* ------------------------------------------------------------------ waveforms
let isup = -i(vsup)
let iload = v(vout) / rload_ohm
wrdata startup.dat v(vout) v(ready) v(vin) v(cal) isup iload v(pgood) v(in_band)

* ------------------------------------------------------------------ code
let half = v(vin)[length(v(vin)) - 1]/2
let code = 32*(v(trim5) gt half) + 16*(v(trim4) gt half) + 8*(v(trim3) gt half) + 4*(v(trim2) gt half) + 2*(v(trim1) gt half) + (v(trim0) gt half)
let code_end = code[length(code) - 1]
echo "code = $&code_end"
.endc
.end
