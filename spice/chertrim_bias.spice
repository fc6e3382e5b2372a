* ------------------------------------------------------------------------------
* chertrim_bias.spice    Beta-multiplier reference with start-up
* ------------------------------------------------------------------------------

.subckt chertrim_bias vin vss vref nbias pbias ntrim bias_ok vin_ok

* ------------------------------------------------------------------ reference core
* Every NMOS of the core is a series pair of nbias units (w=2 l=2), so the
* 2.3 uA branch (tt) runs at the density of a unit at twice that current, and
* nbias fits the consumers.
* The core runs near weak inversion, where its current is the resistor's
* voltage n U_T ln(K) over R, and a threshold mismatch between its two sides
* adds straight to that voltage. The pair's gm1 follows this current while the
* trim current follows vref / R, so the trim step spreads with it. K = 8 (not
* 4) raises the voltage by half, and a long mirror shrinks its share of the
* mismatch; together they take the spread of the tail current at ss_cold from
* about 17 % to about 6 % (sigma over 20 seeds).

* lvt mirror
XMPD  pgate  pgate  vin    vin  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ lvt for headroom at ss cold; 16x the area of 4/2 for matching, no longer so the reference settles in time
XMPM  nbias  pgate  vin    vin  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ matches XMPD

* nbias diode
XMN1A nbias  nbias  n1     vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMN1B n1     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit

* degenerated side, K = 8
XMN2A pgate  nbias  n2a    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMN2B n2a    nbias  core   vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMN2C pgate  nbias  n2c    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMN2D n2c    nbias  core   vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMN2E pgate  nbias  n2e    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMN2F n2e    nbias  core   vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMN2G pgate  nbias  n2g    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMN2H n2g    nbias  core   vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMN2I pgate  nbias  n2i    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMN2J n2i    nbias  core   vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMN2K pgate  nbias  n2k    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMN2L n2k    nbias  core   vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMN2M pgate  nbias  n2m    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMN2N n2m    nbias  core   vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMN2O pgate  nbias  n2o    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMN2P n2o    nbias  core   vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit

* core resistor
* 2.6 units for K = 8, set so the pbias unit carries what it did with K = 4
* and two units (4.76 against 4.73 uA at tt). It is drawn as one snake, so
* it has one head where the three units of 20, 20 and 12.5 had three; l
* takes the two heads' worth of body back (0.97 um each at tt).
XRC   core   vss    vss         sky130_fd_pr__res_high_po w=0.35 l=54.43                                $ 52.5 um of units and two heads

* ------------------------------------------------------------------ pbias line
XMNPA pbias  nbias  np     vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMNPB np     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMPPA pbias  pbias  pp     vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58     $ pbias unit
XMPPB pp     pbias  vin    vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58     $ pbias unit

* ------------------------------------------------------------------ trim current
* The trim step is Iu/gm1, and gm1 follows 1/R through the beta multiplier, so
* three quarters of ntrim are vref across a resistor of the core resistor's
* kind. A share of the tail alone would make the step follow the thermal
* voltage. gm1 still rises slightly with temperature while the resistor's
* current falls, which the quarter taken from pbias makes up.

* amplifier, forces vref onto rtrim
XMTT  ttail  pbias  vin    vin  sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58       $ half a pbias unit, 2.4 uA at tt
XMTA  tmir   vref   ttail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt, inputs at 0.45 V, long for gain
XMTB  tout   rtrim  ttail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches XMTA
XMTC  tmir   tmir   vss    vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt, wide, level near the follower gate
XMTD  tout   tmir   vss    vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches XMTC
XCTC  tout   vss                sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                    $ 0.2 pF, dominant pole

* follower and resistor, 3.6 uA at tt
XMTF  tdrn   tout   rtrim  vss  sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ native, narrow so its gate sits near the mirror level
XRTRA rtrim  rtr    vss         sky130_fd_pr__res_high_po w=0.35 l=61.93                                $ half of six units of 20, drawn either side of XRC; l holds two of the four heads saved
XRTRB rtr    vss    vss         sky130_fd_pr__res_high_po w=0.35 l=61.93                                $ matches XRTRA

