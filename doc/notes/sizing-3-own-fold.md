# Sizing round 3: a fold without leakage

The transfer-curve scan (`scripts/core_scan.py transfer`) shows what the intrinsic loop lacks. With quiet switches, M5's diode leaves saturation at low VB, so I1 falls as steeply as I2 and there is no point B. Three changes give the loop its own fold. M5 is made weak (long units, so VN stays above 4 UT at the knee), M3 strong (wide, so VB is mostly VGS5), and M7 0.3u wide, because the 0.15u device's threshold is too low at ff for M7 ever to leave strong inversion.

## Method

All runs use quiet switches (SWITCH_LENGTH=10u, SWITCH_ON_WIDTH=0.15u) and one M7 string, with `scripts/core_scan.py fold` (2026-12-25).

## Results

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

## Conclusion

With the array on M5 the codes span 80 to 100 C, with steps near 6 C against 3 C at most, and the spread is three times larger at the ends than at code 8. With the array on M6 the steps fall to 1.3 C, but the spread grows to 76 C. No setting of this round meets the span, the step and the spread together. The trip also moves about 1.7 C per mV of M3's gate voltage, so M7 will need many more units for matching (design review R17). The first-cut core stays in the macro until such a setting is found and checked at the three corners, with mismatch and by reset and sample.
