* ------------------------------------------------------------------------------
* chertrim_pass.spice    Pass stage, its compensation and supply cancellation
* ------------------------------------------------------------------------------

.subckt chertrim_pass vin vss drv vout cal nbias pbias cmn cmp_a ready ntrim

* ------------------------------------------------------------------ cal and ready inverters
XICP  calb   cal    vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     $ minimum, drives the pull-up and clamp
XICN  calb   cal    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58                   $ minimum, drives the pull-up and clamp
XIDP  calh   calb   vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     $ minimum, drives the pull-up and clamp
XIDN  calh   calb   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58                   $ minimum, drives the pull-up and clamp
XIRP  readyb ready  vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                     $ minimum, drives the close switch
XIRN  readyb ready  vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58                   $ minimum, drives the close switch

* ------------------------------------------------------------------ gate buffer
XMSF  vin    drv    gate   vss  sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58                 $ native, Vgs -0.23 to +0.14 V
XMSB  gate   nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=13.3 l=2 as=3.857 ad=3.857 ps=27.18 pd=27.18                 $ 40 uA at tt; 13.3 wide, not 16, as the wide bin carries 1.2 times eight 2 um units

* ------------------------------------------------------------------ calibration hold
* XMCL holds drv near vin - Vt, at the pass device's threshold, so the close
* is a soft start. An lvt device keeps the pass device off at ff, 85 C, where
* a standard one left 0.52 V of Vsg and a 20 mA spike when cal fell.
XMPU  gate   calb   vin    vin  sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58                 $ 12 mV drop at 57 uA
XMCL  vin    calh   drv    vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58                $ follower, holds drv near vin - Vt in calibration

* ------------------------------------------------------------------ pass device
* 30 fingers of 50 um in three rows, 1500 um in all. Wide fingers keep the
* extracted netlist at 30 devices, and put the fingers in the replica's bin.
XMP1  vout   gate   vin    vin  sky130_fd_pr__pfet_01v8 w=50 l=0.15 m=10 as=14.5 ad=14.5 ps=100.58 pd=100.58          $ 5 mA at 0.58 V, ss cold
XMP2  vout   gate   vin    vin  sky130_fd_pr__pfet_01v8 w=50 l=0.15 m=10 as=14.5 ad=14.5 ps=100.58 pd=100.58          $ 5 mA at 0.58 V, ss cold
XMP3  vout   gate   vin    vin  sky130_fd_pr__pfet_01v8 w=50 l=0.15 m=10 as=14.5 ad=14.5 ps=100.58 pd=100.58          $ 5 mA at 0.58 V, ss cold

* ------------------------------------------------------------------ Miller capacitor
* Six plates of 30 x 30 um, 10.8 pF at tt, bottom plates on vout. The series
* resistor gives the Miller branch the phase lag of the cascode that carries
* the feed-forward current.
XCM1  cmt    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCM2  cmt    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCM3  cmt    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCM4  cmt    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCM5  cmt    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCM6  cmt    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XRZ   drv    cmt    vss         sky130_fd_pr__res_high_po w=1.41 l=68.6                                                $ 16 kOhm, zero near 0.9 MHz

* ------------------------------------------------------------------ close capacitor
* While ready is low one more plate joins drv straight to vout, so the close
* after calibration keeps the soft start that the resistor would otherwise
* take away. The switch opens when ready rises.
XCC1  drv    hold               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ one plate, supply peak 5.7 mA at ff hot
XSCN  hold   readyb vout   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58                    $ passes vout near 0 V early in the close
XSCP  hold   ready  vout   vin  sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58                    $ passes vout near 1.35 V late in the close

* ------------------------------------------------------------------ folding-node switches
* The feed-forward and slope plates share the node ffn. In calibration they
* sit on fold_a, whose level the trim balances against fold_b's, because on
* fold_b they slowed the free output's recovery and the search lost up to
* 2.7 LSB at ss_cold. When cal falls they move to fold_b at its own level.
XSFB  ffn    calb   cmn    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                   $ 0.3 kOhm, far below the cascode's 1/gm
XSFA  ffn    calh   cmp_a  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58                   $ holds ffn at the folding level in calibration

* ------------------------------------------------------------------ supply feed-forward
* vin drives C dvin/dt into the folding node, and the cascode hands it to
* drv, so drv and the pass gate follow the supply above the loop's bandwidth.
* Eight plates against six on the Miller branch make up the follower's gain
* and the pass device's output conductance at 0.3 V of headroom. The ratio
* of plates is a ratio of like capacitors, so resistor and capacitor corners
* leave it alone; the transistor corner moves the best count between about
* 7.5 (ss) and 9 (ff, 1.65 V), and eight holds every corner.
XCF1  ffn    vin                sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCF2  ffn    vin                sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCF3  ffn    vin                sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCF4  ffn    vin                sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCF5  ffn    vin                sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCF6  ffn    vin                sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCF7  ffn    vin                sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each
XCF8  ffn    vin                sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 30 x 30 um, 1.8 pF each

* ------------------------------------------------------------------ slope path
* The output's slope drives the folding node as well, so drv moves on a load
* edge before the pair has seen the error. It answers the slope only, never
* the size of the error, and slows the close as the Miller capacitor does.
* The feed-forward plates shunt its current from the node, so its count
* follows theirs.
XCD1  ffn    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 5 plates, 4 left 100 mV of undershoot at ff hot
XCD2  ffn    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 5 plates, 4 left 100 mV of undershoot at ff hot
XCD3  ffn    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 5 plates, 4 left 100 mV of undershoot at ff hot
XCD4  ffn    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 5 plates, 4 left 100 mV of undershoot at ff hot
XCD5  ffn    vout               sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ 5 plates, 4 left 100 mV of undershoot at ff hot

* ------------------------------------------------------------------ dropout tracker
* In a supply dip the amplifier saturates and drv falls to its rail, and on
* the return the output would follow the supply up. XMTP compares vout with
* track_top, a fixed drop below vin, through the matched XMTR diode, and
* lifts drv once vin - vout falls under that drop and the dead zone, so drv
* tracks vin through the dip. The drop is a copy of ntrim, mostly vref over a
* res_high_po, across a res_high_po, so it holds over temperature and the
* resistor corner; XMTR and XMTP run near weak inversion, so no overdrive
* adds to it. XMTK takes XMTP's leakage and XMTD blocks the path from drv.
XRT   vin    track_top vss      sky130_fd_pr__res_high_po w=0.69 l=68                                                  $ sets the threshold; about 0.13 V at 5 uA, worked out, not read from a run
XMTR  track  track  track_top vin  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58            $ as XMTP, near weak inversion, lvt for headroom at 1.3 V
XMTS  track  ntrim  vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58                     $ copies the ntrim diode, 5 uA at tt
XMTP  lift   track  vout   vin  sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58              $ matches XMTR, lifts drv against the saturated amplifier
XMTK  lift   nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58                       $ quarter unit, dead zone below 1 uA
XMTD  lift   lift   drv    vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58                 $ lvt diode, off while lift is below drv

* ------------------------------------------------------------------ light-load bleeder
xbleed vin vss vout gate pbias  chertrim_bleed

.ends chertrim_pass
