# A stray stable point moved the model's DC fold up by 11 C

**Failure.** With the injector at 14 units, the lift bench at ss_cold (`signoff sim signoff/cts.toml lift --corner ss_cold --samples 0`, 2026-12-26) read the trimmed code's fold at 1.08 V at 88.56 C and a lift of 0.026 pC, a reset margin of 37.9. The same bench with 13 units had read the lift one degree below the fold at 76 C: 0.460 pC.

**Cause.** The curves at 85 C held a second stable point at 0.090 V and 0.71 nA beside the collapsed one (0.012 V, 0.03 nA), while point A was gone from 80 C up. It counts as alive against twice the collapsed current at 110 C. `cts_model.dc_fold` bisected the whole range (10 to 110 C) as though point A, once gone, stayed gone: its first midpoint, 60 C, had A, its second, 85 C, had the stray point, and the bisection closed above it. The 13-unit run's curves had no such point at 85 C, so the stray crossing comes and goes with small changes of the netlist.

**Fix.** dc_fold scans the curves' temperatures upward for the first without point A and bisects only between it and the one before, which is what its docstring asked for. The test `test_stray_point_above_the_fold` plants such a point at 85 C above a fold at 75 C; the old bisection read 85.05 C. With the fix the rerun of the 14-unit bench read the lift at 76 C again: 0.468 pC, a margin of 2.083. The trim sweep's folds are bisected on two lattice points at a time and were not affected.

**Later: the collapsed loop split in two.** In the CI run of 1af1281 the planted K-array fault could not be counted: its trim sweep at ss_cold stopped with "code 3: no DC fold found". At 52.5 C the curves held two stable points at 9 and 22 mV (1.2 and 30 pA) with an unstable one between, so the fold search read point A there, went up, found only the collapsed loop at 55 C, came back and stopped. The same split then stopped `cts_model.dc_fold` ("2 stable points at 52.5 C, not one collapsed state"). `cts_model.stable_points` now takes stable points within 50 mV of the lowest as one collapsed state (the one that carries most) and drops the unstable points among them; point A lies 0.3 V or more above it. The tests `CollapsedSplit` and `test_collapsed_loop_split_near_zero` hold it. With it the fault's ss_cold sweep ran through and read a largest step of 4.30 C against 3 (`signoff sim signoff/cts.toml trimsweep --corner ss_cold --samples 0` on a patched copy, 2026-12-26).

**What makes these points.** At ss_cold the DC sweep of VB fails to converge at 0.01 V, one step above its start: Newton, gmin stepping and source stepping all fail, and ngspice falls back on a transient operating point, whose answer moves M6's source and M4's source by 60 mV and gives the net current a glitch of 10 to 30 nA at one point (curves deck of code 10 at 75 C, dev run of 2026-12-26). A plain `op` at 0 V and a sweep started at 0.2 V converge; finer steps (5 and 2.5 mV), a reversed sweep and larger iteration limits did not help. Each fallback costs about 4 s, so a curves deck at ss_cold takes 17 to 27 s against 3 to 8 s at tt. Not mended: the merge above keeps the glitch from reading as a state.
