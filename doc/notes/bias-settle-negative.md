# startup bench: settle time came out negative

**Failure.** At ff, 1.08 V, 105 C the first bench printed settle_us = -3.68:
it measured from the end of the supply ramp (t = 11 us), and the unit current
was already within 5% of its final value at 7.3 us, before the ramp ended.
A negative figure meets a maximum only by its sign, which the sign-off tool
refuses.

**Cause.** The reference starts at about half the supply, and at 1.08 V the
last tenth of the ramp moves the unit current by less than 5%.

**Fix.** The bench measures from VDDA reaching 90% of its final value and
prints settle_us = max(t_settled - t_90, 0), with the time from the ramp's
start as from_ramp_us beside it (6.3 us in that case).
