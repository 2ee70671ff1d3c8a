# Trim yield of model chips

The model bench draws model chips about each corner's model trips and trims each one by
cts_trim's rule at the 85 C soak. A chip's trip against ln K follows the model's trips at codes 0,
8, 15 and the trimmed code (taken half a degree below their whole-degree values), straight on past
the last code with a trip. The chip is shifted by the middle code's mismatch sigma, 2.45 C (trim
sweep, 8 samples at tt, CI run of 4afa13f), and each of its 15 array units gets its own size error
of 5%, which is assumed and not measured. The figure is the share of chips whose trimmed trip, on
the 1 C grid, lies in 80 to 90 C. CI draws 200 chips a corner; the record below draws 1,000.

Command: `make -j3 yield YIELD_OUT=/tmp/mdl/yield2` (1,000 chips, seed 1, at each corner), on
2026-12-25, with the model and bench of commit 2b9e655. doc/trim_yield.png is drawn from it by
`scripts/plot_model.py yield`.

| Corner | Model trip, trimmed code | Transistor trip | Trimmed trips (5th, 50th, 95th percentile) | In 80 to 90 C |
|---|---|---|---|---|
| tt | 85 C, code 7 | 85 C | 84, 85, 85 C | 100.0% |
| ss_cold | 89 C, code 0 | 89 C | 85, 89, 93 C | 72.1% |
| ff_hot | 75 C, code 15 | 75 C | 71, 75, 79 C | 3.4% |

The yield follows the span. At ss_cold the whole window lies high, so code 0 is trimmed in most
chips and their trip is code 0's trip plus the mismatch. At ff_hot the window lies low, code 15
is trimmed and most chips trip below 80 C. Both are the same failures as the rows trip and
trim_span_high (signoff/pending).

**On the guarded core.** The record above is the first cut's. It was drawn again on the guarded core
with five readout copies and M7 as three strings of 31, by `make -j3 yield YIELD_OUT=/tmp/yield7`
(1,000 chips, seed 1, at each corner) on 2026-12-26, with the chips' sigma raised to the guarded
core's 2.66 C (trim sweep, 8 samples at tt, CI run of b67c623); doc/trim_yield.png is drawn from it.
The same record on M7 strings of 32 gave the same percentiles and shares.

| Corner | Model trip, trimmed code | Transistor trip | Trimmed trips (5th, 50th, 95th percentile) | In 80 to 90 C |
|---|---|---|---|---|
| tt | 85 C, code 9 | 85 C | 84, 85, 85 C | 100.0% |
| ss_cold | 84 C, code 8 | 84 C | 84, 85, 85 C | 100.0% |
| ff_hot | 84 C, code 8 | 84 C | 84, 85, 85 C | 100.0% |

The window spans 70 to 97 C at tt, 72 to 98 C at ss_cold and 71 to 99 C at ff_hot (model, codes 0
and 15), so every chip finds a code near the soak: all 3,000 trimmed trips lie at 83 to 85 C. The
record holds the model's chips only; the mismatch of the transistors' own samples is in the trim
sweep's rows.
