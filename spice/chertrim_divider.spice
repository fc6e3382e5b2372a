* ------------------------------------------------------------------------------
* chertrim_divider.spice    Feedback divider of ratio 3
* ------------------------------------------------------------------------------

.subckt chertrim_divider vout fb vss

* Twelve equal units of about 12 kOhm in three segments of four. Two segments run
* from vout to fb and one from fb to vss, so vout/fb is 3.
* The unit is 2.85 wide for the ratio's match (1.0 mV sigma at vout with
* 1.41/96.5) and 98.15 long, because with 22 kOhm units the divider's own
* capacitance and the pair's gate delayed fb on a 100 ns load edge and the
* undershoot reached 100.3 mV at ff_hot. The divider draws about 10 uA.

* ------------------------------------------------------------------ dummies, top
XRDT   vout     vout     vss  sky130_fd_pr__res_high_po w=5.73 l=197.2   $ no current

* ------------------------------------------------------------------ upper segment
XRU1   vout     upper1   vss  sky130_fd_pr__res_high_po w=5.73 l=197.2   $ unit, sized for the ratio match
XRU2   upper1   upper2   vss  sky130_fd_pr__res_high_po w=5.73 l=197.2   $ unit, sized for the ratio match
XRU3   upper2   upper3   vss  sky130_fd_pr__res_high_po w=5.73 l=197.2   $ unit, sized for the ratio match
XRU4   upper3   mid      vss  sky130_fd_pr__res_high_po w=5.73 l=197.2   $ unit, sized for the ratio match

* ------------------------------------------------------------------ middle segment
XRU5   mid      middle1  vss  sky130_fd_pr__res_high_po w=5.73 l=197.2   $ unit, sized for the ratio match
XRU6   middle1  middle2  vss  sky130_fd_pr__res_high_po w=5.73 l=197.2   $ unit, sized for the ratio match
XRU7   middle2  middle3  vss  sky130_fd_pr__res_high_po w=5.73 l=197.2   $ unit, sized for the ratio match
XRU8   middle3  fb       vss  sky130_fd_pr__res_high_po w=5.73 l=197.2   $ unit, sized for the ratio match

* ------------------------------------------------------------------ lower segment
XRU9   fb       lower1   vss  sky130_fd_pr__res_high_po w=5.73 l=197.2   $ unit, sized for the ratio match
XRU10  lower1   lower2   vss  sky130_fd_pr__res_high_po w=5.73 l=197.2   $ unit, sized for the ratio match
XRU11  lower2   lower3   vss  sky130_fd_pr__res_high_po w=5.73 l=197.2   $ unit, sized for the ratio match
XRU12  lower3   vss      vss  sky130_fd_pr__res_high_po w=5.73 l=197.2   $ unit, sized for the ratio match

* ------------------------------------------------------------------ dummies, bottom
XRDB   vss      vss      vss  sky130_fd_pr__res_high_po w=5.73 l=197.2   $ no current

.ends chertrim_divider
