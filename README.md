# Over-temperature trip macro (IHP SG13G2)

An over-temperature trip macro for a general-purpose microcontroller on IHP SG13G2, sg13_lv devices, 1.08 to 1.32 V, -40 to 105 C. It raises the digital HOT flag when the die passes 85 C, and a 4-bit code trimmed at an 85 C soak sets where. The core is a critical temperature switch (Hagiwara et al., Critical Temperature Switch, Section II): a beta-multiplier loop in subthreshold whose MOS resistor M7 leaves strong inversion at the trip, so the loop collapses. The code switches a binary array of M5 units by group through T switches whose middle nodes follow VN, driven by a follower on the bias line, so that no switch leaks from VN. Every 100 us a short reset pulse lifts the loop, a comparator reads the loop current through five copies of a mirror leg on VP against a sink from the bias reference, and its output is sampled onto a cap_cmim hold capacitor that drives a current-limited inverter and a kit inverter. The trim logic (SystemVerilog) runs the successive-approximation search and drives the HOT pin. doc/datasheet.md gives the pins, the main characteristics and the trim procedure.

```
 VDDA ---+-----------------+--------------------------------+---------------- VDD
         |                 |                                |                  |
  +------+------+  PBIAS  +-+-------------+          +-------+----------+       |
  | cts_bias    |-------->| cts_sample    |  VHOLD   | cts_output       |       |
  | self-       |    +--->| SMP, RST pulse|--------->| CL inv, inv_1    |--+    |
  | cascode nA  |    |    | injection, Ch |<---------| current readout  |  |    |
  | reference   |----+    +-------+-------+   VCMP   | 5 copies of M2   |  |HOTR
  +------+------+  PBIAS          | reset into VB    +-------+----------+  |    |
         |                +-------v-------------------------+--+ VP  +-----v----+-----+
         +--------------->| cts_core: loop M1..M7, K array,    |     | cts_trim        |--> HOT
           PBIAS (VR      | guarded T switches, VR follower    |     | search, code reg|--> BUSY, DONE
           follower tail) +---------------^--------------------+     +--------+--------+
                                          +---- CODE[3:0] --------------------+
  CLK (10 kHz) ---> cts_sample and cts_trim     rst_n, trim_start, code_load, code_in[3:0] ---> cts_trim
```

## Results

