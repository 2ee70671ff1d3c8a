# Transients stopped on VDDA at clock edges

**Failure.** The first CI-style run of the guarded core (`signoff run signoff/cts.toml` on a clean clone of 3a5b10d, 2026-12-25) lost the power row at tt and the phase rows at ss_cold: every try of the power bench stopped with "Timestep too small ... trouble with node vdda" at 203 to 206 us, as the second RST pulse ended, and the phases deck stopped the same way at 160 us, on a CLK edge. Trap or gear, a 20 ns maximum step, reltol at 5e-4, gmin at 1e-14, cshunt of 0.1 or 1 fF, other supply networks (1 ohm, or 0.1 or 10 nF) and M6 typed as single units each still stopped somewhere in the 1 ms run.

**Cause.** Not found for certain. A saved run up to the stop showed VB at 0.94 V and rising at the end of RST: the reset, sized for the first cut's 2.8 pF, lifted the guarded core's 1.2 pF close to VDDA, with the loop at several times its settle current and the 32-device M7 strings fully on. The stops come at edges and move with any change of netlist or option, as a stall does. The follower's tail, four 1u/4u PMOS in series at 8 nA, gave three nodes of almost no conductance on PBIAS; a single tail device let the failing phases deck run, but not the power deck.

**Fix.** Three changes, each kept on its own merit. The tail is one 1u/16u PMOS, the same quarter unit by W/L (FOLLOWER_TAIL_LENGTH in scripts/gen_core.py), and startup.sp's PBIAS load follows it. The reset injector is 12 um wide in place of 17 um, twice the 0.37 pC lift at tt and 1.08 V, which lowers VB's peak (doc/notes/sample-reset-margin.md). The command benches' retries end with gear and gmin at 1e-14 and with trtol at 1 (benches/macro.py): with trtol at 1 the stalled power deck ran its full 1 ms in trap and in gear, with the same charge to 0.004%. The phases deck then ran at all three corners, and the CI run named in the README is the check of the rest.
