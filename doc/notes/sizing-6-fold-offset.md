# Sizing round 6: the guarded core within 10 C of its fold

The guarded core of the review's plan (setting C with four M7 strings of 32, M3 as two strings of two and 27 M6 units) trimmed to 84 to 86 C at every corner, but its reset-and-sample trips lay 24 to 31 C above its DC folds. The trimmed code then had no point A at 70 C, where the locked row loop_floor reads the loop. This round cut the capacitance that VB carries near the fold until the offset fell well inside the 10 C that the architecture budgets (its sections The trip of a code and Budgets), and then lifted the window back to 85 C with K.

## Where the capacitance sits

The capacitance of VB that the model integrates is gate area, seen through how far VN and VP move with VB. `scripts/cap_breakdown.py` reads it from one operating point and two AC runs at 100 Hz. It weights the charge that each device group moves on VB, VN and VP by the share of that charge which VB has to supply (all of it on VB, about two thirds on VN, and all of it on VP through the mirror). Near the fold at tt, 80 C and VB 0.40 to 0.45 V, the breakdown in pF was (`scripts/cap_breakdown.py tt 80 CODE VB`, 2026-12-25; the chosen core K1 reads 1.17 pF in all at code 11):

| Group | Node | Starting core (code 7) | Candidate H1 below (code 13) |
|---|---|---|---|
| K array units | VN | 0.838 | 0.067 |
| readout copies of M2 | VP | 0.289 (seven) | 0.106 (two) |
| M6 | VN | 0.257 | 0.132 |
| mirror M1/M2 | VP and VB | 0.248 | 0.318 |
| M7 | VB | 0.160 | 0.163 |
| M5 base units | VN | 0.154 | 0.025 |
| M3 | VB and VN | 0.088 | 0.111 |
| M4 | VB and VP | 0.044 | 0.057 |
| named groups, all | | 2.085 of 2.125 | 0.983 of 1.080 |

The starting core's 16-device array units were 40% of it. VN moves 0.39 V a volt of VB there and VP -0.46 V.

## Offset against capacitance

Each candidate below was typed out by `scripts/gen_core.py` with the settings given, in a scratch copy of the project, and run through the model bench (`signoff sim signoff/cts.toml model --corner C --samples 0`, 2026-12-25). The offset is the model's reset-and-sample trip of code 0 less its DC fold, both from the same block simulations, and C is the model's capacitance of VB at 0.4 V (code 8 at the soak). All but the starting core have cts_output's two copies and a sink of one sixth of a unit. G1 to G3 still had ground switches of 1u (doc/notes/core-ground-switch-length.md). The current is one loop branch (the M2 legs) at tt, 27 C and code 8, from a DC solve of the core alone.

| Candidate | Settings against the starting core | Devices | C, tt | Code 0 fold, ss / tt / ff | Offset, ss / tt / ff | Trimmed code, ss / tt / ff | Branch current |
|---|---|---|---|---|---|---|---|
| start | 27 M6 units of three 0.5u/10u, array units of 16 | 533 | 2.264 pF | 48.2 / 43.7 / 42.0 C | 31 / 28 / 24 C | 3 / 7 / 11 | 55 nA |
| B | 5u devices, two copies | 533 | 1.205 pF | 41.5 / 33.3 / 28.1 C | 13 / 11 / 9 C | 15 / 15 / 15 | 36 nA |
| C | B, six M7 strings | 597 | 1.437 pF | 69.7 / 62.8 / 63.8 C | 18 / 17 / 15 C | 0 / 3 / 3 | 108 nA |
| D | B, 46 M6 units | 590 | 1.325 pF | 74.8 / 66.9 / 61.8 C | 11 / 10 / 9 C | 0 / 6 / 11 | 119 nA |
| E | D, M7 0.16u | 590 | 1.269 pF | 67.0 / 62.2 / 61.0 C | 10 / 10 / 9 C | 7 / 11 / 13 | 94 nA |
| F | single 0.5u/15u units, array units of five, 56 M6 units | 321 | not run | 57.5 / not run / 55.2 C | 9 / not run / 9 C | 15 / not run / 15 | 122 nA |
| G1 | single 0.5u/15u units, array units of three, 65 M6 units | 300 | 1.238 pF | 53.3 / 50.8 / 50.7 C | 8 / 8 / 8 C | 13 / 13 / 13 | 128 nA |
| G2 | single 0.5u/10u units, array units of three, 79 M6 units | 314 | 1.092 pF | 54.9 / 50.4 / 47.9 C | 5 / 6 / 6 C | 14 / 15 / 15 | 132 nA |
| G3 | G1, mirror and copies 8u | 300 | 0.949 pF | 53.5 / 51.2 / 51.2 C | 6 / 5 / 6 C | 13 / 14 / 14 | 130 nA |
| H1 | G2, 88 M6 units, ground switches 0.13u | 323 | 1.112 pF | 58.4 / 54.0 / 51.5 C | 6 / 5 / 6 C | 13 / 15 / 15 | 149 nA |
| H2 | H1, mirror and copies 12u | 323 | 0.948 pF | 58.5 / 54.1 / 51.7 C | 4 / 4 / 4 C | 13 / 15 / 15 | 150 nA |
| I1 | H1, 118 M6 units | 353 | 1.172 pF | 67.4 / 63.0 / 60.3 C | 5 / 5 / 5 C | 8 / 11 / 12 | 202 nA |
| I2 | I1, mirror and copies 12u | 353 | 1.001 pF | 67.6 / not run / 60.6 C | 3 / not run / 4 C | 9 / 11 / 12 | 202 nA |
| J1 | I1 with beta3, beta5, beta6 and beta7 at three quarters: three M7 strings, 0.5u/13.3u units, M3 of 17.3u | 321 | 1.149 pF | 55.6 / 53.8 / 53.9 C | 6 / 6 / 6 C | 14 / 14 / 14 | 135 nA |
| J2 | I1 at two thirds: three M7 strings of 36, 0.5u/15u units, M3 of 19.5u | 333 | 1.202 pF | not run / 50.2 / 51.3 C | not run / 8 / 8 C | not run / 15 / 14 | not run |
| K1 | J1, 150 M6 units | 353 | 1.214 pF | 62.0 / 60.4 / 60.4 C | 6 / 6 / 7 C | 11 / 11 / 11 | 167 nA |
| K2 | J2, 175 M6 units | 390 | 1.324 pF | not run / 60.7 / 61.8 C | not run / 7 / 7 C | not run / 10 / 9 | 162 nA |

