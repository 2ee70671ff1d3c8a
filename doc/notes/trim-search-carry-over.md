# The datasheet put every trimmed trip at or below the soak

**Failure.** The datasheet's trim procedure said that the search returns "the code with the highest trip that reads hot at 85 C, so the trimmed trip lies one step or less below 85 C". The trip_mismatch row of the CI run of 8a3e655 reads 85 to 86 C over its 8 samples at tt, so a trimmed trip can lie above the soak. A session's runs of the whole macro with the core extracted (1.2 V, 85 C soak, CLK 10 kHz through a kit buffer, cts_trim in d_cosim; outside the benches, not kept and not rerun for this note) returned code 7 at ss and in one of 8 fixed-seed samples at tt, where code 7 in steady operation reads cool at 85 C and hot from 86 C.

**Cause.** A trial is sampled at the end of the one period that follows its code, and that period starts from the previous trial's state: after a trial that read hot, the loop has collapsed and VHOLD is high. Near the trip the comparator is still moving when SMP ends, so VHOLD keeps part of the earlier reading, and the trial can read hot one degree below the trip of the same code in steady operation. The trim bench (benches/macro.py, bench_trim) reads each code of its sweep on a deck of its own from the operating point, as a first trial would, so it does not meet the carried-over reading, and no bench held the sentence.

**Fix.** Words only: the last paragraph of the datasheet's trim procedure now gives the rule as the search applies it and the trimmed trip's reach above the soak. In the session's runs the search returned a code within one of the steady sweep and every trimmed trip lay in 80 to 90 C; in the CI run of 8a3e655 trim_search reads 0 codes and the trip rows are met, so the circuit and the logic are unchanged.
