# Sizing round 5: the loop's own fold with quiet switches (setting C)

This round looks for a core whose own fold has a small corner spread, with the array switches kept out of the fold. The switches run at ss while the rest runs at the process corner of the scan (`GROUP_CORNER=switch_on+switch_short:ss`), a stand-in for switches that take no leakage from VN. The budgets at codes 0, 8 and 15 are a spread from ss to ff of at most 17 C at every code, a span of at least the spread plus two steps with no step above 2.5 C and the middle code near 85 C at tt, and at most about 150 nA in each loop branch at tt and 27 C. All runs are DC folds of the core alone at 1.2 V, 2026-12-25.

## What sets the spread

Eq. 9 of the reference puts the fold where VB = Vth7 + 2 eta VT. There the loop current is 2 beta7 eta^2 VT^2 ln K (Eq. 4), and VB = VGS3 + VGS5 with M3 and M5 in subthreshold (Eq. 5). The fold condition is then

    Vth3 + Vth5 - Vth7 = eta VT (2 + ln(I03 / If) + ln(I05 / If))

The right side grows with temperature, and a corner moves the left side by dVth3 + dVth5 - dVth7. So the fold moves by that net shift divided by the slope of the trip condition. The same slope sets the span, because the code moves the right side through ln K and beta5. The spread is therefore roughly the span times the net shift over eta VT times the change of the log terms across the code, about 50 mV here (setting A has 12 mV of net shift and 23 C of spread in 89 C of span). A net shift near zero gives a small spread at any slope.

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

Setting A (M3 4u/10u, units 0.5u/10u, M7 0.3u/0.75u, doc/notes/sizing-4-switch-leakage.md) has a net shift of 61 + 85 - 134 = 12 mV. Moving one device group at a time to ss or ff, with the rest at tt, shows how large the terms are that cancel (reduced deck below, code 8, tt fold 79.5 C):

| Group at the other corner | Fold, group at ss | Fold, group at ff |
|---|---|---|
| M3 | 108.5 | 51.5 |
| M5 and M6 | 126.5 | 31.5 |
| M7 | 11.5 | 134.5 |
| mirror | 79.5 | 80.5 |
| M4 | 76.5 | 81.5 |
| M3, M5, M6 and M7 | 91.5 | 60.5 |

Each group moves the fold by about 1 C per mV of its own shift, and M7 cancels most of M3 and M5. The lever is M7's width. At 0.18u its 160 mV shift is close to that of M3 and M5 together (146 to 164 mV for the M3 sizes used below). The level is then set by M3's W/L, by K and by the series count of M7, which also sets the current. M3's width sets its own shift, so it fine-tunes the spread. At the same W/L, M3 of 0.5u/10u and of 1u/20u spread 12 and -8 C at code 8.

## Method

Three kinds of run were used.

- The scan is `scripts/core_scan.py fold` with the switch groups at ss, on its 4 C grid. The loop current at 27 C comes from each run folder's scan.sp, run again at that one temperature.
- The sweep is a scratch deck in build/core_explore/ (not committed). It types out the same core with scripts/gen_core.py and puts the switches at ss the same way. It solves one DC sweep of temperature, from -40 C, where a 400 nA kick into VB sets the loop at point A, to 150 C by 1 C (0.25 C for the code sweeps). Each point starts from the one before. The fold is the first step where the loop current falls by more than 2.5 times, as in the scan. A run takes 10 s, against about 3 min for the scan.
- The reduced deck is the same sweep on a core whose stacks are m= multiples, with no switches and the open units left out.

On setting A the reduced deck read within 3.5 C of the scan (whose grid is 4 C) at all nine points. On r5C and setting C the sweep read within 2.5 C of the scan at all nine points, including the missing folds. Currents are at tt and 27 C, code 8 unless three are given (codes 0/8/15).

## Reduced deck, from setting A

Setting A with ARRAY_UNIT_SERIES=9, one step at a time (`build/core_explore/fast/fast.py`). Codes 0/8/15 in C. Below -30 C means that the loop was not at point A once the kick had gone.

| Change from setting A | ss | tt | ff | Current |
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

| Change | ss | tt | ff | Current |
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

| M3 | ss | tt | ff | Current |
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

## Gate current of the short switches

The first scan of the 0.7u/14u setting (r5C) kept the fourth round's switches (0.15u/10u). Codes 8 and 15 did not fold at ff, and code 15 folded 15 C above the reduced deck at tt. The cause is gate current, not leakage. The short switch of each open unit has its gate at 1.2 V and its channel on VN, so it injects tunnelling current into VN. A 0.15u gate with 1.04 V across it passes 0.11, 0.43 and 1.58 nA per um2 at ss, tt and ff at 27 C, and 0.16, 0.65 and 2.4 nA per um2 at 85 C. A 0.15u/10u switch therefore puts about 0.25 nA into VN at ss and 85 C, and fifteen of them, 4 nA, against 30 to 40 nA in the loop near the fold. The reduced deck with fifteen such gates on VN (switch model at ss, nothing else of the switches) moved code 15 at tt from 98.5 to 122.5 C and the 27 C current from 198 to 203 nA. With leakage alone the fold could only fall. Switch length at ss on the same setting (sweep, tt code 15 alone for 40u), codes 0/8/15 in C:

| Switches | ss | tt | ff | Current |
|---|---|---|---|---|
| 0.3u and 0.15u, 1u (first cut) | 67.5/80.5/91.5 | 65.5/78.5/90.5 | 65.5/79.5/92.5 | 79/125/191 nA |
| 0.15u, 0.5u | 68.5/82.5/96.5 | 65.5/80.5/94.5 | 66.5/81.5/96.5 | 79/125/191 nA |
| 0.15u, 2u | 67.5/82.5/96.5 | 65.5/80.5/95.5 | 65.5/82.5/99.5 | 79/125/192 nA |
| 0.15u, 10u | 67.5/90.5/110.5 | 65.5/90.5/113.5 | 65.5/none/none | 80/128/196 nA |
| 0.15u, 40u | | none at code 15 | | 210 nA at code 15 |

From here on the switches are 0.15u/2u (SWITCH_LENGTH=2u, SWITCH_ON_WIDTH=0.15u), within 2 to 3 C of no switches at all. At ff the same switch would put about 0.7 nA into VN at 85 C, so a switch that is on with its channel on VN must keep its gate area small. That holds for the T-switch change as well.

The same error is in the fourth round's ff run of setting A with switches at ss (code 8 at 22 C, code 0 without a fold, doc/notes/sizing-4-switch-leakage.md). That run's array units were three devices in series (the generator's ARRAY_UNIT_SERIES default) against base units of nine, so each was three times stronger than setting A's. With ARRAY_UNIT_SERIES=9 the same run (r5A) folds at 34/70/118 C at ff, against 46/82/134 C at tt. The switches' leakage had held up ff code 8 by 12 C (82 against 70 C), not 60 C. Setting A's own fold therefore spreads 24, 20 and 28 C, not 60 C.

## Sweep, switches 0.15u/2u at ss

The base is UNIT_SERIES=9, ARRAY_UNIT_SERIES=18, 28 base units, 90 M6 units and M7 one string of 8 x 0.18u/0.75u, with M3 as given. Codes 0/8/15 in C:

| Setting | ss | tt | ff | Current |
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

## Scan

`GROUP_CORNER=switch_on+switch_short:ss JOBS=3 python3 scripts/core_scan.py fold LABEL:SIZES`, 4 C grid. The current is the loop current at tt and 27 C from the run folder's scan.sp, run again at 27 C alone. Codes 0/8/15 in C:

| Label | Sizes | ss | tt | ff | Current |
|---|---|---|---|---|---|
| r5A | setting A, ARRAY_UNIT_SERIES=9 | 58/90/146 | 46/82/134 | 34/70/118 | 226/919/2695 nA |
| r5C | UNIT_SERIES=9, ARRAY_UNIT_SERIES=18, M7 1 x 8 x 0.18u/0.75u, M3 0.7u/14u, switches 0.15u/10u | 70/90/110 | 66/90/114 | 66/none/none | 80/132/196 nA |
| r5D | r5C with M3 0.6u/12u | 70/94/114 | 66/94/114 | 66/none/none | 82/131/200 nA |
| r5F2 | r5C with M3 0.6u/13u, switches 0.15u/2u | 74/86/102 | 70/86/102 | 66/86/102 | 86/135/207 nA |
| r5E1 | r5C with M3 0.65u/14u, switches 0.15u/2u | 70/86/102 | 66/82/98 | 70/86/102 | 84/133/204 nA |
| r5K3 | r5F2 with BASE_UNITS=32, M6_DEVICES=14, M6_FINGERS=8, ARRAY_UNIT_SERIES=16 | 74/86/102 | 70/86/98 | 70/86/102 | 93/140/206 nA |
| r5L3 | setting C | 74/86/102 | 70/86/98 | 70/86/102 | 98/144/207 nA |

Setting C is `UNIT_SERIES=3,BASE_UNITS=11,ARRAY_UNIT_SERIES=16,M6_DEVICES=39,M6_FINGERS=1,M7_STRINGS=1,M7_SERIES=8,M7_WIDTH=0.18u,M7_LENGTH=0.75u,M3_WIDTH=0.6u,M3_LENGTH=13u,SWITCH_LENGTH=2u,SWITCH_ON_WIDTH=0.15u`. Its M5 is 11 base units of three 0.5u/10u in series, and its array units are sixteen 0.5u/10u in series. M6 is 39 units of three, and M7 one string of eight 0.18u/0.75u. M3 is one 0.6u/13u. It needs no new generator parameter.

## Setting C at every code

Sweep with 0.25 C steps, every code, switches 0.15u/2u at ss, folds in C:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 73.9 | 75.4 | 77.1 | 78.6 | 80.4 | 81.9 | 83.6 | 85.4 | 87.1 | 88.9 | 90.6 | 92.6 | 94.4 | 96.4 | 98.1 | 100.1 |
| tt | 70.4 | 72.1 | 73.9 | 75.6 | 77.4 | 79.1 | 80.9 | 82.9 | 84.6 | 86.4 | 88.4 | 90.4 | 92.4 | 94.1 | 96.4 | 98.4 |
| ff | 69.9 | 71.9 | 73.6 | 75.6 | 77.4 | 79.4 | 81.4 | 83.4 | 85.4 | 87.6 | 89.6 | 91.9 | 93.9 | 96.1 | 98.4 | 100.9 |

Loop current at tt and 27 C rises from 98 nA at code 0 through 144 nA at code 8 to 207 nA at code 15. The spread from ss to ff is 4.0 C at code 0, 1.7 C at code 8 and -0.8 C at code 15, and no code spreads more than 4 C. The span is 26.2 C at ss, 28.0 C at tt and 31.0 C at ff, against the 8.5 C that the spread plus two steps needs. The largest step is 2.0 C at ss, 2.25 C at tt and 2.5 C at ff (code 14 to 15), to the sweep's 0.25 C. Steps grow towards code 15 because each array unit is a larger part of M5 there. K3 (long base units) gave the same picture with steps up to 2.5 C. F2 had steps of 2.75 C at ff near code 14, which is why its base count was raised.

Setting C meets the three budgets of this round by the DC fold. Its spread is at most 17 C, its span is at least the spread plus two steps, with steps of at most 2.5 C and the middle code at 84.6 C at tt, and it draws 144 nA at code 8 at tt and 27 C. Code 15 draws 207 nA, and the span at tt is 28 C, below the 30 to 37 C that a 17 C spread would have needed.

## What limits it

- The cancellation rests on M7's narrow-width shift. Between 0.15u and 0.25u the spread at code 8 moves by 2 to 3 C for each 10 nm of M7's width. It holds only as far as the kit's dphibw moves with dphibo and dphibl, which the ss and ff corners do together. The mixed corners (sf, fs) were not run.
- M7 is 1.1 um2 of gate, far below the 64 or more units that matching needs (design review R17). Four strings of 32 gave the same folds within 1 C on F2 and on setting C with 37 M6 units. Mismatch was not run.
- Gate current into VN. An on switch with its channel on VN injects about 0.65 nA per um2 at tt and 2.4 nA per um2 at ff at 85 C. With the switches at their own corner, fifteen 0.15u/2u short switches would put up to 11 nA into VN at ff, about a third of the loop current near the fold. The T-switch change must keep the gate area on VN small, or keep such a gate low.
- The loop current rises with the code, to 207 nA at code 15 at tt and 27 C.
- Gate area on VN is 1950 um2 for setting C, close to the first cut's 2000 um2. It is 6700 um2 for F2 and 7700 um2 for K3, too large to collapse within a settle phase (setting B, doc/notes/sizing-1-first-cut.md).

This round did not run the reset-and-sample trip, the trim sweep of the whole macro, mismatch, supply, the mixed corners, the switches at their own corner, or any T-switch. The first-cut core stays in the macro. Setting C is the candidate for the change that removes the switches' leakage from VN, and must be checked there by reset and sample at every corner, with mismatch.

## Setting C with its own switches

With the switches at their own corner, setting C trips as the first cut does. Codes 0/8/15 fold at 74/86/102 C at ss, 58/74/86 C at tt and 26/42/54 C at ff (`scripts/core_scan.py fold`, 0.15u/2u unit switches, 2026-12-25). The leakage drags tt 12 C and ff 44 C down.

A first try at switches that keep their leakage off VN used two T switches a group (0.3u/2u to ground, 0.15u/2u to VN), each with its middle node pulled to VDDA by a 0.15u/10u PMOS while open, typed by a generator option that was not kept. It folds at 78/90/102 C at ss and 74/86/110 C at tt, but at ff no code folds in -40 to 150 C. The loop falls to 35 nA at 116 C (VB 0.22 V, VN 72 mV) and stays there. A DC probe of that state (code 8, ff, 116 C) shows why. With VN that low, an open switch on VN has almost no gate bias below its VN end and 1.1 V across it, so the three open switches to VN pass 1.45 nA each into VN, the open switch to ground of the off group passes 1.3 nA into it, and the two closed switches of the off group add 0.66 nA each through their gates. The unit switches leak out of VN while the loop is alive, but these leak into it while it collapses, and hold it up. A switch for this core must keep the far end of its VN-side device near VN in both states (a guard that follows VN), and keep the gate area over VN small. That is the next step, with its own review.