The figures come from the `signoff run` inside `.ci/run` on a clean clone of commit 8a3e655 (2026-12-26; build/signoff/cts/spec/values.csv), on the core with M7 as three strings of 31 (doc/notes/sizing-7-window-lift.md). In that run the phases deck stopped on "Timestep too small" at ss_cold, so reset_width and phase_gap gave no value there; the deck now takes a 70 ns largest step (doc/notes/sample-reset-timestep.md). The whole `.ci/run` on a clean clone of 8685c05, with that step, gave the same figure for every other row, gave the phases rows at every corner, and ended SIGNOFF PASS on signoff/cts_core.toml and SIGNOFF OPEN on signoff/cts.toml, with fold_offset alone open (signoff/pending). Every macro figure is on the schematic of the guarded core, with five readout copies and a 14-unit reset injector. The model rows come from the real-number model, fitted in the same run from block simulations. The drawn core is signed off alone in signoff/cts_core.toml (DRC clean, LVS match, 17,707 um2), and the macro benches do not run on its extraction yet (signoff/pending, core_extracted). The logic's rows come from Icarus and from the stock OpenROAD flow. The three planted faults of signoff/cts.toml were caught in that run, the K-array fault by trim_step (largest steps 4.60, 4.45 and 4.75 C at tt, ss_cold and ff_hot), the injector fault by reset_margin (1.165, 1.070 and 1.376) and the logic fault by logic_bench, and so was the layout fault of signoff/cts_core.toml. The run took 51 minutes on 8 cores and 4.56 core-hours of CPU in its benches and faults, over the 30 minutes and the 3.3 core-hours that CI aims at; on a 2-core machine it would need about 140 minutes (signoff/pending, ci_cost; doc/notes/ci-cost.md).

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt | trimmed trip, reset and sample | 80 to 90 C, tt only | 85 C (code 9) | | | met |
| trip | trimmed trip, reset and sample | 80 to 90 C | 85 C (code 9) | 84 C (code 8) | 84 C (code 8) | met |
| trip_mismatch | trimmed trip, 8 samples at tt | 80 to 90 C | 85 to 86 C | | | met |
| trip_stretch | trimmed trip | 82 to 88 C, stretch | 85 C | 84 C | 84 C | stretch, met |
| hold | HOT high from the trip up to | at least 105 C | 105 C | 105 C | 105 C | met |
| recovery | reads cool after start with VB at 0 V, 70 C | at most 200 us | 101.49 us | 101.45 us | 101.47 us | met |
| trim_search | search against the exhaustive sweep, 85 C | at most 1 code | 0 | 0 | 0 | met |
| supply | trimmed trip shift, 1.08 to 1.32 V | at most 3 C | 0 C | 0 C | 0 C | met |
| bias_floor | least bias or output branch, 105 C | at least 20 nA | 27.38 nA | 23.02 nA | 33.37 nA | met |
| loop_floor | least loop branch, 70 C, trimmed | at least 20 nA | 93.82 nA | 88.40 nA | 85.93 nA | met |
| power | average VDDA current, 27 C, periods 2 to 4 | at most 0.6 uA, tt only | 0.5724 uA | | | met |
| startup | bias settled after a ramp from zero | at most 100 us | 7.24 us | 9.09 us | 4.26 us | met |
| trim_step | largest step (model) | at most 3 C | 2.35 C | 2.25 C | 2.45 C | met |
| trim_span_low | lowest-code trip (transistors) | at most 85 C | 71 C | 72 C | 71 C | met |
| trim_span_high | highest-code trip (transistors) | at least 85 C | 98 C | 99 C | 99 C | met |
| trim_step_mismatch | carry step, 8 samples at tt (model) | at most 3 C | 1.57 to 1.99 C | | | met |
| trim_span_low_mismatch | lowest-code trip, 8 samples (model) | at most 85 C | 65.1 to 73.1 C | | | met |
| trim_span_high_mismatch | highest-code trip, 8 samples (model) | at least 85 C | 91.6 to 100.7 C | | | met |
| untrimmed | middle-code trip (model) | stretch | 82.6 C | 83.8 C | 83.5 C | printed |
| untrimmed_sigma | middle-code trip, sigma of 8 samples | stretch | 2.62 C | | | printed |
| model_agreement | model's trimmed trip against the transistors' trip of the same code | at most 2 C | 0 C | 0 C | 0 C | met |
| model_yield | model chips trimmed into 80 to 90 C, 200 a corner | stretch | 100% | 100% | 100% | printed |
| core_area | core bounding box | stretch | 17,707 um2 (signoff/cts_core.toml) | | | printed |
| logic_bench | failures of cts_trim around 409 model chips, 1227 searches | 0 | 0 | | | met |
| logic_reset | unknown outputs after reset, Icarus | 0 | 0 | | | met |
| flow_violations | router and KLayout DRC markers of the routed logic, density rules left to the chip's fill | 0 | 0 | | | met |
| flow_setup | worst setup slack, slow and fast, 5% derate | at least 0 ns | 8.7429 ns | | | met |
| flow_hold | worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.1165 ns | | | met |
| powerup_75c (project) | HOT after power-up at 75 C before code_load | at most 0 | 0 | 0 | 0 | met |
| fold_offset (project) | reset-and-sample trip less the DC fold | at most 2 C | 7.03 C | 6.61 C | 7.12 C | pending, out of reach |
| hysteresis (project) | reads cool 1 C below the trip, started hot | 1 | 1 | 1 | 1 | met |
| hysteresis_low_supply (project) | the same at 1.08 V below its fold | 1 | 1 | 1 | 1 | met |
| readout_fold_margin (project) | loop copies over the sink at the fold | at least 2 | 3.078 | 3.670 | 2.305 | met |
| readout_collapse_margin (project) | sink over the collapsed loop | at least 2 | 118.5 | 391.0 | 22.49 | met |
| reset_width (project) | RST pulse | at most 5 us | 2.57 us | 2.94 us | 2.11 us | met (CI run of 8685c05) |
| phase_gap (project) | SMP end to RST start | at least 5 ns | 15.4 ns | 16.0 ns | 16.4 ns | met (CI run of 8685c05) |
| reset_margin (project) | reset charge at 1.08 V over the lift 1 C below the trimmed fold (model bench) | at least 2 | 2.256 | 2.086 | 2.649 | met |
| clock_period (project) | model's trimmed trip moved by a period 10% longer or shorter | at most 1 C, stretch | 1.15 C | 1.10 C | 1.05 C | printed, missed (signoff/pending, clock_period_stretch) |
| min_step (project) | carry step, 8 samples at tt (model) | above 0 C | 1.57 to 1.99 C | | | met |
| span_3sigma_low (project) | code-0 trip plus 3 sigma, 8 samples (model) | at most 85 C | 76.5 C | 77.7 C | 77.8 C | met |
| span_3sigma_high (project) | code-15 trip less 3 sigma, 8 samples (model) | at least 85 C | 87.9 C | 89.1 C | 88.1 C | met |
| sweep_model_agreement (project) | model against transistors, codes 0, 7, 8 and 15 | at most 2 C | 1 C | 1 C | 0 C | met |
| follower_phase_margin (project) | VR follower's least phase margin, codes 0 and 15 | at least 45 deg | 74.7 deg | 73.6 deg | 86.5 deg | met |
| follower_startup_collapse (project) | sink over the copies after a start-up with the loop collapsed, 105 C | at least 2 | 118.1 | 371.3 | 21.76 | met |
| fold_code15 (cts_core.toml) | code-15 DC fold on the extracted core | at least 85 C | 90.4 C | 91.2 C | 91.5 C | met |

