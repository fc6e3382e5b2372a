* ------------------------------------------------------------------------------
* pgood_load.sp    Load of the pgood output
* ------------------------------------------------------------------------------
* 1 pF of wiring and the input of the kit's minimum inverter
* (sky130_fd_sc_hd__inv_1: nfet 0.65/0.15, pfet 1.0/0.15) on the supply.

.subckt chertrim_pgood_load pgood vin vss
cwire  pgood  vss  1p
xln    pgood_b  pgood  vss  vss  sky130_fd_pr__nfet_01v8  w=0.65 l=0.15
+      as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xlp    pgood_b  pgood  vin  vin  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15
+      as=0.29   ad=0.29   ps=2.58 pd=2.58
.ends chertrim_pgood_load
