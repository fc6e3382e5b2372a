.model chertrim_model chertrim_va
+ gm_ea   = 0.00016546
+ vos     = 0.0002
+ v_trip  = 1.1889
+ lsb     = 0.0005
+ half    = -0.5
+ k_div   = 0.333333
