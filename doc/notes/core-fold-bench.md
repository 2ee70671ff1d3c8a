# Core fold bench: the collapsed loop at ff is not at zero current

**Failure.** A first core-only deck read the loop current at zero kick, with the plan of taking the fold where it fell below a fixed level. At ff the collapsed loop drew 42 nA at 80 C and 117 nA at 150 C (schematic, code 15, 1.32 V), more than the loop on point A at the fold at other corners, so no level read both. The first version of the bisection also lost every value it read, because they were made in the DC plot that `destroy all` then removed.

**Cause.** At ff and high temperature the collapsed loop is held up by leakage (VB at 0.06 to 0.12 V), as the fourth sizing round found (doc/notes/sizing-4-switch-leakage.md, The loop at ff).

**Fix.** benches/core_fold.sp reads a collapse as VB at zero kick below 0.35 of VB at the full 200 nA kick. In a scan at 2 C steps (schematic, code 15, 1.2 V) the ratio on point A fell as the fold neared, to 0.49 at tt 2 C below it, and collapsed it was at most 0.23 (ff_hot just above its fold); a first threshold of 0.5 read tt 1.5 C low. The ratio goes through a shell variable before its plot is destroyed.

## Second failure: the VB ratio reads the guarded core's fold early at ff

**Failure.** On the guarded core (scripts/gen_core.py as of the port change, code 15, 1.2 V, schematic) the VB-ratio test read the fold at 72.35, 76.15 and 67.52 C at tt, ss_cold and ff_hot, where the loop really folds at 72.39, 76.10 and 69.09 C: 1.57 C early at ff, as the design review found (G4).

**Cause.** Near the fold at ff, VB on point A sags to 0.34 of its kicked value (68 C) while M2 still carries 8.3 nA a leg against 0.2 nA collapsed. The ratio test was set for a collapsed loop held up by the switches' leakage, which the guard has taken away. The loop current now separates the two states: on A at zero kick it is at least 0.049 of its kicked current at the fold (0.034 at 1.32 V and code 0 with the readout's copies on VP), and collapsed at most 0.006 up to 110 C, but 0.022 at ff and 150 C, where leakage holds the loop up again.

**Fix.** benches/core_fold.sp reads a collapse as M2's first leg at zero kick below 0.015 of its current at full kick, and bisects on [-40, 125] C, since at 150 C no fraction lay clear of both states. With 2 nA steps of the kick instead of 20 nA the folds were the same to 0.001 C. Figures: `signoff sim signoff/cts_core.toml corefold --corner C --schematic`, 2026-12-25; the ff figure after the ground switches' change (doc/notes/core-ground-switch-length.md) is 71.83 C.
