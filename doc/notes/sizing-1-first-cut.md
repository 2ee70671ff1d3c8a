# Sizing round 1: the first-cut core and the settings around it

The specification asks that at every corner the code with the lowest trip trips at or below 85 C (trim_span_low) and the code with the highest trip at or above 85 C (trim_span_high), with no step above 3 C (trim_step), also over 8 mismatch samples at tt. This round measured the first-cut core against those rows and tried settings of the core around it.

## Method

benches/trimsweep.sp finds the trip of each code by DC solves of the whole macro held in its settle phase, at 1.2 V. At each temperature a 200 nA kick into VB leaves only point A, the kick is swept to zero, and VCMP reads hot if the loop fell to B. Bisection on [-40, 150] C gives each trip to 0.09 C (doc/notes/trimsweep-bistable.md). This is the fold of the loop. Reset and sample (the trip bench, whole macro with the logic) read hot about 6 C higher on this core, because near the fold the loop collapses more slowly than the 50 us settle phase. At tt, code 10, the DC fold is 78.8 C and the trip bench reads 85 C. At ff_hot, code 15, they are 65.9 C and 72 C.

Each setting under Settings tried, the first cut included, is the core typed out by scripts/gen_core.py with the given NAME=VALUE overrides, in the committed macro. The trips of codes 0, 8 and 15 were found by the same kick-and-bisection method to 150/2^11 C (scratch script, dev runs of 2026-12-25, not committed). Current is the supply current of the whole macro in its settle phase at 27 C, tt, code 8 (no reset), where measured. Spread is ss minus ff at code 8. Fit is ff code 15 minus ss code 0, which must be at least 0 for both span rows to hold.

## Trip at every code

Dev runs `signoff sim signoff/cts.toml trimsweep --corner C --samples 0` of 2026-12-25, trips in C:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 57.9 | 60.0 | 62.1 | 64.3 | 66.4 | 68.5 | 70.5 | 72.6 | 74.7 | 76.7 | 78.8 | 80.8 | 82.9 | 85.0 | 87.1 | 89.2 |
| ss_cold | 71.0 | 73.3 | 75.6 | 77.8 | 80.1 | 82.4 | 84.6 | 86.8 | 89.0 | 91.4 | 93.7 | 96.0 | 98.3 | 100.7 | 103.1 | 105.7 |
| ff_hot | 25.9 | 28.7 | 31.3 | 34.0 | 36.6 | 39.3 | 41.9 | 44.5 | 47.2 | 49.8 | 52.5 | 55.1 | 57.8 | 60.5 | 63.2 | 65.9 |

Steps are 2.04 to 2.13 C at tt, 2.23 to 2.50 C at ss_cold and 2.60 to 2.78 C at ff_hot. Every code reads cool at -40 C at all three corners. doc/trim_span.png was first drawn from these runs, with the 8 samples below.

Over 8 mismatch samples at tt (dev run `signoff sim signoff/cts.toml trimsweep --corner tt --samples 8` of 2026-12-25, fixed seeds), trips in C, with each sample's smallest and largest step:

| Sample | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | Steps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 58.4 | 60.7 | 63.0 | 65.2 | 66.5 | 68.6 | 70.9 | 73.0 | 74.7 | 76.7 | 79.0 | 81.1 | 82.4 | 84.5 | 86.8 | 89.0 | 1.30 to 2.32 |
| 2 | 62.0 | 64.1 | 65.8 | 67.8 | 70.1 | 72.2 | 73.6 | 75.7 | 78.4 | 80.3 | 81.8 | 83.9 | 86.2 | 88.3 | 89.8 | 91.9 | 1.48 to 2.69 |
| 3 | 60.1 | 62.6 | 64.2 | 66.7 | 67.8 | 70.3 | 71.7 | 74.2 | 76.7 | 79.3 | 80.7 | 83.3 | 84.3 | 86.9 | 88.4 | 91.1 | 1.02 to 2.69 |
| 4 | 58.2 | 60.2 | 63.1 | 65.0 | 67.3 | 69.2 | 72.1 | 74.0 | 74.0 | 75.9 | 78.8 | 80.6 | 82.9 | 84.8 | 87.7 | 89.7 | 0.00 to 2.97 |
| 5 | 53.6 | 56.1 | 58.4 | 60.8 | 63.3 | 65.7 | 67.9 | 70.2 | 71.0 | 73.3 | 75.4 | 77.8 | 80.3 | 82.7 | 84.9 | 87.4 | 0.74 to 2.50 |
| 6 | 54.7 | 56.9 | 59.0 | 61.1 | 63.3 | 65.3 | 67.2 | 69.3 | 72.0 | 74.0 | 76.0 | 78.0 | 80.0 | 82.1 | 84.0 | 86.2 | 1.95 to 2.69 |
| 7 | 48.3 | 50.9 | 53.8 | 56.4 | 58.7 | 61.2 | 64.0 | 66.5 | 66.0 | 68.4 | 71.0 | 73.5 | 75.6 | 78.0 | 80.8 | 83.3 | -0.46 to 2.88 |
| 8 | 62.1 | 64.3 | 66.7 | 68.7 | 69.3 | 71.3 | 73.7 | 75.8 | 75.8 | 77.7 | 80.1 | 82.2 | 82.7 | 84.8 | 87.3 | 89.4 | 0.00 to 2.50 |

