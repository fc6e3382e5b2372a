=========================================================
chertrim 1.35 V self-calibrating LDO regulator, SKY130
=========================================================

1 Description
=============

chertrim regulates the 1.35 V core rail of a microcontroller from a 1.65 to
1.98 V input. It drives 0.5 to 5 mA into the 1 nF of on-chip decoupling of the
digital domain and needs no external capacitor. A folded-cascode error
amplifier with a PMOS input pair drives a pfet_01v8 pass device through a
native source follower, and a Miller capacitor of 10.8 pF with a 16 kOhm
series resistor from the follower's input to the output sets the dominant
pole. A res_high_po divider of ratio 3 feeds the output back against the
0.45 V reference. Capacitors from the supply and from the output into the
amplifier's folding node make the pass gate follow supply steps and answer
load edges at once, a tracker keeps the amplifier out of saturation in a
supply dip, and a bleeder driven by a replica of the pass device keeps the
loop stable and the output in band down to no load.

At every power-up the controller calibrates the amplifier's input offset. The
amplifier is isolated from the pass stage, its inputs are shorted to the
reference, and the inverter that reads its free output gives the decisions of
a six-bit successive-approximation search of a current trim on the folding
nodes. The loop then closes with the code held until the next power-up. No
fuse or production trim is used.

A brown-out flag, pgood, tells the microcontroller's reset that the rail is
up. It is high while the controller has calibrated, the supply and the
reference are valid, and the output is above the flag's falling threshold
(1.28 to 1.31 V). A dip of the output must last about 1 us before pgood
follows it, so the core's own load edges do not reset it. ready rises only
once the flag's comparator reads the output above its rising threshold.

Every block is drawn (section 11), and every bench simulates the netlists
extracted from the layouts, with their devices and wiring capacitance. Only
the wiring between the cells, which no top level draws yet, is given as
wire-load estimates. A Verilog-A model, whose parameters come from block simulations at
each corner, serves the records that are too long for transistors.

2 Block diagram
===============

The blocks and the signals between them are shown below. S_fb, S_short and
S_iso are the calibration switches.

::

   vref ---------+--------------+
                 | S_short      |                          vin
             +---+---+      +---+-------+   S_iso   +------+------------+
   fb --S_fb-+ pair  +-fold-+ folded    +-eo--/--drv+ native follower   +-gate- pfet_01v8 --+-- vout
             +-------+  ^   | cascode   |  |        | pull-up, Miller C |                   |
                        |   +-----------+  |        +--------+----------+              divider /3
                trim DAC (6 bit + half)  decision            Cm, Rz <---------------------+
                        ^       ^        inverter                                         fb
                        |       +-- C_ff (vin), C_sl (vout) on fold_b; dropout tracker, bleeder
              trim[5:0] |                  | cmp
                    chertrim_cal (SAR) <---+ <-- clk 1 MHz, en, bias_ok, vin_ok, ref_ok
                        +--> cal, ready                    ^ in_band
                               |                           |
   vout -- sense divider -- comparator, hysteresis --------+-- filter --+
                                 ready, vin_ok, ref_ok ------- AND -----+-- pgood

2.1 Trim step over temperature
------------------------------

The trim's input-referred step is the unit current over the pair's
transconductance, Iu / gm1. The pair's tail comes from the beta multiplier,
so gm1 follows 1 / R of its res_high_po resistor. Three quarters of the trim
line ntrim are the 0.45 V reference across a resistor of the same kind, so
they also follow 1 / R, and the step is set by a ratio of like resistors. The
remaining quarter is a copy of the pbias current, which rises slightly with
temperature and makes up for gm1's small rise against the resistor's current.
A unit current taken as a share of the tail alone would make the step follow
the thermal voltage, 19 % lower at -40 C than at 27 C.

The step without mismatch, from ``make open-loop`` (run O), is given in the
table below.

.. list-table::
   :header-rows: 1

   * - Process and supply
     - -40 C
     - 27 C
     - 85 C
     - largest change from 27 C
   * - tt, 1.80 V
     - 0.525 mV
     - 0.532 mV
     - 0.524 mV
     - -1.5 %
   * - ss, 1.65 V
     - 0.532 mV
     - 0.533 mV
     - 0.521 mV
     - -2.4 %
   * - ff, 1.98 V
     - 0.520 mV
     - 0.533 mV
     - 0.531 mV
     - -2.5 %

Over -40 to 85 C the step moves by at most 2.5 %, so a seven-code
correction moves by less than 0.1 mV. On a mismatch sample the step also
follows the spread of the pair's tail current. The bias core is built to
keep that spread small: the tail current's sigma over 20 seeds at ss_cold is
5.9 % of its mean (``make bias-mismatch``, run B), and the step over the
20 seeds of the offset row runs from 0.494 to 0.570 mV at ss_cold (run T).

3 Pins
======

The pins of the top level are listed in the table below. Digital levels are
those of vin.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vin
     - supply
     - input supply, 1.65 to 1.98 V, also supplies the controller
   * - vss
     - ground
     -
   * - vref
     - input
     - 0.45 V from the chip's bandgap buffer
   * - vout
     - output
     - 1.35 V core rail, 0.5 to 5 mA, 1 nF
   * - vsense
     - input
     - top of the feedback divider, joined to vout at the load
   * - clk
     - input
     - 1 MHz calibration clock
   * - en
     - input
     - low resets the controller and holds the pass device off
   * - ref_ok
     - input
     - high while vref is within its specified value, from the reference
   * - ready
     - output
     - calibrated, loop closed, and the output seen above the flag's rising
       threshold; high until the next reset
   * - pgood
     - output
     - brown-out flag: ready, vin_ok and ref_ok high and the output above the
       falling threshold, its falls filtered by about 1 us; held low from a
       supply of 0.6 V up; drives 1 pF and a gate

The internal nets cal, trim[5:0], cmp, bias_ok, vin_ok and in_band join the
analog top level to the controller. in_band is the flag's comparator output
before the filter.

4 Operating conditions
======================

The regulator is specified over the conditions in the table below. The
corners of simulation are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.65 V, -40 C,
high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - Input supply vin
     - 1.65
     - 1.8
     - 1.98
     - V
   * - Supply ramp at power-up, 0 to vin
     - 1
     - 10
     - 1000
     - us
   * - Load current
     - 0.5
     -
     - 5
     - mA
   * - Load capacitance, on chip
     -
     - 1
     -
     - nF
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - vref, source resistance 1 kOhm
     -
     - 0.45
     -
     - V
   * - clk frequency
     -
     - 1
     -
     - MHz
   * - clk period
     - 0.9
     - 1
     - 1.05
     - us
   * - clk high time and low time, each
     - 0.45
     - 0.5
     -
     - us

The start-up rows are run with a 1 MHz clock only. A bit is decided two
rising edges after its trial is set, and the amplifier's free output needs
up to 1.49 us after a step of the code to settle at ss_cold (run T,
comparator_step; 1.55 us in run S), so two periods must exceed that with
some margin. ready waits for the flag's comparator, so a short period cannot
raise it before the output has risen. A high or low pulse shorter than
0.45 us counts as a runt: one runt during the search adds an edge, and the
next bit is then read before the free output has settled (section 6). A
longer period lengthens the start-up, which at 38.51 us of its 40 us row
(ss_cold, run U) leaves room for about 1.5 us over the 28 or so cycles from
the end of the supply ramp, so a period above about 1.05 us would miss that
row; this was worked out, not run.

5 Electrical characteristics
============================

Every figure below names the run that made it and the netlist it was taken
on. The runs are listed in the first table.

.. list-table::
   :header-rows: 1

   * - Run
     - Command and sources
   * - AB
     - ``.ci/run`` on a clean clone of commit bc4a4af, with the tracker's
       threshold from ntrim, eight feed-forward and five slope plates, and
       the supply rejection judged at two crossings
       (``signoff/supply_crossings.toml``): all three configurations
       SIGNOFF PASS, 55 of 55 rows of the regulator, 15 of 15 of the drawn
       cells and 1 of 1 with the stretch row met at the crossings, 4 of 4
       and 3 of 3 planted faults caught; 65 min 26 s of wall time
   * - AA
     - ``.ci/run`` on a clean clone of commit 0f0d140, with single-flop
       synchronisers in the controller and the follower's sink at 40 uA:
       core and the regulator SIGNOFF PASS, 55 of 55 rows, 4 of 4 planted
       faults of the regulator and 3 of 3 of the drawn cells caught; 32 min
       17 s of wall time
   * - Y
     - ``.ci/run`` on a clean clone of commit c8c77c0, with every block
       drawn and extracted: core and the regulator SIGNOFF PASS, 53 of 53
       rows, 4 of 4 planted faults of the regulator and 3 of 3 of the drawn
       cells caught; 37 min 44 s of wall time
   * - Z
     - ``.ci/run`` on a clean clone of commit f7e1e7e, the sources of run Y
       with signoff's time-outs doubled and two more pending rows: core
       and the regulator SIGNOFF PASS again, 35 min 48 s of wall time
   * - W
     - ``make signoff`` on the sources of commit 2b16988, run before the commit, which changed only the feedforward_side patch and ``signoff/pending`` after it, with the pass
       stage of section 5.3: core SIGNOFF PASS; for the regulator every
       row met (53 of 53), the logic_runt and ground_no_load stretch rows
       missed, and SIGNOFF FAIL on the faults check alone, because the
       feedforward_side fault's patch no longer applied to the top level;
       24 min 14 s of wall time
   * - X
     - ``.ci/run`` on a clean clone of commit 2f9024d, the sources of run W
       with the patch made again and two Tcl procedures factored:
       core and the regulator SIGNOFF PASS, 53 of 53 rows and 5 of 5 planted
       faults caught
   * - P
     - ``signoff sim signoff/chertrim.toml function startup loop load_step
       psrr line_step fast_load_step --corner tt --samples 0`` on the same
       sources, for the curves of section 8
   * - U
     - ``make signoff`` on the sources of commit e12b1ec, with the brown-out
       flag and the controller whose done, ready and trim are voted; both
       SIGNOFF PASS, every row met, the psrr and logic_runt stretch rows
       missed; 20 min 21 s of wall time
   * - T
     - ``make signoff`` (``signoff run signoff/core.toml``, then ``signoff
       run signoff/chertrim.toml``) on the sources of commit e5718f5, with the
       bias core of K = 8; both SIGNOFF PASS, every row met, the psrr and
       logic_runt stretch rows missed; 8 min 10 s of wall time
   * - S
     - ``signoff run signoff/chertrim.toml`` on the sources of commit 94eec2f
       with the changes of commit 761ea69 in the work tree, before the bias
       core of K = 8 (SIGNOFF PASS); kept where a figure of the earlier
       circuit is compared
   * - B
     - ``make bias-mismatch`` on the sources of commit e5718f5: the bias
       block alone, 20 seeds at tt, ss_cold and ff_hot
   * - F
     - ``signoff sim signoff/chertrim.toml model --corner tt`` on a copy of
       commit e5718f5 with ``tests/faults/miller_plates.patch`` applied
   * - O
     - ``make open-loop`` on the sources of commit e5718f5
   * - R1
     - ``make cal-record`` (section 9.1) on earlier sources, before the trim
       current and the folding stage of commit 94eec2f: the uncommitted
       sources that became commit 00c534c. It was not run again.
   * - R2
     - ``make dac-transfer`` (section 9.2) on the sources of commit e5718f5,
       with changes to documents only in the work tree
   * - R3
     - ``make drift DRIFT_JOBS=4`` (section 9.3) on the sources of commit
       e5718f5

