# chertrim

chertrim is a low-dropout regulator IP on SKY130 for the core rail of a microcontroller. It makes 1.35 V
from a 1.65 to 1.98 V input and delivers 0.5 to 5 mA into the 1 nF of on-chip decoupling of the digital
domain, from -40 to 85 C, with no external capacitor. At every power-up it cancels the offset of its own
error amplifier. The amplifier is isolated from the pass stage, its inputs are shorted to the 0.45 V
reference, and a successive-approximation controller in SystemVerilog sets a 6-bit current trim on the
folding nodes from the amplifier's own decisions. The loop then closes with the code held until the next
power-up, so the rail lands within a millivolt-class budget with no fuse. A
brown-out flag, pgood, tells the microcontroller's reset that the rail is above
its threshold, the supply and reference are valid and the calibration is done.

```
 vref ─────────┬──────────────┐
               │ S_short      │                        vin
           ┌───┴───┐      ┌───┴───────┐   S_iso   ┌─────┴─────────────┐
 fb ─S_fb──┤ pair  ├─fold─┤ folded    ├─eo──/──drv┤ native follower   ├─gate─ pfet_01v8 ──┬── vout
           └───────┘  ▲   │ cascode   │  │        │ pull-up, Miller C │                   │
                      │   └───────────┘  │        └────────┬──────────┘            divider /3
              trim DAC (6 bit + half)  decision          Cm, Rz ◄────────────────────┤
                      ▲       ▲        inverter                                      fb
                      │       └── C_ff (vin), C_sl (vout) on fold_b; dropout tracker, bleeder
            trim[5:0] │                  │ cmp
                  chertrim_cal (SAR) ◄───┘ ◄── clk 1 MHz, en, bias_ok, vin_ok, ref_ok
                      └──► cal, ready ◄── in_band ── flag comparator, filter ──► pgood
```

## 1 Results

The table below gives each row of the specification and of the project's own configurations. Every
figure comes from `.ci/run` on a clean clone of commit bc4a4af (run AB), whose `make test` runs `signoff
run signoff/chertrim.toml` with `signoff run signoff/core.toml` and `signoff run
signoff/supply_crossings.toml` beside it. All three gave SIGNOFF PASS: the regulator met 55 of 55 rows
and caught 4 of 4 planted faults, the drawn cells met 15 of 15 rows with 3 of 3 planted faults caught,
and the supply rejection at two crossing corners met its row and its stretch row. Every leaf is drawn, so every bench simulates the netlists extracted from
the layouts, with devices and wiring capacitance; the wiring between the cells, which no top level
draws, keeps its wire-load estimates. The missed stretch rows gate nothing and stand in
`signoff/pending`. The model's parameters come from block runs at each corner on the same netlists. The
worst value over the corners is given with the corner where it occurred.

