.model chertrim_model chertrim_va
+ gm_ea   = 0.00016546
+ lsb     = 0.0005
+ k_div   = 0.333333
