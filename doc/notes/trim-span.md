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

A run with the switches simulated at ss (`GROUP_CORNER=switch_on+switch_short:ss`) and the rest at ff gave a clean fold of code 8 at 22 C, but its array units were typed with the generator's default of three devices in series against base units of nine, so it was not setting A. Setting A itself, with its switches at ss, folds at 34/70/118 C at ff against 46/82/134 C at tt (fifth round below). The switches' leakage had held ff code 8 up by 12 C, and setting A's own fold spreads 20 to 28 C.

Wide switches on the first cut (both switches 2u/10u, 1u/10u or 2u/20u) fold only at code 0 (54/42/30, 62/54/42 and 58/50/38 C at ss/tt/ff); codes 8 and 15 do not fold in range. Setting A also draws 0.82 uA in each branch at 36 C at tt, seven times the loop's budget.

## Where the span rows stand

Four rounds of sizing (more than thirty settings, each at ss, tt and ff, in the tables above) found no core whose spread fits the code at the power budget while the array switches leak into VN. The first cut's fold is made by that leakage, which is ten times larger at ff, and at the loop's currents near the fold (tens of nA) no size of lv switch leaks little enough at ff and 85 C to leave the fold to the loop. The fifth round below sizes the loop's own fold with the switches' leakage taken away, and finds a core (setting C) whose fold spreads 4 C at most. The rows that follow from the span at ff_hot (trip, trim_span_high, supply, powerup_75c, fold_code15) and the 3-sigma span rows stay pending with the first cut's figures until that core is built with switches that keep their leakage off VN.

## Fifth round: the loop's own fold with quiet switches

This round looks for a core whose own fold has a small corner spread, with the array switches kept out of the fold. The switches run at ss while the rest runs at the process corner of the scan (`GROUP_CORNER=switch_on+switch_short:ss`), a stand-in for switches that take no leakage from VN. Budgets at codes 0, 8 and 15: spread from ss to ff at most 17 C at every code, a span of at least the spread plus two steps with no step above 2.5 C and the middle code near 85 C at tt, and at most about 150 nA in each loop branch at tt and 27 C. All runs are DC folds of the core alone at 1.2 V, 2026-12-25.

### What sets the spread

Eq. 9 of the reference puts the fold where VB = Vth7 + 2 eta VT. There the loop current is 2 beta7 eta^2 VT^2 ln K (Eq. 4), and VB = VGS3 + VGS5 with M3 and M5 in subthreshold (Eq. 5). The fold condition is then

    Vth3 + Vth5 - Vth7 = eta VT (2 + ln(I03 / If) + ln(I05 / If))

The right side grows with temperature, and a corner moves the left side by dVth3 + dVth5 - dVth7. So the fold moves by that net shift divided by the slope of the trip condition. The same slope sets the span, because the code moves the right side through ln K and beta5. The spread is therefore roughly the span times the net shift over eta VT times the change of the log terms across the code, about 50 mV here (setting A: 12 mV of net shift, 23 C of spread in 89 C of span). A net shift near zero gives a small spread at any slope.

The kit moves the lv NMOS threshold between corners through dphibo (ss 1.207, tt 0.9915, ff 0.8137), dphibl (1.336, 0.9693, 0.655) and dphibw (1.329, 0.9749, 0.6105). Short and narrow devices therefore shift more than long and wide ones. Measured with single devices at 85 C, as the VGS at 100 nA times W/L (VDS 0.6 V, or 0.05 V for the M7 sizes), the shifts from ss to ff are, in mV:

| Device | ss - ff | Device | ss - ff |
|---|---|---|---|
| 4u/10u | 61 | 0.3u/0.75u | 134 |
| 2u/10u | 65 | 0.25u/0.75u | 142 |
| 1u/20u | 64 | 0.22u/0.75u | 148 |
| 0.7u/14u | 74 | 0.2u/0.75u | 154 |
| 0.6u/12u | 79 | 0.18u/0.75u | 160 |
| 0.5u/10u (unit) | 85 | 0.15u/0.75u | 172 |
| 0.3u/10u | 103 | 0.3u/0.35u | 143 |
| 0.15u/10u (VDS 0.05 V) | 142 | 0.15u/0.35u | 179 |

