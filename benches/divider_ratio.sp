chertrim_divider ratio error referred to the output
* ------------------------------------------------------------------------------
* divider_ratio.sp    Feedback divider ratio at 1.35 V
* ------------------------------------------------------------------------------
* In regulation fb sits at vref, so the output is vref times vout/fb. The
* error is that output less 1.35 V, with fb unloaded as at the pair's gates.

vout     vout  0  1.35
xdut     vout  fb  0  chertrim_divider

.control
set num_threads=1
op
let ratio = v(fb) / v(vout)
let vout_error_mv = 1e3 * (0.45 / ratio - 1.35)
let idiv_ua = -1e6 * i(vout)
echo "ratio = $&ratio"
echo "vout_error_mv = $&vout_error_mv"
echo "idiv_ua = $&idiv_ua"
.endc
.end
