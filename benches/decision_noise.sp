chertrim decision noise in calibration configuration
* ------------------------------------------------------------------------------
* decision_noise.sp    Input-referred noise of the comparator
* ------------------------------------------------------------------------------
* The pair and fold block are wired here without their parent so that the
* vref-side gate can carry the noise input and a servo. The servo holds eo
* near 1.0 V through 1 GH and is open at the analysis frequencies. The trim
* DAC sits at the crossing code 31 with the spare unit steered in.
* The band is 50 kHz (one 20 us calibration) to 250 kHz (noise bandwidth of a
* 2 us decision). Noise below the band is frozen into the measured offset.
* The bench is an estimate from .noise, because ngspice devices are silent in
* transient. The SPARSE solver must stay selected, because KLU breaks .noise.

.include $ROOT/spice/chertrim_trim.spice

.param eotarget = 1.0
.param code     = 31
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

* ---------------------------------------------------------------- supplies and bias
vsup     sup_src  0  {vdd}
rsup     sup_src  vin  0.2
* the real reference, so each corner sees its own bias currents and their noise
xbias    vin 0 vref nbias pbias bias_ok vin_ok  chertrim_bias

* ---------------------------------------------------------------- reference, cal and code
vrefsrc  refsrc  0    0.45
rref     refsrc  vref 1k
rfb      vref    fb   60k
vcal     cal_src 0    {vdd}
rcal     cal_src cal  1k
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
xpair    tail gate_fb gate_ref fold_a fold_b  chertrim_pair
xfold    vin 0 vref fb drv cmp cal nbias pbias tail gate_fb fold_a fold_b eo  chertrim_fold
xtrim    vin 0 fold_a fold_b cal trim5 trim4 trim3 trim2 trim1 trim0 nbias  chertrim_trim
* eo's estimate as in chertrim_ea; the drawn pair brings its own
cweo     eo       0  10f
xsf      vin   drv   sf_out 0  sky130_fd_pr__nfet_03v3_nvt w=40 l=0.6 as=11.6 ad=11.6 ps=80.58 pd=80.58
isf      sf_out 0    40u
cm       drv   vout_ac  20p
vvout    vout_ac  0  1.35

* ---------------------------------------------------------------- servo and noise input
bservo   servo     0        v = v(vref) + 0.05 * tanh(200 * (v(eo) - eotarget))
lservo   servo     gate_ref 1g
vnoise   noise_in  0        dc 0 ac 1
cnoise   noise_in  gate_ref 1

.control
set num_threads=1
op
echo "eo_v = $&v(eo)"

noise v(eo) vnoise dec 50 50k 250k
setplot noise2
let vn_uv = 1e6 * inoise_total
echo "vn_uv = $&vn_uv"
destroy all

noise v(eo) vnoise dec 20 1k 10meg
setplot noise2
let vn_wide_uv = 1e6 * inoise_total
echo "vn_wide_uv = $&vn_wide_uv"
setplot noise1
let density_nv = 1e9 * inoise_spectrum[40]
echo "density_100k_nv = $&density_nv"
.endc
.end