Setting A (M3 4u/10u, units 0.5u/10u, M7 0.3u/0.75u) has a net shift of 61 + 85 - 134 = 12 mV. Moving one device group at a time to ss or ff, with the rest at tt, shows how large the terms are that cancel (reduced deck below, code 8, tt fold 79.5 C):

| Group at the other corner | Fold, group at ss | Fold, group at ff |
|---|---|---|
| M3 | 108.5 | 51.5 |
| M5 and M6 | 126.5 | 31.5 |
| M7 | 11.5 | 134.5 |
| mirror | 79.5 | 80.5 |
| M4 | 76.5 | 81.5 |
| M3, M5, M6 and M7 | 91.5 | 60.5 |

Each group moves the fold by about 1 C per mV of its own shift, and M7 cancels most of M3 and M5. The lever is M7's width. At 0.18u its 160 mV shift is close to that of M3 and M5 together (146 to 164 mV for the M3 sizes used below). The level is then set by M3's W/L, by K and by the series count of M7, which also sets the current. M3's width sets its own shift, so it fine-tunes the spread: 0.5u/10u and 1u/20u, at the same W/L, spread 12 and -8 C at code 8.

### Runs

Three kinds of run were used:

- The scan: `scripts/core_scan.py fold` with the switch groups at ss, on its 4 C grid. The loop current at 27 C comes from each run folder's scan.sp, run again at that one temperature.
- The sweep: a scratch deck in build/core_explore/ (not committed). It types out the same core with scripts/gen_core.py and puts the switches at ss the same way. It solves one DC sweep of temperature, from -40 C, where a 400 nA kick into VB sets the loop at point A, to 150 C by 1 C (0.25 C for the code sweeps). Each point starts from the one before. The fold is the first step where the loop current falls by more than 2.5 times, as in the scan. A run takes 10 s, against about 3 min for the scan.
- The reduced deck: the same sweep on a core whose stacks are m= multiples, with no switches and the open units left out.

On setting A the reduced deck read within 3.5 C of the scan (whose grid is 4 C) at all nine points. On r5C and setting C the sweep read within 2.5 C of the scan at all nine points, including the missing folds. Currents are at tt and 27 C, code 8 unless three are given (codes 0/8/15).

### Reduced deck, from setting A

Setting A with ARRAY_UNIT_SERIES=9, one step at a time (`build/core_explore/fast/fast.py`). Below -30 C means that the loop was not at point A once the kick had gone.

| Change from setting A | ss 0/8/15 | tt 0/8/15 | ff 0/8/15 | Current |
|---|---|---|---|---|
| none | 56.5/90.5/149.5 | 46.5/79.5/135.5 | 35.5/67.5/117.5 | 846 nA |
| M7_WIDTH=0.15u | 10.5/30.5/53.5 | 16.5/36.5/60.5 | 20.5/40.5/64.5 | 74 nA |
| M7_WIDTH=0.18u | 20.5/42.5/68.5 | 21.5/43.5/69.5 | 20.5/42.5/68.5 | 126 nA |
| M7_WIDTH=0.2u | 26.5/49.5/79.5 | 25.5/48.5/77.5 | 22.5/45.5/73.5 | 177 nA |
| M7_WIDTH=0.22u | 32.5/57.5/90.5 | 29.5/54.5/86.5 | 24.5/48.5/79.5 | 248 nA |
| M7_WIDTH=0.25u | 41.5/69.5/109.5 | 35.5/63.5/102.5 | 27.5/54.5/91.5 | 402 nA |
| M7_LENGTH=0.35u | 114.5/none/none | 100.5/none/none | 81.5/none/none | 3563 nA |
| M7_LENGTH=0.5u | 72.5/none/none | 63.5/135.5/none | 51.5/114.5/none | 2937 nA |
| M7_LENGTH=1u | 47.5/73.5/107.5 | 37.5/62.5/95.5 | 25.5/49.5/81.5 | 333 nA |

With M7_WIDTH=0.18u (spread 0 C at every code), one more step at a time:

