chertrim error amplifier and trim DAC, open loop
* ------------------------------------------------------------------------------
* ea_open.sp    Open-loop gain, trim step and trip point
* ------------------------------------------------------------------------------
* A servo sets the fb level for a chosen eo through 1 GH, so it holds the
* operating point and is open for AC. Its range is clamped to 50 mV because an
* unbounded servo forward-biases the S_fb junctions and the operating point
* lands on a false solution. Offsets are fb - vref at eo = 1.0 V. The upper eo
* level is 1.55 V or vdd - 0.4 V, whichever is lower.

.include $ROOT/spice/chertrim_ea.spice
.include $ROOT/spice/chertrim_trim.spice

.param eotarget = 1.0
.param calea    = 0
.param caltrim  = 0
.param code     = 32
.options reltol=1e-5 vntol=1e-9 abstol=1e-14
.csparam vddc = {vdd}
.csparam eohigh = {min(1.55, vdd - 0.4)}

* ---------------------------------------------------------------- supplies
vea      ea_sup    0  {vdd}
rea      ea_sup    vin_ea    0.2
vtr      trim_sup  0  {vdd}
rtr      trim_sup  vin_trim  0.2
vaux     aux_sup   0  {vdd}
raux     aux_sup   vin       0.2

* ---------------------------------------------------------------- bias
* the real reference, so each corner sees its own bias currents
xbias    vin 0 vref nbias pbias ntrim bias_ok vin_ok  chertrim_bias

* ---------------------------------------------------------------- reference and controls
vrefsrc  refsrc  0     0.45
rref     refsrc  vref  1k
vcalea   calea_src   0  {calea * vdd}
rcalea   calea_src   cal_ea    1k
vcaltr   caltr_src   0  {caltrim * vdd}
rcaltr   caltr_src   cal_trim  1k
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

* ---------------------------------------------------------------- amplifier and trim
xea      vin_ea 0 vref fb drv cmp cal_ea nbias pbias fold_a fold_b  chertrim_ea
xtrim    vin_trim 0 fold_a fold_b cal_trim trim5 trim4 trim3 trim2 trim1 trim0 ntrim
+        chertrim_trim

* ---------------------------------------------------------------- drv load
* native follower as in the pass stage, Miller capacitor to an AC-ground vout
xsf      vin   drv   sf_out 0  sky130_fd_pr__nfet_03v3_nvt w=40 l=0.6 as=11.6 ad=11.6 ps=80.58 pd=80.58
isf      sf_out 0    40u
cm       drv   vout_ac  20p
vvout    vout_ac  0  1.35

* ---------------------------------------------------------------- fb servo
bservo   servo  0    v = v(vref) - 0.05 * tanh(200 * (v(drv) - eotarget))
lservo   servo  fb   1g
vac      ac_in  0    dc 0 ac 1
cac      ac_in  fb   1

* ---------------------------------------------------------------- trip point copy
* A second amplifier with eo forced shows where the decision stage trips.
* It has its own pair, because a fold block with open tail and folding nodes
* sends the sweep into gmin stepping at every point.
vtrip    trip_sup  0  {vdd}
vcalhi   cal_hi    0  {vdd}
veo      eo_t      0  1.0
xtrip    trip_sup 0 vref vref drv_t cmp_t cal_hi nbias pbias tail_t gate_t fa_t fb_t eo_t
+        chertrim_fold
xtrip_pair tail_t gate_t vref fa_t fb_t  chertrim_pair
cdrv_t   drv_t  0  1p

.control
set num_threads=1

* trip point
dc veo 0.3 1.7 0.005
let half = vddc / 2
meas dc trip_v when v(cmp_t)=half
echo "trip_v = $&trip_v"
destroy all

* gain at three eo levels in regulation
alterparam eotarget = 0.6
reset
op
echo "eo_low_v = $&v(drv)"
ac dec 10 1 100meg
meas ac a0_low_db find vdb(drv) at=1
echo "a0_low_db = $&a0_low_db"
destroy all

alterparam eotarget = $&eohigh
reset
op
echo "eo_high_v = $&v(drv)"
ac dec 10 1 100meg
meas ac a0_high_db find vdb(drv) at=1
echo "a0_high_db = $&a0_high_db"
destroy all

alterparam eotarget = 1.0
reset
op
let iq_ua = -1e6 * i(vea)
let itrim_ua = -1e6 * i(vtr)
echo "eo_mid_v = $&v(drv)"
echo "iq_ua = $&iq_ua"
echo "itrim_ua = $&itrim_ua"
ac dec 20 1 100meg
meas ac a0_mid_db find vdb(drv) at=1
meas ac h100k find vm(drv) at=100k
meas ac ugf_hz when vdb(drv)=0
let gm1_us = 1e6 * h100k * 2 * 3.14159265 * 100e3 * 20e-12
let ugf_mhz = ugf_hz / 1e6
echo "a0_mid_db = $&a0_mid_db"
echo "a0_db = $&a0_mid_db"
echo "gm1_us = $&gm1_us"
echo "ugf_mhz = $&ugf_mhz"
destroy all

* offsets against code, and the spare unit at code 32
foreach step 31 33 63 0 32
  alterparam code = $step
  reset
  op
  let vos = v(fb) - v(vref)
  set vos$step = $&vos
  destroy all
end
alterparam caltrim = 1
reset
op
let vos = v(fb) - v(vref)
set vosspare = $&vos
destroy all

let lsb_mv      = 1e3 * ($vos33 - $vos31) / 2
let span_pos_mv = 1e3 * ($vos63 - $vos32)
let span_neg_mv = 1e3 * ($vos0 - $vos32)
let half_lsb_mv = 1e3 * ($vosspare - $vos32)
let half_ratio  = half_lsb_mv / lsb_mv
let vos_untrimmed_mv = 1e3 * $vos32
echo "vos_untrimmed_mv = $&vos_untrimmed_mv"
echo "lsb_mv = $&lsb_mv"
echo "span_pos_mv = $&span_pos_mv"
echo "span_neg_mv = $&span_neg_mv"
echo "half_lsb_mv = $&half_lsb_mv"
echo "half_ratio = $&half_ratio"

* crossing code in calibration configuration, by a search of operating points
alterparam calea = 1
alterparam caltrim = 1
set found = 0
foreach weight 32 16 8 4 2 1
  let trial = $found + $weight
  alterparam code = $&trial
  reset
  op
  if v(cmp) < vddc / 2
    set found = $&trial
  end
  destroy all
end
echo "cal_code = $found"
.endc
.end
