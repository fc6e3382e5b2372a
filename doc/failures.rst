=====================================
chertrim design failures and fixes
=====================================

Each note below records something that did not work while the first cut was
built, its cause and the fix now in the design or its testbenches.

1. Reference start-up limited itself
====================================

The start-up injector pulled the PMOS gate line down, but its own gate was
supplied from that line and sat at 0.4 to 0.5 V. The reference stayed at a few
nA through a 1 ms ramp at tt. The injector now drives nbias from vin, gated by
the bias_ok latch.

2. bias_ok tripped at the wrong current
=======================================

A degenerated replica compared with a pbias copy flipped between 2 % and 80 %
of the final current depending on corner, and never at ff_hot. The detector now
compares copies of the two branches of the core, so it trips at 0.57 to 0.60 of
the final current at every corner.

3. PMOS width ratios did not scale
==================================

pfet_01v8 at w = 2 against w = 8 did not give a 1 to 4 current ratio because
narrow-width effects differ. Ratios in the reference are now taken from series
stacks of equal-width devices.

4. Model error at the slow corner
=================================

pfet_01v8 at w = 0.42, l = 20 falls in a model bin with a negative Pclm, which
is fatal in BSIM at ss. The keeper devices use l = 15.

5. No start on a 1 us ramp
==========================

The pbias line (3 pF) lagged the supply, so a detector fed from pbias reported
the reference as running while the unit current read 10 pA. The detector no
longer uses pbias, and the latch powers up in the not-ready state.

6. bias_ok latch woke in the wrong state
========================================

With the latch's hold capacitor to vss, bias_ok was high at a 0.8 to 0.9 V
supply. The capacitor now goes to vin, which pulls the latch to the start-up
state as the supply rises.

7. Reference settled slowly at ss_cold
======================================

On a 1 us ramp at ss_cold the current overshot by 67 % and settled in 4.1 us,
against 5 us allowed, because the injector was weak and nbias has about 1.2 us
of time constant with 10 pF. A stronger injector (w = 2, l = 1) and a 19 fF
sense capacitor give 2.46 us at the worst corner.

8. Pass device leaked during calibration
========================================

With a w = 8 gate pull-up the pass gate sat 23 mV below vin at ff_hot. The
pull-up is now w = 16, which leaves 11 mV. The leakage of 3.2 uA first recorded
here was not reproduced. The start-up bench now prints it as the load current
over the last 2 us of calibration (``startup.ileak_cal_ua``), and reads
43.3 uA at ff_hot and 0.5 mA, which holds the output at 0.116 V, against
0.03 uA at ss_cold. It is the off current of the 1500 um pass device at 85 C
and 1.98 V, and it flows only while the output is held low.

9. Controller counted two clock edges
=====================================

An adc_bridge with a band between in_low and in_high passes every edge through
X, and Verilog counts 0 to X and X to 1 as two rising edges. Calibration ended
after half its cycles with code 63. The bridge now has a single threshold.

10. Logic image built by the wrong Icarus
=========================================

/usr/bin/iverilog (12.0) builds images that ngspice's libvvp (13.0) refuses.
The build takes the iverilog found first on PATH, which is 13.0 on the project's
machines.

11. $isunknown wrong on a concatenation
=======================================

Icarus 13 returned 1 from ``$isunknown`` on a concatenation of known nets,
which held the bench's comparator model at X on the routed netlist. Each
signal is now tested on its own.

12. Comparison read as a redirection
====================================

``>`` inside an ngspice ``let`` redirects output, so the code read-back in the
start-up deck failed with an ambiguous redirect after the whole transient had
run. The decks use ``gt`` and ``lt``.

13. Servo found a false operating point
=======================================

The open-loop testbench servoed fb without a bound. The solver drove fb to
-11 V, forward-biased the S_fb junctions and reported -172 dB of gain. The
servo is now limited to ±50 mV with a tanh.

14. Trim unit current 1.4 to 2.5 times too high
===============================================

A 1 um wide pfet_01v8 carries about three times the current per micron of a
wide one, and a wide diode with fingers did not reproduce that, so the array
units ran far above the 50 nA intended and moved from 59 to 82 nA over
corners. The gate line is now set by 106 replicas of the unit itself, fed by
one 5 uA nbias unit.

15. Amplifier gain of only 65 dB
================================

The PMOS load sat in triode (Vsd 0.21 V against Vdsat 0.25 V) and the folding
nodes at 0.24 V, at the edge of the sinks. A wider load and cascodes, 8/4 NMOS
cascodes, longer triode replicas in the cascode bias and a pair length of 1 um
give 78 to 80 dB at eo = 1.0 V.

16. Open-loop bench hung at the extreme corners
===============================================

The copy of the fold block used for the trip point had an open tail and open
folding nodes, which forced gmin stepping at every sweep point, and the run
did not finish in 7 minutes. The copy now has its own input pair.

17. Native follower outside its model bins
==========================================

