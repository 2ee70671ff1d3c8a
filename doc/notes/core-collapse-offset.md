# Reset-and-sample trip 7 C above the DC fold with the current readout

**Failure.** With the loop-current readout and the 2.5 us reset, the trip bench at tt read a trimmed trip of 84 C (code 9) against a DC fold of 76.68 C: a fold offset of 7.32 C, against 2 C at most (dev run `signoff sim signoff/cts.toml trip --corner tt --samples 0`).

**Cause.** At 80 C, 3.3 C above the fold, the reset lifts the loop to about 450 nA in five mirror legs (VB 0.59 V). It falls back to 140 nA within 15 us, as VN discharges through the M5 diodes, and then lingers: 89, 71, 60 and 51 nA at 40, 60, 80 and 100 us after the reset, against a fold current of 61 nA and a sink of 22 nA. Just above a fold the loop's net discharge current is nearly zero (the ghost of the lost point A), and VN carries about 4 pF (0.48 pC lifts it from 0 V to A at ss, 1.08 V, 76 C). The time to pass the ghost grows as the temperature nears the fold, so the settle time, not the fold, sets the trip. A higher sink would decide earlier in the same passage, but the sink is held to half the least fold current (doc/notes/output-readout-margins.md).

The reset's overshoot is not the cause: with a third of the reset charge (injector 5 um wide) the loop at 80 C still carried 48.8 nA at the second sample, against 51.2 nA with the full charge (debug transients of the macro at tt, code 9). At ss_cold the offset is 10.35 C (trip 84 C, code 1, fold 73.65 C) and at ff_hot 5.06 C (trip 71 C, code 15, fold 65.94 C).

**Fix.** Not in the readout or the reset. The passage time scales with the VN capacitance over the loop current, so the fold offset is re-derived whenever the core's units are resized; the row stays pending with this figure until the core is faster.

**Later, with the 16u mirror.** Lengthening the mirror from 4u to 16u (doc/notes/core-mismatch-groups.md) and the readout's copies with it put four times the gate area on VP. The offset grew by about 5 C: 13.03, 17.91 and 9.84 C at tt, ss_cold and ff_hot against 8.34, 12.47 and 6.04 C with the 4u mirror and the same readout (trip bench, CI run of 4afa13f and dev runs of the same day). The ss_cold trip now lies at 89 C at code 0, the lowest code. The mismatch gain was kept; the offset stays pending with the row fold_offset.
