# Over-temperature trip macro: datasheet

IHP SG13G2, sg13_lv devices. Supply 1.08 to 1.32 V, -40 to 105 C. Figures are from schematic simulation unless stated; each names its run. Open items are in signoff/pending and in the README's table of results.

## Function

The macro raises HOT when the die is above its trimmed trip (80 to 90 C specified, trimmed at an 85 C soak). Its core is a critical temperature switch (Hagiwara et al., Critical Temperature Switch, Section II): a beta-multiplier loop in subthreshold whose MOS resistor M7 leaves strong inversion at the trip, so the loop loses its stable operating point A, which merges with the unstable point B, and collapses towards zero current. Every CLK period (10 kHz) a short current-limited reset pulse lifts the loop, which then settles for about 95 us. The trim code switches a binary array of M5 units by group, through T switches whose middle nodes are held at VR, a copy of VN from a follower on the bias line, so that no open switch leaks from VN. A comparator reads the loop current through five copies of one mirror leg on VP against a sink mirrored from the bias reference, and its output is sampled onto a cap_cmim hold capacitor at the next rising edge. A current-limited inverter and a kit inverter give HOTR, high when hot. The trim logic cts_trim registers HOTR into HOT, runs the successive-approximation search of the 4-bit code and holds the code register.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | Analog supply, 1.08 to 1.32 V; the power figure is measured on it alone |
| VDD | supply | Logic supply (cts_trim, code buffers, the kit inverter), same level as VDDA |
| VSS | ground | |
| CLK | in | 10 kHz, 50% duty. Each period starts at the rising edge: sample (about 2 us), then a reset pulse (2.0 to 2.8 us), then the loop settles for the rest of the period |
| rst_n | in | Power-on reset, asynchronous, active low. Sets CODE to 1111 (the highest trip), clears BUSY and DONE, holds HOT low |
| trim_start | in | Raised by the test floor to start the search. It passes a two-stage synchroniser, so HOT goes low from the third CLK edge after it rises and stays low while it is high |
| code_load | in | Level: while high and the search is idle, code_in is written into the code register at each CLK edge; hold it for two periods |
| code_in[3:0] | in | Stored code from the MCU's non-volatile memory |
| HOT | out | High when the die is above the trip. Low while BUSY or trim_start is high, and for the first two CLK edges after rst_n, until HOTR holds a valid sample |
| CODE[3:0] | out | The code applied to the core; read by the test floor after DONE |
| BUSY | out | High during the search (eight periods) |
| DONE | out | High from the end of a search until the next search or rst_n |

## Timing of a period

Each period starts at the rising CLK edge. Figures from the phases bench of the CI run of 8685c05 (2026-12-26), with its 70 ns largest step (doc/notes/sample-reset-timestep.md).

| Phase | Starts | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Sample (SMP): VCMP onto the hold capacitor; HOT changes only here | CLK rising edge | 2.32 us | 2.68 us | 1.93 us |
| Reset (RST): current-limited lift of VB and VN | end of SMP, 15 to 16 ns later | 2.57 us | 2.94 us | 2.11 us |
| Settle: the loop returns to point A below the trip, or collapses above it | end of RST | about 95 us | about 94 us | about 96 us |

The reset injects about 1.10 pC at the 85 C soak (437 nA for 2.51 us at tt, model bench). At 1.08 V it is 2.09 to 2.65 times the charge that lifts the collapsed loop to point A one degree below the trimmed fold (row reset_margin).

## Main characteristics

