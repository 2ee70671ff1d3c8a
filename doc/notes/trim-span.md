# Trim span: trip at every code, the corner spread, and the array

The specification asks that at every corner the code with the lowest trip trips at or below 85 C (trim_span_low) and the code with the highest trip at or above 85 C (trim_span_high), with no step above 3 C (trim_step), also over 8 mismatch samples at tt. This note gives the measured curves, the spread against the span, every setting tried, and the choice.

## Method

benches/trimsweep.sp finds the trip of each code by DC solves of the whole macro held in its settle phase, at 1.2 V: at each temperature a 200 nA kick into VB leaves only point A, the kick is swept to zero, and VCMP reads hot if the loop fell to B. Bisection on [-40, 150] C gives each trip to 0.09 C (doc/notes/trimsweep-bistable.md). This is the fold of the loop. Reset and sample (the trip bench, whole macro with the logic) read hot about 6 C higher on this core, because near the fold the loop collapses more slowly than the 50 us settle phase: tt, code 10, DC 78.8 C, trip bench 85 C; ff_hot, code 15, DC 65.9 C, trip bench 72 C.

## Trip at every code, first-cut core

Dev runs `signoff sim signoff/cts.toml trimsweep --corner C --samples 0` of 2026-12-25, trips in C:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 57.9 | 60.0 | 62.1 | 64.3 | 66.4 | 68.5 | 70.5 | 72.6 | 74.7 | 76.7 | 78.8 | 80.8 | 82.9 | 85.0 | 87.1 | 89.2 |
| ss_cold | 71.0 | 73.3 | 75.6 | 77.8 | 80.1 | 82.4 | 84.6 | 86.8 | 89.0 | 91.4 | 93.7 | 96.0 | 98.3 | 100.7 | 103.1 | 105.7 |
| ff_hot | 25.9 | 28.7 | 31.3 | 34.0 | 36.6 | 39.3 | 41.9 | 44.5 | 47.2 | 49.8 | 52.5 | 55.1 | 57.8 | 60.5 | 63.2 | 65.9 |

Steps: 2.04 to 2.13 C at tt, 2.23 to 2.50 C at ss_cold, 2.60 to 2.78 C at ff_hot. Every code reads cool at -40 C at all three corners. doc/trim_span.png plots these curves with the 8 samples.

Over 8 mismatch samples at tt (dev run `signoff sim signoff/cts.toml trimsweep --corner tt --samples 8` of 2026-12-25, fixed seeds), trips in C, with each sample's smallest and largest step:

| Sample | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | Steps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sample 1 | 58.4 | 60.7 | 63.0 | 65.2 | 66.5 | 68.6 | 70.9 | 73.0 | 74.7 | 76.7 | 79.0 | 81.1 | 82.4 | 84.5 | 86.8 | 89.0 | 1.30 to 2.32 |
| sample 2 | 62.0 | 64.1 | 65.8 | 67.8 | 70.1 | 72.2 | 73.6 | 75.7 | 78.4 | 80.3 | 81.8 | 83.9 | 86.2 | 88.3 | 89.8 | 91.9 | 1.48 to 2.69 |
| sample 3 | 60.1 | 62.6 | 64.2 | 66.7 | 67.8 | 70.3 | 71.7 | 74.2 | 76.7 | 79.3 | 80.7 | 83.3 | 84.3 | 86.9 | 88.4 | 91.1 | 1.02 to 2.69 |
| sample 4 | 58.2 | 60.2 | 63.1 | 65.0 | 67.3 | 69.2 | 72.1 | 74.0 | 74.0 | 75.9 | 78.8 | 80.6 | 82.9 | 84.8 | 87.7 | 89.7 | 0.00 to 2.97 |
| sample 5 | 53.6 | 56.1 | 58.4 | 60.8 | 63.3 | 65.7 | 67.9 | 70.2 | 71.0 | 73.3 | 75.4 | 77.8 | 80.3 | 82.7 | 84.9 | 87.4 | 0.74 to 2.50 |
| sample 6 | 54.7 | 56.9 | 59.0 | 61.1 | 63.3 | 65.3 | 67.2 | 69.3 | 72.0 | 74.0 | 76.0 | 78.0 | 80.0 | 82.1 | 84.0 | 86.2 | 1.95 to 2.69 |
| sample 7 | 48.3 | 50.9 | 53.8 | 56.4 | 58.7 | 61.2 | 64.0 | 66.5 | 66.0 | 68.4 | 71.0 | 73.5 | 75.6 | 78.0 | 80.8 | 83.3 | -0.46 to 2.88 |
| sample 8 | 62.1 | 64.3 | 66.7 | 68.7 | 69.3 | 71.3 | 73.7 | 75.8 | 75.8 | 77.7 | 80.1 | 82.2 | 82.7 | 84.8 | 87.3 | 89.4 | 0.00 to 2.50 |

