# Timestep too small at the ramp detector's trip

**Failure.** Transients of the whole macro stopped with "Timestep too small, timestep 1.25e-19", most often reported as "trouble with node vdda", and each time within a few nanoseconds of the moment when the SMP ramp detector of cts_sample trips, about 2.1 us after a CLK rise (3.142 us, 103.14 us, 203.16 us, 403.11 us). It hit the search decks with the logic in d_cosim and the static decks alike, at every corner, and which period failed moved with the stop time, the supply network and the options.

**What was tried.** A static deck at tt, 85 C, code 0 and three periods fails in 15 s, which made a quick test case. With method=gear it failed. It also failed with the keeper (xmk3) cut, with the reset T switch cut from VB, with the mirror cut-off (xmb3) held on, with 6 fF MIM loads on the detector nodes, with trtol=20 and with gmin=1e-15. It ran with method=trap, with chgtol=1e-16 and with maxord=1. On the 1010 us search decks at tt, ss and ff, method=trap with chgtol=1e-16 ran on all three, and gear with chgtol=1e-16 failed at ss. With those options a static deck at ss_cold, 83 C, still failed at 103.33 us, and ran when its options were changed to gear, to gear with maxord=1, or when the maximum step was set to 1 us. Removing any one of cts_core or cts_sample from the macro had removed the failure in an earlier test, so the failure needs both blocks. Its node has not been isolated.

**Cause.** Not found. The detector is a regenerative stage (db falls, d rises, the keeper pulls db down) on a 30 nA starved pull-down, and the step controller fails to converge through it, but no floating node or ringing was seen in the node dumps at the stop. The chaotic dependence on step history suggests the convergence of the OSDI PSP models through that edge rather than a circuit fault.

**Fix (workaround).** signoff/cts.toml runs every bench with method=trap and chgtol=1e-16. benches/macro.py runs a transient that still stops on "Timestep too small" again with method=gear, then with gear and maxord=1, and fails the bench only if all three stop. Each bench prints how many reruns it needed (retries). The cause stays open: the next step is to bisect the detector into a bench of its own with the core's supply current as a load.

**Again, with the short reset.** In the trip bench over 8 samples at tt (dev run `signoff sim signoff/cts.toml trip --corner tt --samples 8`, 2026-12-25), sample 5's trim search stopped at 501 us, on a CLK rising edge, with the configuration's options and with both gear retries, so row trip_mismatch has no value there. The other seven samples read 83 to 86 C. The cause is still not found; the row stays pending with it.
