* ------------------------------------------------------------------------------
* chertrim.spice    Regulator top level
* ------------------------------------------------------------------------------
* vsense is the divider's top, joined to vout at the load. A testbench opens
* that join only to inject the loop-gain probe.

.subckt chertrim vin vss vref vout vsense cal trim5 trim4 trim3 trim2 trim1 trim0
+ cmp bias_ok vin_ok ready ref_ok in_band pgood

* reference and supply detector
xbias   vin vss vref nbias pbias ntrim bias_ok vin_ok  chertrim_bias

* error amplifier and trim
xea     vin vss vref fb drv cmp cal nbias pbias fold_a fold_b  chertrim_ea
xtrim   vin vss fold_a fold_b cal trim5 trim4 trim3 trim2 trim1 trim0 ntrim  chertrim_trim

* pass stage and feedback
xpass   vin vss drv vout cal nbias pbias fold_b fold_a ready ntrim  chertrim_pass
xdiv    vsense fb vss  chertrim_divider

* brown-out flag
xpgood  vin vss vsense vref pbias ntrim ready vin_ok ref_ok in_band pgood  chertrim_pgood

* wire load estimates between blocks
* Every leaf is drawn, but no top level joins them, so the wiring between
* the cells stays as estimates.
cwfb    fb      vss  40f     $ divider to the pair's gate and the fold
cwdrv   drv     vss  60f     $ fold output to the pass stage
cwnb    nbias   vss  150f    $ reference to the fold, pass and tracker sinks
cwpb    pbias   vss  150f    $ reference to the tail, bleeder and flag
cwnt    ntrim   vss  120f    $ reference to the steering, the flag and the tracker
cwfa    fold_a  vss  20f     $ pair to the fold, steering and pass plates
cwfbb   fold_b  vss  20f     $ pair to the fold, steering and pass plates
cwib    in_band vss  20f     $ flag to the controller
.ends chertrim
