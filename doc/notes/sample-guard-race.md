# Hold guard raced the sample switch

**Failure.** The guard's clocked inverter was first enabled by smp alone. At the end of SMP it switched on while the T switch was still half closed, and drove VHOLD and VCMP to its own decision. At ff_hot, with VCMP near mid-rail, VHOLD jumped from 0.55 V to 1.32 V within 50 ns of SMP ending.

**Fix.** The guard is enabled only when both smp and its delayed copy (g2 and nsd from the non-overlap chain) are low, about 15 ns after the switch has opened, and it is cut off at once when SMP rises.
