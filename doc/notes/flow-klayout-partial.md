# Flow: the KLayout deck's parallel run can read clean with a table missing

**Failure.** The first count of the KLayout markers stopped at the antenna table, whose log has no "completed in" line though it ran to its end.

**Cause.** IHP's run_drc.py with `--mp` runs its tables in separate KLayout processes. A table that fails is only logged as an exception, and the reports of the others are merged, so a run with a lost table can read clean. Every table but the antenna one ends its log with "completed in".

**Fix.** flow/run.py fails unless the run's own log has no exception, at least 30 tables ran, every table's log but the antenna one closes with "completed in", and the merged report lists the antenna rules. It accepts exit code 1, which the deck gives for violations, only if the report holds a marker.
