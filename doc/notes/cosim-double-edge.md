# Each CLK rise clocked the trim logic twice in d_cosim

**Failure.** The cosim smoke deck (benches/cosim_smoke.sp) ended its search on code 0011 in four periods, where its stimulus and the logic give 1010 in eight: BUSY rose at 300 us instead of 400 us, DONE at 700 us instead of 1200 us. The logic testbench in Icarus alone (rtl/tb/cts_trim_tb.sv) passed, so the fault was in the bridge.

**Cause.** The adc_bridge that feeds the logic had in_low = 0.3 VDD and in_high = 0.7 VDD. Between the two it gives X (ngspice's adc_bridge code model maps that band to UNKNOWN). A CLK rise therefore reached Icarus as 0 -> X and then X -> 1, and Verilog counts both as a posedge. The synchroniser and the phase bit stepped twice per period, so each trial read HOTR a few nanoseconds after its code changed, before any sample of that code.

**Fix.** benches/lib/cts_trim_cosim.inc sets in_low = in_high = VDD/2: an input is 0 at or below the threshold and 1 above it, with no X band. After the fix the smoke deck reads code 1010, BUSY at 400 us, DONE at 1200 us, 8.0 periods (run outside signoff at tt, 27 C, in a scratch folder).
