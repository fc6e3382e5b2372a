* ------------------------------------------------------------------------------
* chertrim_ea.spice    Folded-cascode error amplifier
* ------------------------------------------------------------------------------

.subckt chertrim_ea vin vss vref fb drv cmp cal nbias pbias fold_a fold_b

xpair   tail gate_fb vref fold_a fold_b  chertrim_pair
xfold   vin vss vref fb drv cmp cal nbias pbias tail gate_fb fold_a fold_b eo  chertrim_fold

* wire load estimate, eo only
* The pair is drawn, so tail and gate_fb carry their extracted capacitance.
cweo    eo      vss  10f
.ends chertrim_ea
