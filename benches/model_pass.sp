chertrim pass stage for the model
* ------------------------------------------------------------------------------
* model_pass.sp    Follower and pass device at 0.5 and 5 mA, Miller capacitor
* ------------------------------------------------------------------------------
* drv is forced and vout held at 1.35 V, so the pass current is read in the
* holding source. Slopes are taken over 2 mV of drv and 20 mV of vout about
* each operating point. The Miller branch is read with cal high, where the
* gate is pulled up and the pass device is off. The folding node is held at
* its level in regulation.

.param vdrv = 0.9
.param calh = 0
.options reltol=1e-5 vntol=1e-9 abstol=1e-14
.csparam vddc = {vdd}

* ---------------------------------------------------------------- supplies and bias
vsup     sup_src  0  {vdd}
rsup     sup_src  vin  0.2
vref_src refsrc   0    0.45
rref     refsrc   vref 1k
xbias    vin 0 vref nbias pbias ntrim bias_ok vin_ok  chertrim_bias

* ---------------------------------------------------------------- pass stage
vcal     cal_src  0    {calh * vdd}
rcal     cal_src  cal  1k
vdrv     drv      0    dc {vdrv} ac 0
xpass    vin 0 drv vout cal nbias pbias fold fold vin ntrim  chertrim_pass
vfold    fold     0    dc 0.28 ac 0
vhold    vout     0    dc 1.35 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drv levels for the two load currents
dc vdrv 0.2 $&vddc 0.002
let ipass = i(vhold)
meas dc drv_1 when ipass=0.5m
meas dc drv_2 when ipass=5m
set drv1 = $&drv_1
set drv2 = $&drv_2
destroy all

* slopes about each operating point
foreach point 1 2
  if $point = 1
    set level = $drv1
  else
    set level = $drv2
  end
  let low = $level - 1m
  let high = $level + 1m
  alter vdrv dc = $&low
  op
  set gate_low = $&v(xpass.gate)
  set i_low = $&i(vhold)
  alter vdrv dc = $&high
  op
  set gate_high = $&v(xpass.gate)
  set i_high = $&i(vhold)
  alter vdrv dc = $level
  op
  let vsg = v(vin) - v(xpass.gate)
  let vsd = v(vin) - v(vout)
  let gm = ($i_low - $i_high) / ($gate_high - $gate_low)
  let gain = ($gate_high - $gate_low) / 2m
  let drop = $level - v(xpass.gate)
  set drv_$point = $level
  set i_$point = $&i(vhold)
  set vsg_$point = $&vsg
  set vsd_$point = $&vsd
  set gm_$point = $&gm
  set gain_$point = $&gain
  set drop_$point = $&drop
  alter vhold dc = 1.34
  op
  set i_vlow = $&i(vhold)
  alter vhold dc = 1.36
  op
  let gds = ($i_vlow - i(vhold)) / 20m
  set gds_$point = $&gds
  alter vhold dc = 1.35
  destroy all
end

echo "pass_drv_1_v = $drv_1"
echo "pass_drv_2_v = $drv_2"
echo "pass_i_1_a = $i_1"
echo "pass_i_2_a = $i_2"
echo "pass_vsg_1_v = $vsg_1"
echo "pass_vsg_2_v = $vsg_2"
echo "pass_vsd_1_v = $vsd_1"
echo "pass_vsd_2_v = $vsd_2"
echo "pass_gm_1_s = $gm_1"
echo "pass_gm_2_s = $gm_2"
echo "pass_gds_1_s = $gds_1"
echo "pass_gds_2_s = $gds_2"
echo "pass_sf_gain_1 = $gain_1"
echo "pass_sf_gain_2 = $gain_2"
echo "pass_sf_drop_1_v = $drop_1"
echo "pass_sf_drop_2_v = $drop_2"

* follower pole at 5 mA
alter vdrv dc = $drv2
alter vdrv acmag = 1
ac dec 10 1k 1g
let follower = v(xpass.gate) / v(drv)
let low_band = mag(follower[0])
meas ac f_sf when vdb(xpass.gate)=db(low_band)-3
echo "pass_f_sf_hz = $&f_sf"
alter vdrv acmag = 0
destroy all

* Miller capacitor and its series resistor with the pass device off
alterparam calh = 1
reset
alter vdrv acmag = 1
ac lin 1 100k 100k
let z_m = 1 / i(vhold)
let c_m = -1 / (2 * pi * 100k * imag(z_m))
let r_z = real(z_m)
echo "pass_c_m_f = $&c_m"
echo "pass_r_z_ohm = $&r_z"
alter vdrv acmag = 0

* output capacitance, and the slope capacitor from vout and feed-forward
* capacitor from vin into the folding node, with the pass device off
alter vhold acmag = 1
ac lin 1 100k 100k
let c_vout = -imag(i(vhold)) / (2 * pi * 100k)
echo "pass_c_vout_f = $&c_vout"
let c_sl = imag(i(vfold)) / (2 * pi * 100k)
set c_sl_value = $&c_sl
echo "pass_c_sl_f = $c_sl_value"
alter vhold acmag = 0
alter vfold acmag = 1
ac lin 1 100k 100k
let c_ff = -imag(i(vfold)) / (2 * pi * 100k) - $c_sl_value
echo "pass_c_ff_f = $&c_ff"
.endc
.end
