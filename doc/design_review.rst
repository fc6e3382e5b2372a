===================================
chertrim design review findings
===================================

The plan was reviewed before any circuit existed, by readers who worked
concrete cases through the requirements and the plan by hand. A second reading
of the plan added R11. Each finding below changed the plan or the circuit. No
limit was eased for any of them.

The table gives each failing case, its severity, the fix, and the run or test
that covers it. A run named as pending stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain successive-approximation search stops on one side of the
       crossing, so the residue spans a whole LSB. With a 0.6 mV LSB at
       ff_hot the offset reached 1.2 mV against the 1.0 mV row.
     - high
     - A spare unit current, equal to half an LSB at the input, is steered
       into one folding node during calibration only. Every decision moves by
       LSB/2, so the residue in regulation is centred on zero.
     - ``tb/chertrim_cal_tb.sv`` (offsets at k + 0.1, 0.4, 0.6, 0.9 LSB of
       both signs), row ``offset_trimmed`` with ``offset.residue_lsb``
   * - R2
     - At ss_cold the bias and the DAC gate line had not settled when the MSB
       was decided 4 us after en. A wrong early bit is never recovered.
     - high
     - Eight settling cycles. The gate line is driven with at least 5 uA. The
       reference settles within 3 us of the ramp's end.
     - rows ``reference_startup`` and ``calibration_after_settling`` (the
       codes found at ss_cold with en at the ramp's end and 40 us later agree)
   * - R3
     - The stability budget held only at tt. At ff_hot and 0.5 mA the margin
       fell to 38 to 45 degrees, and the isolation switch was counted as a
       zero although it is a pole.
     - medium
     - Budget set at ff_hot and 0.5 mA. Miller capacitor near 20 pF. S_iso of
       lvt devices, counted as a pole with the capacitance of eo.
     - row ``phase_margin`` at every corner and both loads (worst 62.5 degrees
       at ff_hot, 0.5 mA); the crossing ff, 85 C, 1.65 V in ``doc/crossings.rst``
   * - R4
     - A current-source load keeps drawing while the pass device is held off,
       so the output fell far below ground during calibration. The ready time
       was the ready edge, which ignores the output.
     - medium
     - Start-up, function and offset testbenches load the output with
       1.35 V / iload beside the 1 nF. The ready time is the time after which
       ready is high and the output stays in the 2 % band.
     - row ``startup_time``; tcltest ``t_ready-1`` (a record that enters,
       leaves and re-enters the band). The row ``startup_vout_low`` that
       first covered the output in calibration could not fail with a
       resistive load, and was replaced under R15
   * - R5
     - en was the only reset, so a power-up with en already high could skip
       calibration.
     - medium
     - bias_ok from the reference also holds the controller in reset, and the
       release passes a flop on clk.
     - row ``startup_en_high``; ``tb/chertrim_cal_reset_tb.sv``
   * - R6
     - In regulation eo reaches about 1.5 V at ff_hot, far from the trip of an
       equal-width inverter. At 72 dB of gain that cost 0.18 mV against a
       0.15 mV line.
     - medium
     - A decision inverter whose trip sits inside the regulation range of eo.
     - ``offset.eo_0m5_v`` and ``offset.eo_5m_v`` at every corner (0.58 to
       1.52 V over seeds), beside the trip point from ``benches/ea_open.sp``
       (0.98, 1.19 and 1.40 V at ss_cold, tt and ff_hot)
   * - R7
     - The free amplifier output recovers from a rail in about 1.2 us at
       ss_cold, longer than one clock, so small residues were decided wrongly.
     - medium
     - Two clock cycles for each decision.
     - row ``comparator_step`` at ss_cold, with the real reference
       setting the bias. With the lvt folding loads of R14 the decisions
       settle in 0.72 and 1.10 us at ss_cold in the sign-off run named in
       the README (failure note 23 records the wider loads that missed)
   * - R8
     - Sixty co-simulated transients of 40 us exceeded the CI budget.
     - medium
     - The transient runs only the calibration. The offset is then taken from
       operating points with the code held.
     - CPU table in the README
   * - R9
     - PSRR at 100 kHz is set by a loop gain of about 5 there, so about 15 dB
       is expected against the 30 dB stretch row.
     - low
     - None. Raising the unity-gain frequency would break the 0.5 mA margin.
       The stretch row stays printed.
     - stretch row ``psrr`` at every corner
   * - R10
     - The crossings were listed as ss at 85 C and ff at -40 C instead of the
       ones the specification names.
     - low
     - Crossings listed as slow and cold, fast and hot at low supply, and
       passives against transistors.
     - ``crossings/crossings.toml``, results in ``doc/crossings.rst``
   * - R11
     - With en tied high and a 1 ms supply ramp, bias_ok rises near 1.2 V and
       calibration ends before the supply reaches the 1.45 V the amplifier
       needs. The wrong code is kept until the next power-up.
     - high
     - A supply detector in the reference block (vin_ok) compares a divided
       supply with vref. The controller waits for vin_ok before settling, and
       ignores it once calibration has started.
     - row ``slow_ramp_en_tied`` at ss_cold; ``tb/chertrim_cal_reset_tb.sv``
       (vin_ok falling in regulation does not reset)

The first whole circuit on transistors was reviewed again, by reading its
netlists, benches and records with single runs on the nominal sample. This
found R12 to R16. The repairs changed the architecture (a new input and a new
hand-over), so the change was given the same review as the plan, with the
requirements and the plan and a description of the change, and that review
found R17 and R18.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The supply detector compares the divided supply with vref, so with no
       reference it reports a good supply near 0.9 V. tt, en tied high,
       100 us ramp, vref rising from 100 to 110 us: code 0 instead of 31 and
       VOUT 1.2999 V with ready high (ss_cold: code 7, 1.3192 V).
     - high
     - A documented reference-valid input, ref_ok. The controller waits for
       vin_ok and ref_ok together before settling starts, and ignores both
       once it has left its wait state.
     - rows ``reference_late_code``, ``reference_late_vout`` and
       ``reference_late_ready`` at every corner (en tied high, 20 us ramp,
       vref rising from 30 to 40 us); ``tb/chertrim_cal_reset_tb.sv``
       (waiting for ref_ok)
   * - R13
     - On a slow ramp with en tied high the search ran at 1.56 to 1.59 V.
       ff_hot, 1 ms ramp: code 29 instead of 31, and held at 1.98 V the offset
       was -1.49 mV (0.5 mA) and -1.53 mV (5 mA).
     - high
     - The offset's dependence on the supply was made small (R14), so a code
       found anywhere above vin_ok's threshold holds over the range.
     - row ``slow_ramp_offset`` at every corner: the code found with en
       tied high while the supply rises at 10 mV/us from 1.40 V, held at
       1.65 and 1.98 V
   * - R14
     - The held offset moved with the supply. ff_hot, code 31: -0.22 mV at
       1.98 V and +0.16 mV at 1.65 V, with no line in the offset budget.
     - medium
     - Folding loads of pfet_01v8_lvt, which keep the NMOS cascode in
       saturation at ff_hot. The term has its own line in the offset budget
       of the README.
     - row ``offset_supply_ends`` (every seed and corner) and the figure
       ``offset.vos_supply_shift_mv``
   * - R15
     - With drv clamped to vss in calibration, the follower pulled the pass
       gate down freely at the close. ff_hot, 0.5 mA: VOUT rose from 0.12 to
       1.31 V in 46 ns and peaked at 1.553 V, 0.8 us above the band.
     - medium
     - drv is held near vin - Vt by a small NMOS follower during
       calibration, so the amplifier slews it through Cm from close to the
       pass threshold, and ready waits 6 cycles after cal falls. The rows
       ``startup_vout_peak`` and ``startup_supply_peak`` replace
       ``startup_vout_low``, which a resistive load cannot fail.
     - rows ``startup_vout_peak`` and ``startup_supply_peak`` at every
       corner and both loads, from the fall of cal
   * - R16
     - The decision-noise estimate integrates 50 to 250 kHz only. The code
       freezes the low-frequency noise present at calibration, so flicker
       noise well below 1 Hz counts.
     - medium
     - The bench integrates from 0.1 Hz to 250 kHz on the real reference
       block and splits flicker from white noise. The 3-sigma figure, 0.124 mV
       at tt, is in the offset budget and exceeds its line, and the stretch
       row is missed (41.4 uV rms).
     - decision_noise bench of the sign-off run; pending
       ``stretch_decision_noise``
   * - R17
     - ref_ok and vin_ok move in opposite directions when the reference
       arrives. If vin_ok falls a comparator delay after ref_ok rises, one
       clock edge can see both high and start a calibration at about 1.3 V,
       with the amplifier's tail in triode.
     - medium
     - vin_ok and ref_ok must be seen high together on three edges in a
       row, which rejects an overlap of up to 2 us.
     - ``tb/chertrim_cal_reset_tb.sv`` (vin_ok falling 1.6 us after ref_ok
       rises does not start a calibration; the same case with one sample
       fails)
   * - R18
     - With ready 6 cycles after cal falls, the locked start-up row had
       1 us of margin at ss_cold, while the reference may settle as late as
       3 us after the ramp.
     - medium
     - Settling shortened from 8 to 5 cycles. The trim gate line of the l = 16
       units settles to 0.1 % in 1.8 us at ss_cold.
     - rows ``startup_time`` and ``calibration_after_settling`` at ss_cold

The same review of the first whole circuit had smaller findings, which were
handled as follows.

* The open-loop and decision-noise benches now instantiate the reference
  block. With real bias the open-loop gain at the ends of eo's range (about
  0.6 and 1.55 V) is 68.1 and 53.8 dB at tt (1.40 V there), 72.3 and 67.2 dB
  at ss_cold (1.25 V there), and 48.4 and 37.5 dB at ff_hot, from
  ``make open-loop``. The low figures at ff_hot come from the 40 % higher
  bias current there, which moves both cascode lines toward eo. In a trial with wider
  cascodes they rose to 69 and 66 dB, but the decisions slowed (failure note
  23) and were not kept. The effect is in the offset budget of the README.
