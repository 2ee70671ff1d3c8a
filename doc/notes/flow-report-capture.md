# Flow: a captured report hid the error that made it empty

**Failure.** The check in flow/timing.tcl that every register input and output has a setup check passed, and the worst-path report it wrote held only "can't read "side": no such variable".

**Cause.** OpenROAD's `with_output_to_variable` runs its script inside its own procedure, where the caller's loop variables do not exist, and catches any error. The report failed, the captured text was empty, and the check read that as a pass.

**Fix.** timing.tcl captures reports through its own `captured` procedure, which runs the script in the caller's scope and raises its errors. The check was proved by dropping the `set_max_delay` from a copy of the SDC. It then stops at the first reset pin with no setup check.
