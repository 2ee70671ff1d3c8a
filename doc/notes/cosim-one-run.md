# d_cosim runs the logic in the first transient only

**Failure.** A deck that ran the trim search and then further transients with the code it found stopped at the second `tran`, with "This VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 9/0".

**Cause.** ngspice's ivlng shim starts the Icarus simulation once for each ngspice process.

**Fix.** The benches that need a trimmed code (trip, trim, recovery, supply, loopfloor, power) are one command bench, benches/macro.py. It runs the search as one deck with cts_trim in d_cosim, reads the code from the CODE lines, and runs each later transient as a deck of its own, with that code on kit buffers.
