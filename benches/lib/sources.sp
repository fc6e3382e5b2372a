* ------------------------------------------------------------------------------
* sources.sp    Reference and supply sources with their impedances
* ------------------------------------------------------------------------------
* ref_start = 0 gives a reference present from time zero. Otherwise the
* bandgap buffer's output rises from ref_start over 10 us, as when the bandgap
* comes up after the supply, and its valid flag ref_ok rises 1 us after that.

.param ref_start = 0
.param ref_before = {ref_start > 0 ? 0 : 0.45}

* 0.45 V from the bandgap buffer, 1 kOhm output resistance
vrefsrc  refsrc  0     pwl(0 {ref_before} {ref_start + 1n} {ref_before} {ref_start + 10u} 0.45)
rref     refsrc  vref  1k
cref     vref    0     1p

* reference valid flag
.param ref_ok_at   = {ref_start > 0 ? ref_start + 11u : 1n}
.param ref_ok_rise = {ref_start > 0 ? 5n : 1u}
vrefok   refoksrc  0       pwl(0 0 {ref_ok_at} 0 {ref_ok_at + ref_ok_rise} {vdd})
rrefok   refoksrc  ref_ok  1k
crefok   ref_ok    0       10f
