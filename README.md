# chertrim

chertrim is a low-dropout regulator IP on SKY130 for the core rail of a microcontroller. It makes 1.35 V
from a 1.65 to 1.98 V input and delivers 0.5 to 5 mA into the 1 nF of on-chip decoupling of the digital
domain, from -40 to 85 C, with no external capacitor. At every power-up it cancels the offset of its own
error amplifier. The amplifier is isolated from the pass stage, its inputs are shorted to the 0.45 V
reference, and a successive-approximation controller in SystemVerilog sets a 6-bit current trim on the
folding nodes from the amplifier's own decisions. The loop then closes with the code held until the next
power-up, so the rail lands within a millivolt-class budget with no fuse.

```
 vref ─────────┬──────────────┐
               │ S_short      │                        vin
           ┌───┴───┐      ┌───┴───────┐   S_iso   ┌─────┴─────────────┐
 fb ─S_fb──┤ pair  ├─fold─┤ folded    ├─eo──/──drv┤ native follower   ├─gate─ pfet_01v8 ──┬── vout
           └───────┘  ▲   │ cascode   │  │        │ pull-up, Miller C │                   │
                      │   └───────────┘  │        └────────┬──────────┘            divider /3
              trim DAC (6 bit + half)  decision            Cm ◄──────────────────────┤
                      ▲                inverter                                      fb
            trim[5:0] │                  │ cmp
                  chertrim_cal (SAR) ◄───┘ ◄── clk 1 MHz, en, bias_ok, vin_ok, ref_ok
                      └──► cal, ready
```

## 1 Results

The table below gives each row of the specification and of the project's own configurations. Every
figure comes from `signoff run signoff/chertrim.toml` (SIGNOFF PASS) on the sources of commit 94eec2f
with the comment, note and runt-bench changes of commit 761ea69 in the work tree, and from
`signoff run signoff/core.toml` (SIGNOFF PASS) on commit 761ea69; the datasheet calls them runs S and C.
The missed stretch rows gate nothing and stand in `signoff/pending`. The input pair and the trim unit
array are drawn, so every bench simulates their extracted netlists (devices and wiring capacitance). The
other blocks are schematics with junction areas and wire-load estimates. The model's parameters come from
block runs at each corner on the same netlists. The worst value over the corners is given with the
corner where it occurred.

