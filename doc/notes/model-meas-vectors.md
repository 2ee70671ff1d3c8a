# Model bench: a meas result is gone after the next analysis

The comparator deck runs one DC sweep a temperature, each with its `meas`, and printed them all at
the end. ngspice dropped every vector but the last plot's ("vector vp_th0 is not available"), and
the run failed.

Fix: the bench reads each `meas` from the line that ngspice prints when it runs (`vp_th0 = ...`),
which the shared parser already takes, and prints nothing at the end.