The table below holds the specification's rows and the project's own, with
the worst value over the corners and 20 seeds where mismatch is run. The rows
of the reworked pass stage are in section 5.3.
"Extracted core" means that the input pair and trim array are extracted and
the other blocks are schematics. These figures are those of run W and the
runs before it. Run Y judged every row again with every block drawn and
extracted, run AA again after the changes of section 5.5, and run AB after
those of section 5.6. The README's results table gives the worst figures of
run AB, and sections 5.4 to 5.6 give the rows that moved most.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - Worst
     - Corner
     - Run, netlist
   * - Offset after calibration
     - 20 seeds at each corner, 0.5 and 5 mA, code held at the corner where it was found
     - within ±1.0 mV
     - +0.296 mV
     - ss_cold, seed 10
     - W, extracted core
   * - Offset before calibration
     - 20 seeds at each corner
     - reported
     - -1.88 to +1.83 mV
     - ss_cold
     - W, extracted core
   * - Offset with the code held at 1.65 and 1.98 V
     - 20 seeds at each corner, 0.5 and 5 mA
     - within ±1.0 mV
     - -0.542 mV
     - ff_hot, seed 12
     - W, extracted core
   * - Offset with the code held over -40 to 85 C
     - 20 seeds at each corner, 0.5 and 5 mA, code found at the corner's temperature, taken at the other ends of the range
     - within ±1.0 mV
     - -0.347 mV
     - ss_cold at 85 C, seed 8
     - W, extracted core
   * - Gain error, (eo - trip) / A0
     - 20 seeds at each corner, 0.5 and 5 mA
     - within ±0.15 mV
     - +0.060 mV
     - ff_hot, seed 11
     - W, extracted core
   * - Output error from 1.35 V
     - 20 seeds, divider included
     - within ±5 mV (stretch)
     - +1.86 mV
     - tt, seed 20
     - W, extracted core
   * - Output at dropout
     - vin 1.65 V, 5 mA
     - at least 1.33 V
     - 1.3501 V
     - ff_hot
     - W, extracted core
   * - Load-step undershoot
     - 0.5 to 5 mA, 5 us edges
     - at most 200 mV
     - 13.7 mV
     - ff_hot
     - W, extracted core
   * - Model against transistors, load-step undershoot
     - 0.5 to 5 mA, 5 us edges
     - within ±20 %
     - -1.92 %
     - ff_hot
     - W, model from block runs on the extracted core
   * - Phase margin
     - 0.5 and 5 mA
     - at least 45 deg
     - 79.8 deg
     - ff_hot, 0.5 mA
     - W, extracted core
   * - Ramp start to calibrated and in band
     - 10 us supply ramp, logic acting
     - at most 40 us
     - 38.51 us
     - ss_cold
     - W, extracted core
   * - Ground current
     - 0.5 mA
     - at most 160 uA
     - 146.0 uA, of which 6.9 uA in the flag and 11.4 uA more than run U in the pass stage's tracker and bleeder
     - tt
     - W, extracted core
   * - Output in every load and line state
     - logic acting
     - 1.323 to 1.377 V
     - 1.3506 to 1.3507 V
     - tt
     - W, extracted core
   * - Reference settling
     - 1 us, 10 us and 1 ms ramps
     - at most 5 us
     - 2.99 us
     - ff_hot, 1 us ramp
     - W, schematic
   * - Supply rejection
     - 100 kHz, 5 mA
     - at least 30 dB (stretch)
     - 33.7 dB
     - ss_cold
     - W, extracted core
   * - Decision noise, estimate from .noise
     - 0.1 Hz to 250 kHz, input-referred
     - at most 20 uV rms (stretch)
     - 17.2 uV rms
     - tt
     - W, extracted pair and array, real bias
   * - Comparator after a step of 4 or 16 codes
     - decisions read at the sampling edge, onto either side of the crossing
     - no wrong decision
     - none; settled in 0.43 and 1.49 us
     - ss_cold
     - W, extracted core
   * - Peak output at the end of calibration
     - from the fall of cal, 0.5 and 5 mA
     - at most 1.377 V
     - 1.3662 V
     - tt, 0.5 mA
     - W, extracted core
   * - Peak supply current above the load
     - from the fall of cal, 0.5 and 5 mA
     - at most 10 mA
     - 4.08 mA
     - ff_hot, 0.5 mA
     - W, extracted core
   * - Code with the reference 10 us late
     - en tied high, 20 us ramp
     - within 1 code
     - 0
     - every corner
     - W, extracted core
   * - Offset, code found at the slope of a 1 ms ramp from 1.40 V
     - held at 1.65 and 1.98 V
     - within ±1.0 mV
     - -0.474 mV
     - ff_hot
     - W, extracted core
   * - Controller upsets: trim moved with the loop closed, cal rising, ready
       falling, ready with in_band low, wrong final code
     - every flop flipped alone after each edge, phase and count forced in
       close and ready, 11235 cases
     - none
     - none
     - Icarus
     - W, RTL
   * - Controller upsets that move a decided trim bit
     - the same cases
     - none
     - none
     - Icarus
     - W, RTL
   * - Controller with one runt clock pulse in the search
     - 30 cases
     - no wrong code (stretch)
     - 15 wrong codes, missed
     - Icarus
     - W, RTL
   * - pgood falling threshold
     - output falling at 0.5 mV/us, 20 seeds at each corner
     - 1.28 to 1.31 V
     - 1.2865 to 1.3055 V
     - ss_cold, seed 15; ff_hot, seed 20
     - W, schematic
   * - pgood rising threshold
     - output rising at 0.5 mV/us, 20 seeds at each corner
     - at most 1.323 V
     - 1.3164 V
     - ss_cold, seed 20
     - W, schematic
   * - pgood hysteresis
     - 20 seeds at each corner
     - at least 5 mV
     - 9.73 mV
     - ff_hot, seed 12
     - W, schematic
   * - pgood response
     - output 1.35 to 1.25 V in 100 ns and held, 20 seeds at each corner
     - at most 2 us
     - 1.59 us
     - ss_cold, seed 19
     - W, schematic
   * - pgood through a dip
     - output 1.35 to 1.25 V in 100 ns for 0.6 us and back, 20 seeds at each corner
     - never low
     - never low
     - every corner
     - W, schematic
   * - pgood with a sagging reference
     - vref 0.45 to 0.40 V in 1 us, ref_ok falling 0.5 us in, 5 mA
     - low within 2 us
     - 0.51 us
     - ss_cold
     - W, extracted core
   * - pgood at power-up
     - 10 us and 1 ms supply ramps, from vin = 0.6 V until ready rises
     - at most 0.15 V
     - 0.5 mV
     - ff_hot, 10 us ramp
     - W, extracted core, logic acting
   * - pgood through the load step
     - 0.5 to 5 mA and back, 5 us edges
     - never low
     - never low
     - every corner
     - W, extracted core
   * - pgood through fast load edges and supply steps
     - 100 ns load edges; 1.65 to 1.98 V and back in 1 us, 0.5 and 5 mA
     - never low
     - never low
     - every corner
     - W, extracted core
   * - ready before the flag reads in band
     - power-up, 0.5 and 5 mA
     - never
     - never
     - every corner
     - W, extracted core, logic acting

The supply rejection comes from the feed-forward of section 5.3 more than
from the loop gain, which is about 3 at 100 kHz. The unity-gain frequency is
0.37 to 0.63 MHz from no load to 5 mA over the corners (run W).

5.1 Offset budget
-----------------

