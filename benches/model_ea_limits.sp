chertrim error amplifier limits for the model
* ------------------------------------------------------------------------------
* model_ea_limits.sp    Output current at full input, decision trip point
* ------------------------------------------------------------------------------
* drv is forced at its 5 mA level and fb is driven 100 mV to either side of
* vref, so the current into drv is the most that the amplifier can source or
* sink. A second amplifier with eo forced shows where the decision stage
* trips, as in ea_open.

.include $ROOT/spice/chertrim_ea.spice
.include $ROOT/spice/chertrim_trim.spice

.param vdrv  = 0.9
.param vstep = 0.1
.param code  = 32
.options reltol=1e-5 vntol=1e-9 abstol=1e-14
.csparam vddc = {vdd}
.csparam step_v = {vstep}

* ---------------------------------------------------------------- supplies and bias
vsup     sup_src  0  {vdd}
rsup     sup_src  vin  0.2
xbias    vin 0 vref nbias pbias ntrim bias_ok vin_ok  chertrim_bias

* ---------------------------------------------------------------- reference and controls
vrefsrc  refsrc  0     0.45
rref     refsrc  vref  1k
vcallo   callo   0  0
vcalhi   calhi   0  {vdd}
vt5      t5_src  0  {floor(code / 32) % 2 * vdd}
vt4      t4_src  0  {floor(code / 16) % 2 * vdd}
vt3      t3_src  0  {floor(code / 8) % 2 * vdd}
vt2      t2_src  0  {floor(code / 4) % 2 * vdd}
vt1      t1_src  0  {floor(code / 2) % 2 * vdd}
vt0      t0_src  0  {code % 2 * vdd}
rt5      t5_src  trim5  1k
rt4      t4_src  trim4  1k
rt3      t3_src  trim3  1k
rt2      t2_src  trim2  1k
rt1      t1_src  trim1  1k
rt0      t0_src  trim0  1k

* ---------------------------------------------------------------- amplifier with drv forced
vfb      fb    vref  0
vforce   drv_f 0     {vdrv}
vmeter   drv_f drv   0
xea      vin 0 vref fb drv cmp callo nbias pbias fold_a fold_b  chertrim_ea
xtrim    vin 0 fold_a fold_b callo trim5 trim4 trim3 trim2 trim1 trim0 ntrim  chertrim_trim

* ---------------------------------------------------------------- trip point copy
veo      eo_t  0  1.0
xtrip    vin 0 vref vref drv_t cmp_t calhi nbias pbias tail_t gate_t fa_t fb_t eo_t
+        chertrim_fold
xtrip_pair tail_t gate_t vref fa_t fb_t  chertrim_pair
* drv_t is cut off by the open switch in calibration; the resistor keeps
* it from floating, which sent every sweep point into gmin stepping
rdrv_t   drv_t  0  1meg

.control
set num_threads=1

* output current, fb above and below vref
alter vfb dc = $&step_v
op
let source_ua = -1e6 * i(vmeter)
set isource = $&source_ua
alter vfb dc = -$&step_v
op
let sink_ua = 1e6 * i(vmeter)
echo "ea_source_ua = $isource"
echo "ea_sink_ua = $&sink_ua"

* decision trip point, by bisection: a sweep falls into gmin stepping at
* every point and costs ten times as much
set low = 0.6
set high = 1.6
repeat 9
  let middle = ($low + $high) / 2
  set level = $&middle
  alter veo dc = $level
  op
  if v(cmp_t) > vddc / 2
    set low = $level
  else
    set high = $level
  end
  destroy all
end
let trip = ($low + $high) / 2
echo "ea_trip_v = $&trip"
.endc
.end
