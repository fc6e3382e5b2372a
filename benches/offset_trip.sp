chertrim decision stage trip at the corner supply
* ------------------------------------------------------------------------------
* offset_trip.sp    Trip of the decision stage, eo forced
* ------------------------------------------------------------------------------
* The copy is a whole amplifier on its own bias, because a fold block with
* open tail and folding nodes sends the sweep into gmin stepping at every
* point. The trip is set by the decision stage, a pfet_01v8 on vin against an
* nbias unit, so it depends on the copy's own bias block too. The copy draws
* its own mismatch, not the sample's: its trip spreads by 14 mV (sigma, 20
* seeds at tt in run T of the datasheet), which moves the gain error by about
* 3 uV at 74 dB, so the copy stands for the sample.

.csparam vddc = {vdd}
.csparam sweep_top = {vdd - 0.2}

vsup     supsrc  0  {vdd}
rsup     supsrc  vin  0.2
vrefsrc  refsrc  0     0.45
rref     refsrc  vref  1k

* ---------------------------------------------------------------- trip copy
vcalhi   cal_hi  0  {vdd}
veo      eo_t    0  1.0
xbias_t  vin 0 vref nbias_t pbias_t ntrim_t bias_ok_t vin_ok_t  chertrim_bias
xfold_t  vin 0 vref vref drv_t cmp_t cal_hi nbias_t pbias_t tail_t gate_t fa_t fb_t eo_t
+        chertrim_fold
xpair_t  tail_t gate_t vref fa_t fb_t  chertrim_pair
cdrv_t   drv_t  0  1p

.control
set num_threads=1
dc veo 0.3 $&sweep_top 0.01
let half = vddc / 2
meas dc trip_v when v(cmp_t)=half
echo "trip_v = $&trip_v"
.endc
.end