* sum into the ntrim diode
XMTP  tdrn   tdrn   vin    vin  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ lvt, follower drain clear of rtrim at ss cold; 16x area, as XMPD, for matching
XMTQ  ntrim  tdrn   vin    vin  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 as=4.64 ad=4.64 ps=32.58 pd=32.58   $ matches XMTP
XMTS  ntrim  pbias  vin    vin  sky130_fd_pr__pfet_01v8 w=2 l=2.3 as=0.58 ad=0.58 ps=4.58 pd=4.58     $ about a quarter of ntrim, 1.40 of 5.05 uA at tt
XMTN  ntrim  ntrim  vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58     $ long, matched to xgate_snk of the trim steering

* ------------------------------------------------------------------ bias_ok and start-up
* sense falls once a copy of the undegenerated branch outruns a copy of the
* degenerated one, which happens near half the final current. While sense is
* high the injector feeds nbias and the keeper holds sense up, so the zero
* state can never settle. Once sense is low both are off and the start-up
* draws nothing.

* degenerated side copy, a third of XMPD: one device of a third of its width
* at its length, since three in series of its size would triple the gate
* load on pgate and slow the reference's settling beyond its 5 us
XMPS  sense  pgate  vin    vin  sky130_fd_pr__pfet_01v8_lvt w=5.33 l=8 as=1.55 ad=1.55 ps=11.24 pd=11.24   $ a third of XMPD's width

* undegenerated side copy, half of XMN1A and XMN1B
XMNS1 sense  nbias  ns1    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMNS2 ns1    nbias  ns2    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMNS3 ns2    nbias  ns3    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit
XMNS4 ns3    nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ unit

* keeper and injector, both on while okay is low
XMK1  sense  okay   pk1    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ 0.2 uA in all
XMK2  pk1    okay   pk2    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ 0.2 uA in all
XMK3  pk2    okay   pk3    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ 0.2 uA in all
XMK4  pk3    okay   vin    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ 0.2 uA in all
XMJ   nbias  okay   vin    vin  sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ slews 10 pF in 0.3 us

* power-up state
* Tie sense to vin through a capacitor, so that it rises with the supply and
* the latch wakes up with the start-up on whatever the ramp rate.
XCSN  sense  vin                sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                      $ 19 fF, above junctions

* output inverters
XISP  okay   sense  vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     $ minimum output inverter
XISN  okay   sense  vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58                   $ minimum output inverter
XIBP  okayb  okay   vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     $ minimum output inverter
XIBN  okayb  okay   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58                   $ minimum output inverter
XIOP  bias_ok okayb vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     $ minimum output inverter
XION  bias_ok okayb vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58                   $ minimum output inverter

* ------------------------------------------------------------------ supply detector
* The comparator runs from its own tail resistor, so it needs none of the
* reference currents. tap equals vref at 1.55 V rising and 1.50 V falling.

* divider
XRT1  vin    rt1    vss         sky130_fd_pr__res_high_po w=0.35 l=471                                  $ 17.2 units
XRT2  rt1    rt2    vss         sky130_fd_pr__res_high_po w=0.35 l=471                                  $ 17.2 units
XRT3  rt2    tap    vss         sky130_fd_pr__res_high_po w=0.35 l=471                                  $ 17.2 units
XRBA  tap    rb1    vss         sky130_fd_pr__res_high_po w=0.35 l=287.02                               $ half of 21 units, drawn either side of XRT2; the halves give back the head they add
XRBB  rb1    rhys   vss         sky130_fd_pr__res_high_po w=0.35 l=287.02                               $ matches XRBA
XRH   rhys   vss    vss         sky130_fd_pr__res_high_po w=0.35 l=27.4                                 $ 1 unit, 50 mV hysteresis
XMH   rhys   low    vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58     $ Ron well below XRH

* comparator
XRTL  vin    tail   vss         sky130_fd_pr__res_high_po w=0.35 l=1500                                 $ 0.5 uA tail at tt
XMCA  compare tap   tail   vin  sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ lvt, inputs at 0.45 V
XMCB  mirror vref   tail   vin  sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ matches XMCA
XMCC  mirror mirror vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58                        $ nbias-unit size, mirror load
XMCD  compare mirror vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58                        $ nbias-unit size, mirror load

* gain stage
* compare is high while vin is low, so the pull-up conducts only below the
* threshold and draws nothing in normal operation.
XMG   supply compare vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58                      $ 1/0.5, pulls supply low above the threshold
XMGL  supply vss    vin    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42    $ weak pull-up

* output inverters
XILP  low    supply vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     $ minimum output inverter
XILN  low    supply vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58                   $ minimum output inverter
XIVP  vin_ok low    vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     $ minimum output inverter
XIVN  vin_ok low    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58                   $ minimum output inverter

.ends chertrim_bias
