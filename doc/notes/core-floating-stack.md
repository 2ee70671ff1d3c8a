# Core: transient stopped when the code changed

**Failure.** Every trim search stopped with "Timestep too small" 2 to 3 us after a CLK edge at which the code changed. Runs with a static code went through.

**Cause.** The open groups of the K array were first switched in the drain, then at the gate. Either way the inner nodes of an open stack of three devices were held only by leakage (femtoamps), and the solver failed on them when the group switched.

**Fix.** Each group is switched in its source: closed, its source goes to VSS through a 1u/0.5u switch; open, it is tied to VN, so every inner node sits at VN with no VDS. The benches also set `rshunt=1e12` (1 pA at 1 V on each node, far below the nanoamp branch currents), without which the search still stopped on other nodes that only leakage holds.
