# Kit: the MOS subcircuits give junction areas themselves

**Failure.** The design review (R14) found the schematics simulated without source and drain areas, on the belief that ngspice defaults them to zero.

**Cause.** That holds for a bare model card, not for this kit's devices. The sg13_lv_nmos and sg13_lv_pmos subcircuits in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib compute as, ad, ps and pd from w, ng and the contacted length z1 = 0.34 um whenever as is left at 0, and pass given values through unchanged (with no adjustment for ng).

**Fix.** None needed for ordinary devices. A hand value is given only where a node's leakage matters more than the kit's contacted default, as on the hold node. The inner nodes of a series stack need no contact, so as drawn they are shorter than z1 and the default slightly overstates their junctions. That errs on the side of more leakage.