Over the samples the middle code's trip has a sigma of 3.88 C (untrimmed_sigma), the largest step is 2.97 C (trim_step_mismatch, met), and the highest code trips at 83.3 C in sample 7 (trim_span_high_mismatch, missed: at least 85 C). The carry step, code 7 to 8, where the group of eight units replaces the seven smaller ones, is the weakest: 2.1 C nominal, but -0.5 C in sample 7 and 0.0 C in samples 4 and 8, so the code is not monotonic there in every chip. R4's concern holds for the small end as well as the large one; its units are not yet sized for the carry step's mismatch.

## Spread against span

At the middle code the trip is 89.0 C at ss_cold, 74.7 C at tt and 47.2 C at ff_hot: a spread of 41.8 C, of which 27.5 C lies between tt and ff. The code covers 31.3 C at tt, 34.7 C at ss_cold and 40.1 C at ff_hot. Both span rows hold at every corner only if the lowest trip at ss (71.0 C) is at or below the highest trip at ff (65.9 C): it is 5.1 C above it, before mismatch, margins and the DC-to-transient offset. Shifting the window up until ff's highest code reaches 85 C (19.1 C) would put ss's lowest code at 90.1 C. Fifteen steps of at most 3 C span 45 C; the spread at code 0 alone is 45.1 C. So no placement of the window and no array of this core meets trim_span_high at ff_hot while trim_span_low holds at ss_cold, and the trimmed trip at ff_hot stays at code 15 (72 C by the trip bench).

The architecture's estimate (25 to 45 C of spread, from about 0.6 C per mV and a 40 to 70 mV threshold shift) holds at the top of its range here; the ff side is the wider one.

## Settings tried

Each setting below is the core typed out by scripts/gen_core.py with the given NAME=VALUE overrides, in the committed macro, with the trip of codes 0, 8 and 15 found by the same kick-and-bisection method to 150/2^11 C (scratch script, dev runs of 2026-12-25; not committed). Current: supply current of the whole macro in its settle phase at 27 C, tt, code 8 (no reset), where measured. Spread: ss minus ff at code 8. Fit: ff code 15 minus ss code 0, which must be at least 0 for both span rows to hold.

