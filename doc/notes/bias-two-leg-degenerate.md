# cts_bias: a two-leg self-cascode reference sets no current

**Failure.** The plan gave the bias reference two legs of 30 nA. Every two-leg
arrangement of a weak-inversion pair and a self-cascode tried on paper
(self-cascode on the pair's diode gate, on the K-wide device's gate, in either
leg, on the PMOS side) was degenerate: the loop closes only on a ratio of sizes,
not on a current.

**Cause.** A self-cascode pair whose two devices share a gate is, in a
bulk-referenced charge-sheet model (EKV, PSP), exactly one device of
1/Is_eq = 1/Is_top + 1/Is_bottom, in every inversion level. With two legs there
is one self-resolving NMOS gate node; if the self-cascode and the diode of the
pair share it, both legs are single devices on one gate and the mirror gives
I/Is_eq = I/Is_diode: true for all currents or none. The other ways out (the
self-cascode gate on a stacked diode, as in cts_core) put the threshold back
into the current, which then falls about 45% from 27 C to 105 C.

**Fix.** Three legs: the pair's diode M3, the K-wide M4 (which holds x at a
PTAT voltage), and the diode-connected self-cascode top M2 on its own gate g,
with the bottom M1 carrying two legs. The current is i_f 2 n mu Cox (W/L) UT^2
and rises with temperature (unit 25.4, 29.8, 33.9 nA at -40, 27, 105 C, tt).
To stay near the budget the legs run at 24 nA and the unit, on a wider W/L than
the master, at 1.23 times that: 72.3 nA in all at tt, 27 C, against the plan's
60 nA. The least leg at 105 C is 23.0 nA (ss, 1.08 V).
