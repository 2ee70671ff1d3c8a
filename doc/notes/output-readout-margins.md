# Readout: the two margins cannot both reach 2 on the present core

**Failure.** The loop-current readout (five copies of one M2 leg on VP against an NMOS sink from PBIAS) has two margins: the loop copies over the sink just below the DC fold, and the sink over the copies with the loop collapsed at 105 C. With the sink at 2/3 of a unit current, DC solves of the macro with the kick into VB (comparator input held at half the supply, 1.2 V) read 1.97 and 10.7 at tt (code 8, fold 74.6 C), 1.50 and 62 at ss (code 3, fold 78.0 C), and 3.07 and 2.55 at ff (code 15, fold 65.9 C).

**Cause.** A change of the sink ratio trades one margin against the other, so only their product is fixed by the design: the fold current at ss over the collapsed current at ff and 105 C (7.75 against 3.83 nA a leg), times the sink's own rise from ss at the fold to ff at 105 C (25.8 to 48.9 nA). That product is 3.8 on this core, below the 4 that two margins of 2 need. The leakage-held collapsed state at ff (doc/notes/core-mirror-ratio.md) sets the one end, the least fold current at ss the other.

**Fix.** The sink is half a unit current (a diode of two units, one sink unit), near the geometric middle: by the figures above about 2.0 at ss and 1.9 at ff. Five copies keep the sink above 20 nA at 105 C at every corner (row bias_floor). The margins are printed by the trip bench at the trimmed code (readout_fold_ratio, readout_collapse_ratio) and must be read again whenever the core changes; the product moves only with the core (its collapsed current at ff, its fold current at ss).

**Later.** The fold's bisection was first steered by the comparator itself (copies below the sink), and at ff it stopped on the collapsed branch: just past the fold (code 15, 65.94 C) the leakage-held loop still carries 25.4 nA in five legs, against 19.2 nA at 105 C, and the sink 25.3 nA. So the tightest collapsed margin at ff is right after the fold, 0.99, not at 105 C (1.72). The trip bench now finds the fold by the loop alone (copies below twice their current at 105 C) and prints the least of the two collapsed margins. On this core the product of the fold margin at ss (1.93, 36.4 nA against 18.9 nA at 73.7 C, code 1) and the collapsed margin at ff just past the fold is 1.9, so no sink ratio that tracks PBIAS meets both; the sink would have to rise 2.8 times from ss to ff where PBIAS rises 1.34 times. The leakage-held state at ff belongs to the core, and the rows stay open until its collapsed current at ff falls.

**Note.** The sink's current depends strongly on its drain voltage (31.5 nA at 1.08 V against 27.8 nA in its reference leg at ss, 105 C, with a 2/3 ratio), so the margins are read with the comparator's node held at half the supply, where the inverter after it decides.

**Sink floor at half the supply.** The floor bench first read the sink with cmp driven high. Read with cmp held at half the supply, where the inverter after it decides, the half-unit sink carried 18.5 nA at ss_cold and 105 C, under the 20 nA floor. Hot, its diode sits at about 57 mV (tt, 105 C), below saturation, so the sink's current moves with its drain voltage: 1.22 times more with cmp high than at half the supply. The diode is now five units and the sink three (3/5 of a unit), and the starved inverter's pull-down five units (one unit). The sink then reads 34.4, 24.1 and 55.6 nA at half the supply at tt, ss_cold and ff_hot (`signoff sim signoff/cts.toml floor --corner C`, 2026-12-25). At the folds the new sink reads 1.25 to 1.39 times the old one, so the copies went from five to seven, which keeps the ratio: the DC-fold part of the trip bench at codes 9, 1 and 15 gave fold margins of 3.05, 2.34 and 1.68 and collapse margins of 7.45, 40.4 and 0.60 (tt, ss_cold, ff_hot), against 2.82, 2.07, 1.67 and 7.43, 43.9, 0.61 before. The copies are held to one M2 leg of the generated core by `scripts/gen_core.py --check` (design review V2).