The trip rows read the whole macro on transistors with cts_trim in d_cosim. The trim sweep's rows are reset-and-sample trips: at each nominal corner the real-number model, fitted in the same run from block simulations, gives every code's trip with its DC fold beside it, and the transistors give codes 0, 7, 8 and 15, which also make the span's ends; in a mismatch sample the model alone gives codes 0, 7, 8 and 15, so the step rows there judge the carry step from code 7 to 8, the step that mismatch moves most. The 3-sigma span rows solve codes 0 and 15 alone.

The core is the guarded core of the third design review (doc/design_review.rst, R19 to R28): its array switches keep their leakage off VN, which on the first cut had made the fold and put ff_hot out of the window (doc/notes/core-switch-leakage.md). The sixth sizing round (doc/notes/sizing-6-fold-offset.md) cut the capacitance that VB carries near the fold from 2.26 to about 1.2 pF, which took the reset-and-sample trip from 24 to 31 C above the DC fold down to about 5 C. Five readout copies, which the readout's fold margin needs at ff_hot, put 32 um2 more gate on VP and took the offset to about 7 C, still inside the design's 10 C budget: the trimmed code's fold lies at 76.9 to 78.0 C at every corner (doc/notes/output-sink-floor.md). The seventh round lifted the window 4 to 5 C with M7 strings of 31, so that code 15's trip less 3 sigma clears 85 C (doc/notes/sizing-7-window-lift.md). The project row fold_offset keeps its 2 C and is out of reach of the named levers (signoff/pending). The larger offset moves the trimmed trip by 1.05 to 1.15 C for a period 10% longer or shorter, over the 1 C of the stretch row clock_period. The price of the core is power, 0.57 uA of the 0.6 uA row (doc/notes/power-guarded-core.md). The settings tried are in the sizing rounds of doc/notes/sizing-levers.md, with the curves in doc/trim_span.png.

## Sign-off and commands

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). It runs every bench of signoff/cts.toml at the corners of the locked limits and holds each figure to its row, and signoff/cts_core.toml checks the drawn core alone (DRC, LVS, its extraction and one row on it). The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything which failed stands in signoff/pending, the list of rows and parts that are not met or not built yet, each with its best figure and reason.

