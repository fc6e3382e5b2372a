* ------------------------------------------------------------------------------
* chertrim_divider.spice    Feedback divider of ratio 3
* ------------------------------------------------------------------------------

.subckt chertrim_divider vout fb vss

* Twelve equal units of 22 kOhm in three segments of four. Two segments run
* from vout to fb and one from fb to vss, so vout/fb is 3.
* Units of 2.85/196.3 have four times the area of the earlier 1.41/96.5 at the
* same value. The ratio's error at vout was 1.0 mV sigma with the smaller
* unit, which left no room in the 5 mV output budget after the offset's 3 mV.

* ------------------------------------------------------------------ dummies, top
XRDT   vout     vout     vss  sky130_fd_pr__res_high_po w=2.85 l=196.3   $ no current

* ------------------------------------------------------------------ upper segment
XRU1   vout     upper1   vss  sky130_fd_pr__res_high_po w=2.85 l=196.3   $ unit, sized for the ratio match
XRU2   upper1   upper2   vss  sky130_fd_pr__res_high_po w=2.85 l=196.3   $ unit, sized for the ratio match
XRU3   upper2   upper3   vss  sky130_fd_pr__res_high_po w=2.85 l=196.3   $ unit, sized for the ratio match
XRU4   upper3   mid      vss  sky130_fd_pr__res_high_po w=2.85 l=196.3   $ unit, sized for the ratio match

* ------------------------------------------------------------------ middle segment
XRU5   mid      middle1  vss  sky130_fd_pr__res_high_po w=2.85 l=196.3   $ unit, sized for the ratio match
XRU6   middle1  middle2  vss  sky130_fd_pr__res_high_po w=2.85 l=196.3   $ unit, sized for the ratio match
XRU7   middle2  middle3  vss  sky130_fd_pr__res_high_po w=2.85 l=196.3   $ unit, sized for the ratio match
XRU8   middle3  fb       vss  sky130_fd_pr__res_high_po w=2.85 l=196.3   $ unit, sized for the ratio match

* ------------------------------------------------------------------ lower segment
XRU9   fb       lower1   vss  sky130_fd_pr__res_high_po w=2.85 l=196.3   $ unit, sized for the ratio match
XRU10  lower1   lower2   vss  sky130_fd_pr__res_high_po w=2.85 l=196.3   $ unit, sized for the ratio match
XRU11  lower2   lower3   vss  sky130_fd_pr__res_high_po w=2.85 l=196.3   $ unit, sized for the ratio match
XRU12  lower3   vss      vss  sky130_fd_pr__res_high_po w=2.85 l=196.3   $ unit, sized for the ratio match

* ------------------------------------------------------------------ dummies, bottom
XRDB   vss      vss      vss  sky130_fd_pr__res_high_po w=2.85 l=196.3   $ no current

.ends chertrim_divider