From the `signoff run` inside `.ci/run` on a clean clone of commit 8a3e655 (2026-12-26; M7 as three strings of 31), at 1.2 V unless stated, on the schematic; the core's layout is signed off alone (signoff/cts_core.toml), and the macro figures are not yet from its extraction. Model figures come from the real-number model fitted in the same run. The README's table of results gives every row with its limit and status.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Trimmed trip (reset and sample, 1 C grid), code chosen | 85 C, code 9 | 84 C, code 8 | 84 C, code 8 | 80 to 90 C |
| Trimmed trip over 8 mismatch samples | 85 to 86 C | | | 80 to 90 C |
| DC fold of the trimmed code, and the trip above it | 77.97 C, 7.03 C | 77.39 C, 6.61 C | 76.88 C, 7.12 C | fold at least 75 C (design), offset at most 2 C (project row, out of reach) |
| HOT held up to | 105 C | 105 C | 105 C | at least 105 C |
| Reads cool after start with VB at 0 V, 70 C | 101.49 us | 101.45 us | 101.47 us | at most 200 us |
| Search against the exhaustive sweep at 85 C | 0 codes | 0 codes | 0 codes | at most 1 code |
| Trip shift, 1.08 V to 1.32 V | 0 C | 0 C | 0 C | at most 3 C |
| Least bias or output branch at 105 C | 27.38 nA | 23.02 nA | 33.37 nA | at least 20 nA |
| Least loop branch at 70 C, trimmed | 93.82 nA | 88.40 nA | 85.93 nA | at least 20 nA |
| Average VDDA current, 27 C, periods 2 to 4 | 0.5724 uA | | | at most 0.6 uA (tt only) |
| Bias settled after a supply ramp from zero | 7.24 us | 9.09 us | 4.26 us | at most 100 us |
| Trip, code 0 to code 15 (transistors, reset and sample) | 71 to 98 C | 72 to 99 C | 71 to 99 C | code 15 at least 85 C, code 0 at most 85 C |
| Largest step between codes (model) | 2.35 C | 2.25 C | 2.45 C | at most 3 C |
| Carry step, 8 samples at tt (model) | 1.57 to 1.99 C | | | above 0 C, at most 3 C |
| Middle-code trip, sigma over 8 samples (model) | 2.62 C | | | |
| Trimmed trip moved by a period 10% longer or shorter (model) | 1.15 C | 1.10 C | 1.05 C | at most 1 C (stretch, missed) |
| Model's trimmed trip against the transistors' (model) | 0 C | 0 C | 0 C | at most 2 C |
| Model chips trimmed into 80 to 90 C, 200 a corner (model) | 100% | 100% | 100% | |
| Core area (drawn, bounding box) | 17,707 um2 | | | |

Of the 0.5724 uA at tt, the core draws 418 nA, the output 61 nA, the bias 72 nA and the sample block 21 nA (power bench of the same run, periods 2 to 4). Each period takes 1.64 pC in the sample phase, 4.07 pC in the reset phase and 51.60 pC in the settle phase.

doc/trim_span.png: the model's reset-and-sample trip against code at the three corners and in the 8 mismatch samples at tt, with the DC folds dashed and the transistors' trips as squares, drawn by scripts/plot_trim_span.py (`make plots`) from the trim sweep runs of the CI run of 8a3e655.

![Trip against code](trim_span.png)

## Real-number model

model/cts_model.py models VB against temperature and time in the terms of the reference's Fig. 2 (Critical Temperature Switch, Section II.A). At each corner the model bench (benches/model.py) simulates the blocks it needs and fits the model from them in the same run:

- forced-VB DC sweeps of the loop with its neighbours give the two transfer curves, I1 (the M3 and M5 stack) and I2 (mirrored into VB by M1), with VP, on a 5 C grid from 10 to 110 C; the currents are interpolated in log between temperatures;
- a slow ramp of VB up and down gives the capacitance of VB with VN and VP riding on it, read again at the trimmed code and its first trip;
- one reset pulse gives its start, width and current;
- a DC sweep of the readout gives the VP at which VCMP crosses half the supply.

Points A and B are the crossings of the two curves, and the DC fold is where they meet. The model integrates C dVB/dt = I2 - I1 + Ireset through two periods and reads the comparator at the end of the last sample, as the transistor benches do, so it keeps the bistability, the reset's lift, the slow passage past the lost point A, and the sample. It runs cts_trim's search at the 85 C soak and finds its own trip of that code on the 1 C grid, which the bench holds against the transistors' reset-and-sample trip of the same code.

| Model bench, CI run of 8a3e655 | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trimmed code, model's trip, transistors' trip | 9, 85 C, 85 C | 8, 84 C, 84 C | 8, 84 C, 84 C |
| Code 0: DC fold, model's trip | 63.52 C, 70 C | 65.08 C, 72 C | 63.87 C, 71 C |
| Code 8: DC fold, model's trip | 76.09 C, 83 C | 77.34 C, 84 C | 76.84 C, 84 C |
| Code 15: DC fold, model's trip | 90.31 C, 97 C | 91.21 C, 98 C | 91.60 C, 99 C |

