# Core: the fold comes from the code switches' leakage into VN

**Failure.** The trim span misses at ff_hot because the whole window sits 16 to 28 C below ss and tt, and every lever that lifts the window (M3 length, K, M7 strings) lifts ff by only about two thirds as much as tt (doc/notes/sizing-2-short-m7.md). We looked for the ff mechanism before sizing anything else.

**Cause.** The first cut's collapse is not the fold of the reference's Fig. 2. It is made by the off-state leakage of the K array's switches into VN. Each ON unit has its `xshort` switch off with VN across it, and each OFF unit has its `xon` switch off with VN across it, so fifteen switches of 0.15u/1u and 0.3u/1u leak from VN to ground whatever the code. A 0.15u/1u NMOS at VGS = 0 and VDS = 0.15 V passes 0.11 nA at tt and 1.35 nA at ff, 50 C, and 0.48 nA and 4.5 nA at 85 C (leakage deck, 2026-12-25). The units themselves carry only 2 to 5 nA each at the fold, because a unit is 0.5u/30u, so fifteen such leaks are a large part of the current in M5, they grow exponentially with temperature, and they are about ten times larger at ff.

We ran three checks with `scripts/core_scan.py` (2026-12-25, code 8, the first-cut sizes unless named):

| Run | tt | ff |
|---|---|---|
| `fold first:` | 74 C | 46 C |
| `fold quiet:SWITCH_LENGTH=10u,SWITCH_ON_WIDTH=0.15u` (leakage about ten times lower) | none in -40 to 150 C | none in -40 to 150 C |
| `GROUP_CORNER=switch_on+switch_short:tt`, setting B of doc/notes/sizing-1-first-cut.md at ff | | none in -40 to 150 C (50 C with the switches at ff) |
| `transfer first:` at 60 C, VB where I2 = I1 | 0.05, 0.15 and 0.36 V (points C, B and A) | |
| `transfer quiet:...` at 60 C | 0.39 V only | |

With quiet switches the loop has one operating point at every temperature, and its current falls smoothly from about 160 nA at 32 C to 16 nA at 128 C (tt) with no collapse. Below point A the mirror branch I2 stays above I1 all the way down to the leakage floor, so there is no unstable point B. The leakage into VN raises I1 at low VB and makes the lower crossings. It also explains why ff trips lower and steps wider at ff (2.6 to 2.8 C against 2.0 to 2.1 C at tt).

The intrinsic loop has no B because M7 is narrow. At minimum width the kit gives M7 a low threshold (the same narrow-width shift that cancels part of the corner spread), so M7 keeps conducting well below the VB where the reference's M7 leaves strong inversion. I2 then falls no faster than I1 before both reach the leakage floor.

**Fix.** Not made yet. We keep the first-cut core, because a core without leakage folds nowhere, and the rows it misses stay pending with this note as the reason. Two directions are open, and each changes the architecture, so it needs a design review before it is built:

1. Make the fold by design. A small sink on VN, mirrored from PBIAS, would play the part the leakage plays now, with a value that does not grow tenfold at ff. The trip then depends on the bias reference's current. An ideal 3 nA sink on the quiet core (exploratory run) gave folds at ss of 54/90/118 C for codes 0/8/15, but at tt and ff only for code 0 (50 C and 30 C). That is not enough as it stands.
2. Restore the intrinsic fold. Give M7 a threshold well above the leakage floor and keep M5 saturated at low VB. The M7 length and width that now cancel the corner spread would then have to be chosen again.
