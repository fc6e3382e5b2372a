* ------------------------------------------------------------------------------
* chertrim_fold.spice    Folded cascode, input switches and decision stage
* ------------------------------------------------------------------------------

.subckt chertrim_fold vin vss vref fb drv cmp cal nbias pbias tail gate_fb fold_a fold_b
+ eo

* ---------------------------------------------------------------- cal inverters
xcalb_n   calb  cal   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42              $ minimum, drives switch gates only
xcalb_p   calb  cal   vin  vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58              $ minimum, drives switch gates only
xcalp_n   calp  calb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42              $ minimum, drives switch gates only
xcalp_p   calp  calb  vin  vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58              $ minimum, drives switch gates only

* ---------------------------------------------------------------- tail
* 5 pbias units, 25 uA
xtail1    tail  pbias vin  vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58                      $ pbias unit
xtail2    tail  pbias vin  vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58                      $ pbias unit
xtail3    tail  pbias vin  vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58                      $ pbias unit
xtail4    tail  pbias vin  vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58                      $ pbias unit
xtail5    tail  pbias vin  vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58                      $ pbias unit

* ---------------------------------------------------------------- folding sinks
* The sinks set the flicker noise of a decision, so they are long. An 8/8
* device on the 2/2 nbias unit's gate carries 1.24 to 1.48 times the unit's
* current (tt 27 C, ss -40 C, ff 85 C; the long device's threshold is lower),
* so the sinks mirror a long diode of their own, fed from pbias like the
* tail. An 8/8 sink carries 2.05 to 2.06 times the 8/17 diode's current.
* 4 units a side, 20 uA
xsink_a1  fold_a nsink vss vss  sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58                  $ long L for flicker, shared drain
xsink_a2  fold_a nsink vss vss  sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58                  $ long L for flicker, shared drain
xsink_a3  fold_a nsink vss vss  sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58                  $ long L for flicker, shared drain
xsink_a4  fold_a nsink vss vss  sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58                  $ long L for flicker, shared drain
xsink_b1  fold_b nsink vss vss  sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58                  $ long L for flicker, shared drain
xsink_b2  fold_b nsink vss vss  sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58                  $ long L for flicker, shared drain
xsink_b3  fold_b nsink vss vss  sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58                  $ long L for flicker, shared drain
xsink_b4  fold_b nsink vss vss  sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58                  $ long L for flicker, shared drain

* dummies at the row ends, one finger each
xdummy_sink1 vss vss vss vss  sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58                        $ row end, as a sink finger
xdummy_sink2 vss vss vss vss  sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58                        $ row end, as a sink finger
xdummy_sink3 vss vss vss vss  sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58                        $ row end, as a sink finger
xdummy_sink4 vss vss vss vss  sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58                        $ row end, as a sink finger
xdummy_sink5 vss vss vss vss  sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58                        $ row end, as a sink finger
xdummy_sink6 vss vss vss vss  sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58                        $ row end, as a sink finger
xdummy_sink7 vss vss vss vss  sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58                        $ row end, as a sink finger
xdummy_sink8 vss vss vss vss  sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58                        $ row end, as a sink finger

* sink reference, 2.5 uA
xsref_top nsrc  pbias vin  vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58                      $ stacked pbias units, as the pbias diode
xsref_bot nsink pbias nsrc vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58                      $ stacked pbias units, as the pbias diode
xsref     nsink nsink vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=17 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58                 $ 8/17, a sink carries one pbias unit

* ---------------------------------------------------------------- cascodes and load
* The loads are lvt, so the diode node stays clear of xcasn_a at 1.65 V. They
* are wide and run at a low Vsd, so they stay saturated and the PMOS side
* keeps its gain up to eo = 1.55 V at ff, 85 C.
* The free output recovers from a rail with a time constant of the gain
* times eo's capacitance over gm1, so every device on eo has a shared drain
* (nf=2) and the decision stage is small.
* The a side is split into halves either side of b, so both share a
* centroid while eo keeps one shared drain. Dummies close each row.
xcasn_a1  diode  vcn   fold_a vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58                 $ half of 12/1.5, 0.08 V saturation
xcasn_a2  diode  vcn   fold_a vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58                 $ half of 12/1.5, 0.08 V saturation
xcasn_b   eo     vcn   fold_b vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58            $ 12/1.5, 0.08 V saturation
xdummy_casn1 vss vss vss vss  sky130_fd_pr__nfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58                    $ row end, as a cascode finger
xdummy_casn2 vss vss vss vss  sky130_fd_pr__nfet_01v8 w=6 l=1.5 as=1.74 ad=1.74 ps=12.58 pd=12.58                    $ row end, as a cascode finger
xcasp_a1  diode  vcp   load_a vin sky130_fd_pr__pfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58                   $ half of 24/1, 0.09 V saturation
xcasp_a2  diode  vcp   load_a vin sky130_fd_pr__pfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58                   $ half of 24/1, 0.09 V saturation
xcasp_b   eo     vcp   load_b vin sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2 as=6.96 ad=3.48 ps=49.16 pd=24.58              $ 24/1, 0.09 V saturation
xdummy_casp1 vin vin vin vin  sky130_fd_pr__pfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58                     $ row end, as a cascode finger
xdummy_casp2 vin vin vin vin  sky130_fd_pr__pfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58                     $ row end, as a cascode finger

* Loads in halves, ABBA
xload_a1  load_a diode vin    vin sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58               $ half of 32/2 lvt, saturated at 0.18 V
xload_a2  load_a diode vin    vin sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58               $ half of 32/2 lvt, saturated at 0.18 V
xload_b1  load_b diode vin    vin sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58               $ matches xload_a1
xload_b2  load_b diode vin    vin sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58               $ matches xload_a2
xdummy_load1 vin vin vin vin  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58                 $ row end, as a load
xdummy_load2 vin vin vin vin  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58                 $ row end, as a load

* ---------------------------------------------------------------- cascode bias
* Each gate line comes from a diode stacked on a triode replica, so the
* folding nodes and the load drains sit one saturation voltage off the rails.
xbiasn_src vcn   pbias vin  vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58                     $ pbias unit feeds the NMOS line
xbiasn_cas vcn   vcn   stackn vss sky130_fd_pr__nfet_01v8 w=12 l=1.5 nf=2 as=3.48 ad=1.74 ps=25.16 pd=12.58            $ replica of xcasn
xbiasn_bot stackn vcn  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=3.3 as=0.29 ad=0.29 ps=2.58 pd=2.58                     $ triode 1/3.3, folding nodes near 0.28 V
xbiasp_snk vcp   nbias vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58                       $ nbias unit feeds the PMOS line
xbiasp_cas vcp   vcp   stackp vin sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2 as=6.96 ad=3.48 ps=49.16 pd=24.58              $ replica of xcasp
xbiasp_top stackp vcp  vin  vin  sky130_fd_pr__pfet_01v8 w=4.5 l=2 as=1.305 ad=1.305 ps=9.58 pd=9.58                   $ triode 4.5/2, load Vsd near 0.18 V

* ---------------------------------------------------------------- input switches
xsfb_n    gate_fb calb fb   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ lvt, small charge injection
xsfb_p    gate_fb calp fb   vin  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ lvt, small charge injection
xsshort_n gate_fb calp vref vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ lvt, small charge injection
xsshort_p gate_fb calb vref vin  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ lvt, small charge injection

* ---------------------------------------------------------------- output switch
* lvt pair, on from 0.3 V to vin - 0.3 V
xsiso_n   drv   calb  eo   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                 $ pole well above 20 MHz with eo
xsiso_p   drv   calp  eo   vin  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58                 $ twice the NMOS width for mobility

* ---------------------------------------------------------------- decision stage
* The header opens and the pull-down holds the output low when cal is low,
* so no current flows in regulation.
* A standard PMOS at low current density against an nbias unit trips where
* the pass device's gate sits, so the trip follows eo's level in regulation
* over the corners (1.00 V at tt, 0.67 V at ss, -40 C, 1.36 V at ff, 85 C).
xdhead    head  calb  vin  vin  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58                 $ off when cal is low
xdec_p    decide eo   head vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     $ as the pass device, small load on eo
xdec_n    decide nbias vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58                        $ nbias unit, 5 uA while cal is high
xdhold    decide calb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42              $ holds decide low in regulation

* output buffer
xbuf1_n   decide_b decide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42            $ minimum
xbuf1_p   decide_b decide vin vin sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58            $ minimum
xbuf2_n   cmp   decide_b vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42            $ minimum
xbuf2_p   cmp   decide_b vin vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58            $ minimum

.ends chertrim_fold
