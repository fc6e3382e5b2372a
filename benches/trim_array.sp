chertrim trim array bit currents
* ------------------------------------------------------------------------------
* trim_array.sp    Bit currents of the trim DAC unit array
* ------------------------------------------------------------------------------
* Every output sits at the folding-node level through its own ammeter. The
* gate line is biased as chertrim_trim_steer biases it, a sink of about 5 uA
* into 106 replica diodes; the sink here is an nbias 2/2 pair, the steering's
* an 8/8 copy of the ntrim diode at about the same current, and the gate level
* is set by the current and the replicas. benches/post/trim_array_post.tcl turns the
* currents into steps.

.options reltol=1e-6 vntol=1e-9 abstol=1e-15

* ---------------------------------------------------------------- supply and bias
vsup     supsrc  0  {vdd}
rsup     supsrc  vin  0.2
inb      vin    nbias  5u
xnb      nbias  nbias  0  0  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ---------------------------------------------------------------- gate line
xgate_snk  gate  nbias  0  0  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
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

* ---------------------------------------------------------------- array and folding node
xarray   vin gate b5 b4 b3 b2 b1 b0 half  chertrim_trim_array
vfold    foldsrc  0     0.32
rfold    foldsrc  fold  100
vb5      b5    fold  0
vb4      b4    fold  0
vb3      b3    fold  0
vb2      b2    fold  0
vb1      b1    fold  0
vb0      b0    fold  0
vhalf    half  fold  0

.control
set num_threads=1
set numdgt=10
op

* bit currents in nA, printed to ten digits because steps are differences
let i_b5_na    = i(vb5) * 1e9
let i_b4_na    = i(vb4) * 1e9
let i_b3_na    = i(vb3) * 1e9
let i_b2_na    = i(vb2) * 1e9
let i_b1_na    = i(vb1) * 1e9
let i_b0_na    = i(vb0) * 1e9
let i_half_na  = i(vhalf) * 1e9
let vsg_gate_v = v(vin) - v(gate)
print i_b5_na
print i_b4_na
print i_b3_na
print i_b2_na
print i_b1_na
print i_b0_na
print i_half_na
print vsg_gate_v
.endc
.end
