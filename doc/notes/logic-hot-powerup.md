# HOT pulsed high for one period after power-up

**Failure.** The first powerup run at tt (rst_n, then four periods at 75 C with code 15, trip about 95 C by reset and sample) read HOT at the supply from 101 to 201 us: one period of MCU reset on a cool die. A debug copy of the deck that printed HOTR, VB and VCMP every 50 us showed HOTR high at 10 and 60 us and low from 110 us on.

**Cause.** Each period samples at the CLK rising edge and resets the loop after the sample. So until the first edge HOTR follows VHOLD's power-up level (hot in this run), and the sample at the first edge reads the loop before it was ever reset, at whichever point, A or B, it powered up on (here B). Only the sample at the second edge follows a reset. cts_trim registered HOTR into HOT from the first edge after rst_n, so the second edge passed the first, invalid sample to HOT.

**Fix.** cts_trim counts the first two CLK edges after rst_n and holds HOT low until the third, when HOTR holds the sample of the second edge, the first one after a reset. The logic testbench checks HOT low at the first two edges after reset on a die that reads hot, and high at the third; it fails on the old logic (four failures). The powerup bench then read HOT low at tt and ss_cold; at ff_hot HOT rises because code 15 trips at 72 C there (signoff/pending).
