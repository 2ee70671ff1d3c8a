# Core: gate area on VN slowed the collapse past the settle window

**Failure.** With M5 units of 0.7u and 50u of length and M6 as 100 such units, VB above the trip took more than 50 us to fall after reset: at 95 C, tt, it was still 0.27 V at the end of the settle phase, so the comparator read cool well above the DC trip.

**Cause.** About 5000 um2 of gate on VN, tens of pF, slewed by tens of nA.

**Fix, first try.** M6 as one wide device (2 x 15u/10u). The gate area fell by 70%, but the spread over corners grew to 34 C: any threshold difference between the M6 geometry and the M5 units adds to VS of Eq. (3).

**Fix.** M5 and M6 are built from the same unit, three 0.5u/10u in series, and K is lowered to about 2.5 (90 units in M6). At 105 C, tt, VB now falls from 0.44 V to 0.08 V within the settle phase (dev run of the whole macro).
