# Power of the guarded core

**Failure.** The first core of the sixth sizing round that met the fold offset (I1 in doc/notes/sizing-6-fold-offset.md: 118 M6 units of one 0.5u/10u, four M7 strings) drew 0.610 uA from VDDA at tt and 27 C with its trimmed code 10, over the row power's 0.6 uA. The core took 476 nA of it, the bias 72 nA, the output 38 nA and the sample block 23 nA (`signoff sim signoff/cts.toml power --corner tt --samples 0` in a scratch copy, 2026-12-25).

**Cause.** The offset fell because the gate on VB, VN and VP fell to half, and the window was then lifted back to 85 C with K, four times the starting core's. The loop current at 27 C rises with K and with the distance from 27 C to the fold, so each branch carried 202 nA at code 8 against 55 nA.

**Fix.** The fold condition holds ratios of the betas of M3, M5 and M7 (sizing round 5, What sets the spread), so scaling all of them, with M6, by three quarters keeps the fold's shape at three quarters of the current: three M7 strings in place of four, units of 0.5u/13.3u in place of 10u and M3 of 17.3u in place of 13u. The longer units' lower threshold dropped the window by about 9 C, and 150 M6 units in place of 118 lifted it back. The chosen core (K1) draws 0.551 uA at tt and 27 C with its trimmed code 11: 417 nA in the core, 72 nA in the bias, 38 nA in the output and 23 nA in the sample block (`signoff sim signoff/cts.toml power --corner tt --samples 0`, 2026-12-25). Its loop carries 93 to 95 nA a branch at 70 C at every corner (loopfloor bench), against the row's 20 nA.

With the readout of two copies against a sixth of a unit, K1 drew 0.551 uA. The bias floor then asked for the sink of 3/5 of a unit back, against three copies (the comparator sink may not run below 20 nA at 105 C), and the output went from 38 to 61 nA; the reset injector went from 17 to 12 units (doc/notes/core-follower-tail-timestep.md). The macro then draws 0.580 uA at tt and 27 C with its trimmed code 12: 427 nA in the core, 72 nA in the bias, 61 nA in the output and 21 nA in the sample block (`signoff sim signoff/cts.toml power --corner tt --samples 0`, 2026-12-25; the CI run named in the README gives the figure of record).

That meets the row, 3% under its 0.6 uA, but is 40 nA over the design's own budget of 0.54 uA (architecture, Budgets). A core with 140 M6 units (L1) trims to code 12 at every corner with the same offset and about 4% less loop current, but its code-15 DC fold came to 85.3 to 85.6 C in the model against the 85 C of the drawn core's row fold_code15, and it would take the highest code's trip further from span_3sigma_high, so K1 was kept. The loop's current at 27 C is the lever left: it is set by how far 27 C lies below a fold at 78 C, and a fold offset within budget needs that current near the fold.

**Later, five copies.** With five readout copies and a 14-unit injector the macro trims to codes 11, 10 and 10, one or two codes lower, and draws 0.5703 uA at tt, averaged over periods 2 to 4 (CI run of b67c623): the core 416 nA, the output 61 nA, the bias 72 nA and the sample block 22 nA. The lower code puts fewer array units in, which gives back more loop current than the two extra injector units take; the copies add none, as the sink limits their current once they win.
With M7 as three strings of 31 (doc/notes/sizing-7-window-lift.md) it trims to codes 9, 8 and 8 and draws 0.5724 uA at tt (CI run of 8a3e655), the core 418 nA.
