# cosim_smoke: {vdd} in the control block

Symptom: the first signoff run of benches/cosim_smoke.sp failed with
`RHS "vdd / 2" invalid` and 13 more errors.

Cause: numparam braces are expanded in the netlist only; the control block
saw `{vdd}` as text, so the logic threshold and every `let` built on it failed.

Fix: the deck saves v(vdd), measures it at 1 us, and takes half of that as the
threshold for reading the logic outputs.
