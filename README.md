# Over-temperature trip macro (IHP SG13G2)

An over-temperature trip macro for a general-purpose microcontroller on IHP SG13G2, sg13_lv devices, 1.08 to 1.32 V, -40 to 105 C. It raises the digital HOT flag when the die passes 85 C, and a 4-bit code trimmed at an 85 C soak sets where. The core is a critical temperature switch (Hagiwara et al., Critical Temperature Switch, Section II): a beta-multiplier loop in subthreshold whose MOS resistor M7 leaves strong inversion at the trip, so the loop collapses. Every 100 us a short reset pulse lifts the loop, a comparator reads the loop current through copies of the mirror on VP against a sink from the bias reference, and its output is sampled onto a cap_cmim hold capacitor that drives a current-limited inverter and a kit inverter. The trim logic (SystemVerilog) runs the successive-approximation search and drives the HOT pin. doc/datasheet.md gives the pins, the main characteristics and the trim procedure.

```
 VDDA ---+-----------------+--------------------------------+---------------- VDD
         |                 |                                |                  |
  +------+------+  PBIAS  +-+-------------+          +-------+----------+       |
  | cts_bias    |-------->| cts_sample    |  VHOLD   | cts_output       |       |
  | self-       |    +--->| SMP, RST pulse|--------->| CL inv, inv_1    |--+    |
  | cascode nA  |    |    | injection, Ch |<---------| current readout  |  |    |
  | reference   |----+    +-------+-------+   VCMP   | copies of M2     |  |HOTR
  +-------------+  PBIAS          | reset into VB    +-------+----------+  |    |
                          +-------v-------------------------+--+ VP  +-----v----+-----+
                          | cts_core: loop M1..M7, K array     |     | cts_trim        |--> HOT
                          +---------------^--------------------+     | search, code reg|--> BUSY, DONE
                                          +---- CODE[3:0] -----------+-----------------+
  CLK (10 kHz) ---> cts_sample and cts_trim     rst_n, trim_start, code_load, code_in[3:0] ---> cts_trim
```

## Results

Schematic only: there is no layout yet, and no figure below comes from the model. Each figure is from a dev run of 2026-12-25, `signoff sim signoff/cts.toml BENCH --corner C --samples 0` (or `--samples 8` at tt for the mismatch rows), named in the last column; `make check` runs them all again in `signoff run`. Met or pending is the verdict of that run against the locked limit; pending rows stand in signoff/pending with their reason. `.ci/run` on a clean clone of commit 7a15fa3 (2026-12-25, 18 minutes of `signoff run` on 8 cores, SIGNOFF OPEN) gave the same figures in build/signoff/cts/spec/values.csv. An earlier CI run, of 036ba85, read a supply shift of 5 C at ff_hot, because the trip search then returned its floor of 71 C at 1.08 V without testing it (doc/notes/trip-search-floor.md).

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status | Run (BENCH) |
|---|---|---|---|---|---|---|---|
| function_tt | trimmed trip, reset and sample | 80 to 90 C, tt only | 85 C (code 10) | | | met | trip |
| trip | trimmed trip, reset and sample | 80 to 90 C | 85 C (code 10) | 84 C (code 3) | 72 C (code 15) | pending: ff_hot | trip |
| trip_mismatch | trimmed trip, 8 samples at tt | 80 to 90 C | 82 to 86 C | | | met | trip, 8 samples |
| trip_stretch | trimmed trip | 82 to 88 C, stretch | 85 C | 84 C | 72 C | stretch, missed at ff_hot | trip |
| hold | HOT high from the trip up to | at least 105 C | 105 C | 105 C | 105 C | met | trip |
| recovery | reads cool after start with VB at 0 V, 70 C | at most 200 us | 101.12 us | 101.19 us | 101.15 us | met | recovery |
| trim_search | search against the exhaustive sweep, 85 C | at most 1 code | 0 | 0 | 0 | met | trim |
| supply | trimmed trip shift, 1.08 to 1.32 V | at most 3 C | 2 C | 0 C | 7 C | pending: ff_hot | supply |
| bias_floor | least bias or output branch, 105 C | at least 20 nA | 27.38 nA | 23.02 nA | 33.38 nA | met | floor |
| loop_floor | least loop branch, 70 C, trimmed | at least 20 nA | 79.31 nA | 47.54 nA | 83.04 nA | met | loopfloor |
| power | average VDDA current, 27 C | at most 0.6 uA, tt only | 0.6506 uA | | | pending | power |
| startup | bias settled after a ramp from zero | at most 100 us | 5.33 us | 7.40 us | 2.18 us | met | startup |
| trim_step | largest step | at most 3 C | 2.13 C | 2.50 C | 2.78 C | met | trimsweep |
| trim_span_low | lowest-code trip | at most 85 C | 57.9 C | 71.0 C | 25.9 C | met | trimsweep |
| trim_span_high | highest-code trip | at least 85 C | 89.2 C | 105.7 C | 65.9 C | pending: ff_hot | trimsweep |
| trim_step_mismatch | largest step, 8 samples at tt | at most 3 C | 2.32 to 2.97 C | | | met | trimsweep, 8 samples |
| trim_span_low_mismatch | lowest-code trip, 8 samples | at most 85 C | 48.3 to 62.1 C | | | met | trimsweep, 8 samples |
| trim_span_high_mismatch | highest-code trip, 8 samples | at least 85 C | 83.3 to 91.9 C | | | pending: sample 7 | trimsweep, 8 samples |
| untrimmed | middle-code trip | stretch, no limit | 74.7 C | 89.0 C | 47.2 C | printed | trimsweep |
| untrimmed_sigma | middle-code trip, sigma of 8 samples | stretch, no limit | 3.88 C | | | printed | trimsweep, 8 samples |
| model_agreement | model against transistor trip | at most 2 C | | | | pending: no model yet | |
| model_yield | trim yield over model chips | stretch | | | | no model yet | |
| core_area | core bounding box | stretch | | | | no layout yet | |
| logic_bench | failures of the bench around the model | 0, tt only | | | | pending: not built (rtl/tb/cts_trim_tb.sv, around a behavioural chip, 0 failures in `make check`) | |
| logic_reset | unknown outputs after reset in Icarus | 0, tt only | | | | pending: not wired into signoff | |
| flow_violations | router and DRC violations | 0, tt only | | | | pending: no flow yet | |
| flow_setup | worst setup slack | at least 0 ns, tt only | | | | pending: no flow yet | |
| flow_hold | worst hold slack | at least 0 ns, tt only | | | | pending: no flow yet | |
| powerup_75c (project row) | HOT after power-up at 75 C before code_load | at most 0 | 0 | 0 | 1 | pending: ff_hot | powerup |

