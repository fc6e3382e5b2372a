* ------------------------------------------------------------------------------
* chertrim_pass.spice    Native follower, pass device and Miller capacitor
* ------------------------------------------------------------------------------

.subckt chertrim_pass vin vss drv vout cal nbias

* ------------------------------------------------------------------ cal inverters
XICP  calb   cal    vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     $ minimum, drives the pull-up and clamp
XICN  calb   cal    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58                   $ minimum, drives the pull-up and clamp
XIDP  calh   calb   vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     $ minimum, drives the pull-up and clamp
XIDN  calh   calb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58                   $ minimum, drives the pull-up and clamp

* ------------------------------------------------------------------ gate buffer
XMSF  vin    drv    gate   vss  sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58  $ native, Vgs -0.23 to +0.14 V
XMSB  gate   nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58     $ 8 units, 40 uA at tt

* ------------------------------------------------------------------ calibration hold
* XMCL holds drv near vin - Vt, close to the pass device's threshold, so the
* close is a soft start: the amplifier slews drv through Cm from there. With
* drv at vss the follower pulled the gate down freely and the output surged.
XMPU  gate   calb   vin    vin  sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ 12 mV drop at 57 uA
XMCL  vin    calh   drv    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     $ follower, holds drv near vin - Vt in calibration

* ------------------------------------------------------------------ pass device
* 300 fingers of 5 um in three rows, 1500 um in all
XMP1  vout   gate   vin    vin  sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=100 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ 5 mA at 0.59 V, ss cold
XMP2  vout   gate   vin    vin  sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=100 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ 5 mA at 0.59 V, ss cold
XMP3  vout   gate   vin    vin  sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=100 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ 5 mA at 0.59 V, ss cold

* ------------------------------------------------------------------ Miller capacitor
* 11 plates of 30 x 30 um, 20 pF at tt, bottom plates on vout
XCM1  drv    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCM2  drv    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCM3  drv    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCM4  drv    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCM5  drv    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCM6  drv    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCM7  drv    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCM8  drv    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCM9  drv    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCM10 drv    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCM11 drv    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each

.ends chertrim_pass
