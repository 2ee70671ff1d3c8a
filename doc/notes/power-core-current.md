# Average supply current above 0.6 uA at tt

**Failure.** The power bench reads 0.6506 uA of average VDDA current at tt, 27 C, over ten periods with the trimmed code (dev run `signoff sim signoff/cts.toml power --corner tt` of 2026-12-25, and the same in the CI runs of 036ba85 and 7a15fa3), against 0.6 uA at most. The row stays pending (signoff/pending) with this figure.

**Cause.** Most of it is the settle phase: the whole macro held in its settle phase at 27 C, tt, code 8, draws 0.40 uA (debug DC solve with the trim sweep's kick into VB, 2026-12-25), most of which is the core's loop, whose current M7 and K set with the trip; the bias reference is about 72 nA of it (startup bench at tt, 72.4 nA). The rest of the 0.65 uA average comes from the reset phase, the reset injection into VB and the lifted loop, and from the sampling chain; a breakdown by branch over the period has not been measured.

**Attempt 1 (rejected).** M5 and M6 units of four devices in series, M7 of 8u, M3 of 1.125u (scripts/gen_core.py UNIT_SERIES=4 M7_LENGTH=8u M3_WIDTH=1.125u), to cut the loop current at about the same trip. In the settle phase it draws 0.34 uA against 0.40 uA, but its trips at codes 0, 8 and 15 are 77.3/94.8/110.0 C at ss, 59.0/75.4/89.1 C at tt and 22.3/44.0/62.9 C at ff: the spread at the middle code rises from 41.9 to 50.8 C and the highest trip at ff falls to 62.9 C (debug DC solves with the kick, 2026-12-25). An earlier DC sweep of this variant from a nodeset read it hot at ff from -40 to 17 C; with the kick it reads cool there, VB at 0.48 V at -40 C like the first cut, so that reading was the sweep landing on point B (doc/notes/trimsweep-bistable.md), and it is not the reason for the rejection.

**Attempt 2 (rejected).** Narrower units (M5 and M6 at 0.25u, M7 two strings of twelve 0.15u/1u, 22 M6 devices, 24 base units) drew 0.35 uA in the same measure, but its window fell to 43 to 71 C at tt and its corner spread rose to 31 C (doc/notes/sizing-1-first-cut.md). The settings there that meet both span rows at all three corners by DC draw about 1.0 uA in the same measure.

**Next.** A lower reset current, or a core that runs only through reset, settle and sample: the loop must be alive for the 50 us settle phase, but not necessarily through the whole reset half-period. Each moves the trip and must be judged against the span rows first.
