# Power-up one degree below the trip

The third round of the design review saw, on the first cut, a first period after power-up that read hot one degree below the trip (VHOLD at 0.344 V after the second sample at 84 C, tt, code 7), which the hold of HOT until the third edge after reset might not cover. We ran it once on the guarded core at each corner, outside CI: the whole macro with cts_trim in d_cosim, rst_n released, code_load high with the trimmed code 11 on code_in from the start, five periods at the trimmed trip less 1 C (a scratch command bench beside the powerup bench, `signoff sim ... --at temp=T`, 2026-12-25). The supplies stand at 1.2 V from the start, so the run begins at the deck's operating point rather than on a ramp.

| Corner | Temperature | HOT, highest | VHOLD after samples 1 to 5 |
|---|---|---|---|
| tt | 83 C | 0.000 V | 0.001 V each |
| ss_cold | 84 C | 0.000 V | 0.002 V each |
| ff_hot | 84 C | 0.000 V | 0.006 V each |

HOT stayed low and VHOLD never left ground, so no period read hot, the first included. One degree below the trip the loop lies about 5 C above its DC fold, where each reset lifts it and it has not collapsed by the next sample; it reads cool from the first sample on, as in steady operation.