F's model bench at tt stopped on its reset run (doc/notes/sample-reset-timestep.md), and the runs marked "not run" were stopped once the candidate had been judged. The model's trips are on the 1 C grid, so each offset is good to about 1 C.

What the table shows:

- The offset follows the square of C. At tt it is 5.3 to 5.7 C per pF squared on the starting core, D, G1 and G3, 4.7 on G2 and 7.4 on B, as a passage past the ghost of a lost fixed point should, whose time goes as C over the square root of the loop's distance from the fold.
- More M7 strings (C) raised the current but added 0.23 pF of gate on VB in strong inversion, and lifted the window 30 C, where the fold is gentler. The offset grew from 11 to 17 C at tt, so M7 is not a lever for the offset.
- The array units carried most of the capacitance. An array unit of three devices in place of sixteen weighs a third of a base unit in place of three sixteenths, which cuts the array's gate to a fifth for about 1.8 times the step.
- Single 0.5u/15u or 0.5u/10u units in place of three 5u devices in series keep the area and W/L but take the long device's threshold shift (81 or 86 mV from ss to ff at 85 C against 93 mV at 5u, doc/notes/sizing-levers.md). The code-0 spread fell from 13 C (B, D) to 2.6 C (G1) and 7 C (G2).
- K through M6 lifts the window by about 33 C per unit of ln K and every corner alike, and adds little gate (5 um2 a unit).
- A shorter mirror takes another 1 to 2 C off (H2, I2, G3) at the cost of the mirror's matching, the larger part of the trip's sigma at 4u (doc/notes/core-mismatch-groups.md). It was not needed.

## Choice

I1 met the offset with room to spare but drew 0.610 uA at tt and 27 C (power bench, trimmed code 10), over the row's 0.6 uA (doc/notes/power-guarded-core.md). Scaling the betas of M3, M5, M6 and M7 together keeps the fold's ratios, so J1 and J2 kept the window's shape at three quarters and two thirds of the current, with the window lower by the longer units' lower threshold. K then lifted it back.

K1 is the core: single 0.5u/13.3u units, 11 base units, array units of three, 150 M6 units (typed as 15 devices of ten fingers, the same current in fewer devices), the 16u mirror, M7 as three strings of 32 0.18u/0.75u, M3 as two strings of two 0.6u/17.3u, and 0.13u ground switches, 353 devices. Its model offset is 6 to 7 C at every corner, within the 10 C budget, the search puts code 11 at all three corners, and the code-0 spread is 1.6 C. J2's shape needed more M6 units for the same lift and gave a larger offset (K2). The readout then went to three copies against 3/5 of a unit, since the sixth-unit sink ran under the bias floor (doc/notes/output-sink-floor.md), and the reset injector to 12 units (doc/notes/core-follower-tail-timestep.md); the trip bench's offsets on the final core are in the README.
