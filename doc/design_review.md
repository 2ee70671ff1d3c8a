# Design review

The plan was reviewed before any circuit existed, by reading the requirements and the plan and working concrete cases through them. Each finding below was fixed in the plan. The table gives, for each, the failing case, its severity, the fix, the test or run that covers it and its latest result. "Not run yet" means exactly that.

Latest figures come from the dev runs named in the README's table of results, at the typical corner unless a corner is named.

## Findings on the plan

| # | Failing case | Severity | Fix | Covered by | Latest result |
|---|---|---|---|---|---|
| R1 | Two inversions in the output chain: HOT high when cool, so the search reads every trial inverted and returns an end code | High | Three inversions (current-source inverter, current-limited inverter, sg13g2_inv_1): HOTR is high when hot | trip bench (HOT low below the trip, high above); logic testbench cases with a behavioural chip hot above its trip | See the README's table for the trip bench; logic testbench passes (failures = 0) |
| R2 | Sampling VB onto a hold capacitor shares charge with VB and pushes it below point B, so the macro stays hot below its trip | High | Compare, then sample: the comparator reads VB and only its output VCMP is sampled onto Ch | recovery bench (starts with VB at 0 V and VHOLD at the hot level, 70 C); hysteresis run in the trip bench (one degree below the trip, starting hot) | See the README's table |
| R3 | The trim span cannot cover a 25 to 45 C process spread | High | Measure the spread first and choose the array from the curves | trimsweep at three corners and 8 samples; doc/notes/trim-span.md | Corner spread cut from 56 C to a few C by the choice of device widths (core-corner-spread.md); ff still compressed, see pending |
| R4 | The carry step's mismatch pushes a 2.8 C nominal step past 3 C | Medium | Nominal largest step 2.5 C; units sized for the carry step | trimsweep over 8 samples (trim_step_mismatch) | See the README's table |
| R5 | Returning the smallest code that reads cool puts the trimmed trip in (85, 88] C | Medium | Return the code with the highest trip still reading hot | trip bench, trim bench (search against an exhaustive sweep with the same rule), logic testbench | See the README's table |
| R6 | The 2 us delay ramp drives kit gates, whose crowbar current costs 0.15 to 0.3 uA | Medium | The ramp drives only a detector starved by a 30 nA mirror | power bench; phases bench (charge per period) | phases bench at tt: 4.88 pC a period in all, of which about 4.3 pC is the reset current |
| R7 | HOT resets the MCU during the trim at the 85 C soak | High | HOT comes from cts_trim and is held low while busy; rst_n is the power-on reset | logic testbench (HOT low while busy); search run in every macro bench checks HOT low at its end | Logic testbench passes |
| R8 | The floor bench reads 0 nA in the output branches at 105 C, since the macro is hot there | Medium | Drive each stage's input to where its branch conducts | floor bench | Least branch 27.4 nA (tt), 23.0 nA (ss_cold), 33.4 nA (ff_hot), dev runs of the floor bench |
| R9 | The first trial count needs 2 to 5 core-hours | Medium | Trial counts per bench; DC sweep of each code's trip | CI log (run counts and CPU time of each bench) | See the CI log |

## Cases from a second reading of the plan

| # | Failing case | Severity | Fix | Covered by | Latest result |
|---|---|---|---|---|---|
| C1 | The code after rst_n is undefined; a low-trip code at power-up with the die at 75 C holds the MCU in reset, so it never loads its code | High | rst_n sets the code to 15, the highest trip (port table) | logic testbench (code 15 after reset, nothing unknown); the 75 C power-up on transistors is not run yet (pending) | Logic testbench passes |
| C2 | The search ends with a code that reads hot at the 85 C soak, so HOT resets the MCU before it stores the code | High | HOT is also held low while trim_start is high; the test floor releases trim_start only after storing the code | logic testbench (HOT held after done while trim_start is high, follows hot_raw after release) | Logic testbench passes |
| C3 | The span rows test corners without mismatch and mismatch only at tt, so an ff chip 3 sigma low has no code in the window | Medium | Span at every corner minus or plus 3 sigma of the measured mismatch must still reach 85 C | Not built as a gating row yet (pending, project key span_3sigma); the trimsweep figures give the inputs | See doc/notes/trim-span.md |