| Setting | ss 0/8/15 | tt 0/8/15 | ff 0/8/15 | Spread | Fit | Current |
|---|---|---|---|---|---|---|
| first cut (M7 4 x 2 x 0.15u/6u, 28 base, M6 9 x 10 units, M3 1.5u) | 71.0/89.1/105.7 | 57.9/74.6/89.3 | 25.9/47.2/65.9 | 41.9 | -5.1 | 0.40 uA |
| M7_LENGTH=12u M7_STRINGS=8 (same W/L) | 81.4/99.5/115.1 | 63.9/80.2/94.3 | 27.9/49.3/68.1 | 50.2 | -13.3 | |
| M7_LENGTH=3u M7_STRINGS=2 | 57.9/76.1/93.6 | 49.6/67.0/82.4 | 22.6/43.9/62.6 | 32.2 | 4.7 | |
| M7 1 x 2 x 0.15u/1.5u | 40.2/58.7/76.9 | 37.4/55.6/72.0 | 17.0/38.5/57.3 | 20.1 | 17.1 | |
| M7 1 x 3 x 0.15u/1u | 26.4/44.8/63.3 | 26.7/45.4/62.5 | 11.6/33.3/52.2 | 11.5 | 25.8 | |
| M7 1 x 4 x 0.15u/0.75u | 14.1/32.2/50.8 | 16.6/35.4/53.1 | 5.9/27.8/46.9 | 4.4 | 32.8 | |
| UNIT_SERIES=4 M7_LENGTH=8u M3_WIDTH=1.125u (power attempt 1) | 77.3/94.8/110.0 | 59.0/75.4/89.1 | 22.3/44.0/62.9 | 50.8 | -14.4 | 0.34 uA |
| M7_WIDTH=0.3u | 114.2/134.8/150.0 | 84.4/104.0/123.9 | 44.1/66.9/89.6 | 67.9 | -24.6 | |
| M3_WIDTH=3u | 44.2/62.3/78.9 | 36.6/53.9/68.6 | 14.9/34.6/51.8 | 27.8 | 7.6 | |
| M3_WIDTH=0.75u | 99.2/116.7/132.7 | 76.3/93.0/107.2 | 34.0/56.6/82.0 | 60.1 | -17.2 | |
| BASE_UNITS=20 | 89.8/109.6/130.7 | 73.4/91.3/109.4 | 39.3/60.7/81.8 | 48.9 | -8.0 | |
| BASE_UNITS=36 | 52.4/70.9/86.3 | 42.3/60.2/73.9 | 13.0/36.3/56.0 | 34.6 | 3.6 | |
| UNIT_WIDTH=1u (M5 only; M6 stayed 0.5u) | 0.1/0.1/24.2 | 0.1/17.9/47.9 | 0.1/25.4/49.3 | | | |
| M7 1 x 2 x 0.15u/1.5u, BASE_UNITS=16 | 68.8/93.3/123.6 | 63.3/85.0/109.9 | 38.2/61.2/86.3 | 32.2 | 17.5 | |
| M7 1 x 3 x 0.15u/1u, M6_DEVICES=18 | 58.3/72.7/88.7 | 57.9/71.6/85.8 | 41.5/56.8/72.1 | 16.0 | 13.8 | |
| M7 1 x 3 x 0.15u/1u, M6_DEVICES=18, BASE_UNITS=20 | 72.9/91.7/115.4 | 71.2/88.1/107.9 | 51.9/69.3/88.9 | 22.4 | 16.0 | |
| M7 4 x 12 x 0.15u/1u, M6_DEVICES=18, BASE_UNITS=20 | 72.8/91.7/115.3 | 71.1/88.0/107.9 | 51.7/69.2/88.8 | 22.5 | 16.0 | |
| M7 4 x 12 x 0.15u/1u, M6_DEVICES=22, BASE_UNITS=24, M3_WIDTH=1.25u (setting B) | 80.4/97.2/116.9 | 77.6/92.5/109.1 | 56.7/72.7/89.7 | 24.5 | 9.3 | 1.00 uA |
| setting B with M7_SERIES=16, M3_WIDTH=0.75u | 81.8/98.1/116.6 | 76.0/90.3/105.6 | 51.5/67.6/84.2 | 30.5 | 2.4 | 0.73 uA |
| setting B with M7_SERIES=24, M3_WIDTH=0.75u | 50.4/64.5/79.2 | 47.5/60.7/74.1 | 30.0/45.3/60.5 | 19.1 | 10.1 | |
| setting B with UNIT_WIDTH=0.25u, M7_STRINGS=2 | 54.9/68.4/83.9 | 43.3/56.5/70.8 | 21.8/37.1/52.7 | 31.3 | -2.2 | 0.35 uA |
| setting B with UNIT_WIDTH=0.35u UNIT_LENGTH=7u | 88.5/104.9/124.0 | 78.7/93.4/109.6 | 54.2/70.2/87.3 | 34.7 | -1.2 | 1.03 uA |
| setting B with UNIT_LENGTH=5u | 70.7/84.7/100.6 | 66.0/79.2/93.3 | 48.2/62.8/77.9 | 21.9 | 7.2 | 0.71 uA |
| setting B with UNIT_LENGTH=5u, M6_DEVICES=28 | 76.9/90.5/106.1 | 72.0/84.7/98.4 | 54.1/67.9/82.4 | 22.6 | 5.5 | 0.85 uA |
| M7 4 x 12 x 0.15u/1u, M6_DEVICES=26, BASE_UNITS=28, M3_WIDTH=1.15u | 83.0/97.8/114.5 | 80.0/93.1/107.2 | 58.9/73.5/88.7 | 24.2 | 5.7 | 1.00 uA |

What they show:

