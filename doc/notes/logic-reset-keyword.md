# Reset test: iverilog gave up on the first build

Symptom: the first build of rtl/tb/cts_trim_reset_tb.sv stopped with
`syntax error` and `Invalid module item` from its line 73 to the end, and
`I give up`; benches/logic.py reset exited 1 with no figure.

Cause: the testbench named a task `release`, a Verilog keyword (the pair of
`force`), so every line after it was read as broken module items.

Fix: the task is `leave_reset`. The bench now prints `unknown_outputs = 0`
over 70 edges.