nfet_03v3_nvt is binned only for L from 0.5 to 0.9 um. The testbench follower
uses l = 0.6 and the pass stage l = 0.5.

18. Ready read high during the supply ramp
==========================================

While the supply is below the output buffer's threshold, ready floats near
half of vin, and the start-up measurement took that as the ready edge at 3 us.
The lowest output during calibration was then taken over the first 3 us only.
The ready edge is now the start of the final high stretch of ready.

19. Comparator step run on ideal bias
=====================================

The first comparator step bench fed the amplifier from ideal 5 uA sources, so
at ss_cold it saw about 1.5 times the bias current the reference gives there,
and at ff_hot it reported a slow decision that the real bias does not show.
The bench now instantiates the reference block.

20. Offset moved with the supply
================================

The folding loads were standard pfet_01v8 devices, which at ff_hot needed
about 1.1 V of source-gate voltage and pulled their diode node onto the NMOS
cascode. With code 31 held, the offset moved by 0.37 mV between 1.65 and
1.98 V (``signoff sim`` of the offset bench at ff_hot, nominal sample).
Loads of pfet_01v8_lvt keep the cascode in saturation. At w = 16,
l = 2 the move was 0.05 mV, but the comparator step bench then missed at
ss_cold (note 23). The loads are now w = 4, l = 2, which move the offset by
0.13 mV at ff_hot on the nominal sample.

21. Hand-over too slow at the slow corner
=========================================

The first soft start held drv at vin during calibration. At ss_cold and 5 mA
drv then needed 1.5 us to fall to the pass device's threshold, the output rose
at 0.34 V/us, and it entered its band 6.4 us after cal fell, while ready rose
after 3 us. drv is now held near vin - Vt by a small NMOS follower, so the
output starts rising as soon as cal falls, and ready waits 6 cycles. The
output is in band 4.6 us after cal falls at ss_cold (``signoff sim`` of
the startup bench at ss_cold and ff_hot, nominal sample).

22. Trim array missed its carry DNL when drawn
==============================================

With units of w = 1, l = 8 the extracted array gave, in ``signoff run`` of
the array's own configuration, a carry DNL of 0.61 LSB
at ss_cold (3 of 60 values outside 0.5 LSB over 20 seeds at three corners).
The error is random unit mismatch. Units of w = 1, l = 16 have twice the gate
area and a lower gm/Id, and give 0.25 LSB. The array grew from 3034 to
5449 um2.

23. Decisions too slow after the load and cascode changes
=========================================================

With the wide lvt loads of note 20 (w = 16, l = 2) the free output took
2.61 us to recover at ss_cold after a step onto the other side of the
crossing, against the 2 us of a decision, and the comparator step bench read
one wrong decision (``signoff sim`` of cmp_step at ss_cold, as for every
figure of this note). Widening the cascodes (48/4 and 96/1) to lift the gain at
the ends of eo's range at ff_hot made it worse (two wrong decisions, 2.31 us
the other way), so that change was dropped. The loads were tried at 8/2
(1.76 us) and 4/2 (1.10 us). The design uses 4/2.

24. Model output stuck at 0.54 V
================================

The first model card from the block runs gave an operating point of 0.54 V
at the output, with the pass gate pulled fully down, and a load step of
11.4 V (``signoff sim`` of the model bench at tt). The pass device's overdrive
was smoothed as ``w ln(1 + limexp(x / w))`` with w = 5 mV. limexp grows only
linearly beyond its limit, so the overdrive never exceeded about 0.43 V and
the pass current stayed near 0.5 mA at any gate voltage. The model now uses a
smooth ramp that returns x itself once x is 30 widths above zero, for the
overdrive and for the limits of eo's swing.

25. Trip-point sweep slower than the rest of the model runs
===========================================================

