# Flow: OpenROAD crashed on a count of limit violations

**Failure.** flow/timing.tcl stopped with a stack trace in `sta::CheckFanouts::check` when it called `sta::max_slew_violation_count` and its two siblings.

**Cause.** They are internal commands of OpenSTA, outside its documented Tcl interface. In this build of OpenROAD they crash when called with no arguments.

**Fix.** timing.tcl reads `report_check_types -max_slew -max_capacitance -max_fanout -violators` and fails on any line it prints. A copy of the SDC with a load of 2 pF on the outputs was caught this way.
