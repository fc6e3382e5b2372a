.model chertrim_model chertrim_va
+ gm_ea   = 0.00016546
+ vos     = 0.0002
+ lsb     = 0.5m V
+ k_div   = 0.333333
