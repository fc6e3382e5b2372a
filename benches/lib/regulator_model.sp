* ------------------------------------------------------------------------------
* regulator_model.sp    The regulator as its Verilog-A model
* ------------------------------------------------------------------------------
* Stands in for regulator.sp. The model card chertrim_model, with the
* parameters of the corner, and the compiled model come from the model bench.
* The flags have no model and are tied low.

.subckt chertrim vin vss vref vout vsense cal trim5 trim4 trim3 trim2 trim1 trim0
+ cmp bias_ok vin_ok
nregulator  vin vss vref vout vsense cal trim5 trim4 trim3 trim2 trim1 trim0 cmp
+           chertrim_model
rbias_ok    bias_ok  vss  1meg
rvin_ok     vin_ok   vss  1meg
.ends chertrim
