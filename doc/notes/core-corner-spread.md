# Core: trip spread over process corners

**Failure.** The first core (M5 2u/2u, M7 a string of four 0.5u/10u, all of ordinary width) tripped at 71 C at ss, 42 C at tt and 14.5 C at ff with K = 8, a spread of 56 C. Fifteen steps of 3 C span at most 45 C, so no 4-bit code could have covered it. The trip of Eq. (10) is nearly proportional to the threshold voltage at 0 K, and the spread follows the kit's ss to ff threshold shift.

**Cause.** In the trip condition (Eq. 9 with Eq. 5) the threshold enters as VTH3 + VTH5 - VTH7. With every device of similar geometry the shifts add to one whole threshold shift.

**Fix, in part.** The kit's narrow-width threshold parameters move more between corners than the long-channel ones. M7 is now made of minimum-width (0.15u) strings and M3, M5 and M6 of wide or 0.5u units, so the larger shift of M7 cancels part of the shift of M3 plus M5. An early scratch DC sweep of the core alone seemed to put the corners within a few C of each other; that sweep is not to be trusted, as DC sweeps of this core can settle on point B (doc/notes/trimsweep-bistable.md). The whole macro measured by the trim sweep still spreads 41.8 C at the middle code (ss_cold 89.0 C, ff_hot 47.2 C), which keeps trim_span_high and the trimmed trip at ff_hot pending. doc/notes/sizing-1-first-cut.md gives the curves and the settings tried since (later rounds in doc/notes/sizing-levers.md): M7's length is the main lever, and a short M7 cuts the spread to 4 to 25 C at the cost of the window's level, the loop current and the collapse time.