A DC sweep of the forced eo of the decision inverter's copy fell into gmin
stepping at every point and took 33 s of CPU for 51 points at tt (the deck
run by ngspice alone on the tt header and the bench's cells), more than all
the other block runs together. A floating drv node behind the open switch
was tied down, which did not help. The trip point is now found by nine
operating points in a bisection over 0.6 to 1.6 V (6.6 s for the whole limits
run), and the bench refuses a result at either end of the search.

26. One ngspice session could not calibrate twice
=================================================

The calibration record was first run as a loop of transients in one ngspice
session, to load the PDK header once. After the first transient every later
one reported mismatched XSPICE and co-simulator input counts (6 and 0) and
calibrated nothing, with or without reset, and after remcirc and a fresh
source. The Icarus co-simulation starts only once a process, so every point
of ``make cal-record`` is an ngspice run of its own, several at a time.

27. Held code drifts out of the offset limit when cold
======================================================

In ``make drift`` (tt, 20 seeds, code found at 27 C and held), seed 18, whose
untrimmed offset is +5.86 mV and whose code is 21, reaches +1.24 mV at -40 C.
The untrimmed offset moves by at most 0.15 mV over temperature, but the
input-referred trim step falls by about 19 % from 27 C to -40 C and rises by
about 14 % at 85 C, so a code far from 32 is under-corrected when cold. The
step is the trim current over the pair's transconductance, and the two do not
track over temperature. The design is not changed yet. A trim current that
follows the pair's transconductance is the fix to try. The miss stands in the
pending list.

28. Trim current from vref alone drifted the other way
======================================================

The trim current of note 27 was replaced by vref across a res_high_po string
of the core resistor's kind. gm1 does not follow 1/R exactly, because the
pair runs in moderate inversion at a current density that differs from the
beta multiplier's devices, and it rises by 1 to 4 % from -40 to 85 C while
the resistor's current falls by about 5 %. With 15 % of the ntrim current
taken from pbias the step still fell by 5.4 % from -40 to 85 C at ss_cold
(``signoff sim`` of a trimmed copy of the open-loop bench at tt, ss_cold and
ff_hot, each at -40, 27 and 85 C, after the fix of note 29). With a quarter
from pbias the step stays within 2.7 % of its value at the temperature of
calibration at every corner. A stack of five pbias units in place of the
single narrow device gave -1.8 and -2.9 % but a span of only +/-15.2 mV, and
was not kept.

29. Trim resistor merged with the supply detector's divider
===========================================================

The first string of the trim resistor in the bias block named its taps rt1,
rt2 and rt3, which the supply detector's divider already used. The two
strings were one net, so vin_ok never rose in the reference bench (at every
ramp at ff_hot) and every temperature run of the trim step taken before was
wrong. The taps are now rtr1 to rtr5, and the runs of note 28 were made again
after the change.

30. Offset of the amplifier that forces vref on the trim resistor
=================================================================

With a native follower of w = 10 um its gate sat at 0.2 to 0.38 V while the
amplifier's NMOS mirror diode sat at 0.64 V, and at ff, 85 C the mirror's
output device (nfet_01v8_lvt, w = 2, l = 8, strong inversion) left
saturation. The resistor then saw vref plus 24 mV at 85 C and 4 mV at -40 C,
which alone moved the trim step by 4 % (``signoff sim`` of an operating-point
deck of the bias block at tt, ss_cold and ff_hot). The mirror is now a wide
lvt pair (8/2, weak inversion) and the follower a narrow native device
(1/0.5), whose gate sits near the mirror level, and the resistor sits
within 3.5 mV of vref at every corner and temperature.

31. Decision noise set by short folding sinks
=============================================

The folding sinks were nbias units (nfet_01v8, w = 2, l = 2), four a side.
Their flicker noise, referred to the input through the ratio of their
transconductance to the pair's, gave 97 % of the flicker power of a decision
and 41.4 uV rms from 0.1 Hz at tt, against the offset budget's 20 uV line.
Flicker density falls with gate area, so each sink is now 8/8 in two
fingers, sixteen times the area. The decision_noise bench gave 17.2 uV at tt,
16.9 uV at ss_cold and 16.9 uV at ff_hot (``signoff sim`` of the bench at each
corner on the new folding stage, before the full run).

32. Long sinks on the nbias unit's gate mirror wrongly
======================================================

A long sink on the 2/2 nbias diode's gate does not carry the current its
size gives: an 8/8 device with its drain at 0.3 V carried 1.24 times the
diode's 5 uA at ff, 85 C, 1.33 times at tt and 1.48 times at ss, -40 C
(ngspice operating points on the kit's corner models, run alone). The sinks
would then have taken more than the pair and the trim give the folding
nodes at ss_cold. They mirror a long diode of their own (8/17, fed by two
stacked pbias units as the pbias diode is), and carry 2.05 to 2.06 times its
current at the same three points.

33. Gain lost at the ends of eo's range at ff_hot
=================================================

At ff, 85 C the open-loop gain fell to 48.4 dB at eo = 0.6 V and 37.5 dB at
1.55 V, while in regulation eo sat about 0.3 V from the decision inverter's
fixed trip near 1.0 V, so (eo - trip) / A0 reached 0.39 mV against the gain
error line of 0.15 mV. Two causes added up. The narrow lvt loads (4/2) and
their triode bias needed a large Vsd at the higher bias current, and the PMOS
cascodes left saturation with eo high; and the trip did not follow the level
at which regulation holds eo, which follows the pass device's gate. The
loads are now wide (32/2, two fingers) at a low Vsd, the cascodes wider with
shared drains, and the decision stage is a pfet_01v8 of the pass device's
kind against an nbias unit, so its trip is 1.00 V at tt, 0.67 V at ss_cold
and 1.36 V at ff_hot while eo sits at 0.90 to 1.09, 0.61 to 0.77 and 1.26 to
1.50 V at 5 and 0.5 mA. The open-loop bench then gave 65.5 dB at
eo = 1.55 V and 67.7 dB at 0.6 V at ff_hot (``signoff sim`` of a copy of the
configuration with the ea_open bench). The wider devices on eo slowed the
free output's recovery from a rail at ss_cold from 1.26 to 1.55 us, within
the 2 us of a decision (row comparator_step).

34. Offset budget lines missed through the spread of the trim step
==================================================================

With the held code within ±1.0 mV at every seed, corner and temperature
(``make drift`` on the sources of commit 761ea69), four lines of the offset
budget were still exceeded in run S: quantization (LSB/2 up to 0.366 mV
against 0.30 mV), the carries (0.190 mV against 0.10 mV), temperature (a
change of the held offset of up to 0.397 mV from -40 to 85 C against
0.10 mV) and supply (0.123 mV against 0.10 mV), all worst at ss_cold.
Without mismatch the step was 0.533 to 0.542 mV, but over the seeds of
ss_cold it ran from 0.458 to 0.733 mV.

The first reading blamed the trim units' mismatch. The open-loop bench over
the 20 seeds of ss_cold (``signoff sim`` of a copy of the configuration with
the ea_open bench, ``--samples 20``) showed otherwise: the trim current
varied by 5 % (sigma over mean), but the pair's gm1 ran from 97.5 to
173.9 uS with the amplifier's supply current, and the step followed 1/gm1
seed by seed. The bias block alone (``benches/bias_mismatch.sp``, now ``make
bias-mismatch``) gave a pbias unit current of 2.26 to 4.10 uA at ss_cold,
17 % sigma over mean. The beta multiplier runs near weak inversion, where its
current is n U_T ln(K) / R (about 36 mV over R at -40 C with K = 4, an
estimate with n = 1.3), and a
threshold mismatch between its two sides, including its 4/2 lvt mirror, adds
straight to that voltage. Since R19 the trim current follows vref / R and no
longer shares the tail's error, so the step took the tail's whole spread. The
same error shrinks against n U_T as the temperature rises, which also moved
the step of a seed over temperature.

The bias core now has K = 8 on 2.6 resistor units (the pbias current at tt
within 0.6 % of the old one), a 16/8 lvt mirror in place of 4/2, a single
start-up copy of a third of the mirror's width in place of three in series,
whose gate load would have slowed the reference past its 5 us (a 32/16
mirror with three 32/16 copies settled in 12.5 us at ss_cold), and the
ntrim diode and the trim steering's gate-line sink at 8/8 in place of 2/2.
``make bias-mismatch`` (run B) gives a pbias unit current of 3.06 to
3.81 uA at ss_cold (5.9 %) and a ratio of pbias to ntrim within 4.4 %
sigma over mean (it was 13.6 %). In run T the step over the 20 seeds of
ss_cold runs from 0.494 to 0.570 mV, so the quantization line is met
(0.285 mV at worst, ss_cold, seed 18), and so is the supply line (0.047 mV,
ss_cold, seed 9). The carries line is still exceeded (0.218 mV, ss_cold,
seed 17): it comes from the array's own unit mismatch, which this change does
not touch. In the drift record
(``make drift`` on the sources of commit e5718f5) the trim's part of the
change of the held offset from -40 to 85 C is within 0.10 mV at every
corner (0.094 mV at worst, ss_cold, seed 17), against 0.357 mV before; the
whole change is 0.092 mV at tt but 0.186 mV at ss_cold and 0.162 mV at
ff_hot, mostly the untrimmed offset's own drift, so the temperature line
stays exceeded at those two corners.

The seeds of run T are not the dies of run S: every seed's untrimmed offset
changed with the bias block, likely because a block with more devices draws
a different sequence of mismatch values. The narrower range of the untrimmed
offset in run T (-1.88 to +1.83 mV against -4.23 to +2.66 mV) has not been
traced to the change.

35. Flag thresholds spread by the lvt input pair
================================================

The brown-out flag's first comparator had two pfet_01v8_lvt of 8/4 a side.
Its thresholds spread with a sigma of 5.6 mV at the output over 20 seeds at
tt, and the falling threshold reached 1.2802 V against its 1.28 V limit.
The sense divider's own share was 1.3 mV. A pair of two devices of 8/4 a
side kept alone (``signoff sim`` of a comparator deck, 30 seeds) showed why:
the kit's pfet_01v8_lvt of 8/4 mismatches by 2.4 mV between two devices,
against 0.83 mV for an nfet_01v8 and 1.4 mV for a pfet_01v8 of the same size,
and the comparator's offset counts 2.9 times at the output. An NMOS or
standard PMOS pair has no headroom with its inputs at 0.45 V and vin at
1.65 V at ss_cold. The pair now has eight devices of 8/4 a side, which brings
the output sigma to 3.0 to 3.9 mV, and the divider was changed from 21 over
11 to 19 over 10 units so that the nominal thresholds (1.294 and 1.305 V)
sit near the middle of what their rows allow. A second 2 mV came from the
gain stage, whose source of 4/8 gave half a side's current; it is now 4/4.

36. Flag filter delay spread 1.85 times over the corners
========================================================

The falling-edge filter first drained a 0.82 pF MIM capacitor through a
1/8 nfet_01v8 on the ntrim diode (8/8). Its delay was 1.17 us at ff_hot and
2.16 us at ss_cold, so the response row failed at ss_cold (2.46 us) while
the glitch row needed more than 0.75 us. A deck of the parts alone gave the
cause: the MIM capacitance moves by +12 % and -12 % at the high and low
corners, the resistor that sets ntrim by +7 % and -9 %, and the narrow
mirror's ratio by -11 % and +10 %, all in the same direction. The capacitor
is now an nfet_01v8 gate (10/9), whose capacitance moves by under 1 %, and
the sink is a 2/16 device whose ratio to the 8/8 diode moves by 5 %. The
delay then follows the resistor, which is high where vin is low, and the
swing from vin to the reading inverter's trip, which falls with vin, so the
two partly cancel. pgood now falls 1.12 to 1.59 us after a step of the
output over the seeds and corners of run U of the datasheet, and a 0.6 us dip
leaves it high at every seed and corner.

37. One count flip decided a bit early
======================================

With done, ready and trim kept in voted copies, the widened upset bench
still found 20 wrong codes: a flip of count[0] in the search makes the next
edge a decision edge one cycle after the trial was set, before the free
output has recovered, and the legal-state check could not see it because the
trial pattern in trim is still legal. A parity flop on the count now catches
the flip and restarts the search. The same bench showed that Yosys merged the
copies when one keep attribute covered a shared process; each copy now has
its own process with the attribute, and the routed netlist holds 42 flops.

38. Cascode compensation oscillated at 5 mA
===========================================

The figures in notes 38 to 42 come from design runs, ``signoff sim`` of
single benches on the work tree with the nominal sample and the pair and
trim array extracted.

The first attempt at supply rejection moved the whole Miller capacitor from
drv to the folding node fold_b, so that drv would carry no capacitance to vout
and could follow vin. The loop bench then read 90 to 99 deg of phase margin
and 45 dB of rejection at 100 kHz (tt), but the load-step bench oscillated at
about 5.5 MHz with 0.1 V of swing. The loop through the capacitor, the
cascode xcasn_b, eo and the pass device is a second loop that the probe at
vsense does not break. At 5 mA it crosses unity near 30 MHz, far above the
pole that the cascode's 1/gm makes with the capacitor (about 1.6 MHz), so it
has almost no margin of its own. Below 0.5 mA the same loop needs the
opposite, and the pass device's gm changes by a factor of 100 over the load
range. The Miller capacitor therefore stays on drv, and the supply is
cancelled instead (note 39).

39. Feed-forward current clipped by the cascode's standing current
==================================================================

With the Miller capacitor on drv the pass gate follows vout, so a supply step
reaches the pass device's Vsg in full. A capacitor from vin into fold_b
injects C dvin/dt, which xcasn_b passes to drv, and with about 1.2 times the
Miller capacitance (the follower's gain is 0.85) drv follows vin. A resistor
of 16 kOhm in series with the Miller capacitor gives it the same phase lag as
the cascode's input, which took the rejection at 100 kHz from 28 to 36 dB
(tt). The line step still rose by 96 mV at ss_cold and did not move when the
feed-forward capacitor was changed by 30 % either way: on a rising supply the
injected current (8 uA) exceeded the 7.5 uA that xcasn_b carries, so the
cascode cut off. The Miller capacitor was halved to six plates, which halves
the current the cancellation needs, with seven feed-forward plates. The
unity-gain frequency rose from 0.4 to about 0.6 MHz, within the margins.

40. A longer pass device starved in the supply dip
==================================================

The pass device's output conductance limits the line step once Vsg is held,
and at L = 0.25 um the line step fell from 42 to 35 mV at ss_cold. In this kit
pfet_01v8 has a higher threshold at 0.25 um than at 0.15 um, and with the
supply at 1.30 V and drv at its lowest the longer device could not carry 5 mA
at ff_hot: the output fell to 0.95 V and below. The pass device stays at
0.15 um.

41. A replica current limit clamped in the dip, not at the limit
================================================================

The first dip clamp compared a 2 um replica of the pass device, its drain on
an nbias sink near 0 V, with a reference. In the dip the pass device runs at
0.1 to 0.3 V of Vsd near weak inversion, where drain-induced barrier lowering
at 0.15 um made the replica carry several times its share, so the clamp held
the gate far too high and the output fell to 0.95 V. The dip is now handled
by a tracker that compares vout with vin and lifts drv only when less than
about 0.1 V of headroom is left, which keeps the amplifier out of deep
saturation (recovery peak 29 to 37 mV against 124 to 153 mV without it).
The light-load bleeder's replica holds its drain at vout through a cascode
for the same reason.

42. The close kicked the pass device at ff_hot
==============================================

With the Miller capacitor behind 16 kOhm, drv lost the instant coupling to
vout that had kept the close soft. When cal falls, the fb switch shares the
pair's gate charge with fb, which jumps to 0.33 V, and the pass gate is
released onto the follower of drv's hold level. At ff_hot that level (vin
less an nfet_01v8 threshold) left 0.52 V of Vsg, and the supply peaked at 17
to 20 mA for 20 ns against the 10 mA row. A capacitor on drv to vin cost the
slope path of the fast load step (134 mV of undershoot at ff_hot), one to
vout cost supply rejection (26 dB at ss_cold), and a replica current limit
active while ready was low acted too late (17 mA). The hold device is now an
nfet_01v8_lvt, so the pass device starts off at ff_hot, and one plate joins
drv straight to vout until ready rises. The supply peaks at 5.7 mA at ff_hot
and the close still ends in time at ss_cold (ready at 38.5 us). With the lvt
hold alone the peak was 10.5 mA, and with two plates ready rose a clock
cycle later at ss_cold (39.5 us).

43. Plates on the folding node slowed the search
================================================

A whole sign-off of the work tree with the feed-forward and slope plates
fixed on fold_b gave offsets after calibration down to -1.38 mV (ss_cold,
seed 4, code 33 with a residue of -2.7 LSB), seven of the 40 corner samples
outside ±1 mV. With both sets of plates removed the same four seeds ended
within -0.04 to +0.16 mV, and with either set alone they still lost up to 2
LSB. When the free output hits a rail, xcasn_b leaves saturation and fold_b
swings, and 20 pF on that node must then be recharged by the cascode's
7.5 uA before the next decision. The plates now share a node that a switch
joins to fold_b only while cal is low. In calibration a second switch holds
them on fold_a, which does not swing with eo and which the trim balances
against fold_b, so the plates meet fold_b at its own level when cal falls.
The offsets are back within +0.296 mV (run W), and the supply peak at the
close stays at 4.1 mA.

44. Schematic faults went blind on the drawn cells
==================================================

Once a leaf carries its layout key, every regulator bench simulates the
netlist extracted from its layout, and its schematic serves only the LVS
match of the cell's own configuration. The planted faults divider_tap,
miller_plates and pgood_hysteresis patched the schematics, so they changed
nothing that was simulated. With the divider_tap patch applied, the dropout
bench still gave 1.3506 V at tt, and the miller_plates patch still met
psrr_half_ma. The three faults are now planted in the layout scripts and
rebuild the cell's GDS. The hysteresis fault is judged on the drawn flag
alone (row pgood_hysteresis_fb), which runs in seconds where the
regulator's threshold bench would run 60 samples one after another. For the
same reason feedforward_side is now caught by psrr_half_ma (8.6 dB at
ss_cold with the patch, three runs of a few seconds) in place of line_step,
whose six runs of about 40 s each ran one after another at the end of the
sign-off.

45. The drawn folding stage slowed the comparator
=================================================

The first routing of chertrim_fold ran every net on a long metal3 spine at
the cell's left edge. eo picked up 44.6 fF of wiring, and the slowest
crossing of the comparator bench went from 1.49 to 3.4 us at tt, with two
wrong decisions. Removing the extracted capacitors one group at a time
showed that the decision nodes alone cost about 0.35 us. The cascode rows
are now adjacent, and eo and the decision nodes take the nearest track and
short spines over their own devices, which brings eo to 14.2 fF and the
decision node to 9.7 fF. The slow crossing is 1.65 us at tt on the drawn
cell, inside the 2 us before the sample is read. The figures are from ``signoff sim`` runs of the comparator bench at tt while the cell was drawn.

46. The first drawn reference did not start
===========================================

The start-up of chertrim_bias is kicked by the capacitor XCSN from vin to
the sense node. In the first layout the sense node carried 27 fF to ground
against XCSN's 19 fF, so the kick was too small, and the reference stayed
off on the 1 us and 10 us supply ramps at tt. The start-up devices and
capacitors now sit beside the strap column, the sense node has 10 fF to
ground, and the reference starts at every corner on every ramp. The figures are from ``signoff sim`` runs of the ref_startup bench and from the extracted netlist while the cell was drawn.

47. The drawn flag answered late at ss_cold
===========================================

The drawn comparator's drains carry about 63 fF of wiring and the filter's
hold node 45 fF. With the filter capacitor at l=9 the flag's response on
the drawn cell reached 1.98 us at ss_cold against the 2 us row. The pair
rows now sit beside their load row and the filter capacitor is l=8, which
gives 1.81 us at ss_cold while the glitch and hold rows stay met. The figures are from ``signoff sim`` runs of the pgood_step bench over 20 seeds while the cell was drawn.

48. The divider's units were too small for its ratio
====================================================

With units of w=1.41 and l=96.5 the ratio's mismatch gave 1.0 mV of sigma
at VOUT, and 20 seeds reached -2.28 mV on the drawn divider and +2.72 mV
on the schematic against the ±2 mV row on the divider alone. The units
became w=2.85 and l=196.3, the same resistance with four times the area,
and then w=5.73 and l=197.2 (note 51). The figures are from ``signoff sim`` runs of the divider_ratio bench over 20 seeds while the cell was drawn.

49. Wide pass fingers moved the bleeder
=======================================

The pass device is drawn as 30 fingers of 50 um, because extraction keeps
every finger as its own device and 300 fingers of 5 um would have tripled
the pass stage's simulation. The wide fingers fall in another model bin,
and so would a bleeder mirror drawn as few wide fingers. At the old 200 um
in the wide bin the bleeder drew 40 % more current at no load at tt and
72 % more at ss_cold. It is now four fingers of 36 um (144 um), which keeps
the no-load bleed current near its old value at tt (375 uA), with 466 uA
at ss_cold and 317 uA at ff_hot. The figures are from the bleed_dc bench on the schematic while the cell was drawn.

50. Resistors drawn as straight units slowed every bench
========================================================

The first drawings of the reference and the flag folded their long
res_high_po resistors into straight units joined in metal, and extraction
wrote each unit as a device of its own, 105 resistors in the reference
against 15 in the schematic and 57 in the flag against 31. Each kit
resistor is a subcircuit with an inner node and two capacitors, so the
function bench took 203 s of CPU time against 136 s with the schematic
reference. The long resistors are now the PDK generator's serpentines, one
device for each resistor of the schematic, and only the matched units of
the dividers stay separate. The CPU times are ``/usr/bin/time`` of the function bench's deck at tt, run one after another. With the serpentines the function bench takes 163 s, against 162 s with the schematic reference and flag.

51. The drawn divider delayed fb on a fast load edge
====================================================

With every leaf drawn, the fast load step's undershoot reached 100.3 mV at
ff_hot against the 100 mV row, where the schematics had given 91.3 mV (run
W). Putting the schematic back for the reference, the flag or the divider
one at a time left it at 100.0 to 100.4 mV, so no single drawn cell caused
it. The rise came from the divider's larger units of note 48, whose
distributed capacitance and the pair's gate behind 22 kOhm units delay fb
on a 100 ns edge. On the schematic divider the undershoot was 93.6 mV with
the old 1.41 x 96.5 units and 90.8 mV with units of half the resistance
(2.85 x 98.15), but the shorter units missed the ratio row (-2.53 mV at
ss_cold, seed 16). The units are now w=5.73 and l=197.2, about 12 kOhm
each, which halves the divider's resistance at twice the area. The drawn
regulator then gives 97.9 mV at ff_hot, the ratio error stays within -0.73
to +0.58 mV over 20 seeds at three corners, and the divider's 10 uA brings
the ground current at tt to 151.6 uA against 160 uA. These figures are
from ``signoff sim`` runs of the work tree before commit c8c77c0 (bench
fast_load_step at ff_hot, ground at tt, divider_ratio over 20 seeds).

52. The drawn decision stage oscillates on a slow ff_hot ramp
=============================================================

In a whole sign-off of the work tree before the reference's serpentines
the start-up run on a 1 ms supply ramp at ff_hot ran into signoff's
30-minute time-out, and in run Y (commit c8c77c0) it ended 29 s inside it
(1709 s), where the schematics had needed 6.5 minutes (run X). The run's data file
shows the solver taking about 800 steps a microsecond from a supply of
1.38 V on, and a run of the same deck with the amplifier's nodes saved
(stopped at 706 us) shows the reason. Before calibration, with vin_ok
still low, the decision output cmp swings rail to rail with a half-period
of 29 ns, drv and the supply current follow it (80 uA peak to peak), and
fold_b moves by 7 mV. The schematic fold did not do this at the same
point, so the coupling of the drawn decision nodes to eo is the likely
path. No row reads the power-up before vin_ok, and every row is met, but
the oscillation is a defect. It stands in ``signoff/pending`` until the
decision stage is given hysteresis or its nodes are shielded from eo, and
the regulator's configuration doubles signoff's time-outs meanwhile.

53. The start-up missed its row at the clock's worst phase
==========================================================

The start-up bench clocks the controller from 0.5 us on, so at ss_cold the
first edge that sees en, bias_ok, vin_ok and ref_ok all high comes about
0.5 us after the last of them (en at 10.02 us, vin_ok at 9.57 to 10.10 us
over the seeds). Nothing ties the clock to the supply ramp, so an edge just
before that time is as likely, and the whole sequence then starts a period
later. The row ``startup_worst_phase`` puts the edge 20 ns before the last
input turns valid, found for each sample by a first run to just after the
ramp. On commit 4b68c86 it gave 40.008 us without mismatch and 39.01 to
41.01 us over 20 seeds at 5 mA, 14 of them over 40 us. The spread is in
the close: ready came 7 to 9 cycles after cal fell over the seeds, and in
the data files of three of them in_band rose 4.9, 5.3 and 6.3 us after cal
fell.

The release, the supply and in_band each passed two flops. At 1 MHz a
metastable flop has most of a microsecond to resolve before the next edge
reads it, so each now passes one, which takes a cycle off each end of the
sequence and leaves the settle and search phases as they were. The row then
gives 37.01 to 39.01 us (sample 13 worst). These figures are from ``signoff
sim signoff/chertrim.toml startup_phase --corner ss_cold --samples 20`` on
commit 4b68c86 and on the work tree after it.

54. The ground current left its row over the seeds
==================================================

Over the 20 seeds of tt the ground current at 0.5 mA ran from 143.8 to 162.8
uA (sigma 4.4 uA) about its 151.6 uA without mismatch. Reading each branch
over the seeds on the schematics showed the reference core's current
spreading by 2.8 % (sigma over mean), the pbias line by 3.9 %, the
follower's sink XMSB by 3.9 % and the folding sinks by 4.9 %, every branch
moving with the core. XMSB is one device of 16/2 on the gate line of the 2/2
nbias unit, which the kit's models bin apart, so it carried 48.0 uA where
the pass stage and the ground budget take 40 uA (eight units at 5.1 uA). It
is now 13.3/2, 40 uA at tt. The ground current is 143.4 uA without mismatch
and 136.2 to 153.8 uA over the 20 seeds, and the fast load step's undershoot
at ff_hot moved from 97.9 to 98.1 mV. These figures are from ``signoff sim``
runs of the work tree (ground at tt over 20 seeds, fast_load_step at three
corners).

55. The dropout tracker fed drv in regulation at 85 C
=====================================================

The row psrr of ``signoff/supply_crossings.toml`` gave 22.9 dB at 5 mA at
fast_hot_low (ff, 85 C, 1.65 V, low R and C) on commit ca1d4b4. With vout at
1.35 V the headroom is 0.30 V, and the tracker's XMTP carried 1.94 uA
against the 1.90 uA of its dead-zone sink XMTK, so lift sat 0.42 V above drv
and XMTD passed XMTP's whole gm into drv. A sweep of the supply on the
schematics put the tracker's threshold, the headroom at which XMTD passes
1 nA, at 0.18 to 0.20 V at -40 C and 0.28 to 0.31 V at 85 C. XMTR, a 2/0.5
diode at the nbias unit, ran 0.31 V above its threshold at 85 C, and that
overdrive and the unit's own rise with temperature both added to the
threshold.

Making XMTR as wide as XMTP took the threshold to 0.10 to 0.17 V but let the
pass device sink deeper into triode in the dip, and the dip recovery rose
from 35.1 to 78.8 mV at ss_cold; 4 um gave 0.15 to 0.26 V and 46.4 mV, and a
standard-threshold XMTR held the output low in regulation at -40 C. These
were schematic runs of the work tree. The drop that sets the threshold is
now a copy of ntrim, mostly vref over a res_high_po, across a res_high_po,
with XMTR matched to XMTP near weak inversion, so neither the temperature
nor the resistor corner moves it: 0.198 to 0.234 V over ss and ff at -40
and 85 C with both R and C corners, and tt (a sweep of the supply at 5 mA,
so no corner's own supply enters), with the dip recovery at 28.6 to 34.0 mV. The pass stage takes ntrim as a new port.

56. The supply feed-forward was one plate short
===============================================

The same configuration gave 29.2 dB at 5 mA and 28.9 dB at 0.5 mA at
ff_rc_high (ff, 85 C, 1.98 V, high R and C). Over the 17 combinations, on
the schematics, the rejection at 100 kHz fell with the loop gain as 1/f
from 1 kHz, and away from the two cases of note 55 it ran from 27.6 dB
(ff, -40 C, 1.65 V, high R and C) to 41.8 dB (ss, 85 C, 1.98 V, low R and
C). Changing the 16 kOhm series resistor from half to 1.75 times its value
moved it by at most 2.6 dB at the six combinations tried, but the size of
the feed-forward moved it by up to 17 dB: the best count of plates was
near 7.5 at ss and near 9 at ff with 1.65 V, where the follower's gain and
the pass device's output conductance at 0.3 V of headroom ask for more
than seven plates against the Miller column's six. Eight plates held 34.4
dB or more at every combination. The eighth plate shunts the slope path's
current from the folding node, and the fast load step's undershoot at
ff_hot rose from 98.1 to 100.4 mV on the drawn cells, so a fifth slope
plate now stands over the feed-forward column c3, which gives 94.6 mV.
With both, the rejection is 33.4 dB or more over the 17 combinations on the
schematics, and 35.3 dB or more at the two crossings on the drawn cells.
The figures on the drawn cells are from ``signoff sim`` runs of the work
tree.
