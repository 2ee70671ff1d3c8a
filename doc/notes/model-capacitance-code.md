# Model trip 2 C high at ss_cold: capacitance read at another code

With C read once, at code 8 and the 85 C soak, the model tripped code 0 at 91 C at ss_cold against
89 C on the transistors, at the edge of the 2 C row. Late in the settle phase the transistors' VB
fell faster than the model's (0.204 V against 0.220 V at the sample, 89 C).

Cause: C of VB with VN on it holds dVN/dVB, and the K array sets how far VN moves with VB, so C
differs between codes (2.49 pF at code 8 and 85 C, 2.34 pF at code 0 and 90 C, both at 0.3 V). A
faster ramp also reads a little high, since the lag of VN and VP adds to it.

Fix: the ramp takes 300 us each way, and the trimmed code's trip is found twice, the second time
with C read again at that code and at the first trip.