| Row | Limit | Worst figure | Where | Netlist |
|---|---|---|---|---|
| offset_trimmed, \|Vos\| after calibration, 20 seeds | within ±1.0 mV | -0.336 mV | tt, seed 10 | extracted core |
| offset_trimmed_corners (project), 20 seeds each | within ±1.0 mV | -0.356 mV | ss_cold, seed 10 | extracted core |
| offset_supply_ends (project), found code held at 1.65 and 1.98 V, 20 seeds | within ±1.0 mV | -0.393 mV | ss_cold, seed 10 | extracted core |
| offset_temperature_held (project), code found at the corner's temperature held at the other ends of -40 to 85 C, both loads, 20 seeds | within ±1.0 mV | +0.516 mV | ss_cold at 85 C, seed 15 | extracted core |
| gain_error (project), (eo in regulation - trip) / A0 at that eo, both loads, 20 seeds | within ±0.15 mV | +0.078 mV | ff_hot, seed 16 | extracted core |
| offset before trim, 20 seeds (reported) | none | -4.23 to +2.66 mV | all corners | extracted core |
| dropout, VOUT at 1.65 V and 5 mA | at least 1.33 V | 1.3505 V | ff_hot | extracted core |
| load_step_undershoot, 0.5 to 5 mA in 5 us | at most 200 mV | 27.8 mV | ff_hot | extracted core |
| phase_margin at 0.5 and 5 mA | at least 45 deg | 61.3 deg | ff_hot, 0.5 mA | extracted core |
| startup_time, 10 us ramp to calibrated and in band | at most 40 us | 37.51 us | ss_cold | extracted core, logic acting |
| ground_current at 0.5 mA | at most 160 uA | 126.9 uA | tt | extracted core |
| model_agreement, load-step undershoot of the model against the transistors | within ±20 % | +5.04 % | ss_cold | model from block runs on the extracted core, against the extracted core |
| function_tt, every load and line state | 1.323 to 1.377 V | 1.3506 to 1.3507 V | tt | extracted core, logic acting |
| regulation, settled VOUT after calibration | 1.323 to 1.377 V | 1.3505 to 1.3507 V | all corners | extracted core, logic acting |
| reference_startup, 1 us, 10 us and 1 ms ramps | at most 5 us | 2.45 us | ff_hot, 1 us ramp | schematic |
| logic_bench, logic_reset, logic_states | 0 | 0 | Icarus | RTL |
| logic_upset (project), phase and count forced in close and ready, 1728 cases | 0 | 0 | Icarus | RTL |
| logic_route, setup and hold slack | 0, at least 0 ns | 0, 796.15 ns, 0.50 ns | flow's slow and fast corners | routed sky130hd |
| slow_ramp_en_tied (project), 1 ms slope from 1.0 V, en tied high | 1.323 to 1.377 V | 1.3506 V | ss_cold | extracted core, logic acting |
| slow_ramp_offset (project), code found at the slope of a 1 ms ramp from 1.40 V, held at 1.65 and 1.98 V | within ±1.0 mV | +0.248 mV | ss_cold | extracted core, logic acting |
| reference_late_code (project), vref 10 us after a 20 us ramp, en tied high | within 1 code | 0 | every corner | extracted core, logic acting |
| reference_late_vout (project) | 1.323 to 1.377 V | 1.3507 V | ff_hot | extracted core, logic acting |
| reference_late_ready (project), ready high with VOUT out of band | 0 us | 0 us | every corner | extracted core, logic acting |
| calibration_after_settling (project), en 40 us late | equal codes | equal | ss_cold | extracted core, logic acting |
| startup_en_high (project), en tied to the supply | at most 40 us | 37.51 us | ss_cold | extracted core, logic acting |
| startup_vout_peak (project), from the fall of cal | at most 1.377 V | 1.3561 V | ff_hot, 0.5 mA | extracted core, logic acting |
| startup_supply_peak (project), above the load, from the fall of cal | at most 10 mA | 8.07 mA | ff_hot, 5 mA | extracted core, logic acting |
| comparator_step (project), steps of 4 and 16 codes | 0 wrong decisions | 0 (settled in 0.46 and 1.55 us) | ss_cold | extracted core |
| vout_accuracy (stretch), 20 seeds | within ±5 mV | -2.71 mV | tt, seed 2 | extracted core |
| psrr at 100 kHz and 5 mA (stretch) | at least 30 dB | 9.3 dB, missed | ss_cold | extracted core |
| decision_noise (stretch, estimate from .noise, 0.1 Hz to 250 kHz) | at most 20 uV | 17.2 uV | tt | extracted pair and array, real bias |
| logic_runt (project, stretch), one runt clock pulse in the search, 30 cases | 0 wrong codes | 15, missed | Icarus | RTL |
| pair_offset (core), 20 seeds | within ±9 mV | -3.64 mV | ss_cold, seed 1 | extracted pair |
| array_step (core), smallest code step, 20 seeds | above 0 LSB | 0.758 LSB | ss_cold, seed 1 | extracted array |
| array_carry_dnl (core), 20 seeds | within ±0.5 LSB | 0.253 LSB | ss_cold, seed 18 | extracted array |
| DRC (KLayout deck and Magic), netgen LVS of both cells | clean, matched | clean, matched | | drawn cells |

