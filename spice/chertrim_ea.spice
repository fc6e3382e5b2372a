* ------------------------------------------------------------------------------
* chertrim_ea.spice    Folded-cascode error amplifier
* ------------------------------------------------------------------------------

.subckt chertrim_ea vin vss vref fb drv cmp cal nbias pbias fold_a fold_b

xpair   tail gate_fb vref fold_a fold_b  chertrim_pair
xfold   vin vss vref fb drv cmp cal nbias pbias tail gate_fb fold_a fold_b eo  chertrim_fold

* The pair and the fold are drawn, so tail, gate_fb and eo carry their
* extracted capacitance and have no estimates here.
.ends chertrim_ea
