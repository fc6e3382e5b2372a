chertrim decision noise in calibration configuration
* ------------------------------------------------------------------------------
* decision_noise.sp    Input-referred noise of the comparator
* ------------------------------------------------------------------------------
* The pair and fold block are wired here without their parent so that the
* vref-side gate can carry the noise input and a servo. The servo holds eo
* near 1.0 V through 1 GH and is open at the analysis frequencies. The trim
* DAC sits at the crossing code 31 with the spare unit steered in.
* The band runs from 0.1 Hz to 250 kHz, the noise bandwidth of a 2 us
* decision. The code keeps the low-frequency noise present during calibration,
* and that noise wanders while the chip runs, so flicker noise far below the
* calibration rate counts against the offset. Every decade below 0.1 Hz adds
* the same flicker power again.
* The figures are an estimate from .noise, because ngspice devices are silent
* in transient. The SPARSE solver must stay selected, because KLU breaks
* .noise.

.include $ROOT/spice/chertrim_trim.spice

.param eotarget = 1.0
.param code     = 31
.csparam eo_target = {eotarget}
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

* ---------------------------------------------------------------- supplies and bias
vsup     sup_src  0  {vdd}
rsup     sup_src  vin  0.2
* the real reference, so each corner sees its own bias currents and their noise
xbias    vin 0 vref nbias pbias ntrim bias_ok vin_ok  chertrim_bias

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
xtrim    vin 0 fold_a fold_b cal trim5 trim4 trim3 trim2 trim1 trim0 ntrim  chertrim_trim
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
let eo_op = v(eo)
echo "eo_v = $&eo_op"

* The summary count of 1 keeps every generator's density in noise1, and
* noise_split.tcl adds them up into the flicker and white parts. ngspice's
* per-generator totals in noise2 do not add up to its total, so they are not
* used. The sweep runs on to 10 MHz to hold the flicker corner, and 50 kHz
* (one 20 us calibration) is the lower edge of the in-band figure. The script
* prints the figures, so a failed check leaves the row without a value.
if abs(eo_op - eo_target) < 0.05
  noise v(eo) vnoise dec 20 0.1 10meg 1
  setplot noise1
  set wr_vecnames
  set wr_singlescale
  wrdata decision_noise.dat all
  setplot noise2
  shell tclsh $ROOT/benches/post/noise_split.tcl decision_noise.dat $&onoise_total 0.1 50e3 250e3
else
  echo "decision_noise: the servo left eo at $&eo_op V"
end
.endc
.end
