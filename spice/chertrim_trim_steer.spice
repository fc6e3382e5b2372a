* ------------------------------------------------------------------------------
* chertrim_trim_steer.spice    Trim DAC steering and gate-line driver
* ------------------------------------------------------------------------------
* A set bit sends its units to fold_a, which moves eo lower. The spare unit
* feeds fold_b only while cal is high and is dumped to vss otherwise.

.subckt chertrim_trim_steer vin vss fold_a fold_b cal trim5 trim4 trim3 trim2 trim1 trim0
+ ntrim gate b5 b4 b3 b2 b1 b0 half

* ---------------------------------------------------------------- gate-line driver
* The ntrim line (5.05 uA at tt, from the bias block) into 106 replicas of the
* array unit sets Iu near 48 nA, an LSB near 0.53 mV at tt and a span of
* +16.6 / -17.1 mV.
* The replicas are unit-sized because a 1 um wide pfet_01v8 carries about
* three times the current per micron of a wide one, so a wide diode would
* miss the ratio by 15 to 40 % and vary with corner.
xgate_snk  gate  ntrim vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ copies the ntrim diode (XMTN), long for matching
* xgate_d1 to xgate_d106 are typed out by layout/generators/gen_gate_replicas.tcl
xgate_d1   gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d2   gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d3   gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d4   gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d5   gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d6   gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d7   gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d8   gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d9   gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d10  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d11  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d12  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d13  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d14  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d15  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d16  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d17  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d18  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d19  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d20  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d21  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d22  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d23  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d24  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d25  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d26  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d27  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d28  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d29  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d30  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d31  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d32  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d33  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d34  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d35  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d36  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d37  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d38  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d39  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d40  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d41  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d42  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d43  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d44  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d45  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d46  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d47  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d48  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d49  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d50  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d51  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d52  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d53  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d54  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d55  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d56  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d57  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d58  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d59  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d60  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d61  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d62  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d63  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d64  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d65  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d66  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d67  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d68  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d69  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d70  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d71  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d72  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d73  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d74  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d75  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d76  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d77  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d78  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d79  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d80  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d81  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d82  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d83  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d84  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d85  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d86  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d87  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d88  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d89  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d90  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d91  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d92  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d93  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d94  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d95  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d96  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d97  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d98  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d99  gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d100 gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d101 gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d102 gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d103 gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d104 gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d105 gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it
xgate_d106 gate  gate  vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ as the array unit, so Iu tracks it

* ---------------------------------------------------------------- input inverters
xinv5b_n   t5b   trim5 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42             $ minimum, drives switch gates only
xinv5b_p   t5b   trim5 vin  vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58             $ minimum, drives switch gates only
xinv5_n    t5    t5b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42             $ minimum, drives switch gates only
xinv5_p    t5    t5b   vin  vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58             $ minimum, drives switch gates only
xinv4b_n   t4b   trim4 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42             $ minimum, drives switch gates only
xinv4b_p   t4b   trim4 vin  vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58             $ minimum, drives switch gates only
xinv4_n    t4    t4b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42             $ minimum, drives switch gates only
xinv4_p    t4    t4b   vin  vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58             $ minimum, drives switch gates only
xinv3b_n   t3b   trim3 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42             $ minimum, drives switch gates only
xinv3b_p   t3b   trim3 vin  vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58             $ minimum, drives switch gates only
xinv3_n    t3    t3b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42             $ minimum, drives switch gates only
xinv3_p    t3    t3b   vin  vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58             $ minimum, drives switch gates only
xinv2b_n   t2b   trim2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42             $ minimum, drives switch gates only
xinv2b_p   t2b   trim2 vin  vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58             $ minimum, drives switch gates only
xinv2_n    t2    t2b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42             $ minimum, drives switch gates only
xinv2_p    t2    t2b   vin  vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58             $ minimum, drives switch gates only
xinv1b_n   t1b   trim1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42             $ minimum, drives switch gates only
xinv1b_p   t1b   trim1 vin  vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58             $ minimum, drives switch gates only
xinv1_n    t1    t1b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42             $ minimum, drives switch gates only
xinv1_p    t1    t1b   vin  vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58             $ minimum, drives switch gates only
xinv0b_n   t0b   trim0 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42             $ minimum, drives switch gates only
xinv0b_p   t0b   trim0 vin  vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58             $ minimum, drives switch gates only
xinv0_n    t0    t0b   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42             $ minimum, drives switch gates only
xinv0_p    t0    t0b   vin  vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58             $ minimum, drives switch gates only
xinvcb_n   calb  cal   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42             $ minimum, drives switch gates only
xinvcb_p   calb  cal   vin  vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58             $ minimum, drives switch gates only
xinvc_n    calp  calb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42             $ minimum, drives switch gates only
xinvc_p    calp  calb  vin  vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58             $ minimum, drives switch gates only

* ---------------------------------------------------------------- bit steering
* NMOS switches, because the folding nodes sit near 0.3 V where a PMOS
* switch would need most of the unit's headroom.
xsteer5_a  b5    t5    fold_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                    $ 1/0.5, low leakage at 0.3 V
xsteer5_b  b5    t5b   fold_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                    $ 1/0.5, low leakage at 0.3 V
xsteer4_a  b4    t4    fold_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                    $ 1/0.5, low leakage at 0.3 V
xsteer4_b  b4    t4b   fold_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                    $ 1/0.5, low leakage at 0.3 V
xsteer3_a  b3    t3    fold_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                    $ 1/0.5, low leakage at 0.3 V
xsteer3_b  b3    t3b   fold_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                    $ 1/0.5, low leakage at 0.3 V
xsteer2_a  b2    t2    fold_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                    $ 1/0.5, low leakage at 0.3 V
xsteer2_b  b2    t2b   fold_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                    $ 1/0.5, low leakage at 0.3 V
xsteer1_a  b1    t1    fold_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                    $ 1/0.5, low leakage at 0.3 V
xsteer1_b  b1    t1b   fold_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                    $ 1/0.5, low leakage at 0.3 V
xsteer0_a  b0    t0    fold_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                    $ 1/0.5, low leakage at 0.3 V
xsteer0_b  b0    t0b   fold_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                    $ 1/0.5, low leakage at 0.3 V

* ---------------------------------------------------------------- spare unit
xspare_b   half  calp  fold_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                    $ as the bit switches
xspare_d   half  calb  vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                    $ as the bit switches

* dummies at the ends of the switch row
xdummy_sw1 vss   vss   vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                    $ row end, as a switch
xdummy_sw2 vss   vss   vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                    $ row end, as a switch

.ends chertrim_trim_steer
