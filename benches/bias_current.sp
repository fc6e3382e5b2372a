chertrim_bias reference current of the pbias branch
* ------------------------------------------------------------------------------
* bias_current.sp    pbias unit and ntrim currents, bias block alone
* ------------------------------------------------------------------------------
* Each current is read on four replicas in parallel of its consumer's
* device, so their own mismatch adds little. The reference is ideal.

vsup  vin   0  {vdd}
vref  vref  0  0.45
xbias vin 0 vref nbias pbias ntrim bias_ok vin_ok  chertrim_bias

* pbias unit replicas, as the tail units, drains at a folding node's level
vmp  dp  0  0.9
xrp1 dp pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrp2 dp pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrp3 dp pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrp4 dp pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ntrim replicas, as the gate-line sink of the trim steering
vmn  dn  0  0.9
xrn1 dn ntrim 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrn2 dn ntrim 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrn3 dn ntrim 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrn4 dn ntrim 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

.control
set num_threads=1
op
let ipbias_ua = i(vmp) / 4 * 1e6
let intrim_ua = -i(vmn) / 4 * 1e6
let ratio = ipbias_ua / intrim_ua
let bias_ok_v = v(bias_ok)
echo "ipbias_ua = $&ipbias_ua"
echo "intrim_ua = $&intrim_ua"
echo "ratio = $&ratio"
echo "bias_ok_v = $&bias_ok_v"
.endc
.end