* The pass device's leakage in calibration is now printed by the start-up
  bench (``startup.ileak_cal_ua``): 43.3 uA at ff_hot and 0.5 mA, 53.8 uA at
  5 mA, 0.2 uA at tt. Failure note 8 is corrected.
* The wire-load estimates of the pair's and the array's nets left their
  parents when the cells' layout keys were set.
* The offset bench prints the trim steps at the major carries for every seed
  (``offset.step_15_lsb``, ``step_31_lsb`` and ``step_47_lsb``). The worst
  trimmed offset of the first circuit (-0.457 mV at ss_cold, about 1.1 LSB)
  was half an LSB plus two systematic parts: the gain error of the line
  above, whose mean over seeds is -0.09 mV at ss_cold, and the array's carry
  DNL, which reached 0.61 LSB with the l = 8 units once the array was drawn
  (failure note 22). With l = 16 units the carry DNL over seeds stays within
  ±0.33 LSB in the regulator and ±0.25 LSB in the array's own row, and the
  worst single residue is -1.01 LSB at ss_cold (seed 5, -0.401 mV).

The regulator with its pair and trim array drawn and extracted, its model and
its datasheet was reviewed once more. Its netlists, controller, benches,
layout scripts and records were read, the controller was run in Icarus with
its state forced, and the regulator was run in power-up, supply and load cases
that no row covered. This found R19 to R26. R19 to R21 and R25 are
repaired; R26 is answered with the clock's limits and its case stays listed
as missed. R22 to R24 (fast load edges, supply steps and light load) are
repaired by the pass stage's rework of section 5.3 of the datasheet, whose
figures below come from run W.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The code held only at the temperature where it was found. The trim
       unit current was a fixed share of the tail, so the step followed the
       thermal voltage, 19 % lower at -40 C than at 27 C. tt, seed 18
       (code 21), calibrated at 27 C and cooled to -40 C: +1.241 mV.
     - high
     - The trim gate line is fed from a new ntrim line of the bias block.
       Three quarters of it are vref across six res_high_po units of the core
       resistor's kind, whose current follows 1/R as gm1 does, and a quarter
       comes from pbias to make up gm1's slight rise with temperature
       (failure notes 28 to 30).
     - row ``offset_temperature_held`` (every seed and corner, the code held
       at the other ends of -40 to 85 C); ``make drift`` at tt, ss_cold and
       ff_hot
   * - R20
     - The controller's unused states ran a search with the loop closed.
       Phase forced from READY to 101 once in Icarus: code 20 became 31 and
       code 32 became 63, with ready high until the next power-up.
     - medium
     - cal only falls and ready only rises, each cleared by the reset alone.
       With cal low the controller closes and keeps its code whatever the
       phase and count registers read. trim is written only while cal is
       high and ready low, and an illegal phase, count or trial pattern with
       cal high restarts the calibration.
     - row ``logic_upset`` (``tb/chertrim_cal_upset_tb.sv``: every phase and
       count value forced for one cycle in each cycle of close and ready)
   * - R21
     - The gain-error line of the offset budget was exceeded at ff_hot. The
       open-loop gain fell to 48.4 dB at eo = 0.6 V and 37.5 dB at 1.55 V,
       and eo sat up to 0.3 V from the inverter's trip in regulation.
     - medium
     - The folding stage's loads are wide lvt devices (32/2) at a low Vsd
       and its cascodes wider with shared drains, so the gain holds over
       eo's range (65.8 dB or more at eo = 0.6 and 1.55 V, ff_hot, run O of
       the datasheet). The decision stage is a pfet_01v8 of the pass
       device's kind against an nbias unit, so its trip follows eo's level
       in regulation (failure note 33). The same rework gave the folding stage long sinks (8/8) on
       a diode of their own, which brings the decision noise to 17.2 uV
       (failure notes 31 and 32).
     - row ``gain_error`` (every seed and corner, both loads), with the gain
       measured in regulation by the offset bench; stretch row
       ``decision_noise``; row ``comparator_step`` for the recovery
   * - R22
     - The load release overshot the band at the specified step (30.6 to
       31.7 mV, to 1.381 to 1.383 V), and 100 ns edges gave 116 to 143 mV
       over and 130 to 173 mV under.
     - medium
     - Four plates from vout into the folding node fold_b give drv a path
       that answers the output's slope before the pair sees the error, and
       the Miller capacitor is halved to 10.8 pF (failure note 39). The
       release now peaks at 1.3677 V on the 5 us step, and 100 ns edges give
       67.2 to 91.3 mV under and 70.5 to 84.8 mV over (ff_hot).
     - rows ``load_step_overshoot`` (every corner, within the band) and
       ``fast_load_step_undershoot`` and ``fast_load_step_overshoot`` (every
       corner, at most 100 mV)
   * - R23
     - Supply steps and recovery from a dip overshot by 111 to 165 mV and up
       to 0.31 V, and the supply rejection at 100 kHz is 9.1 to 13.6 dB.
     - medium
     - Seven plates from vin into fold_b inject C dvin/dt, which the
       cascode hands to drv, so drv and the pass gate follow the supply; a
       16 kOhm resistor in series with the Miller capacitor matches the
       cascode's phase lag, and in calibration the plates move to fold_a
       (failure notes 38, 39 and 43). A tracker lifts drv
       once vin - vout falls under about 0.1 V, so the amplifier leaves no
       long climb for the return from a dip (failure note 41). Run W: supply
       rejection 33.7 to 35.6 dB at 100 kHz, line steps within 43.4 mV, dip
       recovery peaks 28.8 to 35.5 mV.
     - stretch row ``psrr``; rows ``psrr_half_ma``, ``line_step`` (both
       loads), ``dropout_recovery`` and ``dropout_recovery_pgood``, every
       corner
   * - R24
     - Below 0.5 mA the loop is near oscillation (12.1 deg at 10 uA, tt) and
       at ff_hot the output floats to 1.4254 V on the pass device's leakage.
     - medium
     - A bleeder sinks from vout what a 1/200 replica of the pass device,
       its drain held at vout, leaves of 1.25 uA, times 200. By its sizes it
       holds about 130 uA in the pass device at no load and is off above about 250 uA,
       so the ground current at 0.5 mA does not see it, and it sinks what
       the pass device leaks at ff_hot. Run W: phase margin 77.5 deg or
       more from no load to 100 uA, gain margin 18.0 dB or more at every
       load, output 1.3508 V at no load. The ground current at no load is
       242 to 410 uA (ff_hot), a missed stretch row.
     - rows ``phase_margin_light``, ``gain_margin`` and
       ``regulation_light``, every corner; stretch row ``ground_no_load``
   * - R25
     - The slow-ramp offset row searched at 1.63 to 1.77 V, while a 1 ms
       ramp searches at 1.57 to 1.60 V.
     - low
     - The row ramps at the slope of a 1 ms ramp from 1.40 V, below the
       supply detector's threshold, and stops once the code is found.
     - row ``slow_ramp_offset`` at every corner (code held at 1.65 and
       1.98 V)
   * - R26
     - One runt clock pulse during the search shifts the count, and the next
       bit is decided 1.0 us after its trial against the 1.10 us that the
       free output needed at ss_cold (1.55 us after the folding stage's
       rework, 1.49 us in run T of the datasheet).
     - low
     - The clock's minimum period (0.9 us) and high and low times (0.45 us)
       are given in the datasheet, from comparator_step's recovery at
       ss_cold (1.55 us in run S, 1.49 us in run T) and the close phase. A final one-code check would
       cost two cycles of the start-up row's margin and was not added.
     - stretch row ``logic_runt`` (``tb/chertrim_cal_runt_tb.sv``, one runt
       at each bit of five offsets), missed and listed

