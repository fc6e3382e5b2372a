chertrim comparator step onto the crossing
* ------------------------------------------------------------------------------
* cmp_step.sp    Decision after a code step in calibration
* ------------------------------------------------------------------------------
* The crossing code k is the largest code with cmp low, found by a search of
* operating points. Each case steps the code at 1 us and reads cmp at 3 us.
* The run goes on to 8 us so that a late decision still gives its settling time.

.include $ROOT/spice/chertrim_ea.spice
.include $ROOT/spice/chertrim_trim.spice

.param startcode = 32
.param endcode   = 32
.param edge      = 5n
.options reltol=1e-5 vntol=1e-9 abstol=1e-14
.csparam vddc = {vdd}

* ---------------------------------------------------------------- supplies and bias
vsup     sup_src  0  {vdd}
rsup     sup_src  vin  0.2
* the real reference, so each corner sees its own bias currents
xbias    vin 0 vref nbias pbias ntrim bias_ok vin_ok  chertrim_bias

* ---------------------------------------------------------------- reference, fb and cal
vrefsrc  refsrc  0    0.45
rref     refsrc  vref 1k
rfb      vref    fb   60k
vcal     cal_src 0    {vdd}
rcal     cal_src cal  1k

* ---------------------------------------------------------------- code step
.param s5 = {floor(startcode / 32) % 2 * vdd}  e5 = {floor(endcode / 32) % 2 * vdd}
.param s4 = {floor(startcode / 16) % 2 * vdd}  e4 = {floor(endcode / 16) % 2 * vdd}
.param s3 = {floor(startcode / 8) % 2 * vdd}   e3 = {floor(endcode / 8) % 2 * vdd}
.param s2 = {floor(startcode / 4) % 2 * vdd}   e2 = {floor(endcode / 4) % 2 * vdd}
.param s1 = {floor(startcode / 2) % 2 * vdd}   e1 = {floor(endcode / 2) % 2 * vdd}
.param s0 = {startcode % 2 * vdd}              e0 = {endcode % 2 * vdd}
vt5      t5_src  0  pwl(0 {s5} 1u {s5} {1u + edge} {e5})
vt4      t4_src  0  pwl(0 {s4} 1u {s4} {1u + edge} {e4})
vt3      t3_src  0  pwl(0 {s3} 1u {s3} {1u + edge} {e3})
vt2      t2_src  0  pwl(0 {s2} 1u {s2} {1u + edge} {e2})
vt1      t1_src  0  pwl(0 {s1} 1u {s1} {1u + edge} {e1})
vt0      t0_src  0  pwl(0 {s0} 1u {s0} {1u + edge} {e0})
rt5      t5_src  trim5  1k
rt4      t4_src  trim4  1k
rt3      t3_src  trim3  1k
rt2      t2_src  trim2  1k
rt1      t1_src  trim1  1k
rt0      t0_src  trim0  1k

* ---------------------------------------------------------------- amplifier, trim and drv load
xea      vin 0 vref fb drv cmp cal nbias pbias fold_a fold_b  chertrim_ea
xtrim    vin 0 fold_a fold_b cal trim5 trim4 trim3 trim2 trim1 trim0 ntrim  chertrim_trim
xsf      vin   drv   sf_out 0  sky130_fd_pr__nfet_03v3_nvt w=40 l=0.6 as=11.6 ad=11.6 ps=80.58 pd=80.58
isf      sf_out 0    40u
cm       drv   vout_ac  20p
vvout    vout_ac  0  1.35
cpd      drv   0  1p

.control
set num_threads=1
let half = vddc / 2

* crossing code
set found = 0
foreach weight 32 16 8 4 2 1
  let trial = $found + $weight
  alterparam startcode = $&trial
  alterparam endcode = $&trial
  reset
  op
  if v(cmp) < half
    set found = $&trial
  end
  destroy all
end
let k = $found
echo "crossing_code = $found"

* cases, each 4 codes beyond the code next to the crossing, and the 16-code
* step that the search makes after its first decision
let wrong = 0
let below = k - 4
let above = k + 5
let next_low = k
let next_high = k + 1
let below16 = k + 1 - 16
let above16 = k + 16
if below16 < 0
  let below16 = 0
end
if above16 > 63
  let above16 = 63
end

* down cross
alterparam startcode = $&above
alterparam endcode = $&next_low
reset
tran 5n 8u
meas tran cmp_sample find v(cmp) at=3u
let wrong = wrong + abs((cmp_sample gt half) - 0)
echo "down_cross_cmp_v = $&cmp_sample"
meas tran t_decide when v(cmp)=half cross=last
let settle_us = 1e6 * (t_decide - 1u)
echo "settle_down_cross_us = $&settle_us"
destroy all

* up cross
alterparam startcode = $&below
alterparam endcode = $&next_high
reset
tran 5n 8u
meas tran cmp_sample find v(cmp) at=3u
let wrong = wrong + abs((cmp_sample gt half) - 1)
echo "up_cross_cmp_v = $&cmp_sample"
meas tran t_decide when v(cmp)=half cross=last
let settle_us = 1e6 * (t_decide - 1u)
echo "settle_up_cross_us = $&settle_us"
destroy all

* up same
alterparam startcode = $&below
alterparam endcode = $&next_low
reset
tran 5n 8u
meas tran cmp_sample find v(cmp) at=3u
let wrong = wrong + abs((cmp_sample gt half) - 0)
echo "up_same_cmp_v = $&cmp_sample"
destroy all

* down same
alterparam startcode = $&above
alterparam endcode = $&next_high
reset
tran 5n 8u
meas tran cmp_sample find v(cmp) at=3u
let wrong = wrong + abs((cmp_sample gt half) - 1)
echo "down_same_cmp_v = $&cmp_sample"
destroy all

* down cross, 16 codes
alterparam startcode = $&above16
alterparam endcode = $&next_low
reset
tran 5n 8u
meas tran cmp_sample find v(cmp) at=3u
let wrong = wrong + abs((cmp_sample gt half) - 0)
echo "down_cross16_cmp_v = $&cmp_sample"
meas tran t_decide when v(cmp)=half cross=last
let settle_us = 1e6 * (t_decide - 1u)
echo "settle_down_cross16_us = $&settle_us"
destroy all

* up cross, 16 codes
alterparam startcode = $&below16
alterparam endcode = $&next_high
reset
tran 5n 8u
meas tran cmp_sample find v(cmp) at=3u
let wrong = wrong + abs((cmp_sample gt half) - 1)
echo "up_cross16_cmp_v = $&cmp_sample"
meas tran t_decide when v(cmp)=half cross=last
let settle_us = 1e6 * (t_decide - 1u)
echo "settle_up_cross16_us = $&settle_us"
destroy all

echo "wrong = $&wrong"
.endc
.end
