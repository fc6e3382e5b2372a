* ------------------------------------------------------------------------------
* chertrim_fold.spice    Folded cascode, input switches and decision inverter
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
* 4 nbias units a side, 20 uA
xsink_a1  fold_a nbias vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58                        $ nbias unit, long L
xsink_a2  fold_a nbias vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58                        $ nbias unit, long L
xsink_a3  fold_a nbias vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58                        $ nbias unit, long L
xsink_a4  fold_a nbias vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58                        $ nbias unit, long L
xsink_b1  fold_b nbias vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58                        $ nbias unit, long L
xsink_b2  fold_b nbias vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58                        $ nbias unit, long L
xsink_b3  fold_b nbias vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58                        $ nbias unit, long L
xsink_b4  fold_b nbias vss vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58                        $ nbias unit, long L

* ---------------------------------------------------------------- cascodes and load
* The loads are lvt. A standard PMOS load needs 1.1 V of Vsg at ff, 85 C, which
* pulls the diode node down onto xcasn_a below 1.8 V and makes the held offset
* move 0.38 mV between 1.65 and 1.98 V. A narrow lvt load moves it 0.13 mV.
* A wide one (16/2) moves it only 0.05 mV but slows the free output's recovery
* at ss, -40 C past the two cycles of a decision.
* long L on the NMOS cascodes for gain, wide PMOS for a 0.13 V saturation voltage
xcasn_a   diode  vcn   fold_a vss  sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58                   $ 8/4, gain
xcasn_b   eo     vcn   fold_b vss  sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58                   $ 8/4, gain
xcasp_a   diode  vcp   load_a vin  sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58                  $ 16/1, 0.13 V saturation
xcasp_b   eo     vcp   load_b vin  sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58                  $ 16/1, 0.13 V saturation
xload_a   load_a diode vin    vin  sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58                     $ lvt, diode node clear of xcasn_a
xload_b   load_b diode vin    vin  sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58                     $ matches xload_a

* ---------------------------------------------------------------- cascode bias
* Each gate line comes from a diode stacked on a triode replica, so the
* folding nodes and the load drains sit one saturation voltage off the rails.
xbiasn_src vcn   pbias vin  vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58                     $ pbias unit feeds the NMOS line
xbiasn_cas vcn   vcn   stackn vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58                    $ replica of xcasn
xbiasn_bot stackn vcn  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=5 as=0.29 ad=0.29 ps=2.58 pd=2.58                       $ triode 1/5, folding nodes near 0.32 V
xbiasp_snk vcp   nbias vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58                       $ nbias unit feeds the PMOS line
xbiasp_cas vcp   vcp   stackp vin sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58                   $ replica of xcasp
xbiasp_top stackp vcp  vin  vin  sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58                       $ triode 2/2, load Vsd near 0.25 V

* ---------------------------------------------------------------- input switches
xsfb_n    gate_fb calb fb   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ lvt, small charge injection
xsfb_p    gate_fb calp fb   vin  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ lvt, small charge injection
xsshort_n gate_fb calp vref vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ lvt, small charge injection
xsshort_p gate_fb calb vref vin  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ lvt, small charge injection

* ---------------------------------------------------------------- output switch
* lvt pair, on from 0.3 V to vin - 0.3 V
xsiso_n   drv   calb  eo   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                 $ pole well above 20 MHz with eo
xsiso_p   drv   calp  eo   vin  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58                 $ twice the NMOS width for mobility

* ---------------------------------------------------------------- decision inverter
* The header opens and the pull-down holds the output low when cal is low,
* so no crowbar current flows in regulation.
* lvt PMOS four times the NMOS width puts the trip near 1.0 V
xdhead    head  calb  vin  vin  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58                 $ off when cal is low
xdec_p    decide eo   head vin  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58                 $ wide lvt, trip near 1.0 V
xdec_n    decide eo   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42               $ narrow, long, trip near 1.0 V
xdhold    decide calb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42              $ holds decide low in regulation

* output buffer
xbuf1_n   decide_b decide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42            $ minimum
xbuf1_p   decide_b decide vin vin sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58            $ minimum
xbuf2_n   cmp   decide_b vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42            $ minimum
xbuf2_p   cmp   decide_b vin vin  sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29   ad=0.29   ps=2.58 pd=2.58            $ minimum

.ends chertrim_fold
