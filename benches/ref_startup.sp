chertrim_bias start-up from a supply ramp
* ------------------------------------------------------------------------------
* ref_startup.sp    Reference start-up, bias lines and supply detector
* ------------------------------------------------------------------------------

.param tramp = 10u

* ------------------------------------------------------------------ sources
Vsupply  supply  0      PWL(0 0 {tramp} {vdd})
Rsupply  supply  vin    0.5
Vband    band    0      PWL(0 0 100n 0.45)
Rband    band    vref   2k

* tramp as a node, so the control section can read it
Vramp    ramp    0      {tramp}
Rramp    ramp    0      1meg

* After the ramp these edges hold the time step near 25 ns, while the ramp
* itself runs at a coarse step.
Vgrid    grid    0      PULSE(0 1 {tramp} 5n 5n 7.5n 25n)
Rgrid    grid    0      1meg

* ------------------------------------------------------------------ device
X1  vin 0 vref nbias pbias ntrim bias_ok vin_ok  chertrim_bias

* ------------------------------------------------------------------ bias line loads
* nbias carries the amplifier sinks, the trim gate driver and their wiring
Cnbias   nbias   0      10p
XUN      undrain nbias  0    0    sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
Vunit    unbias  undrain 0
Vunbias  unbias  0      0.9

Cpbias   pbias   0      3p
XUP      updrain pbias  vin  vin  sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
Vpunit   updrain upsink 0
Vupbias  upsink  0      0.9

* logic inputs
Cbiasok  bias_ok 0      20f
Cvinok   vin_ok  0      20f

.control
set num_threads=1
save vin vin_ok bias_ok ramp i(Vunit) i(Vpunit) i(Vsupply)

* ------------------------------------------------------------------ transient
op
let tramp   = v(ramp)
let tstop   = tramp + 30u
let tmax    = tramp / 100
if tmax gt 20n
  let tmax = 20n
end
if tramp gt 20u
  let tmax = tramp / 200
end
set tramp_s = "$&tramp"
set tstop_s = "$&tstop"
tran 10n $&tstop 0 $&tmax
let tramp   = $tramp_s
let tstop   = $tstop_s

* ------------------------------------------------------------------ final currents
let ok      = 1
let iunit   = i(Vunit)
let ipunit  = i(Vpunit)
let isupply = -i(Vsupply) - ipunit
let npts    = length(iunit)
let ifinal  = iunit[npts - 1]
let pfinal  = ipunit[npts - 1]
let qfinal  = isupply[npts - 1]

if ifinal lt 0.5u
  echo "ERROR: reference did not start, unit current $&ifinal A"
  let ok = 0
end

* The last 10 us must be flat, or ifinal is no final value.
let tearly  = tstop - 10u
let early   = -1
meas tran early find i(Vunit) at=$&tearly
if abs(early - ifinal) gt 0.005 * ifinal
  echo "ERROR: unit current still moving at the end of the run"
  let ok = 0
end

* ------------------------------------------------------------------ settling
* Time of the last sample outside the 5 % band, counted from the ramp end
let outside = time * (abs(iunit - ifinal) gt 0.05 * ifinal)
let settle  = vecmax(outside) - tramp
if settle lt 0
  let settle = 0
end

* ------------------------------------------------------------------ logic thresholds
let half    = v(vin)[npts - 1] / 2

let t_vinok = -1
meas tran t_vinok when v(vin_ok)=$&half rise=1
let v_vinok = -1
meas tran v_vinok find v(vin) at=$&t_vinok
if v_vinok lt 0
  echo "ERROR: vin_ok never rose"
  let ok = 0
end
if v(vin_ok)[npts - 1] lt half
  echo "ERROR: vin_ok is low at the end of the run"
  let ok = 0
end

let t_biasok = -1
meas tran t_biasok when v(bias_ok)=$&half rise=1
let v_biasok = -1
meas tran v_biasok find v(vin) at=$&t_biasok
if v_biasok lt 0
  echo "ERROR: bias_ok never rose"
  let ok = 0
end
if v(bias_ok)[npts - 1] lt half
  echo "ERROR: bias_ok is low at the end of the run"
  let ok = 0
end

* ------------------------------------------------------------------ figures
if ok gt 0
  let settle_us    = settle * 1e6
  let ibias_ua     = ifinal * 1e6
  let ipbias_ua    = pfinal * 1e6
  let iq_ua        = qfinal * 1e6
  let biasok_us    = t_biasok * 1e6
  echo "settle_us = $&settle_us"
  echo "ibias_ua = $&ibias_ua"
  echo "ipbias_ua = $&ipbias_ua"
  echo "iq_ua = $&iq_ua"
  echo "vinok_rise_v = $&v_vinok"
  echo "biasok_rise_v = $&v_biasok"
  echo "biasok_us = $&biasok_us"
end
.endc

.end
