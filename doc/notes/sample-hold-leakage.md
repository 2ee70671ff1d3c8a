# A plain transmission gate cannot hold VHOLD at 105 C, ff

**Failure.** At ff and 105 C an off sg13_lv_nmos at Vgs = 0 leaks 1 nA (W 0.3 um, L 0.13 um) to 10 nA (L 0.5 to 1 um). The long devices have a threshold near 0.1 V there, because of the reverse short-channel effect. While hot, VCMP sits low through most of each reset, so a gate from VCMP to VHOLD would leak 1 nA or more across VDDA: several volts over 100 us on tens of fF.

**Fix.** A T switch, VCMP - m - VHOLD. While SMP is low, a guard made of a starved inverter and a clocked inverter drives m to VHOLD's own level, so the switch next to VHOLD has no Vds. Measured droop over one hold: 21 mV at tt (VHOLD low), 2.9 mV at ss_cold, 1.2 mV at ff_hot (VHOLD high, 105 C). This also let Ch shrink to 18 fF (3.5 x 3.5 um).