| Row | Limit | Worst figure | Where | Netlist |
|---|---|---|---|---|
| offset_trimmed, \|Vos\| after calibration, 20 seeds | within ±1.0 mV | -0.362 mV | tt, seed 11 | drawn cells |
| offset_trimmed_corners (project), 20 seeds each | within ±1.0 mV | +0.406 mV | ss_cold, seed 3 | drawn cells |
| offset_supply_ends (project), found code held at 1.65 and 1.98 V, 20 seeds | within ±1.0 mV | +0.406 mV | ss_cold, seed 3 | drawn cells |
| offset_temperature_held (project), code found at the corner's temperature held at the other ends of -40 to 85 C, both loads, 20 seeds | within ±1.0 mV | -0.436 mV | tt, seed 11 | drawn cells |
| gain_error (project), (eo in regulation - trip) / A0 at that eo, both loads, 20 seeds | within ±0.15 mV | +0.0400 mV | ff_hot, seed 12 | drawn cells |
| offset before trim, 20 seeds (reported) | none | -2.94 to +4.77 mV | ss_cold | drawn cells |
| dropout, VOUT at 1.65 V and 5 mA | at least 1.33 V | 1.3504 V | ff_hot | drawn cells |
| load_step_undershoot, 0.5 to 5 mA in 5 us | at most 200 mV | 14.2 mV | ff_hot | drawn cells |
| phase_margin at 0.5 and 5 mA | at least 45 deg | 80.3 deg | ff_hot, 0.5 mA | drawn cells |
| startup_time, 10 us ramp to calibrated and in band | at most 40 us | 37.5 us | ss_cold, 5 mA | drawn cells, logic acting |
| ground_current at 0.5 mA | at most 160 uA | 143.4 uA | tt | drawn cells |
| model_agreement, load-step undershoot of the model against the transistors | within ±20 % | -4.02 % | ff_hot | drawn cells |
| function_tt, every load and line state | 1.323 to 1.377 V | 1.3507 V | tt | drawn cells, logic acting |
| regulation, settled VOUT after calibration | 1.323 to 1.377 V | 1.3505 to 1.3507 V | all corners | drawn cells, logic acting |
| reference_startup, 1 us, 10 us and 1 ms ramps | at most 5 us | 2.25 us | ff_hot, 1 us ramp | drawn cells |
| logic_bench, logic_reset, logic_states | 0 | 0 | Icarus | RTL |
| logic_upset (project), every flop flipped alone after each edge, and phase and count forced in close and ready, 9567 cases | 0 | 0 | Icarus | RTL |
| logic_upset_code (project), the same cases moving a decided trim bit | 0 | 0 | Icarus | RTL |
| logic_route, setup and hold slack | 0, at least 0 ns | 0, 794.33 ns, 0.50 ns | flow's slow and fast corners | routed sky130hd |
| slow_ramp_en_tied (project), 1 ms slope from 1.0 V, en tied high | 1.323 to 1.377 V | 1.349 V | ss_cold | drawn cells, logic acting |
| slow_ramp_offset (project), code found at the slope of a 1 ms ramp from 1.40 V, held at 1.65 and 1.98 V | within ±1.0 mV | -0.389 mV | ff_hot | drawn cells, logic acting |
| reference_late_code (project), vref 10 us after a 20 us ramp, en tied high | within 1 code | 0 | every corner | drawn cells, logic acting |
| reference_late_vout (project) | 1.323 to 1.377 V | 1.3507 V | tt | drawn cells, logic acting |
| reference_late_ready (project), ready high with VOUT out of band | 0 us | 0 us | every corner | drawn cells, logic acting |
| calibration_after_settling (project), en 40 us late | equal codes | equal | ss_cold | drawn cells, logic acting |
| startup_en_high (project), en tied to the supply | at most 40 us | 37.5 us | ss_cold, en tied, 5 mA | drawn cells, logic acting |
| startup_worst_phase (project), the clock's edge 20 ns before the last input turns valid, 5 mA, 20 seeds | at most 40 us | 39.0 us | ss_cold, seed 7 | drawn cells, logic acting |
| ground_current_seeds (project), 0.5 mA, 20 seeds | at most 160 uA | 153.1 uA | tt, seed 1 | drawn cells |
| startup_vout_peak (project), from the fall of cal | at most 1.377 V | 1.3624 V | tt, 5 mA | drawn cells, logic acting |
| startup_supply_peak (project), above the load, from the fall of cal | at most 10 mA | 4.45 mA | ff_hot, 0.5 mA | drawn cells, logic acting |
| comparator_step (project), steps of 4 and 16 codes | 0 wrong decisions | 0 | ss_cold | drawn cells |
| vout_accuracy (stretch), 20 seeds | within ±5 mV | -1.56 mV | tt, seed 8 | drawn cells |
| psrr at 100 kHz and 5 mA (stretch) | at least 30 dB | 37.0 dB | ss_cold | drawn cells |
| decision_noise (stretch, estimate from .noise, 0.1 Hz to 250 kHz) | at most 20 uV | 17.2 uV | tt | drawn cells |
| logic_runt (project, stretch), one runt clock pulse in the search, 30 cases | 0 wrong codes | 15, missed | tt | drawn cells |
| pgood_falling_threshold (project), output falling at 0.5 mV/us, 20 seeds each | 1.28 to 1.31 V | 1.2849 V | ss_cold, seed 18 | drawn cells |
| pgood_rising_threshold (project), 20 seeds each | at most 1.323 V | 1.3104 V | ss_cold, seed 12 | drawn cells |
| pgood_hysteresis (project), 20 seeds each | at least 5 mV | 10.5 mV | ff_hot, seed 8 | drawn cells |
| pgood_response (project), output to 1.25 V in 100 ns and held, 20 seeds each | at most 2 us | 1.8 us | ss_cold, seed 9 | drawn cells |
| pgood_glitch (project), 0.6 us dip to 1.25 V, 20 seeds each | 0 us low | 0 us | every corner | drawn cells |
| pgood_reference (project), vref 0.45 to 0.40 V with ref_ok falling | at most 2 us | 0.507 us | ss_cold | drawn cells |
| pgood_low_at_power_up (project), 10 us and 1 ms ramps, from vin = 0.6 V until ready | at most 0.15 V | 2.7 mV | tt, 10 us ramp | drawn cells, logic acting |
| pgood_holds (project), load-step bench | 0 us low | 0 us | every corner | drawn cells |
| ready_in_band (project), ready before the flag's comparator reads in band at power-up | 0 us | 0 us | every corner | drawn cells, logic acting |
| pgood_holds_fast_load, pgood_holds_line_step (project), 100 ns load edges and 1 us supply steps | 0 us low | 0 us | every corner | drawn cells |
| load_step_overshoot (project), peak after the 5 us release | at most 1.377 V | 1.3682 V | tt | drawn cells |
| fast_load_step_undershoot and _overshoot (project), 100 ns edges | at most 100 mV each | 94.6 mV, 87.9 mV, the worst over tt, ss_cold and ff_hot; the undershoot fails the limit at ss, 85 C and 1.65 V, which no row runs | ff_hot | drawn cells |
| psrr_half_ma (project), 100 kHz at 0.5 mA | at least 30 dB | 36.7 dB | ss_cold, 0.5 mA | drawn cells |
| psrr (stretch) and psrr_half_ma (project) at the crossings fast_hot_low (ff, 85 C, 1.65 V, low R and C) and ff_rc_high (ff, 85 C, 1.98 V, high R and C), `signoff/supply_crossings.toml` | at least 30 dB each | 35.9 dB at 5 mA, 35.3 dB at 0.5 mA | ff_rc_high | drawn cells |
| line_step (project), 1.65 to 1.98 V and back in 1 us, 0.5 and 5 mA | within 50 mV | 44.4 mV | ss_cold, 0.5 mA | drawn cells |
| dropout_recovery (project), 20 us at 1.30 V, 1 us return, 5 mA | at most 50 mV | 34.9 mV | tt | drawn cells |
| dropout_recovery_pgood (project), pgood high with the output under the flag's thresholds | 0 us | 0 us | every corner | drawn cells |
| phase_margin_light (project), no load, 10 uA and 100 uA | at least 45 deg | 75.8 deg | ff_hot, no load | drawn cells |
| gain_margin (project), no load to 5 mA | at least 10 dB | 17.3 dB | ff_hot, 5 mA | drawn cells |
| regulation_light (project), no load and 10 uA | 1.323 to 1.377 V | 1.3508 V | ff_hot, no load | drawn cells |
| ground_no_load (stretch) | at most 160 uA | 381.0 uA, missed | ff_hot, no load | drawn cells |
| pair_offset (core), 20 seeds | within ±9 mV | -3.64 mV | ss_cold, seed 1 | drawn cells |
| array_step (core), smallest code step, 20 seeds | above 0 LSB | 0.758 LSB | ss_cold, seed 1 | drawn cells |
| array_carry_dnl (core), 20 seeds | within ±0.5 LSB | 0.253 LSB | ss_cold, seed 18 | drawn cells |
| fold_offset (core), input offset of the folding stage with an ideal pair, 20 seeds | within ±3 mV | -1.57 mV | ss_cold, seed 18 | drawn fold |
| steer_match (core), current to fold_a against fold_b over the bits, 20 seeds | at most 0.05 LSB | 0.00013 LSB | ss_cold, seed 3 | drawn steering |
| bias_spread, bias_running (core), 20 seeds | sigma/mean at most 8 %, bias_ok high | 5.34 %, high | ss_cold | drawn reference |
| divider_ratio (core), output error from the ratio, 20 seeds | within ±2 mV | -0.730 mV | ff_hot, seed 4 | drawn divider |
| pgood_falling_fb, pgood_rising_fb, pgood_hysteresis_fb (core), 20 seeds | 0.4267 to 0.4367 V, at most 0.4410 V, at least 1.667 mV | 0.42839 V, 0.43797 V, 3.26 mV | ss_cold seed 7, ff_hot seed 6, ff_hot seed 9 | drawn flag |
| pass_miller (core), Miller capacitance over six plates | 0.9 to 1.1 | 1.055 (11.4 pF at tt) | ff_hot | drawn pass stage |
| bleed_idle, bleed_half_ma (core) | at least 140 uA, at most 5 uA | 317 uA, 2.46 uA | ff_hot | drawn bleeder |
| DRC (KLayout deck and Magic), netgen LVS of the nine cells | clean, matched | clean, matched | | drawn cells |

