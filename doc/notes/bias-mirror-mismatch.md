# cts_bias: subthreshold mirror mismatch of 11% in the unit current

**Failure.** The first working cell (master and legs 0.8/4, pair 1/4 and 8/4)
gave, over 8 mismatch samples at tt, a unit current of 25.8 to 34.8 nA
(sigma 3.2 nA, 11%) and a self-cascode leg as low as 19.4 nA at 27 C.

**Cause.** At 24 nA the mirror PMOS are in weak inversion, where
sigma(I)/I = sigma(Vt)/(n UT): 3 mV on 3.2 um2 is about 9%. The pair's offset
adds to the PTAT voltage on x (about 70 mV), which sets the current.

**Fix.** Master and legs 1.7/8 (13.6 um2), pair 2/8 and 16/8, the self-cascode
re-centred to 0.54/30 for 30 nA: sigma 1.75 nA (5.9%), unit 27.5 to 32.2 nA,
least leg 21.3 nA at 27 C over 8 samples. The unit itself (1/4, fixed by the
interface) remains the largest term. Cost: the corner spread widened (the
unit's L differs from the master's): ff, 1.32 V, 105 C gives 43.0 nA instead
of 35.9 nA, and ss, 1.08 V, -40 C 20.6 nA instead of 26.8 nA.
