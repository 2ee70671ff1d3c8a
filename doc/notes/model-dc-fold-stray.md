# A stray stable point moved the model's DC fold up by 11 C

**Failure.** With the injector at 14 units, the lift bench at ss_cold (`signoff sim signoff/cts.toml lift --corner ss_cold --samples 0`, 2026-12-26) read the trimmed code's fold at 1.08 V at 88.56 C and a lift of 0.026 pC, a reset margin of 37.9. The same bench with 13 units had read the lift one degree below the fold at 76 C: 0.460 pC.

**Cause.** The curves at 85 C held a second stable point at 0.090 V and 0.71 nA beside the collapsed one (0.012 V, 0.03 nA), while point A was gone from 80 C up. It counts as alive against twice the collapsed current at 110 C. `cts_model.dc_fold` bisected the whole range (10 to 110 C) as though point A, once gone, stayed gone: its first midpoint, 60 C, had A, its second, 85 C, had the stray point, and the bisection closed above it. The 13-unit run's curves had no such point at 85 C, so the stray crossing comes and goes with small changes of the netlist.

**Fix.** dc_fold scans the curves' temperatures upward for the first without point A and bisects only between it and the one before, which is what its docstring asked for. The test `test_stray_point_above_the_fold` plants such a point at 85 C above a fold at 75 C; the old bisection read 85.05 C. With the fix the rerun of the 14-unit bench read the lift at 76 C again: 0.468 pC, a margin of 2.083. The trim sweep's folds are bisected on two lattice points at a time and were not affected.
