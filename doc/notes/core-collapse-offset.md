# Reset-and-sample trip 7 C above the DC fold with the current readout

**Failure.** With the loop-current readout and the 2.5 us reset, the trip bench at tt read a trimmed trip of 84 C (code 9) against a DC fold of 76.68 C: a fold offset of 7.32 C, against 2 C at most (dev run `signoff sim signoff/cts.toml trip --corner tt --samples 0`).

**Cause.** At 80 C, 3.3 C above the fold, the reset lifts the loop to about 450 nA in five mirror legs (VB 0.59 V). It falls back to 140 nA within 15 us, as VN discharges through the M5 diodes, and then lingers: 89, 71, 60 and 51 nA at 40, 60, 80 and 100 us after the reset, against a fold current of 61 nA and a sink of 22 nA. Just above a fold the loop's net discharge current is nearly zero (the ghost of the lost point A), and VN carries about 4 pF (0.48 pC lifts it from 0 V to A at ss, 1.08 V, 76 C). The time to pass the ghost grows as the temperature nears the fold, so the settle time, not the fold, sets the trip. A higher sink would decide earlier in the same passage, but the sink is held to half the least fold current (doc/notes/output-readout-margins.md).

The reset's overshoot is not the cause: with a third of the reset charge (injector 5 um wide) the loop at 80 C still carried 48.8 nA at the second sample, against 51.2 nA with the full charge (debug transients of the macro at tt, code 9). At ss_cold the offset is 10.35 C (trip 84 C, code 1, fold 73.65 C) and at ff_hot 5.06 C (trip 71 C, code 15, fold 65.94 C).

**Fix.** Not in the readout or the reset. The passage time scales with the VN capacitance over the loop current, so the fold offset is re-derived whenever the core's units are resized; the row stays pending with this figure until the core is faster.

**Later, with the 16u mirror.** Lengthening the mirror from 4u to 16u (doc/notes/core-mismatch-groups.md) and the readout's copies with it put four times the gate area on VP. The offset grew by about 5 C: 13.03, 17.91 and 9.84 C at tt, ss_cold and ff_hot against 8.34, 12.47 and 6.04 C with the 4u mirror and the same readout (trip bench, CI run of 4afa13f and dev runs of the same day). The ss_cold trip now lies at 89 C at code 0, the lowest code. The mismatch gain was kept; the offset stays pending with the row fold_offset.

**What the model says it takes.** The real-number model (model/cts_model.py) reproduces the offset from block simulations alone: 13.04, 17.96 and 9.92 C at tt, ss_cold and ff_hot, against 13.03, 17.91 and 9.84 C on the transistors. Scaling its capacitance of VB (VN and VP riding on it) and its comparator threshold, with the trimmed code's curves of the `make yield` run of 2026-12-25 (scratch script, not committed), gives these offsets in C:

| C of VB | threshold | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| as drawn | as drawn | 13.0 | 18.0 | 9.9 |
| as drawn | 20 mV lower | 10.0 | 13.0 | 6.9 |
| half | as drawn | 6.0 | 8.0 | 4.9 |
| a quarter | as drawn | 2.0 | 4.0 | 2.9 |
| a quarter | 20 mV lower | 2.0 | 2.0 | 1.9 |

The row needs about a quarter of the present capacitance, about 0.7 pF at 0.3 V against 2.8 pF, and a readout that decides a little earlier. The capacitance is gate area: about 2000 um2 on VN and, since the 16u mirror, about 200 um2 of long PMOS on VP. Matching asks for the opposite (R17: the mirror alone gave 2.2 of 3.1 C of sigma at 4u). The passage past the ghost of point A takes a time of about C over the loop's current, so a core that meets both rows needs more loop current for its gate area, which the power row limits (0.46 uA of 0.6 uA at tt), rather than less area. It is a sizing question for the next core and is not tried here.
