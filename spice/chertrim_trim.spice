* ------------------------------------------------------------------------------
* chertrim_trim.spice    Six-bit current trim DAC
* ------------------------------------------------------------------------------

.subckt chertrim_trim vin vss fold_a fold_b cal trim5 trim4 trim3 trim2 trim1 trim0 ntrim

xarray  vin gate b5 b4 b3 b2 b1 b0 half  chertrim_trim_array
xsteer  vin vss fold_a fold_b cal trim5 trim4 trim3 trim2 trim1 trim0 ntrim gate
+       b5 b4 b3 b2 b1 b0 half  chertrim_trim_steer

* The array is drawn, so gate and the bit lines carry their extracted
* capacitance and have no estimates here.
.ends chertrim_trim