1. M7's length sets most of the spread. From 6u to 0.75u (at the same W/L) the spread at code 8 falls from 41.9 to 4.4 C: the short device's larger threshold shift between corners cancels the shift of M3 plus M5 in the trip, as M7's narrow width already did in part (doc/notes/core-corner-spread.md). It also lowers the whole window, by 39 C at tt.
2. Everything that lifts the window back lifts the spread with it: a narrower M3 by about 1 C per C of trip, a wider M7 by about 0.9, fewer base units by about 0.4 (and larger steps), more M6 units by about 0.2 to 0.4 (and more gate area on VN and more loop current).
3. Setting B is the best DC fit found: both span rows hold at all three corners with 4.6 C to spare at each end. Its full trim sweep (dev runs of the bench's kick method on [0, 150] C, same date) gave tt 77.6 to 109.1 C, ss_cold 80.4 to 116.9 C, ff_hot 56.7 to 89.7 C, but a largest step of 3.22 C at ss_cold (code 14 to 15), over the 3 C limit: with 24 base units the last unit is a larger share of M5. Its trip bench runs then gave tt code 0, trip 89 C; ff_hot code 10, trip 85 C; ss_cold code 0, trip 93 C (over 90 C). Reset and sample read hot 11 to 13 C above its DC fold, against 6 C for the first cut: 220 M6 units put about 3900 um2 of gate on VN (first cut: about 2000 um2), and the loop, slewing that near the fold, has not collapsed by the end of the settle phase. It also draws 2.5 times the first cut's current, with the power row already missed at 0.65 uA.
4. Halving the units' gate area (0.5u/5u) kept the spread near 22 C and cut the current to 0.71 uA, but lowered the window; lifting it back with M6 units left a fit of only 5.5 C, with the DC-to-transient offset still to cover.
5. Narrower units (0.35u, 0.25u) widen the spread again: their narrow-width threshold shift adds to that of M3 and M5. M5 and M6 must share one unit: M5 at 1u against M6 at 0.5u broke the loop at every corner.

## Choice

The first-cut core stays: M7 of four strings of two 0.15u/6u, the binary array on the M5 side (one instance per unit, 28 base units), M6 of 90 units, M3 1.5u. Its steps are more even than setting B's (2.0 to 2.8 C against 1.7 to 3.2 C), its loop collapses faster near the fold (6 C of DC-to-transient offset against 11 to 13 C), and it draws 0.40 uA against 1.00 uA. It meets the span rows at tt and ss_cold and misses trim_span_high at ff_hot (65.9 C), and with it the trimmed trip at ff_hot (72 C), the power-up at 75 C at ff_hot, and the supply shift at ff_hot (7 C, measured at code 15 far below 85 C). Setting B moves the miss to ss_cold (trip 93 C) and to trim_step at ss_cold, and doubles the current; it is not taken.

These rows stay pending with their best figures (signoff/pending). The analysis above and the attempts recorded here (M7 length, M7 width, M3 width, base count, M6 count, unit geometry, and setting B with its full sweep and trip runs) show them out of reach for this core at this power. What has not been tried: a split array (units moved from M5 to M6 with the code) to even out the steps so that fewer base units can span more; a faster collapse near the fold (less gate area on VN, or a longer settle phase against a shorter reset); judging the span on the reset-and-sample trip rather than the DC fold.

## Second round: M7 of short units, and the ff mechanism

The core's spread was measured again with M7 as one string of short minimum-width units and M3 as a stack of 1.5u/10u devices, as the revised plan asks, before anything else was sized. Fold temperatures of codes 0/8/15 at 1.2 V, from `scripts/core_scan.py fold` (core alone, ideal code levels, 4 C grid, 2026-12-25). The first cut reads 70/90/106 C at ss, 58/74/90 C at tt and 26/46/66 C at ff in the same scan, within 2 C of the trim sweep above.

| Attempt | M7 | M3 | ss 0/8/15 | tt 0/8/15 | ff 0/8/15 | Spread at 8 |
|---|---|---|---|---|---|---|
| 1 | 4 x 0.15u/0.75u | 2 in series | 34/58/78 | 38/58/78 | 18/42/62 | 16 |
| 2 | 4 x 0.15u/0.75u | 3 in series | 50/74/102 | 50/74/94 | 26/50/74 | 24 |
| 3 | 4 x 0.15u/0.75u | 4 in series | 66/90/118 | 62/86/106 | 30/58/78 | 32 |

Code 8 alone, M3 in series as given:

| Attempt | M7 | M3 3 / 4 / 5 in series, ss | tt | ff |
|---|---|---|---|---|
| 4 | 6 x 0.15u/0.5u | 50/66/82 | 54/66/78 | 42/46/54 |
| 5 | 9 x 0.15u/0.35u | 14/30/42 | 22/38/50 | 22/30/38 |
| 6 | 12 x 0.15u/0.25u | -22/-10/2 | -14/-2/10 | -6/6/14 |

Each lever that lifts the window from attempt 5's base (ss 14, tt 22, ff 22 C at code 8) lifts ff by about two thirds of tt. Two strings of M7 gave 102/98/74 C, K raised by M6_DEVICES=18 gave 58/66/54 C, BASE_UNITS=14 gave 78/82/62 C, and five units in M7's string in place of nine gave 82/86/62 C (ss/tt/ff). A shorter M7 lowers ss more than ff, but the lift needed to bring the window back to 85 C then adds the gap again. Every combination we tried ends 20 to 28 C apart between tt and ff at a tt trip near 85 C. The spread budget is 17 C.

The reason is in doc/notes/core-switch-leakage.md. The collapse of this core is made by the code switches' leakage into VN, which grows about tenfold from tt to ff. With switches that leak ten times less, no code of the first cut or of attempt 2 folds between -40 and 150 C at tt or ff. Sizing M7 and M3 against the corners is therefore not the next step. The collapse mechanism has to be designed first, and that is an architecture change for review. trim_span_high and the trimmed trip at ff_hot stay pending with the first cut's figures. These three attempts, the six above and the analysis are the record asked for before those rows can be called out of reach.

## Third round: a fold without leakage

The transfer-curve scan (`scripts/core_scan.py transfer`) shows what the intrinsic loop lacks. With quiet switches, M5's diode leaves saturation at low VB, so I1 falls as steeply as I2 and there is no point B. Three changes give the loop its own fold: a weak M5 (long units, so VN stays above 4 UT at the knee), a strong M3 (wide, so VB is mostly VGS5) and an M7 of 0.3u (the 0.15u device's threshold is too low at ff for M7 ever to leave strong inversion). All runs below use quiet switches (SWITCH_LENGTH=10u, SWITCH_ON_WIDTH=0.15u) and one M7 string, with `scripts/core_scan.py fold` (2026-12-25).

