# Core: mirror ratio above one loses the collapse at ff

**Failure.** A 4:3 mirror into the right branch lifted the trip by about 20 C at no cost in loop current. At ff and above about 80 C, VB then glided from 0.3 V to 0.1 V over 30 C instead of falling to near zero at a fold (DC sweeps of the core, scratch runs).

**Cause.** With I1 above I2 the loop keeps a low-current stable point that leakage feeds, so the zero-current state is lost at ff and high temperature.

**Fix.** M1 and M2 are equal (three 1u/4u units each). The trip is placed with the width of M3 and the length of the M5 units instead. The collapse at ff is still softer than at tt and ss with the present sizes (after the fold VB rests at 0.08 to 0.09 V at ff, 50 to 60 C, code 8, against 0.04 V at tt, 76 C, and 0.02 V at ss, 90 C; debug DC solves with the trim sweep's kick, 2026-12-25).
