# Model trip 3 C low: VP's load left out of the ramp

The first model put the trip of code 8 at tt at 84 C, against 87 C by reset and sample on the
transistors. Its VB fell faster than the transistors' through the settle phase (0.106 V against
0.148 V at the sample, 86 C).

Cause: the ramp deck that measures the effective capacitance of VB had the core and the sample
block but not cts_output. The seven copies of M2 put about as much gate area on VP as the mirror
itself. VP must rise as the loop current falls, and while it lags, M1 keeps feeding VB, which the
ramp reads as capacitance on VB. Without the copies, C at 0.25 V read 1.93 pF; the collapse itself
implies 2.46 pF.

Fix: every deck of the model bench holds the loop with all its neighbours (bias, sample block with
CLK low, readout). C at 0.25 V now reads 2.50 pF and the model's trip of code 7 at tt equals the
transistors' (85 C).
