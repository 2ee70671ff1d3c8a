# Sizing levers of the core

A handful of sizes place the core's trip window. We judge each by what it does to the window's level (the trip of code 8 at tt), the corner spread (ss minus ff at a code), the fold offset and the loop current (at tt and 27 C, code 8). The fold offset is how far the reset-and-sample trip lies above the DC fold. It grows with the capacitance on VB, VN and VP over the loop current near the fold (doc/notes/core-collapse-offset.md), and in this core that capacitance is mostly gate area.

The evidence comes from seven sizing rounds, run on 2026-12-25 and, the seventh, 2026-12-26:

| Round | Note | What it sized |
|---|---|---|
| 1 | doc/notes/sizing-1-first-cut.md | the first cut by the trim sweep, and settings around it on the whole macro |
| 2 | doc/notes/sizing-2-short-m7.md | M7 of short units against M3 in series, core alone |
| 3 | doc/notes/sizing-3-own-fold.md | the loop's own fold with quiet switches, M7 of 0.3u |
| 4 | doc/notes/sizing-4-switch-leakage.md | setting A, and the leakage of lv switches at ff |
| 5 | doc/notes/sizing-5-setting-c.md | the spread cancelled by M7's width, setting C |
| 6 | doc/notes/sizing-6-fold-offset.md | the guarded core's capacitance cut until the fold offset fits, and the window lifted back |
| 7 | doc/notes/sizing-7-window-lift.md | the window lifted 4 to 5 C by M7 strings of 31, for code 15's 3-sigma row |

Rounds 1 and 2 moved a fold that the array switches' leakage into VN makes (doc/notes/core-switch-leakage.md), while rounds 3 to 5 moved the loop's own fold with the switches kept quiet. A lever can act differently on the two, and M7's length does.