| Change | ss 0/8/15 | tt 0/8/15 | ff 0/8/15 | Current |
|---|---|---|---|---|
| 120 M6 units | 37.5/58.5/85.5 | 38.5/59.5/87.5 | 38.5/58.5/84.5 | 286 nA |
| 150 M6 units | 48.5/69.5/97.5 | 49.5/70.5/98.5 | 48.5/68.5/95.5 | 454 nA |
| M3_WIDTH=2u | 50.5/76.5/111.5 | 50.5/76.5/111.5 | 49.5/76.5/111.5 | 274 nA |
| M3_WIDTH=1.5u | 62.5/91.5/132.5 | 62.5/91.5/133.5 | 62.5/92.5/134.5 | 351 nA |
| M3_WIDTH=1u | 81.5/116.5/none | 80.5/116.5/none | 83.5/123.5/none | 485 nA |
| M3_LENGTH=20u | 27.5/52.5/85.5 | 32.5/57.5/91.5 | 35.5/61.5/94.5 | 199 nA |
| M3_SERIES=2 | 41.5/67.5/101.5 | 42.5/69.5/103.5 | 43.5/69.5/103.5 | 243 nA |
| M7_SERIES=6 | below -30/14.5/33.5 | below -30/15.5/34.5 | below -30/15.5/34.5 | collapsed |
| M7_SERIES=8 | below -30/below -30/14.5 | below -30/below -30/15.5 | below -30/-0.5/15.5 | collapsed |
| M7_LENGTH=1u | 16.5/35.5/56.5 | 16.5/35.5/56.5 | 14.5/33.5/54.5 | 58 nA |
| BASE_UNITS=20 | 42.5/73.5/131.5 | 43.5/74.5/131.5 | 42.5/73.5/126.5 | 483 nA |
| UNIT_LENGTH=20u | 34.5/71.5/147.5 | 39.5/75.5/145.5 | 39.5/73.5/129.5 | 565 nA |
| UNIT_SERIES=6 (base and M6) | 18.5/31.5/45.5 | 19.5/32.5/47.5 | 19.5/32.5/46.5 | 75 nA |
| M3_WIDTH=2u, ARRAY_UNIT_SERIES=18 | 74.5/91.5/111.5 | 74.5/91.5/111.5 | 74.5/91.5/111.5 | 447 nA |
| M3_WIDTH=1.5u, ARRAY_UNIT_SERIES=18 | 89.5/109.5/132.5 | 89.5/109.5/133.5 | 89.5/109.5/134.5 | 567 nA |
| M3_WIDTH=1.5u, ARRAY_UNIT_SERIES=27 | 101.5/116.5/132.5 | 101.5/116.5/133.5 | 101.5/116.5/134.5 | 669 nA |
| M3 2 x 2u/10u, UNIT_SERIES=18, ARRAY_UNIT_SERIES=18, M7_SERIES=8 | 50.5/77.5/112.5 | 49.5/76.5/111.5 | 48.5/75.5/110.5 | 132 nA |

The last row is M3_WIDTH=2u with every stack twice as long. It folds where M3_WIDTH=2u does, at half the current, so the series counts scale the current at a fixed fold. Lighter array units (ARRAY_UNIT_SERIES 9 to 18) halve the span.

With M7 8 x 0.18u/0.75u and ARRAY_UNIT_SERIES=18, M3 then sets the level and, through its width, the spread:

| M3 | ss 0/8/15 | tt 0/8/15 | ff 0/8/15 | Current |
|---|---|---|---|---|
| 4 x 2u/10u | 71.5/85.5/100.5 | 72.5/87.5/103.5 | 82.5/101.5/none | 135 nA |
| 2 x 1u/10u | 76.5/90.5/106.5 | 74.5/89.5/105.5 | 80.5/98.5/none | 140 nA |
| 1u/20u | 61.5/76.5/91.5 | 63.5/78.5/93.5 | 68.5/84.5/101.5 | 122 nA |
| 1u/18u | 59.5/73.5/87.5 | 60.5/74.5/89.5 | 63.5/78.5/94.5 | 114 nA |
| 0.8u/16u | 67.5/81.5/96.5 | 66.5/81.5/96.5 | 68.5/84.5/102.5 | 127 nA |
| 0.7u/14u | 70.5/84.5/99.5 | 67.5/82.5/98.5 | 68.5/84.5/101.5 | 130 nA |
| 0.7u/12u | 66.5/80.5/94.5 | 63.5/77.5/91.5 | 61.5/76.5/91.5 | 118 nA |
| 0.6u/12u | 73.5/88.5/103.5 | 69.5/84.5/99.5 | 67.5/83.5/100.5 | 133 nA |
| 0.6u/10u | 69.5/83.5/97.5 | 64.5/77.5/92.5 | 60.5/74.5/89.5 | 118 nA |
| 0.5u/10u | 77.5/92.5/107.5 | 70.5/85.5/100.5 | 65.5/80.5/97.5 | 135 nA |
| 0.5u/9u | 75.5/89.5/103.5 | 67.5/81.5/96.5 | 61.5/75.5/91.5 | 127 nA |
| 0.5u/20u | 101.5/123.5/none | 101.5/126.5/none | none/none/none | 221 nA |
| 3 x 0.5u/10u, M7_SERIES=12 | 96.5/114.5/136.5 | 94.5/115.5/none | none/none/none | 104 nA |

