# Flow: synthesis mapped the trim logic for a period of zero

**Failure.** The first runs of flow/run.py called ABC with `-D 0`, and the flow's clock_period.txt held 0.

**Cause.** The stock flow takes the period for synthesis from the SDC with a pattern that reads either the line `set clk_period NUMBER` or the number after `-period`. The SDC named its variable `period` and gave `-period $period`, so the pattern read the text `$period`, which counts as zero.

**Fix.** flow/cts_trim.sdc sets `clk_period` to a literal number on a line of its own and creates the clock from it. ABC now gets `-D 100000000` (ps). The netlist and the figures did not change, but a clock of zero asks ABC for the fastest mapping it can find.
