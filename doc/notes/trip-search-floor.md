# The trip search returned its floor as a trip

**Failure.** The supply bench at ff_hot printed a trip of 71 C at 1.08 V and a shift of 5 C (dev run and CI run of 036ba85, 2026-12-25). 71 C is one degree above the bottom of the trip search, (70, 100] C, and the search had never simulated 70 C.

**Cause.** trip_by_bisection and trip_near assume that the bottom of their range reads cool and the top hot, and return the bottom plus one or the top when it does not; the trip rows (80 to 90 C) would catch such a figure, but the supply row judges only the difference of two trips, so a clipped trip at 1.08 V shrank the shift without any row seeing it. The trip bench's DC guess also still used the nodeset sweep that can land on point B (doc/notes/trimsweep-bistable.md), so it could not tell that the trip was below 70 C.

**Fix.** benches/macro.py searches (50, 110] C through trip_in_range, which simulates the bottom when the answer is the bottom plus one and the top when the answer is the top, and fails the bench if the bottom reads hot or the top cool (tests in tests/test_macro.py). The DC guess uses the trim sweep's kick into VB and a bisection on [40, 120] C. The supply bench at ff_hot then reads 69 C at 1.08 V, 76 C at 1.32 V, a shift of 7 C; tt (85, 87 C) and ss_cold (84, 84 C) and the trip bench at the three corners (85, 84, 72 C) are unchanged (dev runs of 2026-12-25).
