# Logic bench: every check reported "output unknown"

Symptom: the first run of rtl/tb/cts_trim_tb.sv printed "output unknown" at
every monitored edge, while every output it printed was a clean 0 or 1.

Cause: Icarus Verilog 13.0 returns 1 from `$isunknown` of a concatenation
(`$isunknown({a, b})` with a = 0, b = 4'b1010 gives 1; `$isunknown(b)` gives 0).

Fix: the monitor tests the reduction instead, `(^{hot, code, busy, done}) === 1'bx`,
which is x whenever any bit is x or z. A mutant that resets the code to
4'bxxxx fails it (under reset and on every monitored edge).
