chertrim trim DAC transfer, input-referred
* ------------------------------------------------------------------------------
* dac_transfer.sp    Held offset at every trim code
* ------------------------------------------------------------------------------
* The amplifier and trim are set up as in ea_open.sp, so the offsets here and
* its lsb_mv are taken at the same eo. The code is changed with alter, which
* needs no reset, so one run holds all 64 operating points.

.include $ROOT/spice/chertrim_ea.spice
.include $ROOT/spice/chertrim_trim.spice

.param eotarget = 1.0
.options reltol=1e-5 vntol=1e-9 abstol=1e-14
.csparam vddc = {vdd}

* ---------------------------------------------------------------- supplies
vea      ea_sup    0  {vdd}
rea      ea_sup    vin_ea    0.2
vtr      trim_sup  0  {vdd}
rtr      trim_sup  vin_trim  0.2
vaux     aux_sup   0  {vdd}
raux     aux_sup   vin       0.2

* ---------------------------------------------------------------- bias
xbias    vin 0 vref nbias pbias ntrim bias_ok vin_ok  chertrim_bias

* ---------------------------------------------------------------- reference and controls
vrefsrc  refsrc  0     0.45
rref     refsrc  vref  1k
vcalea   calea_src   0  0
rcalea   calea_src   cal_ea    1k
vcaltr   caltr_src   0  0
rcaltr   caltr_src   cal_trim  1k
vt5      t5_src  0  0
vt4      t4_src  0  0
vt3      t3_src  0  0
vt2      t2_src  0  0
vt1      t1_src  0  0
vt0      t0_src  0  0
rt5      t5_src  trim5  1k
rt4      t4_src  trim4  1k
rt3      t3_src  trim3  1k
rt2      t2_src  trim2  1k
rt1      t1_src  trim1  1k
rt0      t0_src  trim0  1k

* ---------------------------------------------------------------- amplifier and trim
xea      vin_ea 0 vref fb drv cmp cal_ea nbias pbias fold_a fold_b  chertrim_ea
xtrim    vin_trim 0 fold_a fold_b cal_trim trim5 trim4 trim3 trim2 trim1 trim0 ntrim
+        chertrim_trim

* ---------------------------------------------------------------- drv load
* the regulator's own pass stage in regulation, with vout held and a supply
* of its own, so its current does not move the bias block's supply
vpass    pass_sup  0  {vdd}
rpass    pass_sup  vin_pass  0.2
xpass    vin_pass 0 drv vout_hold cal_ea nbias pbias fold_b fold_a vin_pass ntrim  chertrim_pass
vhold    vout_hold  0  1.35

* ---------------------------------------------------------------- fb servo
* Clamped to 50 mV as in ea_open.sp. A code that drives the servo to its
* clamp leaves eo off target, which tools/records/dac_transfer.tcl rejects.
bservo   servo  0    v = v(vref) - 0.05 * tanh(200 * (v(drv) - eotarget))
lservo   servo  fb   1g

.control
set num_threads=1
set numdgt=10

* Each line reads "transfer CODE VOS_MV EO_V", MSB loop outermost
foreach b5 0 1
  foreach b4 0 1
    foreach b3 0 1
      foreach b2 0 1
        foreach b1 0 1
          foreach b0 0 1
            alter vt5 dc = $b5 * vddc
            alter vt4 dc = $b4 * vddc
            alter vt3 dc = $b3 * vddc
            alter vt2 dc = $b2 * vddc
            alter vt1 dc = $b1 * vddc
            alter vt0 dc = $b0 * vddc
            op
            let code = 32 * $b5 + 16 * $b4 + 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0
            let vos_mv = 1e3 * (v(fb) - v(vref))
            let eo = v(drv)
            echo "transfer $&code $&vos_mv $&eo"
            destroy all
          end
        end
      end
    end
  end
end
echo "transfer_done = 1"
.endc
.end
