# Logic bench: HOT held by trim_start alone passed

Symptom: a mutant of cts_trim whose HOT register ignored busy
(`hot <= hot_raw & ~start_s`) passed the whole bench.

Cause: every search in the bench kept trim_start high until after done, so
the trim_start hold alone kept HOT low through each search; nothing tested
that busy holds HOT by itself. A test floor that pulses trim_start would have
let the 85 C soak trials reset the MCU.

Fix: a case with a short trim_start pulse (released on the fourth edge) at
100 C, where the trials read hot; the monitor fails HOT high while busy.
The mutant now fails twice. The same mutation pass also caught a wrong
expectation in the bench ("search while hot" expected 15 at 100 C, where the
table's rule gives 12): the expected code now comes from the rule function.
