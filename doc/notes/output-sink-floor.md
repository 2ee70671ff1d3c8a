# Comparator sink under the bias floor

**Failure.** The sixth sizing round cut cts_output's loop copies from seven to two, to take their gate off VP, and scaled the sink with them to a sixth of a unit. The first CI-style run of the guarded core (`signoff run signoff/cts.toml` on a clean clone of 3a5b10d, 2026-12-25) then lost bias_floor at every corner: floor.sp still read three sink devices that were gone, and the one left carried about 5 nA, while the specification asks that no branch of the output stage run below 20 nA at 105 C.

**Cause.** The sink is a branch of the output stage, so the floor binds it as it binds the bias legs. The readout's ratio alone had been kept in view.

**Fix.** The sink is 3/5 of a unit again, three devices against a diode of five, and three copies of an M2 leg read the loop against it. Three copies put 48 um2 of gate on VP, against 32 um2 for two and 112 um2 for seven. The floor bench reads 27.38 nA at tt and 23.02 nA at ss_cold at 105 C (`signoff sim signoff/cts.toml floor --corner C --samples 0`, 2026-12-25), and the readout's margins are in the CI run named in the README.

**Left open.** With the sink back at 3/5 of a unit, three copies carry 1.91 (tt), 2.29 (ss_cold) and 1.39 (ff_hot) times the sink at the trimmed code's fold, under the 2 that readout_fold_margin asks at tt and ff_hot, while the sink over the collapsed loop reads 39 to 694 (trip bench, CI run named in the README). The copies decide earlier now, so the fold offset fell from about 6 C to 4.4 to 5.0 C. Five copies would carry about 2.3 times the sink at ff_hot for 32 um2 more gate on VP; that was not run, and the row stands in signoff/pending.

**Five copies.** Two copies were added, so five M2 legs' worth of gate (80 um2) sit on VP. The trip bench with five copies and the 14-unit injector (`signoff sim signoff/cts.toml trip --corner C --samples 0`, 2026-12-26) read fold margins of 3.70 (ss_cold) and 2.30 (ff_hot) and collapse margins of 394 and 23.3; the tt run's margins are in the CI run named in the README. The extra gate slows the collapse near the fold, as the sizing record foresaw: the fold offset rose from 4.98, 4.71 and 4.39 C to 6.95, 7.54 and 7.42 C (tt, ss_cold, ff_hot), inside the design's 10 C, and the trimmed codes' DC folds fell to 78.05, 77.46 and 76.58 C, still above the 75 C that keeps point A at 70 C.
