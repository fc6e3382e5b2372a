* ------------------------------------------------------------------------------
* chertrim_pgood.spice    Brown-out flag of the core rail
* ------------------------------------------------------------------------------

.subckt chertrim_pgood vin vss vsense vref pbias ntrim ready vin_ok ref_ok in_band pgood

* ------------------------------------------------------------------ sense divider
* The thresholds are resistor ratios times vref, so they hold over process and
* temperature. An offset built into the comparator to judge fb itself would
* follow the thermal voltage, and a divided vref would load the reference.
* 19 units over 10 give the rising threshold, vsense = 2.9 vref (1.305 V).
* While the output is in band, XRH adds 0.14 unit below them for the falling
* threshold (1.294 V). 0.73 uA in all.
XRS1  vsense  s1     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit, 63 kOhm
XRS2  s1      s2     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS3  s2      s3     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS4  s3      s4     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS5  s4      s5     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS6  s5      s6     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS7  s6      s7     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS8  s7      s8     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS9  s8      s9     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS10 s9      s10    vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS11 s10     s11    vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS12 s11     s12    vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS13 s12     s13    vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS14 s13     s14    vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS15 s14     s15    vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS16 s15     s16    vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS17 s16     s17    vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS18 s17     s18    vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRS19 s18     tap    vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XCS   vsense  tap           sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                          $ 0.4 pF, near 10/19 of the pair's gate load, so tap follows a fast step
XRB1  tap     b1     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRB2  b1      b2     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRB3  b2      b3     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRB4  b3      b4     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRB5  b4      b5     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRB6  b5      b6     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRB7  b6      b7     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRB8  b7      b8     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRB9  b8      b9     vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRB10 b9      hys    vss  sky130_fd_pr__res_high_po w=0.69 l=40    $ unit
XRH   hys     vss    vss  sky130_fd_pr__res_high_po w=0.69 l=3.7   $ 0.14 unit with its heads, 11 mV of hysteresis at vsense
XMH   hys     band_n vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58      $ shorts XRH out of band, Ron near 1 % of it

* ------------------------------------------------------------------ comparator
* The pair's offset counts 2.9 times at vsense, and a pfet_01v8_lvt of 8/4
* mismatches by about 1.7 mV here, so each side has eight of them (1.1 to
* 1.4 mV sigma at tap over 20 seeds).
XMT   ctail   pbias  vin    vin  sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58          $ half a pbias unit, 2.4 uA at tt
XMA1   cmirror tap    ctail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ lvt, inputs near 0.45 V
XMA2   cmirror tap    ctail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ lvt, inputs near 0.45 V
XMA3   cmirror tap    ctail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ lvt, inputs near 0.45 V
XMA4   cmirror tap    ctail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ lvt, inputs near 0.45 V
XMA5   cmirror tap    ctail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ lvt, inputs near 0.45 V
XMA6   cmirror tap    ctail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ lvt, inputs near 0.45 V
XMA7   cmirror tap    ctail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ lvt, inputs near 0.45 V
XMA8   cmirror tap    ctail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ lvt, inputs near 0.45 V
XMB1   cdiode  vref   ctail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ matches XMA1
XMB2   cdiode  vref   ctail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ matches XMA1
XMB3   cdiode  vref   ctail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ matches XMA1
XMB4   cdiode  vref   ctail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ matches XMA1
XMB5   cdiode  vref   ctail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ matches XMA1
XMB6   cdiode  vref   ctail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ matches XMA1
XMB7   cdiode  vref   ctail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ matches XMA1
XMB8   cdiode  vref   ctail  vin  sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ matches XMA1
XMLD  cdiode  cdiode vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58          $ long, in strong inversion, so its mismatch counts a third
XMLM  cmirror cdiode vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58          $ matches XMLD

* gain stage, high while tap is above vref
XMGN  above   cmirror vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58          $ as XMLM at the same current, no systematic offset
XMGP  above   pbias  vin    vin  sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58          $ half of XMT, the current of one side, so the gain stage trips at balance

* output inverters
XIAP  band_n  above  vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ minimum
XIAN  band_n  above  vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58    $ minimum
XIBP  in_band band_n vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ minimum
XIBN  in_band band_n vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58    $ minimum

* ------------------------------------------------------------------ falling-edge filter
* hold is charged at once while in band and drained by a fixed current out of
* band, so pgood falls only once the output has stayed low for about 1.1 us.
* The current follows ntrim (vref over a poly resistor) and the capacitor is a
* gate, so the delay moves with the resistor corner and with the swing from vin
* to the reading inverter's trip, which partly cancel.
XMFC  hold    band_n vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ recharges hold in a few ns
XMFS  hold    band_n fsink  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ switch
XMFI  fsink   ntrim  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58       $ 0.11 of the ntrim diode, 0.55 uA at tt
XCF   vss     hold   vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58     $ gate capacitor, 0.62 pF; the drawn hold node adds 45 fF and the drawn comparator 0.17 us, so l=9 left 2 % of the 2 us response at ss_cold

* hold read by two inverters
XIHP  held_n  hold   vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ minimum
XIHN  held_n  hold   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58    $ minimum
XIGP  held    held_n vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ minimum
XIGN  held    held_n vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58    $ minimum

* ------------------------------------------------------------------ output
* pgood_n is a four-input NAND of ready, vin_ok, ref_ok and held
XNP1  pgood_n ready  vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ minimum
XNP2  pgood_n vin_ok vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ minimum
XNP3  pgood_n ref_ok vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ minimum
XNP4  pgood_n held   vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ minimum
XNN1  pgood_n ready  n1     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ stack of four
XNN2  n1      vin_ok n2     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ stack of four
XNN3  n2      ref_ok n3     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ stack of four
XNN4  n3      held   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ stack of four

* driver for 1 pF and a gate
XOP   pgood   pgood_n vin   vin  sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58      $ 1 pF in about 10 ns
XON   pgood   pgood_n vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58      $ 1 pF in about 10 ns

* Holds pgood low when the supply is too low for any transistor to conduct
XRPD  pgood   vss    vss    sky130_fd_pr__res_high_po w=0.35 l=1000                                         $ near 1 MOhm, 1.7 uA at 1.8 V while pgood is high

.ends chertrim_pgood