The lines of the offset budget after calibration, as the architecture sets
them for the held code, are checked in the table below against run T's
per-sample figures of the offset bench (20 seeds at each corner) and the
drift record R3. The lines are a worst-case sum of 0.96 mV; the worst held
offset measured over every seed, corner, load, supply end and temperature is
-0.350 mV (ss_cold, seed 8, at 85 C).

.. list-table::
   :header-rows: 1

   * - Line
     - Budget
     - Worst figure
     - Corner
     - Status
   * - quantization, LSB/2 with the half-LSB shift
     - 0.30 mV
     - 0.285 mV
     - ss_cold, seed 18
     - met
   * - gain error, (eo - trip) / A0
     - 0.15 mV
     - +0.059 mV
     - ff_hot, seed 11
     - met
   * - comparator recovery
     - 0.05 mV
     - no wrong decision, settled in 1.49 of 2 us
     - ss_cold
     - met as a count, not in mV
   * - decision noise, 3 sigma from 0.1 Hz
     - 0.06 mV
     - 0.052 mV
     - tt
     - met
   * - switch charge injection, leakage, DAC settling
     - 0.10 mV
     - not separated
     -
     - not checked
   * - DAC steps at the major carries
     - 0.10 mV
     - +0.218 mV (carry DNL 0.39 LSB)
     - ss_cold, seed 17
     - exceeded at every corner
   * - supply, code held over 1.65 to 1.98 V
     - 0.10 mV
     - +0.047 mV
     - ss_cold, seed 9
     - met
   * - temperature, code held over -40 to 85 C
     - 0.10 mV
     - -0.186 mV (trim's part -0.065 mV)
     - ss_cold, seed 11, to 85 C
     - exceeded at ss_cold and ff_hot (+0.162 mV); met at tt (+0.092 mV)

The two lines exceeded stand in ``signoff/pending``. The carries come from
the trim array's own unit mismatch, and the temperature line from the
untrimmed offset's own drift; README section 1.1 gives each line's range
over the corners.

5.2 Brown-out flag
------------------

The flag judges the output through a sense divider of its own, 29 res_high_po
units of 63 kOhm from vsense, whose tap a comparator holds against vref. The
thresholds are therefore ratios of like resistors times vref, and hold over
process and temperature. The divider's tap sits at 10/29 of the output while
the output is low and 10.14/29.14 while it is in band, because a short
resistor below the tap is shorted only out of band, which gives the
hysteresis. The comparator's input pair has eight pfet_01v8_lvt of 8/4 a
side, because its offset counts 2.9 times at the output (failure note 35).
A capacitor across the upper units lets the tap follow a fast step.

A fall of the comparator reaches pgood through a filter. An nfet_01v8 gate
capacitor of 0.7 pF is recharged at once while in band and drained by
0.55 uA, a copy of the trim current ntrim, while out of band. pgood falls
when the capacitor passes the trip of the inverter that reads it. The drain
current follows vref / R, and the swing from vin to the inverter's trip
falls with vin, so the delay moves little over the corners (failure note 36).
A rise of the comparator passes at once. pgood is a four-input AND of ready,
vin_ok, ref_ok and the filtered comparator, driven on vin, and a resistor of
about 1 MOhm holds it low while the supply is too low for any transistor to
conduct. ref_ok is in the AND because the comparator and the supply detector
both judge against vref and would follow a sagging reference (design review
R31).

The flag's figures are given in the table below, from run U: 20 seeds at
each corner for the block's own benches (schematic of the flag and the
reference block, the output driven through 10 Ohm), and the regulator's
benches for the rest.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Nominal
     - Max
     - Unit
   * - Falling threshold (limit 1.28 to 1.31 V)
     - 1.2865
     - 1.2943
     - 1.3055
     - V
   * - Rising threshold (limit at most 1.323 V)
     - 1.2977
     - 1.3051
     - 1.3164
     - V
   * - Hysteresis (limit at least 5 mV)
     - 9.73
     - 10.8
     - 11.77
     - mV
   * - Delay from a step of the output to 1.25 V to pgood low (limit 2 us)
     - 1.12
     - 1.34
     - 1.59
     - us
   * - Dip to 1.25 V for 0.6 us that pgood rides out
     -
     - never low
     -
     -
   * - Delay from the start of a reference sag to pgood low
     -
     - 0.51
     -
     - us
   * - pgood from a supply of 0.6 V until ready, 10 us and 1 ms ramps
     -
     -
     - 0.5
     - mV
   * - Supply current of the flag with pgood high, tt
     -
     - 6.9
     -
     - uA

Nominal is tt without mismatch (``signoff sim signoff/chertrim.toml BENCH
--corner tt --samples 0`` on the sources of commit e12b1ec). The supply current is the rise of the ground
row from 127.7 uA in run T to 134.6 uA in run U. Most of it is the sense
divider (0.73 uA), the comparator's two stages (3.6 uA) and pgood's pull-down
(1.7 uA while pgood is high); these shares are worked out from the sizes, not
measured one by one.

What ready and pgood promise is the output above the rising threshold, which
lies below the band's lower edge of 1.323 V; a rising threshold inside the
band would leave only 2.3 mV at the tap between 1.323 V and the dropout row's
1.33 V, which the comparator's offset does not allow without a trim of its
own (design review R33). pgood is not yet judged on the fast-load, line-step
and dip-recovery cases, which wait for the pass stage's rework; its 1 us
filter was sized for them from design review R29.

5.3 Supply steps, fast load edges and light load
------------------------------------------------

The pass gate follows the output through the Miller capacitor, so without
help a supply step reaches the pass device's Vsg in full. Eight plates from
vin into the folding node fold_b inject C dvin/dt, which the cascode xcasn_b
hands to drv, so drv and the pass gate follow the supply above the loop's
bandwidth. Two plates more than the Miller capacitor's six make up the
follower's gain and the pass device's output conductance at 0.3 V of
headroom. Both counts are of the same plate, so the resistor and capacitor
corners leave their ratio alone; the transistor corner moves the best count
from about 7.5 (ss) to 9 (ff at 1.65 V), and eight holds every corner
(failure note 56). A 16 kOhm resistor in series with the Miller capacitor
gives it the phase lag of the cascode's input; between half and 1.75 times
its value it moves the rejection at 100 kHz by at most 2.6 dB. The Miller capacitor was halved from 20 pF because
the cascode stands at 7.5 uA, which the injected current must not exceed on a
1 us supply step (failure note 39). In calibration the plates are switched from
fold_b to fold_a, where they do not slow the free output's recovery, and
they return to fold_b at its own level when cal falls (failure note 43).

Five plates from vout into the same node give drv a path that answers the
output's slope before the pair has seen the error, so a 100 ns load edge moves
the pass gate at once. The path answers the slope only, never the size of the
error, and at the close after calibration it slows the output's rise as the
Miller capacitor does, so it needs no hold-off (design review R32). While
ready is low one plate more joins drv straight to vout, and drv is held in
calibration by an lvt follower, so the close stays soft at ff_hot where the
series resistor would otherwise let the pass gate jump (failure note 42).

In a supply dip below about 1.45 V the amplifier saturates and drv falls to
its rail. A tracker compares vout with vin and lifts drv once the headroom
falls under its threshold, so drv follows vin through the dip and the return
and the output does not follow the supply up. The threshold is a copy of
ntrim across a resistor of the same kind, with matched devices near weak
inversion, so it runs from 0.198 to 0.234 V over ss and ff at -40 and
85 C with both R and C corners, and tt (sweeps of the supply at 5 mA on the
schematics of the work tree before commit bc4a4af, failure note 55), and the
tracker adds no current to drv at the 0.3 V of headroom that regulation
leaves at 1.65 V. pgood falls with
vin_ok in the dip and rises again only when the flag's comparator reads the
output above its rising threshold.

Below 0.5 mA the output pole gm/(2 pi 1 nF) falls under the unity-gain
frequency, and at ff_hot the pass device leaks about 40 uA with its gate at
vin. A bleeder (``chertrim_bleed``) sinks from vout what a 1/200 replica of
the pass device leaves of 1.25 uA, times 200. By its sizes it holds the pass
current near 130 uA at no load (half of 200 times 1.25 uA, worked out, not
read from a run), falls as the load rises and is off above about 250 uA of
pass current, so the ground current at 0.5 mA does not see it. Because the
bleeder falls as the pass current rises, the output sees twice the pass
device's gm at light load. The replica's drain is held at vout by a cascode,
so drain-induced barrier lowering scales it as it does the pass device.

Its figures are given in the table below, from run W (every corner, the
pair and trim array extracted).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - Worst
     - Corner
   * - Supply rejection at 100 kHz
     - 0.5 and 5 mA
     - at least 30 dB
     - 33.7 dB at 5 mA, 34.6 dB at 0.5 mA
     - ss_cold
   * - Line step
     - 1.65 to 1.98 V and back, 1 us edges, 0.5 and 5 mA
     - within 50 mV
     - 43.4 mV
     - ss_cold, 0.5 mA
   * - Dip recovery
     - 1.30 V for 20 us, 1 us return, 5 mA, peak above settled
     - at most 50 mV
     - 35.5 mV, pgood never high with the output under its thresholds
     - ss_cold
   * - Load release, 5 us edges
     - peak output
     - at most 1.377 V
     - 1.3677 V
     - tt
   * - Fast load step, 100 ns edges
     - undershoot, overshoot
     - at most 100 mV each
     - 91.3 mV, 84.8 mV, the worst over tt, ss_cold and ff_hot; the
       undershoot fails the limit at ss, 85 C and 1.65 V
     - ff_hot
   * - Phase margin below 0.5 mA
     - no load, 10 uA, 100 uA
     - at least 45 deg
     - 77.5 deg
     - ff_hot, no load
   * - Gain margin
     - no load to 5 mA
     - at least 10 dB
     - 18.0 dB
     - ss_cold, 5 mA
   * - Output at light load
     - no load and 10 uA
     - 1.323 to 1.377 V
     - 1.3508 V
     - ff_hot, no load
   * - Ground current at no load
     - stretch, the 0.5 mA budget
     - at most 160 uA
     - 410 uA, missed
     - ff_hot

