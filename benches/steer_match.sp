chertrim_trim_steer current delivered to each folding node
* ------------------------------------------------------------------------------
* steer_match.sp    Bit currents steered to fold_a against fold_b
* ------------------------------------------------------------------------------
* Each bit node is fed by its binary share of array units from the steering's
* own gate line, and both folding nodes sit at 0.32 V through ammeters. A bit
* set alone sends its current to fold_a, and the drop of fold_b's current
* from code 0 is what the bit sends to fold_b.

.options reltol=1e-6 vntol=1e-9 abstol=1e-15

* ---------------------------------------------------------------- supply and bias
vsup     vin    0      {vdd}
intrim   vin    ntrim  5.05u
xntrim   ntrim  ntrim  0  0  sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ---------------------------------------------------------------- units on the bit nodes
xu5      b5     gate   vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 m=32 as=0.29 ad=0.29 ps=2.58 pd=2.58
xu4      b4     gate   vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58
xu3      b3     gate   vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 m=8  as=0.29 ad=0.29 ps=2.58 pd=2.58
xu2      b2     gate   vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 m=4  as=0.29 ad=0.29 ps=2.58 pd=2.58
xu1      b1     gate   vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 m=2  as=0.29 ad=0.29 ps=2.58 pd=2.58
xu0      b0     gate   vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 m=1  as=0.29 ad=0.29 ps=2.58 pd=2.58
xuh      half   gate   vin  vin  sky130_fd_pr__pfet_01v8 w=1 l=16 m=1  as=0.29 ad=0.29 ps=2.58 pd=2.58

* ---------------------------------------------------------------- folding nodes
vfold    fold   0      0.32
vfa      fold_a fold   0
vfb      fold_b fold   0

* ---------------------------------------------------------------- code
vcal     cal    0      0
vt5      trim5  0      0
vt4      trim4  0      0
vt3      trim3  0      0
vt2      trim2  0      0
vt1      trim1  0      0
vt0      trim0  0      0

xdut     vin 0 fold_a fold_b cal trim5 trim4 trim3 trim2 trim1 trim0 ntrim gate
+        b5 b4 b3 b2 b1 b0 half  chertrim_trim_steer

.control
set num_threads=1
set numdgt=10

* code 0: every bit on fold_b. Results are kept in variables, because each
* op starts a plot of its own.
op
let x = i(vfa)
set ia_zero = $&x
let x = i(vfb)
set ib_zero = $&x
let x = v(vin)
set vhigh = $&x
set worst = 0
set unit = 0

* each bit alone on fold_a, bit 0 first for the unit current
foreach bit 0 1 2 3 4 5
  alter vt$bit dc = $vhigh
  op
  let to_a = i(vfa) - $ia_zero
  let to_b = $ib_zero - i(vfb)
  if $bit = 0
    let x = 0.5 * (to_a + to_b)
    set unit = $&x
  end
  let m = abs(to_a - to_b) / $unit
  let x = m * (m gt $worst) + $worst * (m le $worst)
  set worst = $&x
  alter vt$bit dc = 0
end

let steer_mismatch_lsb = $worst
let unit_na = 1e9 * $unit
echo "steer_mismatch_lsb = $&steer_mismatch_lsb"
echo "unit_na = $&unit_na"
.endc
.end
