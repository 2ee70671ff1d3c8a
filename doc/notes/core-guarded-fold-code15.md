# Core: fold_code15 misses on the drawn guarded core

**Failure.** With the guarded core drawn, `signoff run signoff/cts_core.toml` (2026-12-25) read the code-15 fold of the extracted core at 72.3 C (tt), 76.2 C (ss_cold) and 67.4 C (ff_hot), against the row fold_code15 of at least 85 C. The first cut had met it at tt and ss_cold.

**Cause.** The sizes and the bench, not the layout. The same deck (benches/core_fold.sp) on the schematic gives 72.3, 76.2 and 67.5 C, so the extraction moves the fold by 0.1 C at most. The bench reads the DC fold, and the guarded core with 27 M6 units trips 24 to 29 C above its DC folds, as foreseen in doc/notes/core-guarded-array-plan.md (Lowering the window).

**Fix.** None in the layout. The row stays a DC fold, so it needed a core with a smaller fold offset and its window lifted: the sixth sizing round's core (doc/notes/sizing-6-fold-offset.md) folds at code 15 at 86.3, 87.5 and 87.1 C on the extraction (`signoff run signoff/cts_core.toml`, 2026-12-25), and the row is met. layout/cts_core.py placed the resized core with no change but one, a fingered M6 device drawn as one K unit a finger.
