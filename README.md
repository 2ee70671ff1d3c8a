# Over-temperature trip macro (IHP SG13G2)

An over-temperature trip macro for a general-purpose microcontroller on IHP SG13G2, sg13_lv devices, 1.08 to 1.32 V, -40 to 105 C. It raises the digital HOT flag when the die passes 85 C, and a 4-bit code trimmed at an 85 C soak sets where. The core is a critical temperature switch (Hagiwara et al., Critical Temperature Switch, Section II): a beta-multiplier loop in subthreshold whose MOS resistor M7 leaves strong inversion at the trip, so the loop collapses. The code switches a binary array of M5 units by group through T switches whose middle nodes follow VN, driven by a follower on the bias line, so that no switch leaks from VN. Every 100 us a short reset pulse lifts the loop, a comparator reads the loop current through two copies of a mirror leg on VP against a sink from the bias reference, and its output is sampled onto a cap_cmim hold capacitor that drives a current-limited inverter and a kit inverter. The trim logic (SystemVerilog) runs the successive-approximation search and drives the HOT pin. doc/datasheet.md gives the pins, the main characteristics and the trim procedure.

```
 VDDA ---+-----------------+--------------------------------+---------------- VDD
         |                 |                                |                  |
  +------+------+  PBIAS  +-+-------------+          +-------+----------+       |
  | cts_bias    |-------->| cts_sample    |  VHOLD   | cts_output       |       |
  | self-       |    +--->| SMP, RST pulse|--------->| CL inv, inv_1    |--+    |
  | cascode nA  |    |    | injection, Ch |<---------| current readout  |  |    |
  | reference   |----+    +-------+-------+   VCMP   | two copies of M2 |  |HOTR
  +------+------+  PBIAS          | reset into VB    +-------+----------+  |    |
         |                +-------v-------------------------+--+ VP  +-----v----+-----+
         +--------------->| cts_core: loop M1..M7, K array,    |     | cts_trim        |--> HOT
           PBIAS (VR      | guarded T switches, VR follower    |     | search, code reg|--> BUSY, DONE
           follower tail) +---------------^--------------------+     +--------+--------+
                                          +---- CODE[3:0] --------------------+
  CLK (10 kHz) ---> cts_sample and cts_trim     rst_n, trim_start, code_load, code_in[3:0] ---> cts_trim
```

## Results

