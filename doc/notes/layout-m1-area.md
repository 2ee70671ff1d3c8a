# Layout: M1.d on the inner strips of every stack

**Failure.** The first GDS of layout/cts_core.py had 90 faults of M1.d (Metal1 area at least 0.09 um2) in the kit's KLayout deck, at the inner nodes of the M5 unit stacks and the M7 strings.

**Cause.** The nmos PCell draws a 0.16 um wide Metal1 strip over each contact column, as tall as the finger (0.5 um in a K unit, so 0.08 um2). At the ends of a stack the strip is grown by the wiring, but an inner node of a stack has no wire, so its strip stayed below the least area. The inner nodes of the fingered M6 stacks were clean, because their strips are joined from row to row.

**Fix.** Every unwired strip is lengthened to 0.09 um2 (plus a margin) by the script, at the same x, so it cannot reach the next row.
