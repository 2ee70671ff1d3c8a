# cts_bias: start-up capacitor as an NMOS gate leaked 25 nA

**Failure.** In the first start-up circuit the node s (gate of the two injector
PMOS) was held low at power-up by an NMOS gate capacitor (w=4u l=4u). At ff,
1.32 V, 105 C, s settled at 1.095 V instead of VDDA: the sense PMOS delivered
25 nA into s without end, the injectors sat at VSG = 0.22 V and leaked into the
loop, and the unit current read 43.9 nA instead of about 35 nA.

**Cause.** The kit's PSP model carries gate tunnelling current; 16 um2 of thin
gate oxide at 1.3 V and 105 C passes tens of nA, which the 15 nA sense device
cannot outrun.

**Fix.** The capacitor is a cap_cmim (8 x 8 um, about 95 fF). s now reaches
VDDA, the sense leg draws about 1 pA, and the injectors are off: removing them
changes the unit current at ff, 1.32 V, 105 C by 0.1 nA.
