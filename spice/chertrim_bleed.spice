* ------------------------------------------------------------------------------
* chertrim_bleed.spice    Light-load bleeder from a pass-device replica
* ------------------------------------------------------------------------------

.subckt chertrim_bleed vin vss vout gate pbias

* ------------------------------------------------------------------ replica
* 1/200 of the pass device. Its drain is held at vout by a cascode whose gate
* line comes from a diode of the same size at the same current, so drain-
* induced barrier lowering scales the replica as it does the pass device.
XRP   rd     gate   vin    vin  sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 as=2.175 ad=2.175 ps=15.58 pd=15.58    $ 1/200 of 1500 um
XRC   rsum   vc     rd     vin  sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58            $ cascode, holds rd at vout
XRV   vc     vc     vout   vin  sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58            $ matches XRC
XRS   vc     rsum   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58            $ replica current into XRV

* ------------------------------------------------------------------ subtraction
* XBD carries what is left of I0 once the replica's copy is taken, so the
* bleeder falls as the load rises and is off above about 250 uA of pass
* current. Because the bleeder falls as the pass current rises, the output
* sees twice the pass device's gm at light load.
XN1   rsum   rsum   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58            $ replica diode
XN2   sub    rsum   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58            $ replica copy
XI0   sub    pbias  vin    vin  sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58              $ quarter pbias unit, 1.25 uA
XBD   sub    sub    vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58            $ bleeder diode

* ------------------------------------------------------------------ bleeder
* Four wide fingers in place of 200 of 1 um, so the extracted netlist stays
* small. The wide bin carries 1.4 times the current of XBD's at tt, so the
* width is 144 um, not 200, to keep the bleed current at 375 uA at tt.
XBL   vout   sub    vss    vss  sky130_fd_pr__nfet_01v8 w=36 l=0.5 m=4 as=10.44 ad=10.44 ps=72.58 pd=72.58   $ four fingers, bleed at tt as 200 of XBD

.ends chertrim_bleed
