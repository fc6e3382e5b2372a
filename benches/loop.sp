chertrim loop gain at the vout to divider break
* ------------------------------------------------------------------------------
* loop.sp    Tian injection at the vout to divider break
* ------------------------------------------------------------------------------

.include $ROOT/benches/lib/regulator.sp
.include $ROOT/benches/lib/held_code.sp
.include $ROOT/benches/lib/sources.sp
.include $ROOT/benches/lib/pgood_load.sp
.param iload = 5m

vsup     supsrc  0  {vdd}
rsup     supsrc  vin  0.2

xdut     vin 0 vref vout vsense cal trim5 trim4 trim3 trim2 trim1 trim0 cmp bias_ok vin_ok
+        ready ref_ok in_band pgood  chertrim
xpgload  pgood vin 0  chertrim_pgood_load

* load
cload    vout  0  1n
iload    vout  0  {iload}

* probe: x = vsense (loop input), y = vout (return)
vprobe   vsense  vout  dc 0 ac 0
iprobe   0  vsense  dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let vout_dc = v(vout)
echo "vout_dc_v = $&vout_dc"

alter @vprobe[acmag] = 1
ac dec 20 100 300meg
let tv = -v(vout)/v(vsense)

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 300meg
let jy = -i(vprobe)
let ti = -jy/(jy + 1)
let tv_re = real({ac1}.tv)
let tv_im = imag({ac1}.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop.dat tv_re tv_im ti_re ti_im
.endc
.end