The same review's smaller findings were handled as follows. The controller's
comment on sampling cmp near a zero residue now says what happens there, and
the datasheet's calibration section repeats it; no synchroniser was added.
The comparator_step row adds the 16-code step of the search. ``en_tied`` now
ties en to the supply source through the same knee. The flow's fast corner
(1.95 V against the 1.98 V of vin) is stated in the datasheet, and the hold
repair works to a 0.5 ns margin (0.50 ns of hold slack in run T). ``make
crossings`` runs every corner and reports every failure, and was run again
on the sources of commit e5718f5 (``doc/crossings.rst``). The README's
wording on the miller_plates fault was corrected. ready still floats near
half the supply below about 1.0 V, which the power-good output is to answer.

The offset budget's lines were then checked one by one (README section 1.1).
The trim step spread over seeds with the pair's tail current, because the
beta multiplier's mismatch moved gm1 while the trim current since R19 follows
vref / R; the bias core was reworked (K = 8, long mirrors, failure note 34),
which meets the quantization and supply lines. The carries line stays
exceeded, from the array's unit mismatch, and stands in ``signoff/pending``.

The regulator with its held code was reviewed again, by reading its
netlists, controller, benches and records and by running the controller in
Icarus with single flops forced. This found R27 and R28. The plan for the
brown-out flag and the pass stage was then reviewed before any of it was
built, which found R29 to R33. R27 to R31 and R33 are repaired with the flag
and the controller's rework. R32 bears on the pass stage's fast drive, which
is not built yet; the rows that guard it stay met.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - One upset of the cal or ready flop during the settle or the search
       froze a partial code with ready high. Offset 7.3 LSB, undisturbed
       code 39: ready set for one cycle at edge 14 gave 40, cal cleared at
       edge 14 gave 40, cal cleared at edge 9 gave the untrimmed 32.
     - medium
     - cal and ready follow from the phase register and a done state that
       only the last bit of the search sets. done and ready are each kept in
       three flops with a majority vote, every copy refreshed from the vote,
       and trim likewise. Before done, an illegal phase, count, parity or
       trial pattern restarts the calibration from the wait state. The phase
       codes of wait, settle, search and close differ in two bits, and a
       parity flop guards the count.
     - row ``logic_upset`` (every flop flipped alone after every edge from
       the release to five cycles into ready, 9567 cases, 0 corruptions);
       the review's three cases named in ``tb/chertrim_cal_upset_tb.sv``,
       each ending with code 39; row ``logic_upset_code`` (0 codes moved;
       720 of 8643 before the trim copies, with two-flop synchronisers)
   * - R28
     - An upset of the count during the close raised ready about 5 us early,
       with the output still at 0.3 to 0.8 V.
     - medium
     - ready also waits for the flag's comparator (in_band), taken through
       three flops and a vote, so no single flop can raise it.
     - rows ``ready_in_band`` (power-up, every corner, both loads) and
       ``logic_upset`` (ready high with in_band low counts as a corruption)
   * - R29
     - A comparator alone trips on excursions that the other rows allow: a
       100 ns load edge keeps the output below 1.31 V for 0.59 us, and a
       legal supply step may take it 50 mV down for about 1 us.
     - high
     - A falling-edge filter of about 1 us in the flag: a gate capacitor
       recharged at once in band and drained by a current from ntrim out of
       band. Its delay moves only with the resistor corner and the supply,
       which partly cancel: pgood falls 1.12 to 1.59 us after a step of the
       output to 1.25 V over the corners and seeds of run U.
     - rows ``pgood_glitch`` (0.6 us dip to 1.25 V) and ``pgood_response``,
       20 seeds at every corner; ``pgood_holds`` on the load-step bench;
       the four crossings in ``doc/crossings.rst``; ``pgood_holds_fast_load``
       and ``pgood_holds_line_step``, every corner
   * - R30
     - A restart on any illegal combination would break ready: one flip of
       a phase bit in READY restarts the calibration, opens the loop and
       drops the rail at 5 V/us.
     - medium
     - A restart only while the search is not done. After done nothing but
       the reset restarts the controller, and the done state is voted.
     - row ``logic_upset`` with the done copies among the flipped flops
   * - R31
     - The flag cannot see a sagging reference: the comparator and the
       supply detector judge against vref, so with vref at 0.40 V the output
       sits at 1.20 V and the flag would stay high.
     - medium
     - ref_ok is an input of pgood's AND.
     - row ``pgood_reference`` (vref 0.45 to 0.40 V in 1 us with ref_ok
       falling: pgood low 0.51 us after the fall starts)
   * - R32
     - A fast pull-down of the pass gate would undo the soft close of R15,
       because the error at the close is twelve times that of a 100 mV
       undershoot.
     - medium
     - The pass stage's fast path answers the output's slope, never the
       size of the error, and slows the close as the Miller capacitor does,
       so it needs no hold-off. The series resistor of R23 took the close's
       softness away at ff_hot (a 20 mA spike when cal fell), so drv is held
       in calibration by an lvt follower and one more plate joins drv to vout
       until ready rises (failure note 42). Run W: supply peak 4.08 mA,
       output peak 1.3662 V.
     - rows ``startup_vout_peak`` and ``startup_supply_peak``, every corner
   * - R33
     - A rising threshold below the band leaves "ready means in band"
       undelivered: thresholds inside their rows can rise 31 mV below the
       band.
     - low
     - ready and pgood promise the output above the flag's rising
       threshold (at most 1.323 V), and the datasheet says so. The power-up
       row judges ready against the comparator itself.
     - rows ``pgood_rising_threshold`` (20 seeds, every corner) and
       ``ready_in_band``

