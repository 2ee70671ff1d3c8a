# Sizing round 4: the switches' leakage at ff, and the fold without it

This round took the third round's best setting further and then looked at the switches on their own. Setting A is M7 one string of 4 x 0.3u/0.75u, units 9 x 0.5u/10u, M3 4u and switches 0.15u/10u.

## Method

Runs of `scripts/core_scan.py fold` on the 4 C grid and DC decks of single devices, 2026-12-25.

## Lighter array units

Array units lighter than the base units (ARRAY_UNIT_SERIES, so an array unit carries 9/22 or 9/18 of a base unit) shrink the span, but not the spread. Codes 0/8/15 in C:

| Setting | ss | tt | ff |
|---|---|---|---|
| A | 58/90/146 | 46/86/134 | 30/82/118 |
| A, array units 22 in series | 94/118/146 | 82/106/134 | 62/90/118 |
| A, array units 18 in series | 86/114/146 | 74/102/134 | 54/90/118 |
| A, array units 22 in series, M7 4 strings of 16 | 94/118/146 | 82/106/130 | 62/90/118 |

## The loop at ff

Setting A's loop at ff, code 8, has no clean fold. Its current falls from 255 nA at 72 C through 185, 95 and 25 nA to a state that holds 10 to 16 nA, with VB at 0.08 to 0.13 V, up to 136 C. A DC probe of that state at 88 C shows why. Each off switch passes 1.1 to 1.5 nA, about 20 nA in all, more than the 16 nA in the loop.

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

A run with the switches simulated at ss (`GROUP_CORNER=switch_on+switch_short:ss`) and the rest at ff gave a clean fold of code 8 at 22 C. Its array units were typed with the generator's default of three devices in series against base units of nine, so it was not setting A. Setting A itself, with its switches at ss, folds at 34/70/118 C at ff against 46/82/134 C at tt (doc/notes/sizing-5-setting-c.md). The switches' leakage had held ff code 8 up by 12 C, and setting A's own fold spreads 20 to 28 C.

Wide switches on the first cut (both switches 2u/10u, 1u/10u or 2u/20u) fold only at code 0, at 54/42/30, 62/54/42 and 58/50/38 C at ss/tt/ff. Codes 8 and 15 do not fold in range. Setting A also draws 0.82 uA in each branch at 36 C at tt, seven times the loop's budget.

## Where the span rows stood

Four rounds of sizing (more than thirty settings, each at ss, tt and ff, in doc/notes/sizing-1-first-cut.md to this note) found no core whose spread fits the code at the power budget while the array switches leak into VN. The first cut's fold is made by that leakage, which is ten times larger at ff, and at the loop's currents near the fold (tens of nA) no size of lv switch leaks little enough at ff and 85 C to leave the fold to the loop. The fifth round (doc/notes/sizing-5-setting-c.md) sizes the loop's own fold with the switches' leakage taken away, and finds a core (setting C) whose fold spreads 4 C at most. The rows that follow from the span at ff_hot (trip, trim_span_high, supply, powerup_75c, fold_code15) and the 3-sigma span rows stay pending with the first cut's figures until that core is built with switches that keep their leakage off VN.
