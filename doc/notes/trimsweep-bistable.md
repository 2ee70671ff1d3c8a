# Trim sweep: DC sweeps landed on point B and lost codes

**Failure.** The trim sweep first found each code's trip with a DC temperature sweep from a `.nodeset` near point A, stopping where VCMP rose through half the supply. Its later codes' windows were never applied ("vector crossing is not available": the window was computed after `destroy dc1`, and `crossing` belonged to that plot). With the window fixed and every sweep started at 0 C, codes 1 and 2 still had no crossing at ss_cold (dev run of 2026-12-25), and code 1 none at ff_hot when a sweep started at 15 C. A debug deck of the same macro at ss showed VB at 0.01 to 0.17 V from -40 C up, with VCMP at the hot level: the solve had settled on point B.

**Cause.** Below its trip the core has two stable DC points, A (loop current) and B (none). A DC solve from scratch lands on either, and which one changed with the code, the start temperature and even the list of saved vectors; a `.nodeset` on VB, VN, x and s did not steer it. In the product the periodic reset lifts the loop to A; a DC sweep has no reset.

**Fix.** The trim sweep's DC deck (benches/trimsweep.sp, since replaced by the model-based benches/trimsweep.py) solved each temperature with a 200 nA current source into VB (a test fixture outside the cells), which left point A as the only solution, then swept that source to zero in the same DC analysis: the loop stays on A below the trip and falls to B above it. The trip of each code was found by bisection on [-40, 150] C to 190/2^11 C, and a code that reads hot at -40 C or cool at 150 C left the span and step figures unprinted, so their rows failed rather than judged a placeholder. Every variable the loop kept was made in the const plot, and the one value read from each DC plot went through a shell variable before the plot is destroyed.

**Later: no operating point at -40 C.** In a dev run of 2026-12-25 (commit 4d16236), mismatch sample 6 at ff_hot found no trip for code 0: its DC solves at -40 C failed gmin and source stepping at every point of the kick sweep, so the bisection's bottom check read hot and the span figures were left out (row span_3sigma_low failed for want of a value). Raising itl1 and itl2 did not help. With `option noopiter`, which skips the plain Newton attempt that fails before gmin stepping anyway, the same sample solves, and the eight ff_hot samples give a lowest-code sigma of 2.68 C (CI run of 4afa13f); the trips of the runs that had solved before did not change.
