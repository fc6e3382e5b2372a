chertrim_pass Miller and drv capacitance at 0.5 mA
* ------------------------------------------------------------------------------
* pass_cap.sp    Miller and drv-node capacitance of the pass stage
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------ supplies
vsupply  vin     0      {vdd}
vout     vout    0      dc 1.35 ac 0
vdrv     drv     0      dc 0.9  ac 0

* ------------------------------------------------------------------ controls
* regulation: cal low, ready high, folding nodes at their level
vcal     cal     0      0
vready   ready   vin    0
vcmn     cmn     0      0.28
vcmp     cmp_a   0      0.28

* ------------------------------------------------------------------ bias units
* one nbias, one ntrim and one pbias diode at 5 uA, as the bias block's own
inbias   vin     nbias  5u
xnunit   nbias   nbias  0    0    sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
intrim   vin     ntrim  5u
xtunit   ntrim   ntrim  0    0    sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
ipbias   pbias   0      5u
xpunit   pbias   pbias  vin  vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ------------------------------------------------------------------ reference plate
* one plate alone, so the Miller figure is read against the plates' own
* value at the corner
vplate   plate   0      dc 0 ac 0
xplate   plate   0      sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------ pass stage
xdut     vin 0 drv vout cal nbias pbias cmn cmp_a ready ntrim  chertrim_pass

.control
set num_threads=1
save vin i(vout) i(vdrv) i(vplate)

* ------------------------------------------------------------------ bias at 0.5 mA
op
let vtop = v(vin)
set vtop_s = "$&vtop"
dc vdrv 0.3 $vtop_s 1m
let ipass = i(vout)
let drv_half_ma_v = -1
meas dc drv_half_ma_v when ipass=0.5m cross=1
if drv_half_ma_v lt 0
  echo "pass_cap: no drv level gives 0.5 mA"
  quit 1
end
alter vdrv dc = $&drv_half_ma_v

* ------------------------------------------------------------------ Miller branch
* vout driven, drv held: at 10 kHz the 16 kOhm is a 1 % part of the
* plates' reactance, so the current into drv is the Miller capacitance.
alter vout acmag = 1
alter vplate acmag = 1
ac lin 1 10k 10k
let miller_pf = 1e12 * abs(imag(i(vdrv))) / (2 * pi * 10e3)
let plates_pf = 6e12 * abs(imag(i(vplate))) / (2 * pi * 10e3)
let miller_ratio = miller_pf / plates_pf
set miller_s = "$&miller_pf"
set plates_s = "$&plates_pf"
set ratio_s = "$&miller_ratio"

* ------------------------------------------------------------------ drv node
* drv driven, vout held
alter vout acmag = 0
alter vplate acmag = 0
alter vdrv acmag = 1
ac lin 1 10k 10k
let drv_pf = 1e12 * abs(imag(i(vdrv))) / (2 * pi * 10e3)
set drv_pf_s = "$&drv_pf"

echo "miller_pf = $miller_s"
echo "plates_pf = $plates_s"
echo "miller_ratio = $ratio_s"
echo "drv_pf = $drv_pf_s"
.endc
.end