The middle code's trip has a sigma of 3.88 C over the samples (untrimmed_sigma). The largest step is 2.97 C (trim_step_mismatch, met), and the highest code trips at 83.3 C in sample 7 (trim_span_high_mismatch, missed, at least 85 C). The carry step from code 7 to 8, where the group of eight units replaces the seven smaller ones, is the weakest. It is 2.1 C nominal, but -0.5 C in sample 7 and 0.0 C in samples 4 and 8, so the code is not monotonic there in every chip. R4's concern holds for the small end as well as the large one, and the units are not yet sized for the carry step's mismatch.

## Spread against span

At the middle code the trip is 89.0 C at ss_cold, 74.7 C at tt and 47.2 C at ff_hot, a spread of 41.8 C, of which 27.5 C lies between tt and ff. The code covers 31.3 C at tt, 34.7 C at ss_cold and 40.1 C at ff_hot. Both span rows hold at every corner only if the lowest trip at ss (71.0 C) is at or below the highest trip at ff (65.9 C). It is 5.1 C above it, before mismatch, margins and the DC-to-transient offset. Shifting the window up until ff's highest code reaches 85 C (19.1 C) would put ss's lowest code at 90.1 C. Fifteen steps of at most 3 C span 45 C, and the spread at code 0 alone is 45.1 C. So no placement of the window and no array of this core meets trim_span_high at ff_hot while trim_span_low holds at ss_cold, and the trimmed trip at ff_hot stays at code 15 (72 C by the trip bench).

The architecture's estimate of 25 to 45 C of spread (about 0.6 C per mV and a 40 to 70 mV threshold shift) holds at the top of its range here. The ff side is the wider one.

## Settings tried

Codes 0/8/15 in C:

| Setting | ss | tt | ff | Spread | Fit | Current |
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
| UNIT_WIDTH=1u (M5 only, M6 stayed 0.5u) | 0.1/0.1/24.2 | 0.1/17.9/47.9 | 0.1/25.4/49.3 | | | |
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

Setting B's full trim sweep (dev runs of the bench's kick method on [0, 150] C, 2026-12-25) gave tt 77.6 to 109.1 C, ss_cold 80.4 to 116.9 C and ff_hot 56.7 to 89.7 C, with a largest step of 3.22 C at ss_cold (code 14 to 15). Its trip bench runs gave tt code 0, trip 89 C, ff_hot code 10, trip 85 C, and ss_cold code 0, trip 93 C (over 90 C).

## What the settings show

1. M7's length sets most of the spread. From 6u to 0.75u at the same W/L the spread at code 8 falls from 41.9 to 4.4 C, because the short device's larger threshold shift between corners cancels the shift of M3 plus M5 in the trip, as M7's narrow width already did in part (doc/notes/core-corner-spread.md). It also lowers the whole window, by 39 C at tt.
2. Everything that lifts the window back lifts the spread with it. A narrower M3 adds about 1 C of spread per C of trip, a wider M7 about 0.9, fewer base units about 0.4 (and larger steps), and more M6 units about 0.2 to 0.4 (and more gate area on VN and more loop current).
3. Setting B is the best DC fit found. Both span rows hold at all three corners with 4.6 C to spare at each end, but its largest step is over the 3 C limit, because with 24 base units the last unit is a larger share of M5. Reset and sample read hot 11 to 13 C above its DC fold, against 6 C for the first cut. Its 220 M6 units put about 3900 um2 of gate on VN (first cut, about 2000 um2), and the loop, slewing that near the fold, has not collapsed by the end of the settle phase. It also draws 2.5 times the first cut's current, with the power row already missed at 0.65 uA.
4. Halving the units' gate area (0.5u/5u) kept the spread near 22 C and cut the current to 0.71 uA, but lowered the window. Lifting it back with M6 units left a fit of only 5.5 C, with the DC-to-transient offset still to cover.
5. Narrower units (0.35u, 0.25u) widen the spread again, since their narrow-width threshold shift adds to that of M3 and M5. M5 and M6 must share one unit. M5 at 1u against M6 at 0.5u broke the loop at every corner.

## Choice

The first-cut core stays. Its M7 is four strings of two 0.15u/6u, the binary array is on the M5 side (one instance per unit, 28 base units), M6 is 90 units and M3 is 1.5u. Its steps are more even than setting B's (2.0 to 2.8 C against 1.7 to 3.2 C), its loop collapses faster near the fold (6 C of DC-to-transient offset against 11 to 13 C), and it draws 0.40 uA against 1.00 uA. It meets the span rows at tt and ss_cold and misses trim_span_high at ff_hot (65.9 C). With that it misses the trimmed trip at ff_hot (72 C), the power-up at 75 C at ff_hot, and the supply shift at ff_hot (7 C, measured at code 15 far below 85 C). Setting B moves the miss to ss_cold (trip 93 C) and to trim_step at ss_cold, and doubles the current, so it is not taken.

These rows stay pending with their best figures (signoff/pending). The analysis and the attempts of this round (M7 length, M7 width, M3 width, base count, M6 count, unit geometry, and setting B with its full sweep and trip runs) show them out of reach for this core at this power. Not tried in this round were a split array (units moved from M5 to M6 with the code) to even out the steps so that fewer base units can span more, a faster collapse near the fold (less gate area on VN, or a longer settle phase against a shorter reset), and judging the span on the reset-and-sample trip rather than the DC fold.
