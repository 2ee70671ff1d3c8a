# Over-temperature trip macro: datasheet

IHP SG13G2, sg13_lv devices. Supply 1.08 to 1.32 V, -40 to 105 C. Figures are from schematic simulation unless stated; each names its run. Open items are in signoff/pending and in the README's table of results.

## Function

The macro raises HOT when the die is above its trimmed trip (80 to 90 C specified, trimmed at an 85 C soak). Its core is a critical temperature switch (Hagiwara et al., Critical Temperature Switch, Section II): a beta-multiplier loop in subthreshold whose MOS resistor M7 leaves strong inversion at the trip, so the loop loses its operating point A and collapses to zero current (point B). Every CLK period (10 kHz) a short current-limited reset pulse lifts the loop, which then settles for about 95 us. A comparator reads the loop current through seven copies of one mirror leg on VP against a sink mirrored from the bias reference, and its output is sampled onto a cap_cmim hold capacitor at the next rising edge. A current-limited inverter and a kit inverter give HOTR, high when hot. The trim logic cts_trim registers HOTR into HOT, runs the successive-approximation search of the 4-bit code and holds the code register.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | Analog supply, 1.08 to 1.32 V; the power figure is measured on it alone |
| VDD | supply | Logic supply (cts_trim, code buffers, the kit inverter), same level as VDDA |
| VSS | ground | |
| CLK | in | 10 kHz, 50% duty. Each period starts at the rising edge: sample (about 2 us), then a reset pulse (1.8 to 2.8 us), then the loop settles for the rest of the period |
| rst_n | in | Power-on reset, asynchronous, active low. Sets CODE to 1111 (the highest trip), clears BUSY and DONE, holds HOT low |
| trim_start | in | Raised by the test floor to start the search. It passes a two-stage synchroniser, so HOT goes low from the third CLK edge after it rises and stays low while it is high |
| code_load | in | Level: while high and the search is idle, code_in is written into the code register at each CLK edge; hold it for two periods |
| code_in[3:0] | in | Stored code from the MCU's non-volatile memory |
| HOT | out | High when the die is above the trip. Low while BUSY or trim_start is high, and for the first two CLK edges after rst_n, until HOTR holds a valid sample |
| CODE[3:0] | out | The code applied to the core; read by the test floor after DONE |
| BUSY | out | High during the search (eight periods) |
| DONE | out | High from the end of a search until the next search or rst_n |

## Main characteristics

Schematic figures from the `signoff run` inside `.ci/run` on a clean clone of commit fb8aee9 (2026-12-25), at 1.2 V unless stated. The core's layout is signed off alone (signoff/cts_core.toml). The macro figures are not yet from its extraction.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Trimmed trip (reset and sample, 1 C grid), code chosen | 85 C, code 7 | 89 C, code 0 | 75 C, code 15 (missed) | 80 to 90 C |
| Trimmed trip over 8 mismatch samples | 83 to 86 C | | | 80 to 90 C |
| HOT held up to | 105 C | 105 C | 105 C | at least 105 C |
| Trip, code 0 to code 15 (trim sweep, DC fold) | 57.3 to 88.5 C | 71.0 to 105.1 C | 25.0 to 65.1 C | code 15 at least 85 C, code 0 at most 85 C |
| Largest step between codes | 2.16 C | 2.55 C | 2.78 C | at most 3 C |
| Middle-code trip, sigma over 8 samples | 2.45 C | | | |
| Trip shift, 1.08 V to 1.32 V | 3 C | 0 C | 13 C (missed) | at most 3 C |
| Reset-and-sample trip above the DC fold | 13.03 C | 17.91 C | 9.84 C | at most 2 C (design budget) |
| Reads cool after start with VB at 0 V, 70 C | 101.49 us | 101.45 us | 101.47 us | at most 200 us |
| Average VDDA current, 27 C | 0.4602 uA | | | at most 0.6 uA (tt only) |
| Reset pulse width | 2.47 us | 2.84 us | 2.05 us | at most 5 us |
| Bias settled after a supply ramp from zero | 6.43 us | 8.05 us | 3.85 us | at most 100 us |
| Core area (drawn, bounding box) | 15,692 um2 | | | |

Of the 0.4602 uA at tt, the core draws 305 nA, the output 61 nA, the bias 72 nA and the sample block 23 nA (power bench of the same run).

![Core layout](cts_core_layout.png)

doc/trim_span.png: trip against code at the three corners and over 8 mismatch samples at tt (trim sweep, DC fold; reset and sample read 10 to 18 C higher), drawn by `make plots` (scripts/plot_trim_span.py) from the trim sweep runs of the same CI run of fb8aee9. Over the same 8 samples the trimmed trip (trip bench) lies between 83 and 86 C.

![Trip against code](trim_span.png)

## Trim procedure on the test floor

1. Power up with rst_n low, then release it. The code register holds 1111, the highest trip, and HOT stays low for the first two CLK edges, so a warm die does not hold the MCU in reset before the macro has a valid sample.
2. Soak the die at 85 C with CLK running at 10 kHz.
3. Raise trim_start and hold it. The search starts on the third CLK edge after it, raises BUSY, and tries one bit every two periods. HOT is low from the third CLK edge after trim_start rises, while BUSY is high and while trim_start stays high. Until that edge HOT can still follow the macro for up to 2.5 periods.
4. Wait for DONE, which rises at the eleventh CLK edge after trim_start rises (10 to 11 periods later). A test floor that times the search instead of watching DONE must allow twelve periods. Read CODE[3:0] and store it in the MCU's non-volatile memory.
5. Release trim_start only after the code is stored. HOT then follows the macro.
6. At every later power-up, after rst_n, drive code_in with the stored code and hold code_load high for two periods.

The search keeps, bit by bit from the top, each bit whose trial still reads hot at the soak: it returns the code with the highest trip that reads hot at 85 C, so the trimmed trip lies one step or less below 85 C. Where no code reads hot it returns 0, and where every code does, 15.

## Not yet characterised

The macro on the extracted core, the real-number model and its yield, and the logic's routed timing. See signoff/pending.
