# SMP width followed the NMOS threshold

**Failure.** The first delay stage was a Schmitt trigger starved from the top, tripping on the rising ramp where its NMOS pair overcame one unit current: about Vtn. At ff_hot the trip fell to 0.21 V and the unit current rose to about 39 nA, so SMP was 0.68 us (1.57 us at tt, about 5 us expected at ss_cold). The hold capacitor needs about 1 us at ff_hot to swing rail to rail on 30 nA, so the sample would have been incomplete.

**Cause.** t = Cr * Vtrip / I with Vtrip about Vtn: Vtn and I move in opposite directions across corners, so their ratio spreads by about 4x.

**Fix.** The detector now trips at VDDA - |Vgs,p|: its PMOS pulls up directly, and the pull-down is a 30 nA NMOS mirror. That mirror is fed only from the CLK rising edge to the trip, and a keeper holds db low afterwards. A higher |Vtp| comes with a lower VDDA and a lower current, so the ratio tracks. Measured SMP: 2.22 us at tt, 2.54 us at ss_cold, 1.85 us at ff_hot. Cr is now 74 fF (cap_cmim 7 x 7 um).
