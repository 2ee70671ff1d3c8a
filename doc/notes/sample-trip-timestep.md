# Timestep too small at the ramp detector's trip

**Failure.** Transients of the whole macro stopped with "Timestep too small, timestep 1.25e-19", most often reported as "trouble with node vdda", and each time within a few nanoseconds of the moment when the SMP ramp detector of cts_sample trips, about 2.1 us after a CLK rise (3.142 us, 103.14 us, 203.16 us, 403.11 us). It hit the search decks with the logic in d_cosim and the static decks alike, at every corner, and which period failed moved with the stop time, the supply network and the options.

**What was tried.** A static deck at tt, 85 C, code 0 and three periods fails in 15 s, which made a quick test case. With method=gear it failed. It also failed with the keeper (xmk3) cut, with the reset T switch cut from VB, with the mirror cut-off (xmb3) held on, with 6 fF MIM loads on the detector nodes, with trtol=20 and with gmin=1e-15. It ran with method=trap, with chgtol=1e-16 and with maxord=1. On the 1010 us search decks at tt, ss and ff, method=trap with chgtol=1e-16 ran on all three, and gear with chgtol=1e-16 failed at ss. With those options a static deck at ss_cold, 83 C, still failed at 103.33 us, and ran when its options were changed to gear, to gear with maxord=1, or when the maximum step was set to 1 us. Removing any one of cts_core or cts_sample from the macro had removed the failure in an earlier test, so the failure needs both blocks. Its node has not been isolated.

**Cause.** Not found. The detector is a regenerative stage (db falls, d rises, the keeper pulls db down) on a 30 nA starved pull-down, and the step controller fails to converge through it, but no floating node or ringing was seen in the node dumps at the stop. The chaotic dependence on step history suggests the convergence of the OSDI PSP models through that edge rather than a circuit fault.

**Fix (workaround).** signoff/cts.toml runs every bench with method=trap and chgtol=1e-16. benches/macro.py runs a transient that still stops on "Timestep too small" again with method=gear, then with gear and maxord=1, and fails the bench only if all three stop. Each bench prints how many reruns it needed (retries). The cause stays open: the next step is to bisect the detector into a bench of its own with the core's supply current as a load.

**Again, with the short reset.** In the trip bench over 8 samples at tt (dev run `signoff sim signoff/cts.toml trip --corner tt --samples 8`, 2026-12-25), sample 5's trim search stopped at 501 us, on a CLK rising edge, with the configuration's options and with both gear retries, so row trip_mismatch has no value there. The other seven samples read 83 to 86 C. The cause is still not found; the row stays pending with it.

**A third look.** A static deck at tt, 83 C, code 9, with the largest step at 500 ns stops every time at 2.89 us, which made a repeatable case (12 s a run). The stop falls at 2.84 to 3.07 us in every variant that stops, while the SMP detector's db is still above 1.17 V; db falls between 3.0 and 3.1 us. Variants that still stopped: VDDA through 1 mOhm, no junction areas on xmt2 and xma2, no wire loads, the reset injector at 1.5u in place of 15u, either keeper removed, vntol=1e-6, xmu=0.45, reltol=1e-3, gmin=1e-10, itl4=5000, bypass=0, and abstol of 1e-12 or 1e-13 at largest steps of 200 ns to 1 us (one of eight ran). With the sample block on its own ideal supply the stop stays and still names vdda, and with all four blocks on their own supplies it names vdd. Gear and trtol=1 ran. The stop follows the step history, not one part of the circuit, and we have not found its cause.

The retries of benches/macro.py changed with this. Gear with maxord=1 had passed where the others stopped, but took 26 minutes for one trim search in the CI run of 60e7de3, and with it sample 4 passed signoff's 30-minute limit. The retries are now gear, then trap and gear again with the largest step cut to 70 ns, which changes the step history at the same cost as a first run.

**A longer largest step.** The static trip decks of code 7 at 84 and 85 C (tt) were run with the transient's largest step at 100, 200 and 400 ns (scratch decks, 2026-12-25). Four of the six stopped on "Timestep too small", at 2.8 us or 203 us, and the step did not decide which: 84 C stopped at 100 ns and ran at 200 ns, 85 C the other way round. The benches keep 100 ns and their retries.
