# Core fold bench: the collapsed loop at ff is not at zero current

**Failure.** A first core-only deck read the loop current at zero kick, with the plan of taking the fold where it fell below a fixed level. At ff the collapsed loop drew 42 nA at 80 C and 117 nA at 150 C (schematic, code 15, 1.32 V), more than the loop on point A at the fold at other corners, so no level read both. The first version of the bisection also lost every value it read, because they were made in the DC plot that `destroy all` then removed.

**Cause.** At ff and high temperature the collapsed loop is held up by leakage (VB at 0.06 to 0.12 V), as the fourth sizing round found (doc/notes/sizing-4-switch-leakage.md, The loop at ff).

**Fix.** benches/core_fold.sp reads a collapse as VB at zero kick below 0.35 of VB at the full 200 nA kick. In a scan at 2 C steps (schematic, code 15, 1.2 V) the ratio on point A fell as the fold neared, to 0.49 at tt 2 C below it, and collapsed it was at most 0.23 (ff_hot just above its fold); a first threshold of 0.5 read tt 1.5 C low. The ratio goes through a shell variable before its plot is destroyed.