The smaller finding of the same review, that vin_ok and ref_ok were read
only in the wait state, is repaired: a fall of either during the settle or
the search restarts the calibration (``tb/chertrim_cal_reset_tb.sv``, row
``logic_states``). After the search is done they are left to pgood. ready
still floats near half the supply below about 1.0 V, but the microcontroller's
reset now reads pgood, which a resistor that needs no transistor on holds low
from a supply of 0.6 V up (row ``pgood_low_at_power_up``).

Two rows over the seeds and the clock's phase were added after every block was
drawn, the fast load step's claim was narrowed to the corners it is run at,
and the supply rejection was judged at two crossing corners. Their cases are
given below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - At the clock's worst phase the start-up took 41.0 us (ss_cold, 5 mA);
       over 20 seeds the ground current reached 162.8 uA (tt). Both on
       commit 4b68c86.
     - low
     - Single-flop synchronisers. The follower's sink sized to its 40 uA.
     - rows ``startup_worst_phase`` and ``ground_current_seeds``
   * - R35
     - The 100 ns load edge's undershoot was given as met over the
       operating conditions; it fails 100 mV at ss, 85 C, 1.65 V.
     - low
     - Figure given as worst over tt, ss_cold, ff_hot; the failing case
       named.
     - datasheet section 10
   * - R36
     - Rejection 22.9 dB at ff, 85 C, 1.65 V, tracker feeding drv;
       28.9 dB at ff, 85 C, 1.98 V, high R and C, feed-forward short.
       Commit ca1d4b4.
     - low
     - Tracker's drop from ntrim; eight feed-forward, five slope plates.
     - ``signoff/supply_crossings.toml``
