chertrim bias block, tail and trim currents over mismatch
* ------------------------------------------------------------------------------
* bias_mismatch.sp    The pbias unit and ntrim currents of the bias block alone
* ------------------------------------------------------------------------------
* The trim step is Iu / gm1: gm1 follows the pbias (tail) current and Iu the
* ntrim current, so the spread of their ratio over seeds is the spread of the
* step. Each current is read on four replicas in parallel of its consumer's
* device, so the replicas' own mismatch adds little. The reference is ideal.

.include $ROOT/spice/chertrim_bias.spice

vsup  vin   0  {vdd}
vref  vref  0  0.45
xbias vin 0 vref nbias pbias ntrim bias_ok vin_ok  chertrim_bias

* pbias unit replicas, as the tail units, drains at a folding node's level
vmp  dp  0  0.9
xrp1 dp pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2
xrp2 dp pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2
xrp3 dp pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2
xrp4 dp pbias vin vin sky130_fd_pr__pfet_01v8 w=8 l=2

* ntrim replicas, as the gate-line sink of the trim steering
vmn  dn  0  0.9
xrn1 dn ntrim 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8
xrn2 dn ntrim 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8
xrn3 dn ntrim 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8
xrn4 dn ntrim 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8

.control
op
let ipb    = i(vmp) / 4 * 1e6
let intrim = -i(vmn) / 4 * 1e6
let ratio  = ipb / intrim
echo "ipbias_ua = $&ipb"
echo "intrim_ua = $&intrim"
echo "ratio = $&ratio"
.endc
.end
