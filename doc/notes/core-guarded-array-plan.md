# Plan: a K array whose switches keep their leakage off VN

This is the plan for the next core, written before any of it is built. It changes a block's ports
(cts_core gains PBIAS), so it goes through a design review first (doc/design_review.rst).

## Why

The present core collapses because its array switches leak into VN, about 1 to 1.5 nA for each lv
NMOS with VN across it at ff and 88 C, whatever its size (doc/notes/core-switch-leakage.md). Fifteen
such switches move the fold of the loop by 12 C at tt and 44 C at ff, which puts the whole window
at ff_hot below 85 C. With the switches' leakage taken away in simulation, setting C of
doc/notes/sizing-5-setting-c.md folds within 4 C from ss to ff at every code, with steps of
2.5 C at most and 144 nA a branch at code 8 at tt. A first guarded switch, with its middle node
pulled to VDDA while open, leaked into VN while the loop collapsed and held it alive at ff. So the
guard has to follow VN in both states.

## Core

Setting C: M5 of 11 base units of three 0.5u/10u in series, array units of sixteen 0.5u/10u in
series (1, 2, 4 and 8 of them), M6 of 39 units of three, M7 one string of eight 0.18u/0.75u, M3
one 0.6u/13u, the 1u/16u mirror. M7's matching (R17) is left for a later step.

## Switches, per group and not per unit

Group n's units join their sources at node s(n). Two T switches of two lv NMOS each serve it:

| Path | Devices | Closed while | Middle node while open |
|---|---|---|---|
| to ground | s(n) - A1 - g(n) - A2 - VSS | group n is in | g(n) tied to VR by A3 |
| to VN | VN - B1 - h(n) - B2 - s(n) | group n is out | h(n) tied to VR by B3 |

VR follows VN. An open T then has about 0 V across its device on the unit's side (A1) or on VN's
side (B1), so neither passes leakage from VN, and the open T's other device leaks from VR, which
is driven. B1 and A1 see only the offset between VR and VN. B1's gate sits over VN while closed, so
it is a minimum device (0.15u/0.13u, 0.02 um2): at ff and 85 C its gate current is about 0.05 nA,
against 0.7 nA for the 0.15u/2u switches of the fifth round. A1, A2, B2 and the guard switches
carry no current from VN and are sized for their on-resistance only.

## VR: a follower of VN

VR is the output of a unity-gain follower: a PMOS input pair, 4u/4u each for an offset sigma of a
few millivolts, an NMOS mirror load, and a tail of one 30 nA unit from PBIAS. A PMOS pair works
with its inputs at 0 V, so VR follows VN down to the collapsed loop (20 to 60 mV). Its output
drives only the channels of open switches: their leakage at ff and 105 C (a few nA) and junctions
of a few fF. The follower's input adds about 16 um2 of gate to VN's 1950 um2.

The tail comes from PBIAS, not from the loop, because the guard must hold while the loop
collapses; this is the port change. It adds one unit current (30 nA, 7% of the power at tt).

## Revised after review

The review (doc/design_review.rst, G1 to G5) worked the plan at DC and found it sound there, with
five faults that change it:

- The collapse comes first (G1). Setting C has the present core's capacitance over current, so
  its reset-and-sample trips would lie 10 to 18 C above its DC folds, and at ss no code would read
  hot at the soak. The real-number model predicts that offset from block simulations, so each
  candidate is run through the model bench before anything else, and C over I is cut (the array
  units are 1200 of the 1950 um2 on VN) or each corner's DC window is centred on 85 C less its
  offset.
- M7 is four strings of 32 units and M3 two parallel strings of two 0.6u/13u, for matching (G2).
- The follower's tail is a quarter of a unit, about 8 nA (G3).
- The port change also touches cts_top, core_fold.sp (which gets a PBIAS fixture and a collapse
  test on the loop current), phases.sp, benches/model.py, scripts/core_scan.py, the layout
  script's device groups, the planted fault k_array_double_weight and startup.sp's PBIAS load (G4).
- A1, B1 and B2 are 0.15u/0.13u, and the follower gets a loop-gain and phase-margin bench (G5).

## Checks, in order

0. The model bench on the candidate at every corner: fold offset and trimmed trip.
1. DC folds of codes 0, 8 and 15 at ss, tt and ff with every switch at its own corner
   (scripts/core_scan.py): spread at most 17 C, steps at most 2.5 C, the middle code near 85 C.
2. The collapsed loop at ff and 105 C carries at most half the readout's sink.
3. Mismatch, 8 samples at tt, with the follower's offset: middle-code sigma and every step above 0.
4. Start-up of the loop and the follower from a ramp of VDDA at each corner; the follower must not
   hold VN up while the loop is collapsed.
5. Reset-and-sample trip and the trim sweep of the whole macro, power, and the layout.

## Check 0 on the reviewed candidate