Code 8 alone, fold at ss/tt/ff in C, 0.5u units unless named:

| M7 | Units | M3 1.5u | M3 3u | M3 6u |
|---|---|---|---|---|
| 4 x 0.15u/0.75u | 9 x 0.5u/10u | 82/98/none | 46/66/none | 14/34/none |
| 3 x 0.15u/1u | 9 x 0.5u/10u | 94/110/none | 62/78/none | 30/46/none |
| 4 x 0.3u/0.75u | 3 x 0.5u/10u | 82/78/none | 46/46/58 | 14/14/22 |
| 4 x 0.3u/0.75u | 6 x 0.5u/10u | 122/114/none | 82/74/none | 42/38/46 |
| 4 x 0.3u/0.75u | 9 x 0.5u/10u | none/none/126 | 110/102/94 | 66/62/62 |
| 4 x 0.3u/0.75u | 5 x 0.3u/10u | | 102/86/78 | 62/50/42 |
| 6 x 0.3u/0.5u | 5 x 0.3u/10u | | | 50/38/38 (M3 4.5u) |

An M7 of 0.3u with weak units folds at every corner, and its code-8 spread falls to 4 to 16 C. The K array is then far more sensitive, though. Codes 0/8/15 of the best settings, in C:

| Setting | ss | tt | ff |
|---|---|---|---|
| M7 4 x 0.3u/0.75u, units 9 x 0.5u/10u, M3 4u | 58/90/146 | 46/86/134 | 30/82/118 |
| M7 6 x 0.3u/0.5u, units 5 x 0.3u/10u, M3 2.5u | 50/90/none | 34/74/130 | 10/66/114 |
| the same with the array on M6 (ARRAY_SIDE=m6, 36 M5 units, 80 M6 units, M3 2.5u) | 62/74/82 | 30/42/50 | -14/-2/6 |

