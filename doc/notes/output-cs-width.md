# Current-source inverter threshold too close to point A at ff

**Failure.** With its NMOS at 0.3/0.13 um, the current-source inverter crossed VDDA/2 at VB = 198 mV at ff, 85 C (175 mV at 105 C). The lowest point A near the trip is about 0.25 V, so the margin to a cool reading was only 50 mV, on an NMOS whose subthreshold slope is about 46 mV a decade.

**Fix.** W = 1 um at L = 0.13 um (the shortest L has the highest threshold when hot, so the least leak when VB has collapsed). Crossing with cts_bias: 133 mV at ff_hot and 105 C, between 50 mV (collapsed) and 250 mV (A). The width is on the one line of xmcn.
