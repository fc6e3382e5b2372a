chertrim divider for the model
* ------------------------------------------------------------------------------
* model_divider.sp    Divider ratio and resistance
* ------------------------------------------------------------------------------

.options reltol=1e-6

vsense   vsense  0  1.35
xdiv     vsense fb 0  chertrim_divider
cfb      fb  0  1p

.control
set num_threads=1
op
let ratio = v(fb) / v(vsense)
let resistance = -v(vsense) / i(vsense)
echo "div_ratio = $&ratio"
echo "div_r_ohm = $&resistance"
.endc
.end
