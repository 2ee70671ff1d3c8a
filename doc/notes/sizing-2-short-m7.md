# Sizing round 2: M7 of short units, and the ff mechanism

This round measured the core's spread again with M7 as one string of short minimum-width units and M3 as a stack of 1.5u/10u devices, as the revised plan asks, before anything else was sized.

## Method

Fold temperatures of codes 0, 8 and 15 at 1.2 V come from `scripts/core_scan.py fold` (core alone, ideal code levels, 4 C grid, 2026-12-25). The first cut reads 70/90/106 C at ss, 58/74/90 C at tt and 26/46/66 C at ff in the same scan, within 2 C of the trim sweep of doc/notes/sizing-1-first-cut.md.

## Results

Codes 0/8/15 in C:

| Attempt | M7 | M3 | ss | tt | ff | Spread at 8 |
|---|---|---|---|---|---|---|
| 1 | 4 x 0.15u/0.75u | 2 in series | 34/58/78 | 38/58/78 | 18/42/62 | 16 |
| 2 | 4 x 0.15u/0.75u | 3 in series | 50/74/102 | 50/74/94 | 26/50/74 | 24 |
| 3 | 4 x 0.15u/0.75u | 4 in series | 66/90/118 | 62/86/106 | 30/58/78 | 32 |

Code 8 alone in C, with M3 of 3, 4 and 5 in series:

| Attempt | M7 | ss | tt | ff |
|---|---|---|---|---|
| 4 | 6 x 0.15u/0.5u | 50/66/82 | 54/66/78 | 42/46/54 |
| 5 | 9 x 0.15u/0.35u | 14/30/42 | 22/38/50 | 22/30/38 |
| 6 | 12 x 0.15u/0.25u | -22/-10/2 | -14/-2/10 | -6/6/14 |

From attempt 5's base (ss 14, tt 22, ff 22 C at code 8), these lifts gave code 8 at ss/tt/ff in C:

| Lift | ss | tt | ff |
|---|---|---|---|
| two strings of M7 | 102 | 98 | 74 |
| K raised by M6_DEVICES=18 | 58 | 66 | 54 |
| BASE_UNITS=14 | 78 | 82 | 62 |
| five units in M7's string in place of nine | 82 | 86 | 62 |

## Conclusion

Each lever that lifts the window lifts ff by about two thirds of tt. A shorter M7 lowers ss more than ff, but the lift needed to bring the window back to 85 C then adds the gap again. Every combination we tried ends 20 to 28 C apart between tt and ff at a tt trip near 85 C, against a spread budget of 17 C.

The reason is in doc/notes/core-switch-leakage.md. The collapse of this core is made by the code switches' leakage into VN, which grows about tenfold from tt to ff. With switches that leak ten times less, no code of the first cut or of attempt 2 folds between -40 and 150 C at tt or ff. Sizing M7 and M3 against the corners is therefore not the next step. The collapse mechanism has to be designed first, and that is an architecture change for review. trim_span_high and the trimmed trip at ff_hot stay pending with the first cut's figures.