| Lever | Level | Corner spread | Fold offset | Loop current | Evidence |
|---|---|---|---|---|---|
| M7 width | Wider lifts it. At 0.3u the first cut's tt code 8 rose from 74.6 to 104.0 C, and on setting A 0.15u to 0.25u lifts it from 36.5 to 63.5 C. | The main lever on the own fold. A narrow M7 shifts more between corners (172 mV at 0.15u/0.75u, 160 mV at 0.18u, 134 mV at 0.3u) and cancels M3 plus M5. Code-8 spread is -10, 0, 4, 9, 15 and 23 C at 0.15u, 0.18u, 0.2u, 0.22u, 0.25u and 0.3u. On the first cut a wider M7 added about 0.9 C of spread per C of lift. | Not measured. M7's gate is on VB but small (1.1 um2 for one string of eight 0.18u/0.75u), so a wider M7 adds current for little capacitance. | Rises steeply, 74, 126, 402 and 846 nA at 0.15u, 0.18u, 0.25u and 0.3u. | Round 1, Settings tried and What the settings show. Round 5, What sets the spread, Reduced deck and What limits it. |
| M7 length and series count | A longer device or a longer string lowers it. Setting A at 1u in place of 0.75u fell from 79.5 to 62.5 C at tt code 8. Five units in place of nine lifted code 8 from 22 to 86 C at tt. G4 with 6 in place of 8 rose from 67.5 to 95.5 C. On the guarded core 31 in place of 32 lifted codes 0 and 15 by 4 to 5 C (round 7). | On the first cut's leakage fold, length at the same W/L set most of the spread (41.9 C at 6u, 4.4 C at 0.75u, window 39 C lower at tt). On the own fold at 0.18u, 1u in place of 0.75u spreads 2 C. | Not measured. doc/notes/core-corner-spread.md counts collapse time among the costs of the short M7 of round 1. | Falls with length and count, 846 to 333 nA (setting A, 1u) and 126 to 58 nA (0.18u, 1u). Doubling every stack kept the fold at half the current. | Round 1, What the settings show. Round 2, Results. Round 5, Reduced deck and Sweep (G4 rows). |
| M7 strings | More strings of the same make lift it. Two strings lifted code 8 from 14/22/22 to 102/98/74 C at ss/tt/ff. | At the same W/L the folds stay within 1 C (F2, and setting C with 37 M6 units, four strings of 32). On the first cut eight strings of 12u spread 50.2 C against 41.9 C. | Not measured. | Same at the same W/L (135 and 132 nA, F2). | Round 1, Settings tried. Round 2, Results. Round 4, Lighter array units. Round 5, Sweep and What limits it. |
| M3 width | Narrower lifts it. On the first cut 0.75u and 3u put tt code 8 at 93.0 and 53.9 C against 74.6 C at 1.5u. On setting A at 0.18u, 2u, 1.5u and 1u give 76.5, 91.5 and 116.5 C. | M3's width sets its own shift, so it fine-tunes the spread. At the same W/L, 0.5u/10u and 1u/20u spread 12 and -8 C at code 8. On the first cut a narrower M3 added about 1 C of spread per C of lift. | Not measured. | Narrower raises it, 274, 351 and 485 nA at 2u, 1.5u and 1u. | Round 1, What the settings show. Round 3, Results. Round 5, What sets the spread and Reduced deck. |
| M3 length and series | Longer or more in series lifts it. Two, three and four in series put tt code 8 at 58, 74 and 86 C. On setting A at 0.18u, 20u and two in series give 57.5 and 69.5 C against 43.5 C. | On the leakage fold each lift widened the spread (16, 24 and 32 C). On the own fold 20u spreads -9 C and two in series -2 C at code 8. An M3 long enough to leave deep subthreshold loses the fold at ff. | Not measured. | Rises, 126 to 199 nA (20u) and 243 nA (two in series). | Round 2, Results. Round 5, Reduced deck and Sweep. |
| K (M6 units against M5 base units) | More M6 units or fewer base units lift it. On the first cut 20, 28 and 36 base units put tt code 8 at 91.3, 74.6 and 60.2 C. On setting A at 0.18u, 120 and 150 M6 units give 59.5 and 70.5 C against 43.5 C. | On the leakage fold fewer base units added about 0.4 C per C of lift, and more M6 units 0.2 to 0.4. On the own fold 120, 150 M6 units and 20 base units spread 0 to 1 C. Fewer base units widen the span and the steps (3.22 C with 24 base units). | More M6 units add gate on VN. Setting B's 220 units put about 3900 um2 there, against about 2000 um2 on the first cut, and its offset was 11 to 13 C against 6 C. | Rises, 126 to 286 and 454 nA (M6 units) and 483 nA (20 base units). Setting B drew 1.00 uA against 0.40 uA. | Round 1, Settings tried and What the settings show. Round 2, Results. Round 5, Reduced deck, Sweep and Setting C at every code. |
| Unit length and width of M5 and M6 | Shorter units at the same count raise beta5 and lower it (G4, UNIT_SERIES=3). On setting B 5u units moved tt code 8 from 92.5 to 79.2 C. On setting A at 0.18u, 20u units lift it to 75.5 C. | Short and narrow units shift more between corners through dphibl and dphibw (table below, and 103 mV at 0.3u/10u against 85 mV at 0.5u/10u). Units of 0.35u and 0.25u (with other changes) spread 34.7 and 31.3 C against 24.5 C on setting B, while 0.5u/5u units kept it near 22 C. M5 and M6 must share one unit. | Unit area is gate on VN. Shorter units with fewer of them at the same beta5 and K keep the fold and cut the gate on VN from 7700 to 1950 um2 (setting C against K3). On the guarded core 5u and 2.5u units cut C of VB from 2.0 to 1.25 and 0.98 pF, and the offset from 24 to 29 C to 8 to 13 and 5 to 8 C (doc/notes/core-guarded-array-plan.md, Shorter units). | 5u units on setting B cut it from 1.00 to 0.71 uA. Six in series in place of nine give 75 nA against 126 nA, and 20u units 565 nA. | Round 1, Settings tried and What the settings show. Round 3 (a weak M5 for the own fold). Round 5, What sets the spread, Reduced deck, Sweep and What limits it. |
| Array unit series count | More in series makes an array unit lighter, which shrinks the span and lifts the low codes. Setting A's span at tt falls from 88 to 52 C at 22 in series. At 0.18u and M3 2u, 9 to 18 in series takes the span from 61 to 37 C. | Not reduced. Setting A's code-8 spread grows from 8 to 28 C at 22 in series, while at 0.18u it stays 0 C. | Each series device adds gate on VN. | Rises, 274 to 447 nA (M3 2u) and 351 to 567 and 669 nA at 18 and 27 (M3 1.5u). | Round 4, Lighter array units. Round 5, Reduced deck and Sweep. |
| Mirror length | Barely moves it (tt code 8 74.0 C at 16u against 74.59 C at 4u). | The mirror at ss or ff moves the fold by 1 C at most. | The 16u mirror, four times the gate area on VP, added about 5 C. | No figure. | Round 5, What sets the spread. doc/notes/core-mismatch-groups.md (Fix). doc/notes/core-collapse-offset.md (Later, with the 16u mirror). |
| Switches and their leakage | Leakage into VN makes the first cut's fold, and quiet switches leave no fold. With setting C, switches at their own corner drag the window down 12 C at tt and 44 C at ff. | The leakage grows about tenfold from tt to ff, which sets the first cut's spread. No size of lv switch brings fifteen far below 10 nA at ff and 88 C. An on switch of 0.15u/10u with its channel on VN injects gate current and lost codes 8 and 15 at ff, while 0.15u/2u stays within 2 to 3 C of no switches. | Not measured. A guarded switch over VN must keep its gate area small. | Switch length barely moves it (79/125/191 nA at 1u, 80/128/196 nA at 10u). | Round 2, Conclusion. Round 4, The loop at ff. Round 5, Gate current of the short switches and Setting C with its own switches. doc/notes/core-switch-leakage.md. |

