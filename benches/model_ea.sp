chertrim error amplifier for the model
* ------------------------------------------------------------------------------
* model_ea.sp    Amplifier gain, output impedance, offset and trim step
* ------------------------------------------------------------------------------
* The amplifier drives its own pass stage with vout held at 1.35 V. A servo
* on fb sets drv so that the pass device carries iservo, through 1 GH, so it
* holds the operating point and is open at every AC frequency. gm and the
* folding-node pole are read from the gain over the output impedance, which
* leaves drv's capacitance out of both.

.include $ROOT/spice/chertrim_ea.spice
.include $ROOT/spice/chertrim_trim.spice

.param iservo  = 5m
.param caltrim = 0
.param code    = 32
.options reltol=1e-5 vntol=1e-9 abstol=1e-14

* ---------------------------------------------------------------- supplies and bias
vsup     sup_src  0  {vdd}
rsup     sup_src  vin  0.2
xbias    vin 0 vref nbias pbias ntrim bias_ok vin_ok  chertrim_bias

* ---------------------------------------------------------------- reference and controls
vrefsrc  refsrc  0     0.45
rref     refsrc  vref  1k
vcalea   calea_src  0  0
rcalea   calea_src  cal_ea    1k
vcaltr   caltr_src  0  {caltrim * vdd}
rcaltr   caltr_src  cal_trim  1k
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

* ---------------------------------------------------------------- amplifier, trim and pass stage
xea      vin 0 vref fb drv cmp cal_ea nbias pbias fold_a fold_b  chertrim_ea
xtrim    vin 0 fold_a fold_b cal_trim trim5 trim4 trim3 trim2 trim1 trim0 ntrim  chertrim_trim
xpass    vin 0 drv vout cal_ea nbias pbias fold_b fold_a vin ntrim  chertrim_pass
vhold    vout  0  1.35

* ---------------------------------------------------------------- fb servo and probes
bservo   servo   0   v = v(vref) + 0.05 * tanh((i(vhold) - iservo) / 0.2m)
lservo   servo   fb  1g
vac      ac_in   0   dc 0 ac 0
cac      ac_in   fb  1
iinj     0       drv dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let iout_ma = 1e3 * i(vhold)
let vos_mv  = 1e3 * (v(fb) - v(vref))
echo "ea_iout_ma = $&iout_ma"
echo "ea_drv_v = $&v(drv)"
echo "ea_vos_mv = $&vos_mv"

* gain, then output impedance
alter vac acmag = 1
ac dec 10 1 10meg
let gain = v(drv)
alter vac acmag = 0
alter iinj acmag = 1
ac dec 10 1 10meg
let impedance = v(drv)
let forward = {ac1}.gain / impedance
let f = frequency
wrdata model_ea.dat real({ac1}.gain) imag({ac1}.gain) real(impedance) imag(impedance) real(forward) imag(forward)
destroy all

* trim step and the spare unit
foreach step 31 33
  alterparam code = $step
  reset
  op
  let vos = 1e3 * (v(fb) - v(vref))
  set vos$step = $&vos
  destroy all
end
echo "ea_vos_code31_mv = $vos31"
echo "ea_vos_code33_mv = $vos33"
alterparam code = 32
alterparam caltrim = 1
reset
op
let vos = 1e3 * (v(fb) - v(vref))
echo "ea_vos_spare_mv = $&vos"
.endc
.end