M6 as nine fingered stacks (the generator's form) in place of 90 single stacks gave the same folds to 0.1 C. An M3 long enough to leave deep subthreshold (two or more in series, or 20u at 0.5u) loses the fold at ff.

### Gate current of the short switches

The first scan of the 0.7u/14u setting (r5C) kept the fourth round's switches (0.15u/10u). Codes 8 and 15 did not fold at ff, and code 15 folded 15 C above the reduced deck at tt. The cause is gate current, not leakage. The short switch of each open unit has its gate at 1.2 V and its channel on VN, so it injects tunnelling current into VN. A 0.15u gate with 1.04 V across it passes 0.11, 0.43 and 1.58 nA per um2 at ss, tt and ff at 27 C, and 0.16, 0.65 and 2.4 nA per um2 at 85 C. A 0.15u/10u switch therefore puts about 0.25 nA into VN at ss and 85 C, and fifteen of them, 4 nA, against 30 to 40 nA in the loop near the fold. The reduced deck with fifteen such gates on VN (switch model at ss, nothing else of the switches) moved code 15 at tt from 98.5 to 122.5 C and the 27 C current from 198 to 203 nA. With leakage alone the fold could only fall. Switch length at ss on the same setting (sweep, tt code 15 alone for 40u):

| Switches | ss 0/8/15 | tt 0/8/15 | ff 0/8/15 | Current 0/8/15 |
|---|---|---|---|---|
| 0.3u and 0.15u, 1u (first cut) | 67.5/80.5/91.5 | 65.5/78.5/90.5 | 65.5/79.5/92.5 | 79/125/191 nA |
| 0.15u, 0.5u | 68.5/82.5/96.5 | 65.5/80.5/94.5 | 66.5/81.5/96.5 | 79/125/191 nA |
| 0.15u, 2u | 67.5/82.5/96.5 | 65.5/80.5/95.5 | 65.5/82.5/99.5 | 79/125/192 nA |
| 0.15u, 10u | 67.5/90.5/110.5 | 65.5/90.5/113.5 | 65.5/none/none | 80/128/196 nA |
| 0.15u, 40u | | none at code 15 | | 210 nA at code 15 |

From here on the switches are 0.15u/2u (SWITCH_LENGTH=2u, SWITCH_ON_WIDTH=0.15u), within 2 to 3 C of no switches at all. At ff the same switch would put about 0.7 nA into VN at 85 C, so a switch that is on with its channel on VN must keep its gate area small. That holds for the T-switch change as well.

The same error is in the fourth round's ff run of setting A with switches at ss (code 8 at 22 C, code 0 without a fold). That run's array units were three devices in series (the generator's ARRAY_UNIT_SERIES default) against base units of nine, so each was three times stronger than setting A's. With ARRAY_UNIT_SERIES=9 the same run (r5A) folds at 34/70/118 C at ff, against 46/82/134 C at tt. The switches' leakage had held up ff code 8 by 12 C (82 against 70 C), not 60 C. Setting A's own fold therefore spreads 24, 20 and 28 C, not 60 C.

### Sweep, switches 0.15u/2u at ss

Base: UNIT_SERIES=9, ARRAY_UNIT_SERIES=18, 28 base units, 90 M6 units, M7 one string of 8 x 0.18u/0.75u, M3 as given.

| Setting | ss 0/8/15 | tt 0/8/15 | ff 0/8/15 | Current 0/8/15 |
|---|---|---|---|---|
| M3 0.65u/14u (E1) | 70.5/85.5/100.5 | 67.5/83.5/99.5 | 68.5/85.5/103.5 | 84/133/204 nA |
| M3 0.7u/15u | 68.5/84.5/98.5 | 67.5/82.5/98.5 | 68.5/86.5/103.5 | 83/131/202 nA |
| M3 0.7u/14u, M6_DEVICES=10 | 74.5/89.5/103.5 | 72.5/87.5/102.5 | 72.5/89.5/106.5 | 104/159/239 nA |
| M3 0.7u/14u, ARRAY_UNIT_SERIES=16 | 64.5/80.5/96.5 | 62.5/79.5/95.5 | 62.5/80.5/99.5 | 71/119/192 nA |
| M3 0.6u/14u | 73.5/89.5/104.5 | 70.5/87.5/103.5 | 71.5/89.5/108.5 | 90/142/218 nA |
| M3 0.6u/13u (F2) | 72.5/87.5/102.5 | 68.5/84.5/100.5 | 67.5/85.5/102.5 | 85/135/207 nA |
| M3 0.55u/14u, ARRAY_UNIT_SERIES=16 | 74.5/92.5/109.5 | 71.5/89.5/107.5 | 71.5/92.5/113.5 | 87/145/234 nA |
| F2 with M7 4 strings of 32 | 71.5/86.5/101.5 | 68.5/84.5/99.5 | 66.5/84.5/102.5 | 84/132/203 nA |
| F2, UNIT_SERIES=3, ARRAY_UNIT_SERIES=6, M3_SERIES=3 | 87.5/105.5/123.5 | 101.5/none/none | none/none/none | 98/138/187 nA |
| F2, UNIT_SERIES=6, ARRAY_UNIT_SERIES=12, M3_SERIES=2 | 88.5/105.5/122.5 | 89.5/109.5/128.5 | none/none/none | 108/160/232 nA |
| F2, UNIT_SERIES=3, ARRAY_UNIT_SERIES=6 | 34.5/46.5/56.5 | 30.5/42.5/53.5 | 28.5/41.5/53.5 | 24/45/66 nA |
| F2, UNIT_SERIES=3, ARRAY_UNIT_SERIES=6, M3_SERIES=2 | 63.5/78.5/92.5 | 63.5/79.5/95.5 | none/none/none | 65/95/130 nA |
| F2, UNIT_SERIES=6, ARRAY_UNIT_SERIES=12 (G4) | 57.5/70.5/83.5 | 53.5/67.5/81.5 | 52.5/67.5/82.5 | 56/87/127 nA |
| G4, M7_SERIES=6 | 80.5/96.5/112.5 | 78.5/95.5/111.5 | 82.5/102.5/none | 131/202/304 nA |
| G4, M3 0.6u/20u | 67.5/83.5/98.5 | 66.5/83.5/99.5 | 74.5/96.5/none | 78/119/174 nA |
| G4, M3 0.5u/13u | 64.5/79.5/92.5 | 59.5/74.5/89.5 | 57.5/74.5/90.5 | 66/101/147 nA |
| G4, M6_DEVICES=11 | 69.5/82.5/94.5 | 65.5/79.5/92.5 | 64.5/79.5/93.5 | 92/131/184 nA |
| G4, M3 0.5u/13u, M6_DEVICES=11 | 77.5/91.5/104.5 | 73.5/87.5/101.5 | 71.5/87.5/103.5 | 106/152/214 nA |
| G4, M3 0.45u/12u, M6_DEVICES=10 | 74.5/88.5/101.5 | 68.5/82.5/97.5 | 64.5/81.5/97.5 | 89/130/185 nA |
| F2, BASE_UNITS=32, 13 x 8 M6 units, ARRAY_UNIT_SERIES=16 | 68.5/82.5/96.5 | 64.5/79.5/93.5 | 63.5/80.5/96.5 | 77/118/177 nA |
| F2, BASE_UNITS=36, 13 x 9 M6 units, ARRAY_UNIT_SERIES=14 | 63.5/77.5/90.5 | 59.5/74.5/88.5 | 58.5/74.5/90.5 | 67/103/153 nA |
| F2, BASE_UNITS=32, 14 x 8 M6 units, ARRAY_UNIT_SERIES=16 (K3) | 73.5/87.5/100.5 | 69.5/84.5/98.5 | 68.5/85.5/101.5 | 93/140/206 nA |
| F2, BASE_UNITS=32, 13 x 8 M6 units, ARRAY_UNIT_SERIES=16, M3 0.55u/12u | 69.5/84.5/98.5 | 65.5/80.5/94.5 | 62.5/79.5/95.5 | 78/120/179 nA |
| F2, BASE_UNITS=32, 15 x 8 M6 units, ARRAY_UNIT_SERIES=16 | 77.5/91.5/105.5 | 74.5/88.5/102.5 | 73.5/89.5/105.5 | 109/162/235 nA |
| K3 with UNIT_SERIES=3, 11 base units, 37 M6 units | 70.5/83.5/96.5 | 66.5/81.5/95.5 | 66.5/82.5/97.5 | 86/129/187 nA |
| the same, M7 4 strings of 32 | 69.5/83.5/96.5 | 66.5/80.5/94.5 | 65.5/81.5/96.5 | 85/127/184 nA |
| the same, 39 M6 units (setting C) | 73.5/87.5/100.5 | 70.5/84.5/98.5 | 69.5/85.5/100.5 | 98/144/207 nA |
| the same, 40 M6 units | 75.5/88.5/101.5 | 72.5/86.5/99.5 | 71.5/87.5/102.5 | 104/152/218 nA |

Units that are shorter stacks at the same count raise beta5 and lower the window (G4 and the UNIT_SERIES=3 row). Shorter units with fewer of them at the same beta5 and K keep the fold (setting C against K3), and cut the gate area on VN from 7700 to 1950 um2.

### Scan

`GROUP_CORNER=switch_on+switch_short:ss JOBS=3 python3 scripts/core_scan.py fold LABEL:SIZES`, 4 C grid. The current is the loop current at tt and 27 C from the run folder's scan.sp, run again at 27 C alone.

| Label | Sizes | ss 0/8/15 | tt 0/8/15 | ff 0/8/15 | Current 0/8/15 |
|---|---|---|---|---|---|
| r5A | setting A, ARRAY_UNIT_SERIES=9 | 58/90/146 | 46/82/134 | 34/70/118 | 226/919/2695 nA |
| r5C | UNIT_SERIES=9, ARRAY_UNIT_SERIES=18, M7 1 x 8 x 0.18u/0.75u, M3 0.7u/14u, switches 0.15u/10u | 70/90/110 | 66/90/114 | 66/none/none | 80/132/196 nA |
| r5D | r5C with M3 0.6u/12u | 70/94/114 | 66/94/114 | 66/none/none | 82/131/200 nA |
| r5F2 | r5C with M3 0.6u/13u, switches 0.15u/2u | 74/86/102 | 70/86/102 | 66/86/102 | 86/135/207 nA |
| r5E1 | r5C with M3 0.65u/14u, switches 0.15u/2u | 70/86/102 | 66/82/98 | 70/86/102 | 84/133/204 nA |
| r5K3 | r5F2 with BASE_UNITS=32, M6_DEVICES=14, M6_FINGERS=8, ARRAY_UNIT_SERIES=16 | 74/86/102 | 70/86/98 | 70/86/102 | 93/140/206 nA |
| r5L3 | setting C | 74/86/102 | 70/86/98 | 70/86/102 | 98/144/207 nA |

Setting C is `UNIT_SERIES=3,BASE_UNITS=11,ARRAY_UNIT_SERIES=16,M6_DEVICES=39,M6_FINGERS=1,M7_STRINGS=1,M7_SERIES=8,M7_WIDTH=0.18u,M7_LENGTH=0.75u,M3_WIDTH=0.6u,M3_LENGTH=13u,SWITCH_LENGTH=2u,SWITCH_ON_WIDTH=0.15u`. Its M5 is 11 base units of three 0.5u/10u in series, and its array units are sixteen 0.5u/10u in series. M6 is 39 units of three, and M7 one string of eight 0.18u/0.75u. M3 is one 0.6u/13u. It needs no new generator parameter.

### Setting C at every code

Sweep with 0.25 C steps, every code, switches 0.15u/2u at ss, folds in C:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 73.9 | 75.4 | 77.1 | 78.6 | 80.4 | 81.9 | 83.6 | 85.4 | 87.1 | 88.9 | 90.6 | 92.6 | 94.4 | 96.4 | 98.1 | 100.1 |
| tt | 70.4 | 72.1 | 73.9 | 75.6 | 77.4 | 79.1 | 80.9 | 82.9 | 84.6 | 86.4 | 88.4 | 90.4 | 92.4 | 94.1 | 96.4 | 98.4 |
| ff | 69.9 | 71.9 | 73.6 | 75.6 | 77.4 | 79.4 | 81.4 | 83.4 | 85.4 | 87.6 | 89.6 | 91.9 | 93.9 | 96.1 | 98.4 | 100.9 |

Loop current at tt and 27 C rises from 98 nA at code 0 through 144 nA at code 8 to 207 nA at code 15. The spread from ss to ff is 4.0 C at code 0, 1.7 C at code 8 and -0.8 C at code 15, and no code spreads more than 4 C. The span is 26.2 C at ss, 28.0 C at tt and 31.0 C at ff, against the 8.5 C that the spread plus two steps needs. The largest step is 2.0 C at ss, 2.25 C at tt and 2.5 C at ff (code 14 to 15), to the sweep's 0.25 C. Steps grow towards code 15 because each array unit is a larger part of M5 there. K3 (long base units) gave the same picture with steps up to 2.5 C. F2 had steps of 2.75 C at ff near code 14, which is why its base count was raised.

Setting C meets the three budgets of this round by the DC fold: spread at most 17 C, span at least the spread plus two steps with steps of at most 2.5 C and the middle code at 84.6 C at tt, and 144 nA at code 8 at tt and 27 C. Code 15 draws 207 nA, and the span at tt is 28 C, below the 30 to 37 C that a 17 C spread would have needed.

### What limits it

- The cancellation rests on M7's narrow-width shift. Between 0.15u and 0.25u the spread at code 8 moves by 2 to 3 C for each 10 nm of M7's width. It holds only as far as the kit's dphibw moves with dphibo and dphibl, which the ss and ff corners do together. The mixed corners (sf, fs) were not run.
- M7 is 1.1 um2 of gate, far below the 64 or more units that matching needs (design review R17). Four strings of 32 gave the same folds within 1 C on F2 and on setting C with 37 M6 units. Mismatch was not run.
- Gate current into VN. An on switch with its channel on VN injects about 0.65 nA per um2 at tt and 2.4 nA per um2 at ff at 85 C. With the switches at their own corner, fifteen 0.15u/2u short switches would put up to 11 nA into VN at ff, about a third of the loop current near the fold. The T-switch change must keep the gate area on VN small, or keep such a gate low.
- The loop current rises with the code, to 207 nA at code 15 at tt and 27 C.
- Gate area on VN is 1950 um2 for setting C, close to the first cut's 2000 um2. It is 6700 um2 for F2 and 7700 um2 for K3, too large to collapse within a settle phase (setting B above).

Not run: the reset-and-sample trip, the trim sweep of the whole macro, mismatch, supply, the mixed corners, the switches at their own corner, and any T-switch. The first-cut core stays in the macro. Setting C is the candidate for the change that removes the switches' leakage from VN, and must be checked there by reset and sample at every corner, with mismatch.

### Setting C with its own switches

With the switches at their own corner, setting C trips as the first cut does: codes 0/8/15 fold at 74/86/102 C at ss, 58/74/86 C at tt and 26/42/54 C at ff (`scripts/core_scan.py fold`, 0.15u/2u unit switches, 2026-12-25). The leakage drags tt 12 C and ff 44 C down.

A first try at switches that keep their leakage off VN used two T switches a group (0.3u/2u to ground, 0.15u/2u to VN), each with its middle node pulled to VDDA by a 0.15u/10u PMOS while open, typed by a generator option that was not kept. It folds at 78/90/102 C at ss and 74/86/110 C at tt, but at ff no code folds in -40 to 150 C: the loop falls to 35 nA at 116 C (VB 0.22 V, VN 72 mV) and stays there. A DC probe of that state (code 8, ff, 116 C) shows why. With VN that low, an open switch on VN has almost no gate bias below its VN end and 1.1 V across it, so the three open switches to VN pass 1.45 nA each into VN, the open switch to ground of the off group passes 1.3 nA into it, and the two closed switches of the off group add 0.66 nA each through their gates. The unit switches leak out of VN while the loop is alive; these leak into it while it collapses, and hold it up. A switch for this core must keep the far end of its VN-side device near VN in both states (a guard that follows VN), and keep the gate area over VN small. That is the next step, with its own review.
