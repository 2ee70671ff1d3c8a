# Corner crossings of the shortest benches

The three sign-off corners pair slow with cold and low supply, and fast with hot and high supply, with the passives at the same end as the transistors. The specification's ranges also allow the crossings below, so we ran each block's shortest bench once at each of them, outside CI. No block stopped working, and no row that the crossings touch was missed except the known ff span, which is below.

| Crossing | Corner name | MOS | Passives (res, cap, hbt) | Supply | Temperature |
|---|---|---|---|---|---|
| slow and cold, high supply | ss_cold_hv | ss | wcs | 1.32 V | -40 C |
| fast and hot, low supply | ff_hot_lv | ff | bcs | 1.08 V | 105 C |
| passives against transistors | ss_bcs | ss | bcs | 1.2 V | 27 C |
| passives against transistors | ff_wcs | ff | wcs | 1.2 V | 27 C |

The corners are in benches/crossings/crossings.toml, kept out of signoff/ so that CI does not run them. It has the [library] and [spice] settings of signoff/cts.toml, the four benches and no [[spec]] rows, and `signoff validate` accepts it without the locked include. Each run is

    signoff sim benches/crossings/crossings.toml BENCH --corner CORNER --samples 0 --out /tmp/cross/BENCH_CORNER -j 1

with `--at temp=105` added for floor, whose row is at 105 C. Floor was also run once at ss_cold_hv's own -40 C. Trimsweep sweeps the temperature itself, so the corner's temperature does not enter it. The figures below come from these commands run one at a time, two runs in parallel. `make crossings` runs the same commands in series, in about 20 minutes on one core.

## Figures

Dev runs of 2026-12-25, schematics. The limit is that of the row in signoff/cts.limits.toml or signoff/cts.toml.

| Bench | Figure | Limit | ss_cold_hv | ff_hot_lv | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| startup | settle_us | at most 100 us | 6.83 | 3.81 | 7.16 | 5.73 |
| startup | unit_na | | 23.9 | 39.8 | 26.6 | 33.7 |
| startup | ibias_na | | 59.8 | 94.1 | 66.5 | 78.7 |
| floor, 105 C | bias_min_na | at least 20 nA | 25.47 | 31.02 | 24.29 | 32.23 |
| floor, 105 C | sink_na | | 26.9 | 37.7 | 24.9 | 40.1 |
| floor, 105 C | clinv_na | | 30.8 | 39.7 | 29.3 | 41.3 |
| floor, -40 C | bias_min_na | (row at 105 C only) | 19.78 | | | |
| phases | rst_us | at most 5 us | 3.34 | 1.76 | 2.27 | 2.62 |
| phases | gap_us | at least 0.005 us | 0.0116 | 0.0203 | 0.0173 | 0.0141 |
| phases | smp_us | | 3.12 | 1.65 | 2.16 | 2.44 |
| phases | droop_mv | | 5.6 | 0.1 | 7.1 | 27.9 |
| phases | hotr_v | | 0 (cool) | 1.08 (hot) | 0 (cool) | 0 (cool) |
| trimsweep | max_step_c | at most 3 C | 2.47 | 2.63 | not run | not run |
| trimsweep | low_code_c | at most 85 C | 71.7 | 25.7 | not run | not run |
| trimsweep | high_code_c | at least 85 C | 106.7 | 62.8 | not run | not run |
| trimsweep | min_step_c | at least 0.01 C | 2.23 | 2.38 | not run | not run |

Each phases run took about 3 minutes and each trimsweep run about 2 minutes, the others a few seconds.

## What was not run

Trimsweep was not run at ss_bcs and ff_wcs. It is a DC bench and no cell has a resistor or a bipolar device, so only the MOS corner and the supply enter it, and at 1.2 V its figures are those of the sign-off runs at ss_cold and ff_hot (README). The reset-and-sample benches (trip, supply, recovery, powerup) were not run at any crossing.

## Cases

**Trim span at ff and low supply.** At ff_hot_lv the highest code trips at 62.8 C, so trim_span_high (at least 85 C) would be missed by 22 C, 3 C worse than at ff_hot and 1.32 V (65.9 C). This is the corner spread of the core described in doc/notes/sizing-1-first-cut.md (Spread against span), which leaves no array of this core able to reach 85 C at ff. It already stands in signoff/pending for ff_hot, and the crossing adds no new cause.

**Bias legs at -40 C.** At ss and -40 C the reference legs settle at 19.8 nA (floor and startup agree), just below the 20 nA that the floor row asks at 105 C. The reference is PTAT, so its current falls with temperature. The row holds at 105 C at every crossing, and no row sets a floor at the cold end, so this is listed and not treated as a miss. With the comparator sink read at half the supply (3/5 of a unit), the sink reads 19.24 nA there (floor bench, ss, -40 C, 1.32 V, 2026-12-25).

**HOT at ff_hot_lv in phases.** The phases bench ties the code to 8 and reads HOT high at 105 C at ff. That is the right reading: every code trips below 63 C there. VN is lifted to 0.14 V by the first reset and falls back (vn_lift_ratio 36), so the reset and the sample phases still work.

**Hold droop at ff_wcs.** The hold droops 27.9 mV over one period at ff_wcs against 7 mV or less elsewhere. VHOLD sits near 0 V and VCMP stays at 0.2 mV, so the reading is unaffected, and no row covers the droop. We did not look further for its cause.
