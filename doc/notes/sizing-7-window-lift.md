# Sizing round 7: the window lifted for code 15's 3-sigma row

**Failure.** With five readout copies the highest code's trip less 3 sigma read 83.83 C (tt), 85.36 C (ss_cold) and 83.64 C (ff_hot) against the 85 C of span_3sigma_high (CI run of b67c623). The sigma of code 15's trip is 2.6 to 3.0 C. M5's base of single 0.5u/13.3u units carries most of it, and those units are what keeps the fold offset small (doc/notes/sizing-6-fold-offset.md), so the round lifted the window instead.

**Candidates.** Two changes that lift the window, each typed by `scripts/gen_core.py NAME=VALUE` into a copy of the tree. Each ran the trim sweep's 3-sigma runs (`signoff sim signoff/cts.toml trimsweep --corner C --samples 8 --at ends=1`) at tt and ff_hot and the power bench at tt (`signoff sim signoff/cts.toml power --corner tt`), 2026-12-26:

| Candidate | Code 0 and 15 on transistors (tt; ff_hot) | span_3sigma_low (tt; ff_hot) | span_3sigma_high (tt; ff_hot) | Trimmed code and power at tt |
|---|---|---|---|---|
| chosen core before this round: 15 M6 devices of ten fingers, M7 three strings of 32 | 67, 94 C; 67, 94 C | 73.6; 74.5 C | 83.8; 83.6 C | 11, 0.5703 uA |
| 16 M6 devices (160 units) | 69, 95 C; 69, 96 C | 75.2; 76.0 C | 85.4; 85.1 C | 10, 0.5737 uA |
| M7 three strings of 31 | 71, 98 C; 71, 99 C | 76.5; 77.8 C | 87.9; 88.1 C | 9, 0.5724 uA |

**Choice.** M7 as three strings of 31. It lifts codes 0 and 15 by 4 to 5 C, which meets the row at both corners with 2.9 C to spare; the lowest code's trip plus 3 sigma stays under 85 C by 7 C. Power at tt rises by 2 nA, to 0.5724 uA, with the trim two codes lower. The core types three devices fewer. Sixteen M6 devices met the row by 0.1 to 0.4 C only, and add gate on VN.

The chosen core was then run through the whole of CI; its figures are in the README and the datasheet.
