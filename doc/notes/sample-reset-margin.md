# Reset charge short of twice the lift at ff_hot and 1.08 V

**Failure.** The new row reset_margin reads the reset's charge at 1.08 V against the charge that lifts VB, with VN on it, from the collapsed loop to point A one degree below the trimmed code's DC fold. With the injector at 15 units it read 2.26 at tt, 2.33 at ss_cold and 1.99 at ff_hot (lift bench, charges read at 85 C), under the 2 that the reset budget asks.

**Cause.** The injector was sized at ss, 1.08 V and 76 C, for code 3 of an earlier core (0.48 pC lifted VN from 0 V to point A). At ff_hot the trimmed code is 15, its point A sits highest, and the lift takes 0.48 pC with VB counted too, while the pulse is shortest there (2.0 us against 2.8 us at ss_cold). Read at the lift's own temperature (60 C at ff_hot) the reset carries 4% less than at 85 C.

**Fix.** The injector went to 17 units: 2.43, 2.48 and 2.07 with both charges read at the lift's temperature (CI run of 2fffed4). The planted fault reset_injector_half (8.5 units) reads 1.09.

**Later, on the guarded core.** The guarded core carries about 1.2 pF on VB against 2.8 pF, so the 17-unit injector lifted VB close to VDDA at the end of RST (doc/notes/core-follower-tail-timestep.md). At 12 units the reset carries 0.817 pC at 1.08 V against a lift of 0.387 pC at tt, code 12 and 78 C: a margin of 2.11 (`signoff sim signoff/cts.toml lift --corner tt --samples 0`, 2026-12-25). In the CI run of dbc0f51 the margin read 2.110 (tt), 1.949 (ss_cold, a lift of 0.433 pC) and 2.556 (ff_hot), so ss_cold is short and stands in signoff/pending; 13 units would give about 2.1 there.

**Fourteen units.** Five readout copies (doc/notes/output-sink-floor.md) slowed the collapse, so the trimmed codes moved one or two codes down and their folds at 1.08 V nearer 76 C, where the lift is largest. With 13 units the lift bench at ss_cold read 0.908 pC against a lift of 0.460 pC at code 10 and 76 C, a margin of 1.971. The injector is now 14 units: 0.974 pC against 0.468 pC, a margin of 2.083 (`signoff sim signoff/cts.toml lift --corner ss_cold --samples 0`, 2026-12-26, after the fix in doc/notes/model-dc-fold-stray.md). The planted fault halves it to 7 units.