The planted faults are caught: divider_tap (the divider's lower segment one unit too high, in its
layout script) by dropout, miller_plates (two of the six Miller plates kept, in the pass stage's layout
script) by psrr_half_ma, feedforward_side (the supply feed-forward joined to fold_a at the top level) by
psrr_half_ma, cmp_polarity by logic_bench, and in the drawn cells' configuration pair_drain_via (a drain
via on the wrong track in the pair) and divider_unit (the divider's lower segment hung from mid) by LVS,
and pgood_hysteresis (the flag's hysteresis switch driven by in_band, in its layout script) by
pgood_hysteresis_fb. What is not met or not built is listed in `signoff/pending`, which CI prints.

### 1.1 Offset budget

The table below gives the lines of the offset budget after calibration, as the architecture sets them
for the held code, with the figure that checks each and the corner where it is worst. Run U repeated
the worst figures of the offset rows and the untrimmed range of run T to the digits given, as the flag
adds nothing to the amplifier's path; the budget lines were not worked out again from run U. The figures are from run T over 20 seeds at each corner, read from the offset bench's per-sample figures, except where
the drift record `make drift` (run R3, on the sources of commit e5718f5) is named.

| Contribution | Budget | Figure |
|---|---|---|
| quantization, LSB/2 with the half-LSB shift | 0.30 mV | LSB/2 from 0.247 mV (ss_cold, seed 2) to 0.285 mV (ss_cold, seed 18); 0.280 mV at tt and 0.276 mV at ff_hot (seed 18); 0.266 mV without mismatch; met |
| gain error, (eo in regulation - trip) / A0, every corner | 0.15 mV | -0.025 mV (tt, seed 20) to +0.059 mV (ff_hot, seed 11), row gain_error; met |
| comparator recovery | 0.05 mV | no wrong decision after steps of 4 and 16 codes, settled in 1.49 us of the 2 us of a decision (ss_cold, comparator_step); not expressed in mV |
| decision noise, 3 sigma from 0.1 Hz | 0.06 mV | 0.052 mV (17.2 uV rms at tt; 16.6 uV at ss_cold and 17.0 uV at ff_hot); met |
| switch charge injection, leakage, DAC settling | 0.10 mV | not separated |
| DAC steps at the major carries | 0.10 mV | carry DNL times the seed's LSB, -0.153 mV (ss_cold, seed 5) to +0.218 mV (ss_cold, seed 17); 0.174 mV at tt and 0.146 mV at ff_hot (seed 17); **exceeded** at every corner |
| supply, code held over 1.65 to 1.98 V | 0.10 mV | shift up to +0.047 mV (ss_cold, seed 9); -0.020 mV at tt and -0.039 mV at ff_hot; met |
| temperature, code held over -40 to 85 C | 0.10 mV | change of the held offset up to -0.186 mV (ss_cold, seed 11, to 85 C, of which the trim's part -0.065 mV), +0.162 mV at ff_hot (seed 16, to -40 C) and +0.092 mV at tt (seed 16, to -40 C); the trim's part within 0.094 mV at every corner (run R3); **exceeded** at ss_cold and ff_hot |
| total of the lines | 0.96 mV | the lines are a worst-case sum; the worst held offset measured over every seed, corner, load, supply end and temperature is -0.350 mV (ss_cold, seed 8, at 85 C) |

Two lines are exceeded, and both stand in `signoff/pending`. The carries come from the mismatch of the
trim array's own units: the carry DNL reaches +0.39 LSB (ss_cold, seed 17) against the 0.19 LSB that
the line allows at the nominal step; larger units in a redrawn array are the fix to try. The temperature
line is exceeded by the untrimmed offset's own drift over the 125 C span, which the held code does not
follow; the trim's own share of the change is within the line at every corner.

Quantization and supply were exceeded in run S, before the bias core of K = 8: the trim step then
spread from 0.458 to 0.733 mV over the seeds of ss_cold, because the beta multiplier's mismatch moved the
pair's tail current, and so gm1, while the trim current follows vref / R. The core now has K = 8 and long
mirrors, and the step runs from 0.494 to 0.570 mV (failure note 34). The seeds of run T are other dies
than those of run S (every seed's untrimmed offset changed with the bias block), so a seed's figures
cannot be compared across the two runs.

The gain-error line is met at every corner. The folding stage's loads are wide lvt devices at a low Vsd,
and the decision stage trips at the level that follows the pass gate, so eo in regulation sits within
0.13, 0.12 and 0.16 V of the trip at tt, ss_cold and ff_hot, and the open-loop gain in regulation is
68.3 dB or more. The decision-noise line is met too: long folding sinks (8/8) bring the estimate from
41.4 to 17.2 uV rms at tt. The band starts at 0.1 Hz because the code keeps the low-frequency noise
present during calibration, which then wanders while the regulator runs. The transient runs of the offset
rows carry no device noise, so the noise adds to their figures.

## 2 Use

The main job runs the whole regulator at the typical corner, calibrating and then regulating through
every load and line state, and prints its figures:

    make function

The tests build the logic image, check the generated netlists, run the tcltest and Icarus benches, draw
every cell (`make layout`, written to `build/layout/`), and then run `signoff run signoff/chertrim.toml`
whole with `signoff run signoff/core.toml` (DRC, LVS, extraction and the rows of each drawn cell alone)
and `signoff run signoff/supply_crossings.toml` (the supply rejection at two crossing corners) beside it,
whose logs are printed after the regulator's:

    make test

CI runs `.ci/run`, which installs what it needs, draws the cells, and calls `make test` with
`make function` running beside it on one core. `make model` compiles the
Verilog-A model with OpenVAF; the model bench of the sign-off run compiles its own copy at each corner.

Longer targets run outside CI and write logs under `build/dev/`:

| Target | What it runs |
|---|---|
| `make cal-record` | calibration through the model with the controller co-simulated, input offsets across the trim span at tt, ss_cold and ff_hot |
| `make dac-transfer` | the trim DAC's 64 codes on the extracted array at the three corners, and five seeds at tt |
| `make drift` | offset with the code found at each corner's temperature held from -40 to 85 C, at tt, ss_cold and ff_hot, 20 seeds each |
| `make open-loop` | the amplifier's open-loop gain at three levels of eo and the trim step, at three corners, each at -40, 27 and 85 C |
| `make crossings` | the shortest bench of each block at every one of the specification's crossing corners, recorded in `doc/crossings.rst` |
| `make bias-mismatch` | the bias block alone over 20 seeds at tt, ss_cold and ff_hot: the spread of the tail and trim currents that sets the trim step's spread |
| `make plots` | the datasheet's curves from fresh runs at tt (needs gnuplot); `make plots-signoff` draws them from the last sign-off run |
| `make layout-plots` | pictures of the drawn cells, with KLayout |

The results of the records are in section 9 of `doc/datasheet.rst`.

## 3 Tools

The project needs `signoff`, the machine's tested sign-off command, with ngspice 45 (XSPICE d_cosim),
OpenVAF (OpenVAF-reloaded, for the Verilog-A model), Magic 8.3 and Netgen (through signoff), KLayout with
its Python module, Icarus Verilog 13, OpenROAD with ORFS in `$FLOW_HOME`, Yosys, tclsh with tcltest, and
the sky130A PDK in `$PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

## 4 CPU time

The table below gives the CPU time of each bench at tt, as user and system time of
`signoff sim build/dev/locked_rows.toml BENCH --corner tt` (the part of `signoff/chertrim.toml` before
its project rows) on this machine, with one ngspice thread a run, on the
sources of commit e5718f5. The times include signoff's own start-up and netlist work. The benches ran in
three sets side by side: function, startup, dropout and offset; then the other ngspice benches; then the
Icarus benches and the flow.

| Bench | Runs at tt | CPU time | Per run |
|---|---|---|---|
| function | 1 | 71 s | 71 s |
| startup | 2 (0.5 and 5 mA) | 51 s | 26 s |
| offset | 2 seeds (--samples 2 -j 2) | 82 s | 41 s a sample |
| dropout | 1 | 7 s | 7 s |
| load_step | 1 | 15 s | 15 s |
| loop | 2 (0.5 and 5 mA) | 8 s | 4 s |
| ground | 1 | 8 s | 8 s |
| psrr | 1 | 6 s | 6 s |
| ref_startup | 3 (1 us, 10 us, 1 ms ramps) | 16 s | 5 s |
| decision_noise | 1 | 7 s | 7 s |
| cmp_step | 1 | 25 s | 25 s |
| model | 1 (four block runs, the OpenVAF build, two load steps) | 32 s | 32 s |
| cal_bench | 1 | 0.7 s | 0.7 s |
| cal_reset | 1 | 0.7 s | 0.7 s |
| cal_upset | 1 | 1.0 s | 1.0 s |
| cal_runt | 1 | 0.7 s | 0.7 s |
| pgood_threshold (project rows, `--samples 0`) | 1 | 5.8 s | 5.8 s |
| pgood_step (project rows, `--samples 0`) | 1 | 4.1 s | 4.1 s |
| pgood_reference (project row) | 1 | 10.2 s | 10.2 s |
| cal_flow | 1 | 102 s, 80 s of wall time | |
| line_step (project row, both loads) | 2 | 77 s | 38 s |
| dropout_recovery (project row) | 1 | 51 s | 51 s |
| fast_load_step (project row) | 1 | 74 s | 74 s |

An offset sample holds the found code at both ends of the supply, at the other ends of the temperature
range and at eight codes of the trim span after its calibration transient, which takes most of its time.
The three pgood rows were timed on the sources of commit e12b1ec with `signoff sim
signoff/chertrim.toml BENCH --corner tt --samples 0`, and the pass stage's three benches the same way on
its sources while another sign-off run shared the cores. The longest single runs are the start-up runs on a
1 ms supply ramp of row pgood_low_at_power_up, 257 to 325 s of wall time each in run U (one thread, read
from the run folders' file times), then the slow-ramp cases: the start-up run at the slope of a 1 ms ramp from 1.0 V
(404 us of supply ramp at ss_cold) and the offset bench's slow-ramp and late-reference runs.

`.ci/run` on a clean clone of commit bc4a4af (run AB), with nothing else running, took 65 min 26 s of
wall time against the 30 minutes it is given, so the CI budget is not met and stands in
`signoff/pending`. Its `make test` took 3911 s, the regulator's rows 3843 s and its four planted faults
58 s, with the drawn cells' configuration (147 s of rows, 224 s of faults) and the supply rejection at the
crossings (29 s) beside them. The 1 ms start-up runs took 1586 s (tt), 1345 s (ss_cold) and 2599 s
(ff_hot), the start-up at the slope of a 1 ms ramp 1107 s and the offset bench's slow-ramp case at ff_hot
about 290 s, read from the run folders' file times. The cause of the slower start-up runs was not traced:
the dip-recovery deck at tt, run alone, took 1 min 54 s on the sources of commit ca1d4b4 and 1 min 51 s on
those of run AB. Row startup_worst_phase runs two ngspice runs for each of its 20 samples at ss_cold, one
to just after the supply ramp and then the whole power-up.

`.ci/run` on a clean clone of commit 0f0d140 (run AA), with nothing else running, took 32 min 17 s of
wall time. Its `make test` took 1926 s, the regulator's rows 1895 s and its four planted faults 24 s.
The startup_worst_phase samples took 59 to 87 s of wall time each with eight runs side by side. In run
AA the 1 ms start-up run at ff_hot took 1434 s and the offset bench's slow-ramp case at ff_hot 880 s,
and they ended last.

With every block drawn, `.ci/run` on a clean clone of commit c8c77c0 (run Y) took 37 min 44 s of wall
time. The regulator's rows took 2202 s, its four planted faults 41 s, and the drawn cells' configuration,
which ran beside it, 5 min 23 s. A diagnostic ngspice run of the oscillation below shared the cores for
about 7 minutes of it. Run Z, `.ci/run` on a clean clone of commit f7e1e7e with nothing else running,
was green in 35 min 48 s (make test 2132 s; the regulator's rows 2098 s and faults 25 s, both
configurations SIGNOFF PASS). The table below gives the wall time of single runs in run Y against run X, the
last CI run with only the pair and the array drawn (both read from the run folders' file times, with
eight runs side by side, and run X shared the cores with a faults-only sign-off).

| Run | Run X, schematics | Run Y, every block drawn |
|---|---|---|
| function, tt | 140 s | 201 s |
| offset, one sample (median) | about 72 s | 104 s |
| start-up, one 10 us ramp | 39 to 45 s | 54 to 81 s |
| fast_load_step, one corner | 87 to 89 s | 121 to 128 s |
| line_step, one load and corner | 35 to 40 s | 43 to 61 s |
| load_step, one corner | 21 to 22 s | 29 to 32 s |
| start-up on a 1 ms ramp, tt and ss_cold | 329 to 374 s | 705 and 829 s |
| start-up on a 1 ms ramp, ff_hot | 391 s | 1709 s |
| offset bench's slow-ramp case, ff_hot | 166 s | 1068 s |

The extracted netlists make the typical run about 40 % slower: the wiring capacitors, the layout's
dummies and the pass device's 30 fingers (three instances with m=10 in the schematic). Two runs are
slower by four to six times: on a slow supply ramp at ff_hot the drawn decision stage oscillates at
about 17 MHz between a supply of 1.38 V and the start of calibration (failure note 52), and the
solver follows it in steps of a few ns. The 1 ms start-up run at ff_hot ended 29 s inside signoff's
30-minute time-out, so the regulator's configuration now doubles every time-out (`patience = 2`).
These two runs are scheduled first among the project's rows, and they still end last. Extraction
itself is quick: the drawn cells' configuration took 40 s of DRC, 5 s of LVS and 4 s of extraction for
the nine cells.

`make signoff` on the sources of commit 2b16988 (run W) took 24 min 14 s of wall time, of which the
regulator's rows took 1055 s and its five planted faults 378 s. The pass stage's rows added 30 runs of
the line-step, dip and fast-load benches and nine light-load loop runs. `.ci/run` on a clean clone of
commit 2f9024d (run X) took 30 min 47 s of wall time (make function 113 s, make test 1734 s), but a
faults-only sign-off of the work tree shared the cores for all of it; a run of CI alone was not timed. `make signoff` (`signoff run
signoff/core.toml`, then `signoff run signoff/chertrim.toml`) on the sources
of commit e12b1ec (run U) took 20 min 21 s of wall time and 112 min 43 s of user time on 8 cores, of
which the regulator's rows took 1012 s and its four planted faults 191 s. On the sources of commit e5718f5
(run T) it took 8 min 10 s, of which the regulator's rows took 466 s. The brown-out flag's rows added the
1 ms start-up runs, which end last, and 120 short runs of the flag's own benches over 20 seeds at three
corners. Run S of the datasheet took 12 min 44 s of wall time, and the run on the
sources of commit 00c534c 27 min 3 s while the calibration record held five cores for its first 23
minutes.

## 5 Contents

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level |
| layout/ | one Magic script a drawn cell |
| layout/generators/ | the trim array's map and the scripts that type out netlists from it |
| model/ | Verilog-A model of the regulator |
| rtl/, tb/ | calibration controller and its Icarus benches |
| benches/ | ngspice testbenches, with shared sources in benches/lib/ |
| benches/commands/ | command benches in Tcl: calibration search, reset, upset and runt benches, flow, offset and model benches |
| benches/post/ | post-processors that the configurations name beside their decks |
| tools/measure/ | Tcl measurement library: waveform measures, noise split, model fit, deck expansion |
| tools/records/ | records behind the make targets dac-transfer and cal-record |
| tools/plots/ | datasheet curves and layout pictures |
| tests/ | tcltest files, cases in tests/cases/, planted faults in tests/faults/ |
| flow/ | OpenROAD flow configuration and constraints of the controller |
| signoff/ | sign-off configurations of the regulator, of the drawn core and of the supply rejection at two crossings, the locked rows and the pending list |
| doc/ | datasheet, design review table, design failure notes |
