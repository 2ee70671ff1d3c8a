# Timestep too small at ss_cold on CLK edges

**Failure.** The phases bench stopped with "Timestep too small ... trouble with node vdda" at ss_cold: first at the first CLK rising edge (10.0024 us), then, once the supply bypass was raised, at a later falling edge (260.003 us). It failed only with both cts_core and cts_sample in the deck. Removing either one ran clean, and tt and ff_hot ran clean.

**Cause.** Not isolated. The failure moves with the step size and the supply network, which points to the PSP models at -40 C rather than to a circuit fault. The waveforms before the stop are normal.

**Fix (workaround).** Supply bypass of 1 nF behind the 10 ohm source, and a 5 ns maximum step (`tran 10n 310u 0 5n`). A run takes about 3.5 min. Still open: find the node. One candidate is a pair of stacked devices that are both off, leaving a floating node in a NAND or the clocked guard.

**Later.** The same stop came back at every corner once the whole macro ran for 1 ms and more. The bypass and the 5 ns step are no longer used; the options and the reruns in doc/notes/sample-trip-timestep.md replace them.