The trips of codes 0, 8 and 15 use the capacitance read at code 8 and the soak; the trimmed code's uses its own. The trim-yield record of 1,000 model chips a corner (`make yield`, doc/notes/model-yield.md, 2026-12-26) trims every chip to 83 to 85 C at each corner. The trim sweep uses the same model at every code, on a 2.5 C lattice of transfer curves around each code's fold and trip, with C read at codes 0, 7, 8 and 15 and bisecting each edge to 0.05 C (0.006 C at the carry).

doc/bistability.png: points A and B of the trimmed code at tt against temperature, from the model bench's curves of the CI run of 8a3e655, with the trip of the model and of the transistors. doc/period.png: the second period of the transistor runs one degree below and at the trip at tt, with the model's VB beside them (same run). Both are drawn by scripts/plot_model.py (`make plots`). doc/trim_yield.png: the trimmed trips of the 1,000 model chips at each corner, from that record, drawn by scripts/plot_model.py yield.

![Operating points of the loop](bistability.png)

![One period near the trip](period.png)

![Trim yield of model chips](trim_yield.png)

## Trim logic

cts_trim is checked in Icarus around 409 model chips (400 drawn from Eq. 10 of the reference with their units mismatched, 9 typed), with 1227 searches: the returned code against the exhaustive rule, HOT low while BUSY and while trim_start is high, code_load idle and during a search, a start held through reset and the 75 C power-up. The CI run found 0 failures. A reset test with every input unknown before and during rst_n found 0 unknown outputs. Through the stock OpenROAD flow on sg13g2_stdcell (flow/run.py), the routed block has 0 router and KLayout DRC markers, and its worst slack over the slow and fast corners with a 5% derate is 8.74 ns for setup and 0.117 ns for hold. The KLayout deck runs without its density rules, which the chip's fill decides.

## Trim procedure on the test floor

1. Power up with rst_n low, then release it. The code register holds 1111, the highest trip, and HOT stays low for the first two CLK edges, so a warm die does not hold the MCU in reset before the macro has a valid sample.
2. Soak the die at 85 C with CLK running at 10 kHz.
3. Raise trim_start and hold it. The search starts on the third CLK edge after it, raises BUSY, and tries one bit every two periods. HOT is low from the third CLK edge after trim_start rises, while BUSY is high and while trim_start stays high. Until that edge HOT can still follow the macro for up to 2.5 periods.
4. Wait for DONE, which rises at the eleventh CLK edge after trim_start rises (10 to 11 periods later). A test floor that times the search instead of watching DONE must allow twelve periods. Read CODE[3:0] and store it in the MCU's non-volatile memory.
5. Release trim_start only after the code is stored. HOT then follows the macro.
6. At every later power-up, after rst_n, drive code_in with the stored code and hold code_load high for two periods.

The search keeps, bit by bit from the top, each bit whose trial still reads hot at the soak: it returns the highest code whose trial reads hot at 85 C. A trial is sampled one period after its code is applied, so near the trip it can carry the previous trial's hot reading, and the trimmed trip can lie one degree above 85 C (84 to 86 C over the three corners and the 8 mismatch samples of the CI run of 8a3e655). Where no code reads hot it returns 0, and where every code does, 15.

## Layout

The core is drawn by layout/cts_core.py with the kit's PCells: the K units of M5 (base and array, one unit a device) and of M6 (one unit a finger) in point-mirrored rows with a dummy ring and a tie ring, and one row of the other devices below a wiring channel, with the mirror legs of M1 and M2 interdigitated, the follower's pair and load split ABBA, the T switches by group and M7's three strings side by side (doc/cts_core_layout.png, `make layout-png`). It is 494.9 um by 35.8 um, 17,707 um2, DRC clean with an LVS match (signoff/cts_core.toml).

![Core layout](cts_core_layout.png)

## Not yet characterised

The macro on the extracted core (signoff/pending, core_extracted).