The candidate of the review (setting C typed by `scripts/gen_core.py --out`, its array switched per
group by T switches of 0.15u/0.13u, the follower with a quarter-unit tail; a scratch netlist, not
committed) was run through the model bench at each corner in a scratch copy of the project, with
cts_top and the bench's held deck given the new PBIAS and VR ports (`signoff sim signoff/cts.toml
model --corner C --samples 0`, 2026-12-25). In C:

| Corner | DC fold, codes 0 / 8 / 15 | Model's trip, codes 0 / 8 | Trimmed code, model's trip, transistors' trip |
|---|---|---|---|
| tt | 72.3 / 85.6 / 99.4 | 96 / 110 | 0, 97, 97 |
| ss_cold | 76.0 / 88.9 / 102.4 | 102 / above 110 | 0, 103, not run |
| ff_hot | 71.3 / 84.8 / 97.9 | 92 / 105 | 0, 93, 93 |

The guard works: the DC folds now spread 4.7 C at code 0 and 4.5 C at code 15 from ss to ff,
against 46 C at code 0 and 40 C at code 15 on the present core. But the reset-and-sample trips lie
21 to 26 C above the folds, against 10 to 18 C today, so code 0 already trips at 92 to 103 C and
every corner trims to code 0. The model agreed with the transistors to 0 C on this core too. At ss
the bench stopped before its transistor run, because only code 0 trips below 110 C and the yield
needs two codes. The next step is the one G1 names: cut the capacitance over the current near the
fold (the model says a quarter of the capacitance brings today's offset to about 2 C), then lower
the DC window by the offset that remains.

## Lowering the window

Two more candidates lowered the window of the first (the same scratch method and bench, 2026-12-25):

- M3 of 0.6u/5u instead of 13u lowered the DC folds of code 0 by 22.5 C at tt but 30.2 C at ff
  (49.8 and 41.1 C), so it brings the corner spread back. At ff_hot the search chose code 15 and
  the model's trip was 75 C. The runs at tt and ss_cold were stopped before their transistor runs.
- A smaller K, by fewer M6 units (27 and 32 instead of 39), moves every corner alike:

| M6 units | Corner | DC fold, codes 0 / 8 / 15 | Model's trip, codes 0 / 8 / 15 | Trimmed code, model's trip, transistors' trip | Model yield, 200 chips |
|---|---|---|---|---|---|
| 27 | tt | 43.9 / 58.1 / 72.2 | 68 / 83 / 98 | 9, 85, 85 | 100% |
| 27 | ss_cold | 48.0 / 61.9 / 75.6 | 74 / 89 / 104 | 6, 86, 86 | 100% |
| 27 | ff_hot | 42.6 / 57.3 / 71.6 | 63 / 78 / 92 | 11, 83, 84 | 100% |
| 32 | tt | 58.1 / 71.6 / 85.3 | 83 / 96 / 110 | 1, 85, not run | 99.5% |
| 32 | ss_cold | 61.9 / 75.1 / 88.5 | 88 / 102 / above 110 | 0, 89, 89 | 72.0% |
| 32 | ff_hot | 56.9 / 70.8 / 84.5 | 78 / 91 / 104 | 4, 85, 85 | 100% |

With 27 M6 units the macro trims to 85, 86 and 84 C at tt, ss_cold and ff_hot on the transistors,
inside the 82 to 88 C stretch row at every corner, where the present core trims to 75 C at ff_hot.
Its reset-and-sample window runs from 63 to 104 C across the corners, and its DC folds spread 5 C.

It cannot land as it stands. Its trips lie 24 to 29 C above its DC folds, so every row that reads
the trim sweep's DC folds (trim_span_high and its mismatch and 3-sigma rows, and fold_code15 of the
drawn core) would read code 15 at 72 to 76 C and fail, although code 15 trips at 92 to 104 C. The
trim sweep reads DC folds because they stood for the trip when the offset was small. So the next
core must either bring the offset down (about an eighth of the capacitance over current, by the
model, for this core), or the trim sweep must read each code's reset-and-sample trip, for example
through the model from the same DC sweeps, at a cost that CI can carry. The mismatch (G2), the
power (G3), the port change (G4), the follower's stability (G5), the layout and the planted fault
k_array_double_weight are not done for any of these candidates.

## Shorter units

Shorter M5 and M6 units (27 M6 units, the same scratch method, 2026-12-25) cut the capacitance and
the offset, but bring back the corner spread and lower the window:

| Units | C of VB at 0.4 V, tt | DC fold of code 0, ss / tt / ff | Trip above the DC fold, codes 0 and 15 |
|---|---|---|---|
| 0.5u/10u (above) | 2.0 pF | 48.0 / 43.9 / 42.6 C | 24 to 29 C |
| 0.5u/5u | 1.25 pF | 41.3 / not run / 28.7 C | 8 to 13 C |
| 0.5u/2.5u | 0.98 pF | 38.7 / 27.5 / 19.3 C | 5 to 8 C |

All three searches chose code 15, with trips of 47 to 77 C. At tt with 0.5u/5u units the model
bench stopped because the model read one code cool at 60 C above a hot 44 C; that case was not
looked into. The spread comes back because short units carry the short-channel threshold shift
that the long units kept out of M5 and M6. A core that meets both the fold offset and the spread
needs its capacitance cut elsewhere (the mirror's 16u legs and the readout's copies on VP, or fewer
and wider units), with K raised to lift the window back.