The planted faults are caught: divider_tap by dropout, miller_plates (seven of the eleven plates of the
Miller capacitor removed and four kept, which moves the model's c_m from 20.0 to 7.3 pF) by phase_margin
at ff_hot (36.5 deg), cmp_polarity by logic_bench, and the layout fault pair_drain_via (a drain via on the
wrong track in the pair's second row) by LVS. What is not met or not built is listed in
`signoff/pending`, which CI prints.

### 1.1 Offset budget

The table below gives the lines of the offset budget after calibration, as the architecture sets them
for the held code, with the figure that checks each and the corner where it is worst. The figures are
from run S over 20 seeds at each corner, except where the drift record `make drift` (run R3, on the
sources of commit 761ea69) is named.

| Contribution | Budget | Figure |
|---|---|---|
| quantization, LSB/2 with the half-LSB shift | 0.30 mV | LSB/2 from 0.229 mV (ss_cold, seed 13) to 0.366 mV (ss_cold, seed 15); 0.27 mV without mismatch at every corner; **exceeded** at ss_cold and tt (0.320 mV, seed 15) |
| gain error, (eo in regulation - trip) / A0, every corner | 0.15 mV | -0.036 mV (ff_hot, seed 5) to +0.078 mV (ff_hot, seed 16), row gain_error |
| comparator recovery | 0.05 mV | no wrong decision after steps of 4 and 16 codes, settled in 1.55 us of the 2 us of a decision (ss_cold, comparator_step); not expressed in mV |
| decision noise, 3 sigma from 0.1 Hz | 0.06 mV | 0.052 mV (17.2 uV rms at tt; 16.9 uV at ss_cold and ff_hot) |
| switch charge injection, leakage, DAC settling | 0.10 mV | not separated |
| DAC steps at the major carries | 0.10 mV | carry DNL times the seed's LSB, -0.190 mV (ss_cold, seed 15) to +0.143 mV (ss_cold, seed 19); **exceeded** at every corner (0.138 mV at tt, 0.112 mV at ff_hot) |
| supply, code held over 1.65 to 1.98 V | 0.10 mV | shift up to -0.123 mV (ss_cold, seed 19); 0.028 mV at tt, 0.045 mV at ff_hot; **exceeded** at ss_cold |
| temperature, code held over -40 to 85 C | 0.10 mV | change of the held offset up to -0.397 mV (ss_cold, seed 19, -40 to 85 C, of which the trim's part -0.357 mV), -0.188 mV at tt and -0.191 mV at ff_hot (run R3); **exceeded** at every corner |
| total of the lines | 0.96 mV | the lines are a worst-case sum; the worst held offset measured over every seed, corner, load, supply end and temperature end is +0.516 mV (ss_cold, seed 15, at 85 C) |

Four lines are exceeded, and each stands in `signoff/pending`. Three of them, quantization, the carries
and temperature, come from the spread of the trim step over seeds: without mismatch the step is 0.533 to
0.542 mV at the three corners and moves by at most 2.7 % over temperature, but on a seed it runs from
0.458 to 0.733 mV at ss_cold. The trim units run in weak inversion, where a threshold mismatch sets a
current error that is large and shrinks as the temperature rises (datasheet section 9.3); units in
stronger inversion, in a redrawn array, are the fix to try. The supply line is exceeded at the slow, cold
corner; its cause was not separated.

The gain-error line, exceeded at ff_hot before, is now met at every corner. The folding stage's loads are
wide lvt devices at a low Vsd, and the decision stage trips at the level that follows the pass gate, so eo
in regulation sits within 0.17, 0.14 and 0.19 V of the trip at tt, ss_cold and ff_hot, and the
open-loop gain in regulation is 66.8 dB or more. The decision-noise line is met too: long folding sinks
(8/8) bring the estimate from 41.4 to 17.2 uV rms at tt. The band starts at 0.1 Hz because the code keeps
the low-frequency noise present during calibration, which then wanders while the regulator runs. The
transient runs of the offset rows carry no device noise, so the noise adds to their figures.

## 2 Use

The main job runs the whole regulator at the typical corner, calibrating and then regulating through
every load and line state, and prints its figures:

    make function

The tests build the logic image, check the generated netlists, run the tcltest and Icarus benches, draw
the pair and the trim array (`make layout`, written to `build/layout/`), and then run
`signoff run signoff/core.toml` (DRC, LVS, extraction and the rows of the drawn cells) and
`signoff run signoff/chertrim.toml` whole:

    make test

CI runs `.ci/run`, which installs what it needs and calls `make test`. `make model` compiles the
Verilog-A model with OpenVAF; the model bench of the sign-off run compiles its own copy at each corner.

Longer targets run outside CI and write logs under `build/dev/`:

| Target | What it runs |
|---|---|
| `make cal-record` | calibration through the model with the controller co-simulated, input offsets across the trim span at tt, ss_cold and ff_hot |
| `make dac-transfer` | the trim DAC's 64 codes on the extracted array at the three corners, and five seeds at tt |
| `make drift` | offset with the code found at each corner's temperature held from -40 to 85 C, at tt, ss_cold and ff_hot, 20 seeds each |
| `make open-loop` | the amplifier's open-loop gain at three levels of eo and the trim step, at three corners, each at -40, 27 and 85 C |
| `make crossings` | the shortest bench of each block at every one of the specification's crossing corners, recorded in `doc/crossings.rst` |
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
its project rows, as `make plots` writes it) on this machine, with one ngspice thread a run. The
decision_noise and model rows were taken on the sources of commit 00c534c, the others on those of
commit bfbfc06, whose benches are the same apart from added data files. The times include signoff's
own start-up and netlist work, and the benches of each set ran side by side.

| Bench | Runs at tt | CPU time | Per run |
|---|---|---|---|
| function | 1 | 202 s | 202 s |
| startup | 2 (0.5 and 5 mA) | 157 s | 79 s |
| offset | 2 seeds (--samples 2) | 201 s | 100 s a sample (R8 allows 100 s) |
| dropout | 1 | 21 s | 21 s |
| load_step | 1 | 51 s | 51 s |
| loop | 2 (0.5 and 5 mA) | 22 s | 11 s |
| ground | 1 | 25 s | 25 s |
| psrr | 1 | 13 s | 13 s |
| ref_startup | 3 (1 us, 10 us, 1 ms ramps) | 28 s | 9 s |
| decision_noise | 1 | 11 s | 11 s |
| cmp_step | 1 | 58 s | 58 s |
| model | 1 (four block runs, the OpenVAF build, two load steps) | 50 s | 50 s |
| cal_bench | 1 | 1.7 s | 1.7 s |
| cal_reset | 1 | 1.4 s | 1.4 s |
| cal_flow | 1 | 173 s, 152 s of wall time | |

An offset sample now holds the found code at both ends of the supply and at eight codes of the trim
span after its calibration transient, which takes most of its time. The longest single runs are the
slow-ramp cases: the start-up run at the slope of a 1 ms ramp from 1.0 V (404 us of supply ramp at
ss_cold) and the offset bench's 10 mV/us ramp and late-reference runs.

The whole `signoff run signoff/chertrim.toml` on the sources of commit 00c534c took 27 min 3 s of wall
time and 139 CPU-minutes on 8 cores, while the calibration record held five cores for its first 23
minutes. `signoff run signoff/core.toml` took 43 s.

## 5 Contents

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level |
| layout/ | Magic scripts of the drawn pair and trim array |
| model/ | Verilog-A model of the regulator |
| rtl/, tb/ | calibration controller and its Icarus benches |
| benches/ | ngspice testbenches, with shared sources in benches/lib/ |
| tools/ | Tcl measurement code, command benches, netlist generators and the array map, flow script, layout pictures |
| tests/ | tcltest files, cases in tests/cases/, planted faults in tests/faults/ |
| flow/ | OpenROAD flow configuration and constraints of the controller |
| signoff/ | sign-off configurations of the regulator and of the drawn core, the locked rows and the pending list |
| doc/ | datasheet, design review table, design failure notes |
