# Average supply current above 0.6 uA at tt

**Failure.** The power bench reads 0.6506 uA of average analog supply current at tt, 27 C, over ten periods with the trimmed code (dev run `signoff sim signoff/cts.toml power --corner tt`), against 0.6 uA at most. The row stays pending (signoff/pending) with this figure.

**Cause.** The core's loop carries about 83 nA in each of its six mirror units at 27 C, about 498 nA in all; it is the largest share. The rest, from the branch currents of a dev run at tt: the bias reference and its mirrors about 72 nA, the reset current averaged over the period about 43 nA, the output stages about 30 nA, the phase generator and leakage about 10 nA. The loop current is set by M7 and the trip condition, not by a free bias, so it cannot be cut without moving the trip.

**Attempt 1 (rejected).** M5, M6 and M7 scaled together (scripts/gen_core.py with UNIT_SERIES=4, M7_LENGTH=8u, M3_WIDTH=1.125u) to cut the loop current by about a quarter at the same trip. At ff_hot its VB at point A was only 0.12 to 0.2 V below about 17 C, so the current-source inverter read VB as hot at cold temperatures: HOT high from -40 to 17 C at code 0. The main core keeps VB at 0.48 V (code 0) and 0.58 V (code 15) at -40 C, ff. Its power figure was not obtained; the variant was dropped on the cold false trip.

**Attempt 2 (rejected).** Narrower units (M5 and M6 at 0.25u, M7 two strings of twelve 0.15u/1u, 22 M6 devices, 24 base units) drew 0.35 uA in the settle phase at 27 C, tt, code 8, against 0.40 uA for the first cut (debug DC solves, 2026-12-25), but its window fell to 43 to 71 C at tt and its corner spread rose to 31 C (doc/notes/trim-span.md). The settings there that meet both span rows at all three corners by DC draw about 1.0 uA in the same measure.

**Next.** A lower reset current, or a core that runs only through reset, settle and sample: the loop must be alive for the 50 us settle phase, but not necessarily through the whole reset half-period. Each moves the trip and must be judged against the span rows first.