The level on the own fold is set by M3's W/L, by K and by M7's series count, and M7's width then trims the spread to near zero. On the leakage fold of rounds 1 and 2 every lever that lifted the window lifted ff by only about two thirds of tt, which is why those rounds could not place the window. Rounds 3 and 4 ran their quiet switches, 0.15u/10u, at the scan's corner, and round 5 found that such a switch injects gate current into VN, most at ff.

The sixth round measured the fold offset against these levers on the guarded core (doc/notes/sizing-6-fold-offset.md). The offset follows the square of the capacitance that VB carries, about 5.5 C per pF squared at tt. Array units of three devices in place of sixteen, two readout copies in place of seven and single unit devices cut that capacitance from 2.26 to about 1.1 pF and the offset from 24 to 31 C to 5 to 6 C. More M7 strings raised the current but also the offset, since M7's gate sits on VB in strong inversion. A shorter mirror takes another 1 to 2 C off at the cost of its matching. Scaling the betas of M3, M5, M6 and M7 together moves the current and keeps the fold's shape, which is how the chosen core meets the power row.

## Threshold shift against unit length

Single lv NMOS of width 0.5u at 85 C, read as VGS at 100 nA times W/L with VDS 0.6 V (ngspice, kit models at mos_ss and mos_ff, 2026-12-25). The last column is that VGS itself at tt. In mV:

| Length | ss - ff | tt |
|---|---|---|
| 2.5u | 101.3 | 118.1 |
| 5u | 93.2 | 104.5 |
| 10u | 85.5 | 93.2 |
| 15u | 81.1 | 87.1 |
| 75u | 64.7 | 65.3 |

Each group moves the fold by about 1 C per mV of its own shift (round 5, What sets the spread), so units of 5u or 2.5u in place of 10u would add about 8 or 16 C of spread unless M7 cancels it. The guarded core's shorter units showed this, with a code-0 spread of 5.4, 12.6 and 19.4 C at 10u, 5u and 2.5u (doc/notes/core-guarded-array-plan.md, Shorter units).
