# CI's cost over the budget of a 2-core machine

**Failure.** The CI run of dbc0f51 spent 17,607 s of CPU in its ngspice benches and planted faults, 4.9 core-hours, against the 3.3 that a 2-core machine can carry within CI's 120 minutes, and its sign-off of signoff/cts.toml took 34 minutes on 8 cores against the 30 that CI aims at (cost table of scripts/bench_cost.py, which now counts the faults' runs too).

**Causes**, from the run folders of that run:

- The trim sweep's first guesses were the first cut's: code 0's fold at 40 C and the trip 28 C above it. Each sample walked a lattice point a deck up to the fold near 62 C and then down from near 90 C to the trip near 67 C, 20 of an ends sample's 29 decks.
- The trip search started from the fold's next degree plus 5 or 6 C, one to two degrees above the trip, so most trip searches ran four transients where two would do.
- Six of the 24 trim searches (ss_cold, and three tt samples) stopped on "Timestep too small" at 501 or 801 us at a 100 ns step, each after half a search or more, before the retry carried them.
- The power bench ran ten periods; in the CI run of 1af1281 it stopped five times and ran on the sixth retry (665 s).
- The model bench and the lift bench read C of VB on a 0.1 us ramp, five times the cost of the 1 us ramp that the trim sweep had shown to agree within 0.1%.
- At ss_cold every DC sweep falls back on a transient operating point at VB = 0.01 V (doc/notes/model-dc-fold-stray.md), so its curves decks take 17 to 27 s against 3 to 8 s at tt.

**Fixes.**

- The trim sweep guesses code 0's fold at 61 C, the step at 1.8 C a code and the model's trip 6.6 C above the fold. On the same netlist the tt samples gave the same figures as before in 48 s against 119 s (ends) and 85 s against 135 s (four codes), and the nominal tt run 397 s against 451 s (`signoff sim signoff/cts.toml trimsweep --corner tt --samples 2`, 2026-12-26).
- The trip search starts from the DC fold plus this corner's offset, rounded, so a guess within a degree costs two transients.
- The trim search runs at a 70 ns step: five search decks of that run, three of which had stopped at 100 ns, all ran through, each about 10% slower (2026-12-26), and in the CI runs of 1af1281 and b67c623 one of 24 searches was retried.
- The power bench averages periods 2 to 4: 0.5703 uA against 0.5695 uA over ten periods, in 218 s against 665 s (`signoff sim signoff/cts.toml power --corner tt`, 2026-12-26).
- The model and lift benches read C at 1 us steps: 5 s a ramp against 21 s at ss_cold (model bench, 2026-12-26).

**Result.** The CI run of b67c623 (`.ci/run` on a clean clone, 2026-12-26) ended green in 52 minutes on 8 cores: 32 minutes for the sign-off of signoff/cts.toml, 20 for its planted faults, and 288.6 minutes of user CPU in all. Its cost table, beside the run of dbc0f51:

| Bench | CPU, dbc0f51 | CPU, b67c623 | Runs (b67c623) |
|---|---|---|---|
| trimsweep | 5,406 s | 4,422 s | 571 |
| trip | 3,877 s | 3,102 s | 72 |
| trim | 1,939 s | 2,042 s | 63 |
| model | 1,014 s | 1,378 s | 43 |
| supply | 1,310 s | 1,122 s | 29 |
| recovery | 490 s | 622 s | 7 |
| loopfloor | 515 s | 602 s | 7 |
| lift | 433 s | 494 s | 30 |
| follower | 42 s (stopped early) | 268 s | 24 |
| power | 329 s | 242 s | 3 |
| powerup | 188 s | 168 s | 3 |
| fault k_array_double_weight | 1,626 s (ss_cold stopped) | 1,848 s | 198 |
| fault reset_injector_half | 438 s | 423 s | 30 |
| all, with 140 to 149 s of deck benches | 17,756 s, 4.93 core-hours | 16,874 s, 4.69 core-hours | 1,089 |

The same decks give the same figures from run to run, but their CPU time moves by about 10% with the machine's load: the trip bench took 2,826 s in the CI run of 1af1281 and 3,102 s here on the same netlist and decks. Some benches grew for reasons of their own: the follower bench now runs to its end, the K-array fault's ss_cold sweep now runs through, and the model bench reads the curves at ss_cold slowly (below).

The CI run of 8a3e655, on M7 strings of 31 (doc/notes/sizing-7-window-lift.md), took 16,422 s (4.56 core-hours) and 51 minutes, with the trim sweep at 4,377 s, the trip bench at 3,494 s and the K-array fault at 1,845 s.

**What is left.** 4.56 to 4.69 core-hours is over the 3.3 budget: on a 2-core machine this CI would need about 140 minutes against its 120, and it stands in signoff/pending (ci_cost). Where the time goes now:

- The 24 trim searches, one in every bench run that needs a trimmed code (trip with its eight samples, trim, supply, recovery, loopfloor and power at their corners), take about 150 s each, about 3,600 s in all. Each is ten periods: two for the start synchroniser and two for each bit. The trip bench's eight samples (2,042 s) are mostly their searches.
- The trim sweep: its nominal runs 2,034 s (ss_cold 948 s, of which most is DC decks that fall back on a transient operating point), its 32 samples 2,388 s at 50 to 110 s each. The K-array fault repeats the three nominal runs on its patched core.
- The trim bench's exhaustive sweep, 48 decks of two periods.

Cuts that were weighed and not made in this issue, each needing its own CI run: a DC sweep at ss_cold that converges at 0.01 V (about 1,000 s across the trim sweep, the model, the lift and the K-array fault; finer steps, a reversed sweep, larger iteration limits and single-point solves did not converge, doc/notes/model-dc-fold-stray.md); the model and lift benches' curves on a window about the fold in place of 10 to 110 C (about 500 s); looser tolerances or a larger step (tried: more decks stopped on "Timestep too small", and the saving was under 20%). None of them reaches 3.3 core-hours alone; that needs fewer simulated periods for each trimmed figure, for example one search deck whose code several figures share, which the bench layout (one folder a bench run) does not allow today.