With the array on M5 the codes span 80 to 100 C (steps near 6 C, against 3 C at most), and the spread is three times larger at the ends than at code 8. With the array on M6 the steps fall to 1.3 C, but the spread grows to 76 C. We have not yet found a setting that meets the span, the step and the spread together. Its trip also moves about 1.7 C per mV of M3's gate voltage, so M7 will need many more units for matching (design review R17). The first-cut core stays in the macro until such a setting is found and checked at the three corners, with mismatch and by reset and sample.

## Fourth round: the switches' leakage at ff, and the fold without it

The third round's best setting (setting A below: M7 one string of 4 x 0.3u/0.75u, units 9 x 0.5u/10u, M3 4u, switches 0.15u/10u) was taken further, and then the switches were looked at on their own. Runs of `scripts/core_scan.py fold` on the 4 C grid and DC decks of single devices, 2026-12-25.

Array units lighter than the base units (ARRAY_UNIT_SERIES, so an array unit carries 9/22 or 9/18 of a base unit) shrink the span, but not the spread. Codes 0/8/15 in C:

| Setting | ss | tt | ff |
|---|---|---|---|
| A | 58/90/146 | 46/86/134 | 30/82/118 |
| A, array units 22 in series | 94/118/146 | 82/106/134 | 62/90/118 |
| A, array units 18 in series | 86/114/146 | 74/102/134 | 54/90/118 |
| A, array units 22 in series, M7 4 strings of 16 | 94/118/146 | 82/106/130 | 62/90/118 |

Setting A's loop at ff, code 8, has no clean fold. Its current falls from 255 nA at 72 C through 185, 95 and 25 nA to a state that holds 10 to 16 nA, with VB at 0.08 to 0.13 V, up to 136 C. A DC probe of that state at 88 C shows why: each off switch passes 1.1 to 1.5 nA, about 20 nA in all, more than the 16 nA in the loop.

The leakage of one lv NMOS at VGS = 0 and VDS = 0.2 V, 88 C, in nA:

| Device | tt | ff |
|---|---|---|
| 0.15u/10u | 0.26 | 1.61 |
| 0.3u/10u | 0.31 | 1.18 |
| 0.5u/10u | 0.43 | 1.30 |
| 1u/10u | 0.79 | 1.99 |
| 2u/10u | 1.72 | 3.92 |
| 0.5u/20u | 0.29 | 0.79 |
| two 0.5u/10u in series | 0.21 | 0.63 |

The leakage falls by only about a third for each doubling of length or stacking, and grows less than in proportion to width. A narrow device moves most between corners (6.1 times from tt to ff at 0.15u, 2.3 times at 2u). No size of lv switch brings fifteen of them far below 10 nA at ff and 88 C, which is the loop's own current near the fold at the power budget.

With the switches simulated at ss and the rest of setting A at ff (`GROUP_CORNER=switch_on+switch_short:ss`), the ff loop folds cleanly, but at 22 C for code 8 (301 nA at -40 C, 65 nA at 20 C, 0.4 nA from 24 C). Code 0 does not fold in -40 to 150 C and code 15 folds at 118 C. The third round's ff folds near 82 C were therefore held up by the switches' leakage, and the intrinsic fold of setting A at ff lies about 60 C below tt.

Wide switches on the first cut (both switches 2u/10u, 1u/10u or 2u/20u) fold only at code 0 (54/42/30, 62/54/42 and 58/50/38 C at ss/tt/ff); codes 8 and 15 do not fold in range. Setting A also draws 0.82 uA in each branch at 36 C at tt, seven times the loop's budget.

## Where the span rows stand

Four rounds of sizing (more than thirty settings, each at ss, tt and ff, in the tables above) found no core of this architecture whose spread fits the code at the power budget. The first cut's fold is made by the array switches' leakage into VN, which is ten times larger at ff. The reference's own fold, reached with quiet switches, lies 60 C lower at ff than at tt in setting A, so it spreads more, not less. At the loop's currents near the fold (tens of nA), no lv switch leaks little enough at ff and 85 C to leave the fold to the loop. The rows that follow from the span at ff_hot (trip, trim_span_high, supply, powerup_75c, fold_code15) and the 3-sigma span rows stay pending with the first cut's figures, and we count them out of reach for this architecture. A core that keeps its trim switches off VN, or switches with a negative gate drive when off, would be a change of architecture and needs its own review.