5.4 Figures on the drawn cells
==============================

Run Y judged every row again with every block drawn, and every row was met.
The table below gives the rows that moved by more than their last digit
against run W, with the worst value over the corners and seeds.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Run W, schematics
     - Run Y, drawn
   * - fast_load_step_undershoot
     - at most 100 mV
     - 91.3 mV, ff_hot
     - 97.9 mV, ff_hot, the worst over tt, ss_cold and ff_hot; fails the
       limit at ss, 85 C and 1.65 V
   * - fast_load_step_overshoot
     - at most 100 mV
     - 84.8 mV, ff_hot
     - 89.5 mV, ff_hot, the worst over tt, ss_cold and ff_hot
   * - line_step
     - within 50 mV
     - 43.4 mV, ss_cold
     - 44.7 mV, ss_cold, 0.5 mA
   * - psrr (stretch)
     - at least 30 dB
     - 33.7 dB, ss_cold
     - 32.1 dB, ss_cold
   * - psrr_half_ma
     - at least 30 dB
     - 34.6 dB, ss_cold
     - 32.8 dB, ss_cold
   * - startup_time
     - at most 40 us
     - 38.51 us, ss_cold
     - 39.51 us, ss_cold, 5 mA
   * - phase_margin_light
     - at least 45 deg
     - 77.5 deg, ff_hot
     - 73.6 deg, ff_hot, no load
   * - ground_current
     - at most 160 uA
     - 146.0 uA, tt
     - 151.6 uA, tt
   * - pgood_response
     - at most 2 us
     - 1.59 us, ss_cold
     - 1.80 us, ss_cold
   * - offset_supply_ends
     - within ±1.0 mV
     - -0.542 mV, ff_hot
     - -0.507 mV, ff_hot
   * - offset_trimmed_corners
     - within ±1.0 mV
     - +0.296 mV, ss_cold
     - +0.407 mV, ss_cold
   * - model_agreement
     - within ±20 %
     - -1.92 %, ff_hot
     - -3.16 %, ff_hot

The divider's units were halved in resistance for the fast load step
(failure note 51), which adds 5 uA to the ground current. The start-up
close ends one clock cycle later at ss_cold with 5 mA. The untrimmed
offset spreads from -2.94 to +4.77 mV over the seeds (ss_cold), wider than
the -1.88 to +1.83 mV of run W, because the drawn folding stage adds its
own offset (row fold_offset, -1.57 to +1.24 mV); the trim's span covers it
and the trimmed offset stays within ±0.51 mV.

5.5 Start-up at the clock's worst phase and ground current over the seeds
==========================================================================

The clock has no phase relation to the supply ramp, so the start-up is also
held with the clock at its worst phase (row startup_worst_phase, ss_cold,
5 mA, 20 seeds). For each sample the bench finds when the last of en,
bias_ok, vin_ok and ref_ok turns valid at the controller's inputs and moves
the clock so that an edge comes 20 ns before it, and the controller first
sees its inputs a whole period later. The ground current at 0.5 mA is held
over the 20 seeds of tt (row ground_current_seeds). The table below gives
these rows and the rows that moved against run Y, worst over the corners
and seeds.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Run Y
     - Run AA
   * - startup_worst_phase
     - at most 40 us
     - not run
     - 39.01 us, ss_cold, seed 13
   * - startup_time
     - at most 40 us
     - 39.51 us, ss_cold, 5 mA
     - 37.51 us, ss_cold, 5 mA
   * - startup_en_high
     - at most 40 us
     - 39.5 us, ss_cold, 5 mA
     - 37.51 us, ss_cold, 5 mA
   * - ground_current_seeds
     - at most 160 uA
     - not run
     - 153.8 uA, tt, seed 1
   * - ground_current
     - at most 160 uA
     - 151.6 uA, tt
     - 143.4 uA, tt
   * - offset_supply_ends
     - within ±1.0 mV
     - -0.507 mV, ff_hot, seed 12
     - -0.632 mV, ff_hot, seed 12
   * - slow_ramp_offset
     - within ±1.0 mV
     - -0.500 mV, ff_hot
     - -0.556 mV, ff_hot
   * - gain_error
     - within ±0.15 mV
     - +0.0488 mV, ff_hot, seed 16
     - +0.0403 mV, ff_hot, seed 16
   * - startup_supply_peak
     - at most 10 mA
     - 4.82 mA, ff_hot, 0.5 mA
     - 4.47 mA, ff_hot, 0.5 mA
   * - model_agreement
     - within ±20 %
     - -3.16 %, ff_hot
     - -3.60 %, ff_hot
   * - fast_load_step_undershoot
     - at most 100 mV
     - 97.9 mV, ff_hot
     - 98.1 mV, ff_hot, the worst over tt, ss_cold and ff_hot; fails the
       limit at ss, 85 C and 1.65 V
   * - ground_no_load (stretch)
     - at most 160 uA
     - 392.8 uA, ff_hot, missed
     - 382.2 uA, ff_hot, missed

At the worst phase the start-up runs from 37.01 to 39.01 us over the seeds,
and ready comes 6 to 8 cycles after cal falls, as the length of the soft
start varies from seed to seed. The ground current runs from 136.2 to
153.8 uA over the seeds, 143.4 uA without mismatch.

5.6 Supply rejection at the crossings
=====================================

The supply rejection is also judged at two of the specification's crossing
corners, in ``signoff/supply_crossings.toml``, which ``make test`` runs:
fast_hot_low (ff, 85 C, 1.65 V, low R and C), where regulation leaves the
least headroom at the highest temperature, and ff_rc_high (ff, 85 C,
1.98 V, high R and C), passives against transistors. The tracker's
threshold and the feed-forward of section 5.3 were set for them (failure
notes 55 and 56). The table below gives these rows and the rows that moved
against run AA, worst over the corners and seeds.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Run AA
     - Run AB
   * - psrr at fast_hot_low and ff_rc_high (stretch)
     - at least 30 dB
     - not run (22.9 and 29.2 dB in a ``signoff sim`` of the sources of
       commit ca1d4b4)
     - 35.9 dB, ff_rc_high (39.3 dB at fast_hot_low)
   * - psrr_half_ma at fast_hot_low and ff_rc_high
     - at least 30 dB
     - not run (32.4 and 28.9 dB in the same run)
     - 35.3 dB, ff_rc_high (39.7 dB at fast_hot_low)
   * - psrr (stretch)
     - at least 30 dB
     - 32.1 dB, ss_cold
     - 37.0 dB, ss_cold
   * - psrr_half_ma
     - at least 30 dB
     - 32.8 dB, ss_cold
     - 36.7 dB, ss_cold
   * - fast_load_step_undershoot
     - at most 100 mV
     - 98.1 mV, ff_hot
     - 94.6 mV, ff_hot, the worst over tt, ss_cold and ff_hot; fails the
       limit at ss, 85 C and 1.65 V (section 10)
   * - fast_load_step_overshoot
     - at most 100 mV
     - 89.5 mV, ff_hot
     - 87.9 mV, ff_hot
   * - offset_supply_ends
     - within ±1.0 mV
     - -0.632 mV, ff_hot, seed 12
     - +0.406 mV, ss_cold, seed 3
   * - slow_ramp_offset
     - within ±1.0 mV
     - -0.556 mV, ff_hot
     - -0.389 mV, ff_hot
   * - vout_accuracy (stretch)
     - within ±5 mV
     - -1.03 mV, tt, seed 18
     - -1.56 mV, tt, seed 8
   * - phase_margin
     - at least 45 deg
     - 78.5 deg, ff_hot, 0.5 mA
     - 80.3 deg, ff_hot, 0.5 mA
   * - phase_margin_light
     - at least 45 deg
     - 73.5 deg, ff_hot, no load
     - 75.8 deg, ff_hot, no load
   * - model_agreement
     - within ±20 %
     - -3.60 %, ff_hot
     - -4.02 %, ff_hot
   * - dropout_recovery
     - at most 50 mV
     - 35.8 mV, ss_cold
     - 34.9 mV, tt

The offset held at ff_hot is read at both supply ends, and at 1.65 V and
85 C the tracker of run AA conducted into drv; there the held offset moved
from -0.632 mV to within the ±0.41 mV of the other corners, which was not
traced further. In run AB line_step is 44.4 mV (ss_cold, 0.5 mA),
startup_worst_phase runs from 38.01 to 39.02 us over the seeds (ss_cold,
seed 7 worst) and ground_no_load is 381.0 uA (ff_hot, missed).

6 Calibration sequence
======================

The controller is held in reset while en or bias_ok is low. The release passes
a flop on clk, so a power-up with en already high still calibrates. The
supply detector compares a divided supply with vref, so its vin_ok means
nothing until the reference is present. The controller therefore waits for
vin_ok and ref_ok together, through a flop, before settling starts. vin_ok
can still read high for a comparator delay after the reference arrives, so
both must hold on three clock edges in a row. Each asynchronous input passes
one flop only: at 1 MHz a metastable flop has most of a microsecond to resolve
before the next edge takes its value, and a second flop would add a cycle to
each end of the start-up. vin_ok rises near 1.54 V and
falls near 1.49 V. A fall of either during the settle or the search restarts
the calibration from the wait state. Once the search is done both are left to
pgood. The phases are given in the table below in cycles of the 1 MHz clock.

