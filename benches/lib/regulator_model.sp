* ------------------------------------------------------------------------------
* regulator_model.sp    The regulator as its Verilog-A model
* ------------------------------------------------------------------------------
* Stands in for regulator.sp. The model card chertrim_model, with the
* parameters of the corner, and the compiled model come from the model bench.
* The flags have no model. bias_ok, vin_ok and pgood are tied low, and in_band
* high, so ready follows the controller's close count.

.subckt chertrim vin vss vref vout vsense cal trim5 trim4 trim3 trim2 trim1 trim0
+ cmp bias_ok vin_ok ready ref_ok in_band pgood
nregulator  vin vss vref vout vsense cal trim5 trim4 trim3 trim2 trim1 trim0 cmp
+           chertrim_model
rbias_ok    bias_ok  vss  1meg
rvin_ok     vin_ok   vss  1meg
rpgood      pgood    vss  1meg
rin_band    in_band  vin  1meg
.ends chertrim
