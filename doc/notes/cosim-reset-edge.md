# The trim logic in d_cosim missed a reset held from time 0

**Failure.** The trim search deck never finished: at 1005 us DONE and the four CODE lines were all low, and at 20 us, after reset, the CODE lines were still low where the reset code 1111 should drive them high. The same logic in the cosim smoke deck (benches/cosim_smoke.sp) read 1111 after reset.

**Cause.** In the search deck rst_n was low from time 0 and rose at 0.51 us, before the first CLK edge at 1 us. `always_ff @(posedge clk or negedge rst_n)` acts on an edge; the logic under ivlng saw no falling edge of rst_n (its first input value arrived as a level), and no CLK edge came while rst_n was low, so no flop was ever reset. In the smoke deck a CLK edge at time 0 fell inside the reset, which hid the problem. Run: a 30 us cut of the search deck at tt, with the logic alone and the macro left out, gave the same low CODE lines; moving the release to 3 us, after the first CLK edge, gave 1111.

**Fix.** benches/lib/logic.inc drives rst_n high at time 0 and low from 0.11 us to 0.51 us, so that the logic sees a falling edge, and the release still comes before the first CLK edge. A power-on reset on silicon is a level, and the synthesised flops reset on the level; the edge is only for the event-driven simulation.