.. list-table::
   :header-rows: 1

   * - Phase
     - Length
     - State
   * - reset
     - while en or bias_ok is low
     - cal high, trim 32, pass gate pulled to vin, drv held near vin - Vt
   * - wait
     - until vin_ok and ref_ok are seen high together on three edges in a row
     - as in reset
   * - settle
     - 5 cycles
     - bias, trim gate line and amplifier settle in calibration
   * - search
     - 12 cycles
     - bit k set on a rising edge and decided two edges later, MSB first
   * - close
     - at least 6 cycles, until in_band reads high through its synchroniser
     - cal low: S_short opens, S_fb and S_iso close, pull-up and drv hold
       release, and the output ramps up
   * - ready
     - after close
     - ready high, trim held until the next reset

A decision of cmp = 1 (amplifier output low) clears the trial bit. While cal is
high a spare trim unit, worth half an LSB at the input, is steered into one
folding node, so a search that truncates gives the nearest code. The search
balances the amplifier where its free output crosses the decision stage's
trip, while in regulation the output sits at the level that the load needs.
The decision stage is a pfet_01v8 of the pass device's kind against an nbias
unit, so its trip follows the level at which regulation holds eo: 1.00 V at
tt, 0.67 V at ss_cold and 1.36 V at ff_hot without mismatch, against eo at
0.89 to 1.10 V, 0.59 to 0.76 V and 1.25 to 1.50 V in regulation over the
loads and seeds of run T. The difference, divided by the open-loop gain at
that eo (68.3 dB or more), shifts the offset by -0.025 to +0.059 mV over the
corners and seeds of run T (row gain_error, within ±0.15 mV).

Near a zero residue eo rests close to the trip when the bit is read, and the
flop that samples cmp may take a slowly moving level. It has a whole clock
cycle to resolve before the next edge uses it, and either value leaves the
code within one of the nearest code, so no synchroniser is added, which
would cost a cycle of the comparator's recovery at every decision.

The controller keeps its code once the search is done. cal and ready follow
from the phase register and a done state that only the last bit of the
search sets. done is stored in three flops with a majority vote, each
refreshed from the vote, and ready and the trim register are stored the same
way. Before the search is done, an illegal combination of phase, count,
count parity and trim, or a fall of vin_ok or ref_ok, restarts the
calibration from the wait state with trim at 32. After it is done only the
reset restarts it, because a restart would open the loop and drop the rail.
The phase codes of wait, settle, search and close differ in two bits, so one
upset of the phase register before done always reads as illegal. Every flop
is cleared by en and bias_ok directly, and the reset synchroniser is read in
the wait state alone.

ready rises once the close has run six cycles and in_band, taken through
three flops and a vote, reads high. It stays high until the reset,
also if the output later falls, which pgood reports. What ready and pgood
promise is the output above the flag's rising threshold (1.298 to 1.316 V
over the seeds and corners of run U, at most 1.323 V by its row), which lies
below the 2 % band's lower edge of 1.323 V.

In Icarus every flop was flipped alone after each edge from the release to
five cycles into ready, once until the next edge and once for a whole cycle,
and phase and count were forced to each value in close and ready (codes 20,
32 and 44, 9567 cases, row logic_upset). No case moved trim with the loop
closed, raised cal again, dropped ready, raised ready with in_band low, or
ended with another code or with ready low. Before the trim copies, with
two-flop synchronisers, 720 of 8643 such cases changed the code through an
upset of a bit already decided; with the copies none does (row
logic_upset_code). The controller has 37 flops, 18 of them the copies of
trim, and a design area of 2764 um2 in the flow (run AA). The three review
cases (offset 7.3 LSB, undisturbed code 39: a ready flop set for a cycle in
the search, a done flop set for a cycle in the search and in the settle)
each end with code 39.

One runt clock pulse during the search adds an edge, so the next bit is read
before the free output has settled. The Icarus bench of row logic_runt (a
20 ns runt in the first cycle of each bit's trial, five offsets, a comparator
model 1.55 us late) gave a wrong code in 15 of its 30 cases in run T; the row
is a stretch row and is listed as missed. A final one-code check would cost
two cycles of the start-up row's margin, and was not added.

The controller's timing is signed off by the flow at its own slow corner and
at its fast corner, whose cell library is characterised at 1.95 V, while vin
reaches 1.98 V; no timing run at 1.98 V was made. The flow's hold repair
works to a margin of 0.5 ns (HOLD_SLACK_MARGIN in ``flow/config.mk``), and
the routed controller has a setup slack of 794.33 ns and a hold slack of
0.50 ns with no violations (run AA).