The figures come from the `signoff run` inside `.ci/run` on a clean clone of commit 2fffed4 (2026-12-25, 29.8 minutes on 8 cores; build/signoff/cts/spec/values.csv). It ended SIGNOFF OPEN on both configurations, with all four planted faults caught. The same CI run on commit 0068823, after the review's mends, took 29.4 minutes and gave the same figures. Every macro figure is on the schematic. The model rows come from the real-number model, fitted in the same run from block simulations of the schematic. The drawn core is signed off alone in signoff/cts_core.toml (DRC clean, LVS match, 15,692 um2), and the macro benches do not run on its extraction yet (signoff/pending, core_extracted). The logic's rows come from Icarus and from the stock OpenROAD flow. Pending rows stand in signoff/pending with their reason.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| function_tt | trimmed trip, reset and sample | 80 to 90 C, tt only | 85 C (code 7) | | | met |
| trip | trimmed trip, reset and sample | 80 to 90 C | 85 C (code 7) | 89 C (code 0) | 75 C (code 15) | pending: ff_hot |
| trip_mismatch | trimmed trip, 8 samples at tt | 80 to 90 C | 83 to 86 C | | | met |
| trip_stretch | trimmed trip | 82 to 88 C, stretch | 85 C | 89 C | 75 C | stretch, missed at ss_cold and ff_hot |
| hold | HOT high from the trip up to | at least 105 C | 105 C | 105 C | 105 C | met |
| recovery | reads cool after start with VB at 0 V, 70 C | at most 200 us | 101.49 us | 101.45 us | 101.47 us | met |
| trim_search | search against the exhaustive sweep, 85 C | at most 1 code | 0 | 0 | 0 | met |
| supply | trimmed trip shift, 1.08 to 1.32 V | at most 3 C | 3 C | 0 C | 13 C | pending: ff_hot |
| bias_floor | least bias or output branch, 105 C | at least 20 nA | 27.38 nA | 23.02 nA | 33.37 nA | met |
| loop_floor | least loop branch, 70 C, trimmed | at least 20 nA | 50.12 nA | 32.26 nA | 71.02 nA | met |
| power | average VDDA current, 27 C | at most 0.6 uA, tt only | 0.4629 uA | | | met |
| startup | bias settled after a ramp from zero | at most 100 us | 6.43 us | 8.05 us | 3.85 us | met |
| trim_step | largest step | at most 3 C | 2.16 C | 2.55 C | 2.78 C | met |
| trim_span_low | lowest-code trip | at most 85 C | 57.3 C | 71.0 C | 25.0 C | met |
| trim_span_high | highest-code trip | at least 85 C | 88.5 C | 105.1 C | 65.1 C | pending: ff_hot |
| trim_step_mismatch | largest step, 8 samples at tt | at most 3 C | 2.39 to 2.94 C | | | met |
| trim_span_low_mismatch | lowest-code trip, 8 samples | at most 85 C | 51.9 to 60.6 C | | | met |
| trim_span_high_mismatch | highest-code trip, 8 samples | at least 85 C | 85.3 to 90.5 C | | | met |
| untrimmed | middle-code trip | stretch | 74.0 C | 88.5 C | 46.4 C | printed |
| untrimmed_sigma | middle-code trip, sigma of 8 samples | stretch | 2.45 C | | | printed |
| model_agreement | model's trimmed trip against the transistors' trip of the same code | at most 2 C | 0 C (85 C, code 7) | 0 C (89 C, code 0) | 0 C (75 C, code 15) | met |
| model_yield | model chips trimmed into 80 to 90 C, 200 a corner | stretch | 100% | 71.5% | 2.5% | printed; 1,000 a corner in doc/notes/model-yield.md |
| core_area | core bounding box | stretch | 15,692 um2 (signoff/cts_core.toml) | | | printed |
| logic_bench | failures of cts_trim around 409 model chips, 1227 searches | 0 | 0 | | | met |
| logic_reset | unknown outputs after reset, Icarus | 0 | 0 | | | met |
| flow_violations | router and KLayout DRC markers of the routed logic, density rules left to the chip's fill | 0 | 0 | | | met |
| flow_setup | worst setup slack, slow and fast, 5% derate | at least 0 ns | 8.7429 ns | | | met |
| flow_hold | worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.1165 ns | | | met |
| powerup_75c (project) | HOT after power-up at 75 C before code_load | at most 0 | 0 | 0 | 1 | pending: ff_hot |
| fold_offset (project) | reset-and-sample trip less the DC fold | at most 2 C | 13.03 C | 17.91 C | 9.84 C | pending |
| hysteresis (project) | reads cool 1 C below the trip, started hot | 1 | 1 | 1 | 1 | met |
| hysteresis_low_supply (project) | the same at 1.08 V below its fold | 1 | 1 | 1 | 1 | met |
| readout_fold_margin (project) | loop copies over the sink at the fold | at least 2 | 2.746 | 1.983 | 4.210 | pending: ss_cold |
| readout_collapse_margin (project) | sink over the collapsed loop | at least 2 | 8.018 | 46.4 | 0.952 | pending: ff_hot |
| reset_width (project) | RST pulse | at most 5 us | 2.43 us | 2.80 us | 2.02 us | met |
| phase_gap (project) | SMP end to RST start | at least 5 ns | 15.5 ns | 16.0 ns | 16.4 ns | met |
| reset_margin (project) | reset charge at 1.08 V over the charge from collapse to point A 1 C below the trimmed fold (model bench) | at least 2 | 2.425 | 2.481 | 2.069 | met |
| min_step (project) | least step, 8 samples at tt | above 0 C | -0.52 to 1.92 C | | | pending: samples 4, 7 and 8 |
| span_3sigma_low (project) | code-0 trip plus 3 sigma, 8 samples | at most 85 C | 64.8 C | 79.2 C | 32.8 C | met |
| span_3sigma_high (project) | code-15 trip less 3 sigma, 8 samples | at least 85 C | 82.7 C | 98.2 C | 59.0 C | pending: tt, ff_hot |
| fold_code15 (cts_core.toml) | code-15 fold on the extracted core | at least 85 C | 88.6 C | 105.1 C | 65.2 C | pending: ff_hot |

The trip rows read the whole macro on transistors with cts_trim in d_cosim. The trim sweep rows read the DC fold of each code from the loop itself; the 3-sigma span rows solve codes 0 and 15 alone. The core's collapse is made by its code switches' leakage into VN, which is why ff_hot falls out of the window (doc/notes/core-switch-leakage.md). The settings tried are in the sizing rounds of doc/notes/sizing-levers.md, with the curves in doc/trim_span.png. The fifth round (doc/notes/sizing-5-setting-c.md) sizes a core whose own fold spreads 4 C from ss to ff with the switches' leakage taken away. An array whose switches keep their leakage off VN is planned and has been through review (doc/notes/core-guarded-array-plan.md, doc/design_review.rst), and is not built. The real-number model puts the fold offset down to the loop's capacitance over its current: about a quarter of today's capacitance would meet the 2 C row (doc/notes/core-collapse-offset.md).

## Sign-off and commands

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). It runs every bench of signoff/cts.toml at the corners of the locked limits and holds each figure to its row, and signoff/cts_core.toml checks the drawn core alone (DRC, LVS, its extraction and one row on it). The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything which failed stands in signoff/pending, the list of rows and parts that are not met or not built yet, each with its best figure and reason.

Two commands do all the set-up on a fresh machine (they install what is missing from Debian's packages and build the logic for d_cosim):

| Command | What it does |
|---|---|
| `make trim` | The main job at tt: the trim search with cts_trim in d_cosim at the 85 C soak, the code it chose, and the trimmed trip by reset and sample on the 1 C grid (about 4 minutes of CPU at tt) |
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