The trip rows read the whole macro on transistors with cts_trim in d_cosim; the trimsweep rows read the DC fold of each code, which reset and sample read about 6 C higher. The corner spread that keeps ff_hot out of the window, and every core setting tried against it, are in doc/notes/trim-span.md, with the curves in doc/trim_span.png.

## Sign-off and commands

The project needs `signoff`, the sign-off command installed on the build machine (`signoff help`). It runs every bench of signoff/cts.toml at the corners of the locked limits and holds each figure to its row, and signoff/cts_core.toml checks the drawn core alone (DRC, LVS, its extraction and one row on it). The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything which failed stands in signoff/pending, the list of rows and parts that are not met or not built yet, each with its best figure and reason.

Two commands do all the set-up on a fresh machine (they install what is missing from Debian's packages and build the logic for d_cosim):

| Command | What it does |
|---|---|
| `make trim` | The main job at tt: the trim search with cts_trim in d_cosim at the 85 C soak, the code it chose, and the trimmed trip by reset and sample on the 1 C grid (about 4 minutes of CPU at tt) |
| `make check` | The tests: the core netlist against its generator, the logic testbench, the core layout and our own LU.b and wide-line spacing check on it, the measurement and layout-rule tests, signoff/pending, the whole `signoff run` of both configurations, and each bench's run count and CPU time |

`.ci/run` calls `make check` with an empty HOME. `make plots` redraws doc/trim_span.png from the trim sweep runs that `make check` leaves in build/signoff/cts, and `make layout-png` redraws doc/cts_core_layout.png. `make crossings` runs each block's shortest bench at the crossing corners outside CI (doc/notes/crossings.md). `scripts/core_scan.py` scans the core alone while sizing it (doc/notes/trim-span.md).

The tools used are ngspice 45 with the kit's OSDI models, Icarus Verilog 13 for the trim logic (d_cosim's ivlng and the testbench), KLayout's Python module for the layout and the layout-rule check (installed from PyPI by the set-up if missing), Python 3 and GNU make; matplotlib only for `make plots`. The kit is IHP SG13G2 under PDK_ROOT (default /opt/pdk).

## Files

| Path | Contents |
|---|---|
| cells/ | One subcircuit a block: cts_core (typed out by scripts/gen_core.py, which `make check` compares), cts_bias, cts_sample, cts_output, and cts_top that wires them |
| rtl/ | cts_trim.sv and its self-checking testbench (rtl/tb) |
| benches/ | ngspice decks (trimsweep, floor, startup, phases, core_fold, cosim smoke), benches/macro.py, the command bench for every run that needs a trimmed code, and benches/crossings/ |
| layout/ | cts_core.py, the klayout.db script that draws the core from its netlist with the kit's PCells, png.py for its picture, and the planted layout fault |
| signoff/ | cts.toml, the locked cts.limits.toml, cts_core.toml for the drawn core, and the pending list |
| scripts/ | gen_core.py (types out the core), core_scan.py (core-only fold and transfer scans), layout_rules.py (LU.b and wide-line spacing on a GDS), bench_cost.py, plot_trim_span.py, setup.sh |
| doc/ | datasheet.md, design_review.rst, trim_span.png, cts_core_layout.png, and doc/notes/: one note for each design failure with its cause and fix, and trim-span.md with the trip at every code and the settings tried |
| tests/ | Tests of the benches' measurement code and of the layout-rule script (cases drawn by tests/cases/layout_rule_cases.py), and tests/faults/ with the planted circuit fault |