Two commands do all the set-up on a fresh machine (they install what is missing from Debian's packages and build the logic for d_cosim):

| Command | What it does |
|---|---|
| `make trim` | The main job at tt: the trim search with cts_trim in d_cosim at the 85 C soak, the code it chose, and the trimmed trip by reset and sample on the 1 C grid, its DC fold, hold and hysteresis (about 6 minutes of CPU at tt) |
| `make check` | The tests: the core netlist against its generator and the readout's mirror copies against the core, the logic testbench, the core layout and our own LU.b and wide-line spacing check on it, the unit tests of the measurement code, the model, the logic bench, the flow script and the layout rules, signoff/pending, the whole `signoff run` of both configurations (which runs the model bench, the logic's benches and its OpenROAD flow among the others), and each bench's run count and CPU time |

`.ci/run` calls `make check` with an empty HOME. `make plots` redraws doc/trim_span.png from the trim sweep runs that `make check` leaves in build/signoff/cts, doc/bistability.png and doc/period.png from its model bench run at tt, and doc/trim_yield.png from `make yield`, which runs the model bench with 1,000 model chips at each corner (doc/notes/model-yield.md). `make layout-png` redraws doc/cts_core_layout.png, and `make flow` takes the trim logic through the stock OpenROAD flow alone. `make crossings` runs each block's shortest bench at the crossing corners outside CI (doc/notes/crossings.md). `scripts/core_scan.py` scans the core alone while sizing it (doc/notes/sizing-levers.md).

The tools used are ngspice 45 with the kit's OSDI models, Icarus Verilog 13 for the trim logic (d_cosim's ivlng and the testbenches), KLayout's Python module for the layout and the layout-rule check (installed from PyPI by the set-up if missing), OpenROAD-flow-scripts with Yosys, OpenROAD and the kit's KLayout DRC deck for the logic's flow (FLOW_HOME, default /opt/orfs/flow), Python 3 with NumPy for the model, and GNU make; matplotlib only for `make plots`. The kit is IHP SG13G2 under PDK_ROOT (default /opt/pdk).

## Files

| Path | Contents |
|---|---|
| cells/ | One subcircuit a block: cts_core (typed out by scripts/gen_core.py, which `make check` compares), cts_bias, cts_sample, cts_output, and cts_top that wires them |
| rtl/ | cts_trim.sv and its testbenches (rtl/tb): the behavioural-chip bench of `make logic-test`, the bench around model chips and the reset test |
| model/ | cts_model.py, the real-number model: the loop's transfer curves, points A and B, VB through reset, settle and sample, and the trim rule |
| benches/ | ngspice decks (floor, startup, phases, core_fold, cosim smoke), benches/macro.py, the command bench for every run that needs a trimmed code, benches/model.py (the model fitted from block simulations, its trip against the transistors', the clock period's effect and the reset's margin), benches/trimsweep.py (every code's DC fold and the model's reset-and-sample trip, with the transistors' at codes 0, 7, 8 and 15), benches/follower.py (the VR follower's loop gain, phase margin and start-up), benches/logic.py (the logic in Icarus around model chips, and the reset test), and benches/crossings/ |
| flow/ | run.py, the script that takes cts_trim through the stock OpenROAD flow and prints its violations and slack, with its configuration and constraints |
| layout/ | cts_core.py, the klayout.db script that draws the core from its netlist with the kit's PCells, png.py for its picture, and the planted layout fault |
| signoff/ | cts.toml, the locked cts.limits.toml, cts_core.toml for the drawn core, and the pending list |
| scripts/ | gen_core.py (types out the core), core_scan.py (core-only fold and transfer scans), cap_breakdown.py (the capacitance of VB near the fold by node and device group), layout_rules.py (LU.b and wide-line spacing on a GDS), bench_cost.py, plot_trim_span.py and plot_model.py (the datasheet's plots), setup.sh |
| doc/ | datasheet.md, design_review.rst, its plots (trim_span.png, bistability.png, period.png, trim_yield.png, cts_core_layout.png), and doc/notes/: one note for each design failure with its cause and fix, sizing-1-first-cut.md to sizing-6-fold-offset.md and sizing-levers.md with the settings tried in each sizing round, and model-yield.md with the yield record |
| tests/ | Tests of the benches' measurement code and the model, of the layout-rule script (cases drawn by tests/cases/layout_rule_cases.py), of the readout-copy check (cases in tests/cases/readout_copy_cases.py) and of the logic bench (typed chips in tests/cases/logic_chips.py), and tests/faults/ with the planted circuit and logic faults |