The close is a soft start. drv is held near vin - Vt during calibration by an
lvt follower, at the pass device's threshold, so when cal falls the amplifier
slews drv through the Miller capacitor, the close plate that joins drv to vout
until ready rises, and the slope plates on the folding node (section 5.3).
In run T, before the pass stage's rework, the output ramped at 0.31 to
0.81 V/us (20 to 80 % of 1.35 V, read from the start-up bench's data files).
The ramp of run W was not read out; its supply peak above the load is 4.08 mA
at most and ready rises at the same clock edges as in run U. In run T
the output entered its band 1.5 us (ff_hot, 0.5 mA) to 4.9 us (ss_cold,
5 mA) after cal falls. In run U in_band rises 1.6 us (ff_hot, 0.5 mA) to
5.0 us (ss_cold, 5 mA) after cal falls, with the output then at 1.326 to
1.336 V, and ready and pgood rise together 6 us (tt, ff_hot) or 7 us
(ss_cold) after it (read from the start-up bench's data files). ready is a
CMOS output of the vin domain and is defined only once vin is above about
1.0 V; pgood is held low below that by its pull-down.

.. image:: plots/calibration_tt.png

The figure shows the whole sequence of the function bench at tt in run T
(extracted core, logic acting). en rises at 10 us, the search runs from
21.5 us and settles at code 32, cal falls at 31.5 us and ready rises at 37.5 us.

7 Behavioural model
===================

The Verilog-A model ``model/chertrim.va`` is continuous in time, so OpenVAF
compiles it exactly. Its equations follow the circuit. The amplifier is a
transconductance gm_ea, limited to i_max, with the folding-node pole f_p2,
into ro_ea and c_eo at drv. The Miller capacitor c_m joins drv and vout
through r_z, and the supply and the output drive c_ff dvin/dt and c_sl
dvout/dt into the folding node, ahead of its pole. The
input is fb - vref less the offset vos + lsb (code - 32), with the spare unit's
half step added in calibration. The native follower puts drv less its drop
v_sf on the pass gate with gain a_sf and pole f_sf. The pass device is a power
law in source-gate voltage through its operating points at 0.5 and 5 mA (i_1,
vsg_1, gm_1 and i_2, vsg_2, gm_2), with an output conductance that follows the
current through gds_1 and gds_2. The pass stage adds c_out at vout, read
with the pass device off, and the divider is k_div and r_div. The model
leaves out the light-load bleeder, which is off above about 0.3 mA, the
close capacitor, which is off once ready rises, and the dropout tracker. In calibration the model opens the drv switch,
pulls the gate to vin and gives cmp from eo against the trip level v_trip.

The model bench of run W (``benches/commands/model_bench.tcl``) simulates the amplifier
with its pass stage, the amplifier's limits, the pass stage and the divider at
each corner, with the pair and array extracted, then compiles the model, and
runs the same load-step deck on the transistors and on the model. Its
parameters are given in the table below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - tt
     - ss_cold
     - ff_hot
   * - gm_ea
     - model_ea.sp
     - 171.3 uS
     - 148.6 uS
     - 201.3 uS
   * - ro_ea
     - model_ea.sp
     - 29.8 MOhm
     - 33.0 MOhm
     - 21.9 MOhm
   * - open-loop gain gm_ea ro_ea
     - model_ea.sp
     - 74.2 dB
     - 73.8 dB
     - 72.9 dB
   * - f_p2
     - model_ea.sp
     - 4.83 MHz
     - 5.11 MHz
     - 4.75 MHz
   * - i_max
     - model_ea_limits.sp
     - 10.8 uA
     - 8.3 uA
     - 15.6 uA
   * - vos at code 32
     - model_ea.sp
     - +0.199 mV
     - +0.207 mV
     - +0.179 mV
   * - lsb
     - model_ea.sp
     - 0.532 mV
     - 0.532 mV
     - 0.531 mV
   * - v_eo0, v_trip
     - model_ea.sp, model_ea_limits.sp
     - 0.896 V, 1.001 V
     - 0.603 V, 0.665 V
     - 1.261 V, 1.365 V
   * - c_m, r_z
     - model_pass.sp
     - 10.9 pF, 16.0 kOhm
     - 12.2 pF, 17.7 kOhm
     - 9.6 pF, 14.2 kOhm
   * - c_ff, c_sl
     - model_pass.sp
     - 12.7 pF, 7.3 pF
     - 14.3 pF, 8.2 pF
     - 11.3 pF, 6.4 pF
   * - gm_1, gm_2
     - model_pass.sp
     - 7.63 mS, 55.4 mS
     - 9.86 mS, 65.0 mS
     - 6.42 mS, 47.5 mS
   * - gds_1, gds_2
     - model_pass.sp
     - 0.93 mS, 6.93 mS
     - 0.88 mS, 6.37 mS
     - 1.12 mS, 8.29 mS
   * - f_sf
     - model_pass.sp
     - 85 MHz
     - 94 MHz
     - 81 MHz
   * - k_div, r_div
     - model_divider.sp
     - 0.3333, 270 kOhm
     - 0.3333, 296 kOhm
     - 0.3333, 240 kOhm

The model's load-step undershoot is compared with the transistors' in the
table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - Error
   * - tt
     - 13.29 mV
     - 13.19 mV
     - -0.75 %
   * - ss_cold
     - 12.05 mV
     - 12.19 mV
     - +1.22 %
   * - ff_hot
     - 13.72 mV
     - 13.45 mV
     - -1.92 %

The folding-node pole f_p2 fell from about 20 MHz to 5 MHz because the
feed-forward and slope plates load fold_b. The planted fault miller_plates
keeps two of the Miller capacitor's six plates. With the seven feed-forward
plates of run W the feed-forward then lifted drv by about three times the
step that the Miller branch takes, and the fault's copy in run W gave a supply rejection at 100 kHz and 0.5 mA of 19.8 dB (ss_cold) to 24.7 dB (ff_hot), which the row psrr_half_ma catches.
The planted fault feedforward_side joins the feed-forward plates to fold_a,
whose current reaches eo through the load mirror with the opposite sign, and
run W gave line steps of 121 to 320 mV, which the row line_step catches. Run F is the model
bench on the earlier Miller fault of eleven plates and is kept for its
record.

The model has no mismatch, no flags and no supply detector, and it holds the
pass device's operating points of 1.35 V at the output. Its straight trim line
fits the transistors within 0.26 LSB without mismatch, but within 2.17 LSB at
the end codes on a mismatch sample (section 9.2).

8 Typical curves
================

The figures below are drawn by ``tools/plots/plots.tcl`` (``make plots-signoff``)
from the data files of run P, except the offset picture, which is from run T.
Each carries the run in a footnote.

.. image:: plots/startup_tt.png

Power-up at tt and 5 mA. The output ramps up from the fall of cal at 31.5 us,
and ready rises 6 us later. The brief rise of ready near 2 us is the output
buffer floating while the supply is below its threshold.

.. image:: plots/load_step_tt.png

Load step at tt with 5 us edges. The undershoot is 13.3 mV, and the
release peaks at 1.3677 V, inside the 2 % band.

.. image:: plots/fast_load_step_tt.png

Load step at tt with 100 ns edges. The output falls by 79.2 mV and
rises by 78.0 mV, and pgood stays high.

.. image:: plots/line_step_tt.png

Supply steps between 1.65 and 1.98 V with 1 us edges at tt and 5 mA. The
output moves by at most 16.1 mV.

.. image:: plots/loop_gain_tt.png

Loop gain and phase at tt with no load, 0.5 and 5 mA. The phase margin is
80.5 deg with no load, 86.7 deg at 0.5 mA and 99.5 deg at 5 mA, with unity gain at 0.46 to 0.49 MHz.

.. image:: plots/psrr_tt.png

Supply to output transfer at tt, 0.5 and 5 mA. The rejection at 100 kHz is
35.9 at 0.5 mA and 35.6 at 5 mA dB.

.. image:: plots/offset_seeds.png

Offset in regulation after calibration, over the 20 seeds of each corner
(figure vos_trimmed_mv of the rows offset_trimmed and offset_trimmed_corners).

9 Records outside CI
====================

The records below are too long for CI. Each was made by its own make target,
and its log, run folders and data files stay under ``build/``.

9.1 Calibration over input offset
---------------------------------

The power-up calibration was recorded through the behavioural model with the
controller co-simulated (run R1). At each corner the model card of a model
bench run at that corner had its amplifier offset vos replaced by input
offsets from 33 LSB below to 33 LSB above the corner's own vos, in steps of
0.09 LSB, 735 points a corner. Each point is a full power-up in an ngspice
run of its own: the supply ramps to its corner value in 10 us, the testbench
raises bias_ok and vin_ok at the end of the ramp because the model has no
flags, and the controller (chertrim_cal in Icarus, through the logic buffers
on the PDK's transistors) runs its search on the model's decisions. The
output then regulates at 0.5 mA into 1 nF. The residue is k_div V(vout) -
V(vref) over the last 3 us of a 45 us run, and the code is read at the end of
the run. The Icarus co-simulation cannot be started twice in one ngspice
session, so the points could not share one run.

``make cal-record CAL_JOBS=5`` ran ``signoff sim signoff/chertrim.toml model
--corner C --samples 0`` into ``build/signoff/rec_cal_model_C`` at tt,
ss_cold and ff_hot, then the points into ``build/signoff/rec_cal_sweep_C``.
The log is ``build/dev/rec_cal.log`` and the points are in
``build/dev/rec_cal_C.dat``. Every point calibrated and asserted ready, no
trim bit was left at X, and the code fell monotonically with the offset.

The residue over the points inside the trim span is given in the table below,
in LSB of the corner. The last two columns give the offsets, relative to the
corner's vos, at which the search ended at an end code.

.. list-table::
   :header-rows: 1

   * - Corner
     - vos, LSB
     - Residue min to max
     - Mean
     - RMS
     - Within ±0.5 LSB
     - One code low
     - Code 63
     - Code 0
   * - tt
     - 0.245 mV, 0.527 mV
     - -0.670 to +0.510
     - -0.086
     - 0.313
     - 91.6 %
     - 129 of 735
     - -33.0 to -31.1 LSB
     - +30.8 to +33.0 LSB
   * - ss_cold
     - 0.179 mV, 0.418 mV
     - -0.755 to +0.555
     - -0.153
     - 0.343
     - 84.4 %
     - 173 of 735
     - -33.0 to -31.1 LSB
     - +30.8 to +33.0 LSB
   * - ff_hot
     - 0.343 mV, 0.631 mV
     - -0.473 to +0.647
     - +0.048
     - 0.294
     - 95.4 %
     - 74 of 735
     - -33.0 to -31.1 LSB
     - +30.9 to +33.0 LSB

Between the end codes the residue is spread evenly over about one LSB, with
71 or 72 points in each 0.1 LSB bin, and the spread is shifted from zero. The
search balances the amplifier where its free output crosses the decision
inverter's trip (v_trip), while regulation holds it near the drive level
v_eo0. Every decision therefore moves by (v_trip - v_eo0)/A0 at the input,
0.15 LSB at tt, 0.22 LSB at ss_cold and 0.09 LSB at ff_hot, and regulation
adds a term that is the same at every code. Every code that is not the
nearest one is one code below it.

Some codes accept a window of offsets wider than one LSB (13 points instead
of 11 or 12): 14 codes at tt, 15 at ss_cold and none at ff_hot. A decision
then depends on the path of the search, because the free output settles with
ro_ea c_eo (1.2 us at tt) within the 2 us of a decision. Points 218 to 234 at
tt, rerun with c_eo divided by ten, narrowed the window of code 44 from 13 to
11 points. In the model c_eo includes the follower's gate, which the open
switch removes from eo during calibration, so the model settles more slowly
than the circuit. On the transistors of that time the comparator_step row
read every decision right after a step from four codes away, with the output
settled in 0.72 and 1.10 us at ss_cold (0.45 and 1.49 us in run T).

Run R1 predates the trim current from vref over a resistor, the folding and
decision stages of commit 94eec2f and the bias core of K = 8, so its model
card has the earlier trip, drive level and step (section 9.2 gives the
earlier steps). It was not run again; the calibration of the present
circuit is checked by the offset rows of run T on the transistors.

9.2 Trim DAC transfer
---------------------

The transfer of the trim DAC is taken as the amplifier sees it, as an input
offset at every one of the 64 codes. The amplifier and the trim are set up as
in the open-loop bench, in regulation (cal low, spare unit dumped), with a
servo that holds eo at 1.0 V, and the offset is fb - vref. drv is loaded by
the regulator's own pass stage with vout held at 1.35 V. The code is changed
with ``alter`` inside one ngspice run, so a corner costs one run of about
90 s. The steps are in end-point LSB, the span from code 0 to code 63 divided
by 63. DNL is the step from a code to the next less one LSB, and INL is the
distance from the line through codes 0 and 63, both in end-point LSB. The
behavioural model's line passes through the offset at code 32 with the mean
step from code 31 to 33, as lsb_mv of the open-loop bench is taken. Its error
is the model less the transistors, divided by the end-point LSB.

The record is run R2. ``make dac-transfer`` runs ``signoff sim
build/dev/rec_dac.toml dac_transfer`` at tt, ss_cold and ff_hot with
``--samples 0`` (no mismatch), and then at tt with ``--samples 5 -j 2`` (seeds
1 to 5). The input pair and the trim unit array are simulated extracted, and
the bias, folding stage and trim steering as schematics. The runs are kept in
``build/signoff/rec_dac_tt``, ``rec_dac_ss_cold``, ``rec_dac_ff_hot`` and
``rec_dac_seeds``, and a table of every code for each corner in
``build/dev/rec_dac_CORNER.dat``.

The results are given in the table below. A DNL code is the lower code of
its step.

.. list-table::
   :header-rows: 1

   * - Run
     - End-point LSB
     - Model step
     - Worst DNL (code)
     - Worst INL (code)
     - Model error at code 0
     - Model error at code 63
   * - tt
     - 0.5348 mV
     - 0.5323 mV
     - +0.009 LSB (62)
     - -0.062 LSB (49)
     - +0.13 LSB
     - -0.16 LSB
   * - ss_cold
     - 0.5365 mV
     - 0.5324 mV
     - +0.016 LSB (62)
     - -0.104 LSB (49)
     - +0.22 LSB
     - -0.26 LSB
   * - ff_hot
     - 0.5325 mV
     - 0.5309 mV
     - +0.006 LSB (62)
     - -0.036 LSB (50)
     - +0.10 LSB
     - -0.10 LSB
   * - tt, seed 1
     - 0.5381 mV
     - 0.5016 mV
     - +0.132 LSB (55)
     - -0.163 LSB (39)
     - +2.11 LSB
     - -2.17 LSB
   * - tt, seed 2
     - 0.5052 mV
     - 0.5267 mV
     - -0.112 LSB (23)
     - -0.104 LSB (27)
     - -1.34 LSB
     - +1.33 LSB
   * - tt, seed 3
     - 0.5275 mV
     - 0.5172 mV
     - -0.053 LSB (31)
     - -0.108 LSB (38)
     - +0.57 LSB
     - -0.66 LSB
   * - tt, seed 4
     - 0.5238 mV
     - 0.5206 mV
     - +0.205 LSB (47)
     - -0.174 LSB (46)
     - +0.17 LSB
     - -0.21 LSB
   * - tt, seed 5
     - 0.5485 mV
     - 0.5721 mV
     - -0.221 LSB (15)
     - +0.154 LSB (13)
     - -1.34 LSB
     - +1.37 LSB

Without mismatch the transfer is monotonic and nearly straight at every
corner, with the same step of 0.53 mV at all three now that the trim current
follows the pair's transconductance (before, 0.42 mV at ss_cold and 0.63 mV
at ff_hot). The steps are up to 1.6 % wider at both ends than in the middle,
so the INL is S-shaped and within ±0.11 LSB. The model's step is 0.31 to
0.77 % below the end-point LSB, which leaves the model within 0.26 LSB of
the transistors at the end codes.

Every seed stays monotonic, with no step below 0.77 LSB and its INL within
±0.18 LSB. The model's line is the weak part under mismatch. Its step spans
the major carry from code 31 to 32, so it differs from the end-point LSB by
-6.8 to +4.3 % over the five seeds. The model then misses the transistors by
up to 2.17 LSB (1.17 mV on seed 1) at the end codes.

9.3 Offset drift with the code held
-----------------------------------

The trim code is found once at power-up and then held, so a die that warms
or cools after calibration keeps the code of its calibration temperature. In
the drift mode of the offset bench each mismatch sample is calibrated as
usual at the corner's temperature, and the code it finds is then held while
the operating point in regulation is taken again at -40, 0, 27, 55 and 85 C,
at 0.5 and 5 mA. Each temperature is a run of its own, with the ``.temp``
line of a copy of the corner's header changed, and every run prints the
temperature that ngspice applied. The same runs are repeated at code 32, so
the change of the trim's own share of the offset can be told apart from the
drift of the untrimmed offset. The offset rows take the same held
operating points at the other ends of the range alone (row
offset_temperature_held); this record adds 0, 27 and 55 C and the split.

The record is run R3. ``make drift`` runs ``signoff sim
build/dev/rec_drift.toml drift --corner C --samples 20 --at drift=1 -j 4``
(``DRIFT_JOBS=4``) at tt, ss_cold and ff_hot, each calibrating at the corner's
own temperature (27, -40 and 85 C), with seeds 1 to 20, which are the seeds
of the offset rows. The input pair and the trim unit array are simulated
extracted, and the bias, folding stage, trim steering, pass stage and divider
as schematics. The runs are kept in ``build/signoff/rec_drift_C``.

The offsets are given in the table below, as the least and greatest over the
20 seeds of each corner; each seed contributes the larger of its two loads at
each temperature. No seed leaves ±1.0 mV at any temperature of any corner.

.. list-table::
   :header-rows: 1

   * - Temperature
     - tt (found at 27 C)
     - ss_cold (found at -40 C)
     - ff_hot (found at 85 C)
   * - -40 C
     - -0.217 (seed 17) to +0.282 mV (seed 10)
     - -0.230 (seed 17) to +0.297 mV (seed 10)
     - -0.213 (seed 6) to +0.279 mV (seed 10)
   * - 0 C
     - -0.217 (seed 8) to +0.292 mV (seed 10)
     - -0.240 (seed 8) to +0.291 mV (seed 10)
     - -0.194 (seed 17) to +0.304 mV (seed 10)
   * - 27 C
     - -0.246 (seed 8) to +0.285 mV (seed 10)
     - -0.274 (seed 8) to +0.282 mV (seed 7)
     - -0.209 (seed 8) to +0.308 mV (seed 10)
   * - 55 C
     - -0.278 (seed 8) to +0.282 mV (seed 7)
     - -0.311 (seed 8) to +0.305 mV (seed 7)
     - -0.240 (seed 8) to +0.305 mV (seed 10)
   * - 85 C
     - -0.316 (seed 8) to +0.302 mV (seed 7)
     - -0.350 (seed 8) to +0.328 mV (seed 7)
     - -0.284 (seed 8) to +0.294 mV (seed 10)

At 27 C the tt runs reproduce the offset bench's held offsets exactly. The
change of the held offset from the temperature of calibration to the far end
of the range, and the trim's part of it (the change less that of the
untrimmed offset at code 32), are given below as the worst over the seeds.

.. list-table::
   :header-rows: 1

   * - Corner, end
     - Change of the held offset
     - Trim's part
   * - tt, to -40 C
     - +0.092 mV (seed 16, code 29)
     - -0.054 mV (seed 4, code 36)
   * - tt, to 85 C
     - -0.088 mV (seed 11, code 35)
     - +0.038 mV (seed 17, code 31)
   * - ss_cold, to 85 C
     - -0.186 mV (seed 11, code 35)
     - +0.094 mV (seed 17, code 31)
   * - ff_hot, to -40 C
     - +0.162 mV (seed 16, code 29)
     - -0.077 mV (seed 4, code 36)

The trim current follows the pair's transconductance (section 2.1), and
without mismatch its step moves by at most 2.5 % over the range. With the
bias core of K = 8 the step also spreads less over seeds (failure note 34),
and the trim's part of the change stays within 0.10 mV at every corner. The
larger changes at ss_cold and ff_hot are mostly the untrimmed offset's own
drift over the 125 C span, which the trim does not correct: of seed 11's
-0.186 mV at ss_cold the trim's part is -0.065 mV, and of seed 16's
+0.162 mV at ff_hot it is +0.049 mV. The held offset
stays within ±1.0 mV, and the offset budget's temperature line of 0.10 mV is
met at tt and exceeded at ss_cold and ff_hot (README section 1.1). In the
record before the bias core of K = 8 (sources of commit 761ea69, other
seeds' dies) the worst change was -0.397 mV, of which the trim's part was
-0.357 mV (ss_cold, seed 19).

9.4 Decision noise
------------------

The noise of a calibration decision is an estimate from ``.noise``, because
ngspice has no periodic noise analysis and its devices are silent in
transient. The decision_noise bench holds the input pair, the folding stage
and the trim array in the calibration configuration at code 31, fed by the
real bias block, and refers the noise at eo to the amplifier's input. The
band runs from 0.1 Hz to 250 kHz, the noise bandwidth of a 2 us decision. The
code keeps the low-frequency noise present during calibration, and that noise
wanders while the regulator runs, so flicker noise far below the calibration
rate counts against the offset. The split into flicker (1/f) and white noise
adds up ngspice's own generator densities, which match the total density
within 0.1 % at every frequency.

The figures of the decision_noise bench in run T (pair and array extracted)
are given in the table below, in uV rms except where marked.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.1 Hz to 250 kHz
     - Flicker
     - White
     - 50 to 250 kHz
     - Flicker corner
     - 3 sigma
   * - tt
     - 17.2
     - 11.7
     - 12.6
     - 12.6
     - 25.9 kHz
     - 51.5 uV
   * - ss_cold
     - 16.6
     - 11.8
     - 11.7
     - 12.0
     - 30.8 kHz
     - 49.8 uV
   * - ff_hot
     - 17.0
     - 11.4
     - 12.6
     - 12.6
     - 24.2 kHz
     - 51.0 uV

The folding sinks are 8/8 devices in two fingers on a long diode of their
own (failure notes 31 and 32). The split prints its three largest
contributors, which are three of the eight sinks at 8.4 to 8.7 % of the
flicker power and 7.4 to 8.2 % of the white power each (run T); the eight sinks are
alike in size and current. Before this change the sinks were 2/2 units and
gave 97 % of the flicker power, and the figure was 41.4 uV at tt. The stretch
row decision_noise (at most 20 uV) is now met at every corner, and the
3-sigma figure of 0.052 mV (tt) is within its budget line of 0.06 mV. The servo
holds eo at 1.0 V, while a decision is taken at the decision stage's trip
(0.67 V at ss_cold and 1.36 V at ff_hot); the bench run with the servo at
those levels (``signoff sim signoff/chertrim.toml decision_noise --at
eotarget=...`` on the sources of commit 761ea69) gave 16.9 uV at both.

9.5 Open-loop gain
------------------

``make open-loop`` (run O) gives the amplifier's open-loop gain at three
levels of eo on the real reference, at each corner's process and supply and
at -40, 27 and 85 C. The gain at the corner's own temperature is given in the
table below, with the decision stage's trip, near which eo sits in
regulation.

.. list-table::
   :header-rows: 1

   * - Corner
     - eo = 0.6 V
     - eo = 1.0 V
     - highest eo
     - trip
   * - tt, 27 C
     - 72.3 dB
     - 74.1 dB
     - 70.0 dB at 1.40 V
     - 1.003 V
   * - ss_cold, -40 C
     - 73.7 dB
     - 74.4 dB
     - 73.0 dB at 1.25 V
     - 0.668 V
   * - ff_hot, 85 C
     - 68.0 dB
     - 73.2 dB
     - 65.8 dB at 1.55 V
     - 1.365 V

The lowest gain of the nine runs is 65.5 dB, at 1.40 V (tt, 85 C). With eo
within 0.16 V of the trip in regulation (every seed and corner, run T), the
gain error is at most 0.16 V / 10^(65.5/20) = 0.09 mV even there; the row gain_error, on the
offset bench with mismatch, gives +0.059 mV at worst (ff_hot, seed 11, run
T). Before the folding stage of commit 94eec2f the gain at ff_hot was
48.4 dB at 0.6 V and 37.5 dB at 1.55 V (failure note 33).

10 Not met
==========

The items below are not met or not built. Each stands in ``signoff/pending``,
which CI prints.

- A runt clock pulse during the search (stretch row logic_runt): 15 wrong
  codes in 30 cases (run T). A runt adds a clock edge, so the next bit is
  read 1.0 us after its trial while the free output needs up to 1.49 us at
  ss_cold. Section 4 gives the clock's minimum period and high and low times
  that keep the search clear of this.
- Two lines of the offset budget (README section 1.1), while every offset
  row is met: the carries (0.218 mV against 0.10 mV, ss_cold), from the trim
  array's unit mismatch, and temperature (0.186 mV at ss_cold and 0.162 mV
  at ff_hot against 0.10 mV, section 9.3), mostly the untrimmed offset's own
  drift (failure note 34).
- The ground current with no load (stretch row ground_no_load): 381 uA
  at ff_hot against the 160 uA that the specification allows at 0.5 mA
  (run AB). The light-load bleeder holds about 130 uA in the pass device for
  the loop's phase margin. The retention mode planned next lowers it.

- The drawn decision stage oscillates at about 17 MHz on a slow supply
  ramp at ff_hot, from a supply of 1.38 V until calibration starts
  (failure note 52). No row reads that phase, and every row is met.
- At ff_hot, with seed 5, the ground bench's operating point depends on
  ngspice's compatibility mode: with hsa, as signoff runs it, nbias sits at
  0.771 V and the ground current at 0.5 mA is 232 uA, and without it at
  0.753 V and 176 uA, each holding for the 40 us of the bench (``signoff
  sim`` of the work tree before commit bc4a4af and a rerun of its deck).
  The reference may have two operating points there. The ground rows run at
  tt, where they are met.
- The undershoot on 100 ns load edges (row fast_load_step_undershoot) is
  judged at tt, ss_cold and ff_hot, where it holds, and fails its 100 mV
  limit at ss, 85 C and 1.65 V with high R and C, inside the operating
  conditions of section 4. No row runs that case. The specification's own
  load step, with 5 us edges, is met at every corner.
- CI takes 65 min 26 s on a clean clone (run AB) against its 30 minutes,
  32 min 17 s in run AA. The 1 ms start-up runs end last, at 1345 to 2599 s
  each; why they took longer than in run AA was not traced.

The specification's crossing corners were run again on the sources of
commit e12b1ec (``make crossings``, ``doc/crossings.rst``), the flag's
pgood_step bench among them, and every row was met. That record was not
run again on the reworked pass stage or on the drawn cells; the supply
rejection alone is judged at two crossings in CI (section 5.6).

11 Layout
=========

Every leaf of the regulator is drawn by its own Magic script in
``layout/``, placed from the PDK's device generators with the wiring drawn
as tracks, straps and vias in the script. Every cell is DRC clean in the
PDK's KLayout deck and in Magic and matches its schematic in netgen, and
every regulator bench simulates the flat netlists that Magic extracts from
the cells, with their devices and wiring capacitance. No top level is
drawn, so the nets between the cells keep the wire-load estimates of
``spice/chertrim.spice``, each with the cells it joins. The figures below
are from run AB (``signoff run signoff/core.toml`` within ``.ci/run``), which
repeated those of runs Y and AA.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Row on the cell alone
     - Worst
   * - chertrim_pair
     - 1042.8 um2
     - input offset, within ±9 mV, 20 seeds
     - -3.64 mV, ss_cold, seed 1
   * - chertrim_trim_array
     - 5449.3 um2
     - smallest code step, positive, 20 seeds
     - 0.758 LSB, ss_cold, seed 1
   * - chertrim_trim_array
     - 5449.3 um2
     - DNL at the major carries, within ±0.5 LSB, 20 seeds
     - 0.253 LSB, ss_cold, seed 18
   * - chertrim_fold
     - 11014 um2
     - input offset with an ideal pair, within ±3 mV, 20 seeds
     - -1.57 mV, ss_cold, seed 18
   * - chertrim_trim_steer
     - 20384 um2
     - current to fold_a against fold_b over the bits, at most 0.05 LSB, 20 seeds
     - 0.00013 LSB, ss_cold, seed 3
   * - chertrim_bias
     - 32442 um2
     - spread of the pbias unit current, sigma/mean at most 8 %, 20 seeds
     - 5.34 %, ss_cold
   * - chertrim_bias
     - 32442 um2
     - bias_ok high at the operating point, 20 seeds
     - 1.65 V (the supply), ss_cold
   * - chertrim_divider
     - 23252 um2
     - output error from the ratio, within ±2 mV, 20 seeds
     - -0.730 mV, ff_hot, seed 4
   * - chertrim_pgood
     - 20525 um2
     - falling threshold at fb, 0.4267 to 0.4367 V, 20 seeds
     - 0.42839 V, ss_cold, seed 7
   * - chertrim_pgood
     - 20525 um2
     - rising threshold at fb, at most 0.4410 V, 20 seeds
     - 0.43797 V, ff_hot, seed 6
   * - chertrim_pgood
     - 20525 um2
     - hysteresis at fb, at least 1.667 mV, 20 seeds
     - 3.26 mV, ff_hot, seed 9
   * - chertrim_pass
     - 43154 um2
     - Miller capacitance over six plates, 0.9 to 1.1
     - 1.055, ff_hot (11.4 pF at tt)
   * - chertrim_bleed
     - 1358.8 um2
     - bleed current with the pass device off, at least 140 uA
     - 317 uA, ff_hot
   * - chertrim_bleed
     - 1358.8 um2
     - bleed current at 0.5 mA, at most 5 uA
     - 2.46 uA, ff_hot

The cells are drawn as follows.

- chertrim_pair: two rows of six fingers, ABBA over BAAB with a dummy at
  each end, in one n-well with its tap ring carrying the tail.
- chertrim_trim_array: the 8 x 8 common-centroid map inside a ring of
  dummies. The map has one source, which both the netlist generator and the
  layout script read.
- chertrim_fold: the sinks in four rows as a common centroid (AB, BA, BA,
  AB), the loads as ABBA halves and each cascode pair with the b device's
  shared drain on eo between the halves of the a device, every row with a
  dummy at each end. eo and the decision nodes take the nearest track and
  short spines, which keeps eo at 14 fF (failure note 45).
- chertrim_trim_steer: the 106 replica diodes in rows of six, each in its
  own diffusion like an array unit, then the bit drivers, and the steering
  switches with each bit's a and b switch side by side in the same
  orientation.
- chertrim_bias: the degenerated pairs with the diode pair in the middle,
  the mirror row with dummies, the detector divider placed T1 B T2 B T3 so
  both sides of its tap share a centroid, and the core resistor between the
  two halves of the trim resistor. Long resistors are the PDK's
  serpentines, one device each (failure note 50).
- chertrim_divider: one row of fourteen units, a b c c b a a b c c b a
  between two dummies, so the three segments share the row's centre and
  every unit has a unit on each side.
- chertrim_pgood: the sense divider's units placed about the centre so both
  parts of the tap ratio share a centroid, the comparator pair as ABBAABBA
  over BAABBAAB with lvt dummies, and the load, gain, filter and output
  rows beside it.
- chertrim_pass: three rows of ten 50 um fingers between the vin and vout
  spines, the feed-forward plates in two columns on the vin side with one
  slope plate above them, and the Miller, slope and close plates on the vout
  side, all 30 x 30 um plates of
  the same cell joined alike, so the extracted fringe adds the same share to
  the Miller and feed-forward capacitors. The metal from the spines to the
  fingers is sized from the PDK's current limits at 90 C for more than the
  10 mA start-up limit. The small devices stand under a channel of tracks
  with the bleeder placed as a subcell.
- chertrim_bleed: one row of devices whose gates run as the pass fingers
  do, so the replica has the pass device's orientation, with XBL as four
  fingers of 36 um (failure note 49).

Two planted faults of the drawn cells' configuration are patches of layout
scripts: divider_unit hangs the divider's lower segment from mid and is
caught by LVS, and pgood_hysteresis drives the flag's hysteresis switch
from in_band and is caught by the row pgood_hysteresis_fb. The regulator's
faults divider_tap and miller_plates are patches of the layout scripts as
well (failure note 44). The pictures below are written by
``make layout-plots``.

.. image:: plots/layout_chertrim_pair.png

chertrim_pair

.. image:: plots/layout_chertrim_trim_array.png

chertrim_trim_array

.. image:: plots/layout_chertrim_fold.png

chertrim_fold

.. image:: plots/layout_chertrim_trim_steer.png

chertrim_trim_steer

.. image:: plots/layout_chertrim_bias.png

chertrim_bias

.. image:: plots/layout_chertrim_divider.png

chertrim_divider

.. image:: plots/layout_chertrim_pgood.png

chertrim_pgood

.. image:: plots/layout_chertrim_pass.png

chertrim_pass

.. image:: plots/layout_chertrim_bleed.png

chertrim_bleed
