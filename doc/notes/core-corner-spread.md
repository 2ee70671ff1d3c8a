# Core: trip spread over process corners

**Failure.** The first core (M5 2u/2u, M7 a string of four 0.5u/10u, all of ordinary width) tripped at 71 C at ss, 42 C at tt and 14.5 C at ff with K = 8, a spread of 56 C. Fifteen steps of 3 C span at most 45 C, so no 4-bit code could have covered it. The trip of Eq. (10) is nearly proportional to the threshold voltage at 0 K, and the spread follows the kit's ss to ff threshold shift.

**Cause.** In the trip condition (Eq. 9 with Eq. 5) the threshold enters as VTH3 + VTH5 - VTH7. With every device of similar geometry the shifts add to one whole threshold shift.

**Fix.** The kit's narrow-width threshold parameters move more between corners than the long-channel ones. M7 is now made of minimum-width (0.15u) strings and M3, M5 and M6 of wide or 0.5u units, so the larger shift of M7 cancels most of the shift of M3 plus M5. A DC sweep of the core alone (scratch runs, not committed) gave trips within 2 to 5 C of each other at tt, ss and ff with that choice. The trip now depends on this cancellation, so M7's width and the unit width of M5 must not be changed one without the other.
