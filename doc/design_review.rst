=============
Design review
=============

The plan was reviewed before any circuit existed, by reading the requirements and the plan and
working concrete cases through them. Each finding below was fixed in the plan. The tables give,
for each, the failing case, its severity, the fix, the test or run that covers it and its latest
result. "Not run yet" means exactly that.

Latest figures are from the dev runs of 2026-12-25 named in the README's table of results
(``signoff sim signoff/cts.toml BENCH --corner C --samples 0`` on the schematic), at the typical
corner unless a corner is named, and from ``make logic-test`` for the trim logic.

Findings on the plan
====================

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 22 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest result
   * - R1
     - Two inversions in the output chain: HOT high when cool, so the search reads every trial
       inverted and returns an end code
     - High
     - Three inversions (current-source inverter, current-limited inverter, sg13g2_inv_1): HOTR
       is high when hot
     - trip bench (cool one degree below the trip, hot at it); logic testbench with a
       behavioural chip that reads hot above its trip
     - trip 85 C (tt), 84 C (ss_cold), 72 C (ff_hot, pending); logic testbench 0 failures
   * - R2
     - Sampling VB onto a hold capacitor shares charge with VB and pushes it below point B, so
       the macro stays hot below its trip
     - High
     - Compare, then sample: the comparator reads VB and only its output VCMP is sampled onto Ch
     - recovery bench (VB at 0 V and VHOLD at the hot level, 70 C); hysteresis run of the trip
       bench (one degree below the trip, starting hot)
     - recovery 101.12 us (tt), 101.19 us (ss_cold), 101.15 us (ff_hot); hysteresis run reads
       cool at all three corners
   * - R3
     - The trim span cannot cover a 25 to 45 C process spread
     - High
     - Measure the spread first and choose the array from the curves
     - trimsweep at three corners and 8 samples; doc/notes/sizing-1-first-cut.md
     - Not met: the middle code trips at 89.0 C (ss_cold), 74.7 C (tt) and 47.2 C (ff_hot), a
       spread of 42 C, and the highest code at ff_hot trips at 65.9 C (trim_span_high
       pending); mid-code sigma over 8 samples 3.88 C; the settings tried are in
       doc/notes/sizing-1-first-cut.md, later rounds in doc/notes/sizing-levers.md
   * - R4
     - The carry step's mismatch pushes a 2.8 C nominal step past 3 C
     - Medium
     - Nominal largest step 2.5 C; units sized for the carry step
     - trimsweep over 8 samples (trim_step_mismatch)
     - Largest step 2.13 C (tt), 2.50 C (ss_cold), 2.78 C (ff_hot); over 8 samples at tt up to
       2.97 C (met), but the carry step (code 7 to 8) falls to -0.5 C in one sample: the code
       is not monotonic there in every chip; units not yet sized for it
   * - R5
     - Returning the smallest code that reads cool puts the trimmed trip in (85, 88] C
     - Medium
     - Return the code with the highest trip still reading hot
     - trim bench (search against an exhaustive sweep with the same rule), trip bench, logic
       testbench
     - code error 0 at tt (code 10), ss_cold (code 3) and ff_hot (code 15); trimmed trip 82 to
       86 C over 8 samples at tt
   * - R6
     - The 2 us delay ramp drives kit gates, whose crowbar current costs 0.15 to 0.3 uA
     - Medium
     - The ramp drives only a detector starved by a 30 nA mirror
     - power bench; phases bench (charge per period)
     - power 0.6506 uA at tt (pending, the core's loop current); the phases bench
       (benches/phases.sp, not in signoff/cts.toml) read 4.88 pC a period at tt, about 4.3 pC
       of it the reset current, in a dev run of an earlier session that was not repeated
   * - R7
     - HOT resets the MCU during the trim at the 85 C soak
     - High
     - HOT comes from cts_trim and is held low while busy; rst_n is the power-on reset
     - logic testbench (HOT low while busy); the search run of every macro bench fails if HOT
       is high at its end
     - logic testbench 0 failures
   * - R8
     - The floor bench reads 0 nA in the output branches at 105 C, since the macro is hot there
     - Medium
     - Drive each stage's input to where its branch conducts
     - floor bench
     - least branch 27.4 nA (tt), 23.0 nA (ss_cold), 33.4 nA (ff_hot)
   * - R9
     - The first trial count needs 2 to 5 core-hours
     - Medium
     - Trial counts per bench; the trim sweep solves each code's trip by DC bisection
     - CI log: run count and CPU time of each bench (scripts/bench_cost.py)
     - ``.ci/run`` on a clean clone of commit 7a15fa3: 219 ngspice runs, 6389 s of CPU in the
       command benches and 1826 s of wall time in the deck benches, 18 minutes of
       ``signoff run`` on 8 cores

Cases from a second reading of the plan
=======================================

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 22 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest result
   * - C1
     - The code after rst_n is undefined; a low-trip code at power-up with the die at 75 C holds
       the MCU in reset, so it never loads its code
     - High
     - rst_n sets code 15, the highest trip. HOT also stays low until the third CLK edge after
       reset, when HOTR first holds a sample taken with the bias settled: the first powerup run
       showed one 100 us HOT pulse from VHOLD's start level
     - logic testbench (code 15 after reset; HOT low at the first two edges on a hot die);
       project row powerup_75c, powerup bench at every corner
     - powerup_75c met at tt and ss_cold; missed at ff_hot, where code 15 trips at 72 C
       (pending with trim_span_high)
   * - C2
     - The search ends with a code that reads hot at the 85 C soak, so HOT resets the MCU before
       it stores the code
     - High
     - HOT is also held low while trim_start is high; the test floor releases trim_start only
       after storing the code (trim procedure in doc/datasheet.md)
     - logic testbench (HOT held after done while trim_start is high, follows HOTR after
       release)
     - logic testbench 0 failures
   * - C3
     - The span rows test corners without mismatch and mismatch only at tt, so an ff chip 3 sigma
       low has no code in the window
     - Medium
     - At every corner, the highest-code trip minus 3 sigma of the measured mismatch at least
       85 C, and the lowest-code trip plus 3 sigma at most 85 C
     - Not built as a row yet (pending, span_3sigma); the trim sweep's corner and sample
       figures give its inputs
     - ff_hot misses it already without mismatch (highest code 65.9 C)

Findings on the revised plan
============================

The first cut was measured and the plan revised: a short reset with a long settle (R10, R11),
the spread cancelled in M7 (R12), a comparator that reads the loop current (R13), junction
areas and wire loads (R14). The revised plan was read again in the same way (R15 to R18).
Figures are from dev runs of 2026-12-25 on the schematic (``signoff sim signoff/cts.toml BENCH
--corner C``), with 8 samples where a row has them.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 22 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest result
   * - R10
     - The reset holds VB near 0.5 V for the whole CLK-high half, so the loop runs pumped at
       0.7 uA for half of every period
     - High
     - RST is a pulse after SMP, ended by a second current-starved ramp
     - power bench, with the charge of each phase and the current of each block
     - 0.5026 uA at tt and 27 C, met (the design's own budget of 0.45 uA is not). Per
       period: sample 1.49 pC, reset 3.96 pC, settle 44.8 pC. Per block: core 352 nA, bias
       72 nA, output 54 nA, sample 23 nA (dev run, power at tt)
   * - R11
     - A 50 us settle is too short for the collapse near the fold, so the reset-and-sample trip
       lies 6 C above the DC fold
     - High
     - Settle for the rest of the period; budget the collapse
     - project row fold_offset (trip bench)
     - Not met: 7.34 C (tt), 10.35 C (ss_cold), 5.06 C (ff_hot). Just above the fold the loop
       lingers near the lost point A for most of the settle phase
       (doc/notes/core-collapse-offset.md)
   * - R12
     - The corner spread is 42 C at the middle code, close to the 45 C that 15 steps of 3 C
       can span
     - High
     - Cancel the spread in M7 with short minimum-width units; lift by lengths
     - trimsweep at three corners; scripts/core_scan.py; doc/notes/sizing-2-short-m7.md,
       doc/notes/sizing-3-own-fold.md
     - Not met. The short M7 cut the middle-code spread to 16 C, but every lift widened it
       again to 20 to 28 C at a tt trip near 85 C. The scans then showed that the first
       cut's collapse is made by the code switches' leakage into VN
       (doc/notes/core-switch-leakage.md). With quiet switches, an M7 of 0.3u and weak
       units fold at every corner with a middle-code spread of 4 to 16 C, but their codes
       span 80 to 100 C. The first-cut core stays, and trim_span_high and trip at ff_hot stay
       pending
   * - R13
     - At ff the collapsed loop holds VB at 0.06 to 0.2 V, so no VB threshold separates it
       from point A
     - High
     - The comparator reads the loop current: five copies of an M2 leg on VP against a sink
       mirrored from PBIAS
     - hold row at 105 C; the trip bench prints both readout margins
     - hold 105 C at every corner. Margins at the fold 2.82, 1.91 and 4.28, and with the loop
       collapsed 7.43, 46.2 and 0.995 (tt, ss_cold, ff_hot). The fold margin at ss_cold and
       the collapse margin at ff_hot are under 2 (pending), because the leakage-held loop at
       ff carries 25.4 nA just past the fold (doc/notes/output-readout-margins.md)
   * - R14
     - Schematics ran without junction areas or wire loads
     - Medium
     - The kit's MOS subcircuits compute as, ad, ps and pd from w when they are not given
       (checked in sg13g2_moslv_mod.lib), so every device has them. Wire loads are in
       ``cells/*_wires.spice``, one capacitor a net. The core's come from its extraction
     - every bench; signoff/cts_core.toml simulates the extracted core
     - Wire loads in bias, sample and output. The drawn core is extracted and simulated
       alone in signoff/cts_core.toml; the macro benches still run on the core's
       schematic (signoff/pending, core_extracted)
   * - R15
     - The collapse slows as VN's gate area grows, so the fold offset grows with the units
     - High
     - Read the current, which trips early in a collapse; size the units first
     - fold_offset at every corner
     - VN carries about 3.9 pF on the first-cut core. The offset above (R11) stays
       pending until the core is resized, and is to be read again then
   * - R16
     - The carry step (15 units against 16) has a sigma of about 0.55 of a step, and a row of
       at least 0 C passes a reversed step within the sweep's grid
     - Medium
     - Size the units for the carry; judge the step as above 0 C on a fine grid
     - project row min_step (8 samples at tt; the carry step on a 0.006 C grid)
     - Not met: -0.524 C in sample 7 of 8, and 0.022 and 0.052 C in samples 4 and 8 (dev
       run of 4d16236). The units are not resized yet. Their own mismatch moves the code-8
       fold by only 0.19 C sigma (doc/notes/core-mismatch-groups.md), and at the carry all
       fifteen switches change state, so the switches' leakage is the next suspect
   * - R17
     - The mirror and a short M7 of few units each cost about 2 C of trip sigma, so the span
       falls short against 3 sigma
     - High
     - M1/M2 about four times longer and M7 of 64 or more units; measure sigma one device
       group at a time
     - untrimmed_sigma; project rows span_3sigma_low and span_3sigma_high at every corner
     - Measured group by group on the core alone (code 8, tt, 8 seeds): the 1u/4u mirror
       gave 2.18 C of the 3.09 C, M7 0.51 C, M3 0.58 C, the switches 0.43 C
       (doc/notes/core-mismatch-groups.md). The mirror is now 1u/16u: 1.98 C on the core
       alone, untrimmed_sigma 2.45 C in the macro (was 3.88 C), and trip_mismatch and
       trim_span_high_mismatch are met. span_3sigma_low 64.8, 79.2 and 32.8 C (met) and
       span_3sigma_high 82.7, 98.2 and 59.0 C (tt, ss_cold, ff_hot; CI run of 4afa13f).
       On the guarded core with M7 strings of 31: untrimmed_sigma 2.62 C, span_3sigma_high 87.9,
       89.1 and 88.1 C (CI run of 8a3e655)
   * - R18
     - A fixed 1 pC reset may not lift VN near the fold at ss and 1.08 V
     - High
     - A reset that ends on a second ramp; its charge checked by a run that starts hot one
       degree below the trip
     - project row hysteresis (trip bench), also at 1.08 V
     - Reads cool at every corner, at 1.2 V one degree below the trip and at 1.08 V below
       the 1.08 V fold. The first reset lifts VN to 1.63 times VN at point A at ss, 1.08 V and
       85 C (phases bench)

Review of the current readout and the short reset
=================================================

The change of ports (cts_core brings out VP, cts_output reads VP in place of VB) and the short
reset were read once more, after they were built, by a reviewer who had no part in them. It
worked the polarity, the load on VP, the overlap of SMP and RST, the comparator's currents and
the reset charge through the netlists and the notes. Polarity, the SMP/RST interlock and the
load on VP held. Five faults were found. V2, V4 and V5 are mended; the others stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 22 21

   * - #
     - Failing case
     - Severity
     - Fix proposed
     - Covered by
     - Latest result
   * - V1
     - Just past the fold at ff the collapsed loop gives 25.4 nA in the five copies against a
       25.3 nA sink. The two margins multiply to 1.9 where 4 is needed, and the sink tracks
       PBIAS (1.34 times from ss to ff) where 2.8 times would be needed
     - High
     - In the core: remove the leakage-held collapsed state, for example with a bleed on VN
       mirrored from PBIAS, then read both margins again
     - rows readout_fold_margin and readout_collapse_margin
     - 1.906 at ss_cold and 0.997 at ff_hot (pending)
   * - V2
     - cts_output types five 1u/4u copies by hand while the core's mirror legs are generated.
       A longer mirror (R17) makes each copy carry several legs' current, so the collapsed
       loop at ff reads cool; more legs halve the copies, so the fold reads hot
     - High
     - Generate the copies from the same mirror sizes as the core, and check them with the
       core netlist
     - ``scripts/gen_core.py --check`` (make netlist) holds every copy to one M2 leg of the
       generated core; tests/test_gen_core.py
     - mended: seven copies, each one leg, and the check fails a copy of another size
   * - V3
     - The reset-and-sample trip lies 5 to 10 C above the DC fold, and differs by 5.3 C between
       corners, so the trim sweep's DC folds misdescribe the trimmed trip
     - Medium
     - Less gate area on VN (shorter units), then reconsider sweeping by reset and sample
     - row fold_offset
     - 7.34, 10.35 and 5.04 C (pending)
   * - V4
     - The reset charge is 15 x 96 fF x (VDDA - \|Vgs\|), so it falls with the supply: about
       1.03 pC at ss, 1.08 V, 85 C against 0.96 pC needed, and less when cold; no row gates it
     - Medium
     - A row on the reset charge at 1.08 V against the charge that lifts VB, with VN on it, from
       the collapsed loop to point A one degree below the trimmed fold (the hysteresis run's
       point), both from the model bench's block simulations; the injector widened from 15 to
       17 units
     - row reset_margin (at least 2, every corner); planted fault reset_injector_half
     - mended: 2.43 (tt), 2.48 (ss_cold) and 2.07 (ff_hot) at 17 units, with the charges read
       at the lift's temperature (M1 below); 2.26, 2.33 and 1.99 at 15 units read at 85 C
       (``signoff sim signoff/cts.toml lift --corner C``, 2026-12-25); the fault reads 1.09 at ff_hot
   * - V5
     - The comparator sink meets the 20 nA floor only through its drain voltage: the floor bench
       reads it with cmp driven high, where it carries about 1.7 times its current at half the
       supply (scaled from the readout note, not measured at half a unit)
     - Low
     - Read the sink with cmp at half the supply and size it for 20 nA there
     - floor bench, row bias_floor (sink_half_na)
     - mended: the factor was 1.22, not 1.7; the half-unit sink read 18.5 nA at ss_cold, and
       3/5 of a unit reads 24.1 nA there (tt 34.4, ff_hot 55.6)

Review of the model bench
=========================

The model (model/cts_model.py) and its benches (benches/model.py: model and lift) were read
after they were built by a reviewer who had no part in them, against the specification's model
paragraph and the timing of a period. It rebuilt the model from the run folders of the dev runs
and reproduced their trips, checked the period timing against the transistor decks (both read VB
at the end of the third SMP, after two resets), the sign of every current and the trim rule
against cts_trim, and planted 18 slips in copies of the code. Five faults were found; all are
mended.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 22 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest result
   * - M1
     - reset_margin read the reset charge and C at 85 C and code 8, but the lift 1 C below the
       fold (60 C at ff_hot): 2.206 printed against 2.085 at the lift's own temperature
     - Medium
     - The reset pulse and the ramp are run at the lift's temperature and the trimmed code
     - row reset_margin
     - see V4
   * - M2
     - The unit tests caught 2 of the 18 slips (a flipped readout, the sample read at the CLK
       edge, C halved, a swapped sign, the yield rounded down, and more passed)
     - Medium
     - The ramp and pulse arithmetic became pure functions with tests of known answers; tests of
       the readout's polarity, the trip search's edges, the reset's timing (solved segment by
       segment), the lift charge and the yield in both orders
     - tests/test_model.py
     - 37 tests; seven of the slips, planted again one at a time, each fail them
   * - M3
     - The yield took the unrefined trip where the trimmed code was 0, 8 or 15, held codes flat
       past the last one with a trip, and rounded grid trips up twice
     - Low
     - The trimmed code's own trip is used; chips follow the trip against ln K, straight on past
       the codes known, with their units drawn through the K array; grid trips are taken half a
       degree lower before rounding
     - tests/test_model.py (Trim)
     - 100%, 72.1% and 3.4% of 1,000 chips at tt, ss_cold and ff_hot (``make yield``,
       doc/notes/model-yield.md)
   * - M4
     - A value that is not a number in a sweep passed every check and moved a trip by 1 C
     - Low
     - wrdata files, transfer curves and the period reject it
     - tests/test_model.py (BadInputs, Columns)
     - mended
   * - M5
     - The comparator threshold was read on a 5 mV sweep, which moved the trip by up to 0.35 C
     - Low
     - A 0.2 mV sweep about the 5 mV sweep's crossing
     - row model_agreement
     - 0 C at every corner (CI run of 2fffed4)

Review of the logic benches and the flow
========================================

The logic's bench around model chips, its reset test and the flow script were read after they
were built by a reviewer who had no part in them, against the specification's paragraph on logic
and the trim procedure. It ran the benches on 20 mutants of a copy of cts_trim.sv, ran the
reset test and the chips bench on the flow's gate-level netlists, and ran the flow once. The SDC,
the slack of each corner (one corner a session, the flow's parasitics, the derate applied) and
the router's and KLayout's counts held. Three faults were found; all are mended or written down.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 22 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest result
   * - L1
     - Every search in the chips bench followed a reset, so three real slips passed it: DONE
       left high when a second search starts, code_load blocked only while trim_start is high,
       and a search that starts from the loaded code
     - Medium
     - A second search after the idle code_load with no reset between, trim_start released
       once BUSY rises and code_load offered during it; the search held through reset is run 3
     - row logic_bench
     - the three slips now fail the bench 3272, 1227 and 360 times; the clean logic gives 0
       failures over 1227 searches
   * - L2
     - flow/run.py's parsing and its worst of two corners had no tests: ``max`` in place of
       ``min`` passed every test and would have printed the slow corner's hold slack
     - Low
     - The report counts, the slack lines and the worst of the corners are small functions
       with tests
     - tests/test_flow.py
     - mended
   * - L3
     - The KLayout deck runs without its density rules, which the logic's flow leaves to the
       chip's fill (9 density markers on the routed block), and only run.py said so
     - Low
     - Written down in the README and the datasheet beside the flow's figures
     - README, datasheet
     - written down

Review of the guarded K array plan
==================================

The plan for the next core (doc/notes/core-guarded-array-plan.md: setting C, the array switched
per group by T switches whose middle nodes follow VN through a follower on PBIAS, and the port
change that brings PBIAS into cts_core) was read before any of it was built, by a reviewer who
had no part in it. It typed setting C out with the plan's switches and follower and worked DC
cases at every corner on one core (DC folds by the kick method, single-device decks; no
transient, no mismatch run). What held: the open switches on the VN side leak 0.06 to 0.6 pA
with the loop alive; the closed paths at ss, -40 C and 1.08 V are 7.1 kohm and at most 142 kohm;
the follower stays within 2.5 to 4.3 mV of VN at ss; the collapsed loop at ff and 105 C carries
5.2 nA in the seven copies against a 55.6 nA sink (margin about 10, against 0.95 now); every step
of every code lies between 1.5 and 2.3 C at all three corners, the carry step included; the
spread from ss to ff is 1 to 4 C; the DC trip moves 0.8 C from 1.08 to 1.32 V; and tying the
guard to ground instead costs 2 to 7.6 C at ff. Five faults were found. The plan is revised
below, and is built in the third round (below).

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 22 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest result
   * - G1
     - The plan centres the DC window on 85 C, but setting C keeps the present core's
       capacitance over current (1950 against 2000 um2 on VN, leg current 10.3 against 8.4 nA
       at ss), so its reset-and-sample trips lie 10 to 18 C higher: code 0 near 94 C at ss,
       86 C at tt, 82 C at ff, and no code reads hot at the ss soak
     - High
     - Put the collapse first: predict the offset with the real-number model (it reproduces
       today's offsets to 0.1 C) and either cut C over I (the array units are 1200 of the 1950
       um2 on VN) or centre each corner's DC window on 85 C less its offset
     - row fold_offset; model bench on the new core
     - built: the sixth sizing round cut C of VB from 2.26 to 1.21 pF at tt; offset 4.39 to 4.98 C (CI run of dbc0f51)
   * - G2
     - M7 of eight 0.18u/0.75u carries about 3.75 mV of threshold sigma at 0.96 C per mV, and M3
       of one 0.6u/13u about 1.4 mV at 1 C per mV: about 4 C of sigma against 1.6 C
     - Medium
     - M7 as four strings of 32 units (folds within 1 C of one string, fifth round), M3 as two
       parallel strings of two 0.6u/13u
     - rows trip_mismatch, span_3sigma_low and span_3sigma_high
     - built: M7 of three strings of 32 (three, not four, for the power row), of 31 since the
       seventh sizing round, M3 of two strings of two; trip sigma 2.62 C at the middle code, 8
       samples at tt; span_3sigma_high 87.9, 89.1 and 88.1 C (CI run of 8a3e655)
   * - G3
     - The follower's 30 nA tail and 8 nA more in the loop put bias, core and readout at 422
       against 384 nA at code 7 (tt, 27 C): about 0.50 uA in all, over the 0.45 uA design budget
     - Medium
     - A quarter-unit tail saves 22 nA; the follower's offset moves the ff code-15 fold by only
       0.25 C for 10 mV
     - row power
     - built: tail of four 1u/4u in series; power 0.5802 uA at tt and 27 C (CI run of dbc0f51)
   * - G4
     - The 9-port cts_core is typed in cts_top, core_fold.sp, phases.sp, benches/model.py and
       scripts/core_scan.py; core_fold.sp's VB-ratio collapse test reads setting C's folds 1.6
       to 1.9 C early at ff; the layout script's group_of() stops on the new devices; the planted
       fault k_array_double_weight stops applying; startup.sp's PBIAS load lacks the tail
     - Medium
     - All listed in the plan; core_fold.sp gets a PBIAS fixture and a loop-current test
     - make check, signoff/cts_core.toml
     - built: cts_top, core_fold.sp (PBIAS fixture, collapse read in a copy of an M2 leg), phases.sp, the model bench, core_scan.py, the layout script, the planted K-array fault and startup.sp; make check and both configurations run
   * - G5
     - The follower's loop gain is 15.6 dB at ff and 85 C and -3 dB with the loop collapsed (VR
       13 mV above a collapsed VN of 8 to 15 mV); no stability check is planned; B2's channel
       sits on VN while closed, and a 0.15u/2u switch leaks 6.6 nA at ff and 105 C
     - Low
     - A loop-gain and phase-margin row for the follower at ff_hot and ss_cold with its real
       load (131 to 141 degrees with the assumed sizes); A1, B1 and B2 at 0.15u/0.13u
     - a stability bench of the follower
     - built: A1, B1, B2 and the ground switches at 0.15u/0.13u (a 1u ground switch leaked VR down at ff, doc/notes/core-ground-switch-length.md); follower bench 73.5 to 84.6 degrees of phase margin

Third round: the corners measured
=================================

The corners, the switches' leakage, the collapse near the fold and the guarded array were read
once more and the plan revised (R19 to R23); one reviewer then worked the revised plan at every
corner (R24 to R28). G1 to G5 above are built with it: the guarded array and its follower (G4,
G5), M7 as four strings of 32 and M3 as two strings of two (G2), the quarter-unit tail (G3) and
the offset cut by the sixth sizing round before any layout (G1). Figures are from the dev runs of
2026-12-25 named in each row, on the schematic, unless a CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 22 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Latest result
   * - R19
     - The first cut's fold was made by its array switches: fifteen open switches with VN across
       them leak a large part of M5's current near the fold, tenfold more at ff, and with quiet
       switches the loop does not fold at all
     - High
     - Per-group T switches whose middle nodes sit at VR, the output of a unity-gain follower of
       VN with a quarter-unit tail from PBIAS, which joins cts_core's ports; the devices whose
       channel sits on VN while closed are 0.15u/0.13u
     - follower bench (rows follower_phase_margin and follower_startup_collapse); the trim
       sweep's DC folds at three corners; readout_collapse_margin at ff_hot
     - follower phase margin 74.7, 73.6 and 86.5 degrees; sink over the five copies after a
       collapsed start-up 118.1, 371.3 and 21.8 (tt, ss_cold, ff_hot); readout_collapse_margin
       22.5 at ff_hot; trip 85, 84 and 84 C (CI run of 8a3e655)
   * - R20
     - The trim sweep read DC folds, which lay 10 to 29 C below the reset-and-sample trips, so its
       span rows read the wrong figure
     - High
     - The trim sweep reads each code's reset-and-sample trip through the real-number model,
       fitted in the same run, with its DC fold beside it and the transistors' trip at codes 0, 7,
       8 and 15 at the nominal corners
     - trimsweep bench; row trimsweep_model_error
     - trim sweep of the CI run of 8a3e655: codes 0 and 15 at 71 and 98 C (tt), 72 and 99 C
       (ss_cold) and 71 and 99 C (ff_hot) on transistors, DC folds 63.5 and 90.3 C (tt)
   * - R21
     - A trip that the settle limits moves with the reset period, and the MCU's clock may differ
       from the tester's by 10%
     - Medium
     - A printed figure: the model's trimmed trip for a period 10% longer and shorter
     - stretch row clock_period (model bench)
     - 1.15, 1.10 and 1.05 C (tt, ss_cold, ff_hot; model bench, CI run of 8a3e655), over the
       stretch row's 1 C since five readout copies raised the fold offset; 0.65 to 0.80 C with three
       (signoff/pending, clock_period_stretch)
   * - R22
     - The macro's trip, hold and supply run on the core's schematic, not its extraction
     - Medium
     - The layout key for cts_core in signoff/cts.toml, with benches cheap enough for CI
     - signoff/cts.toml (values.csv names the netlist)
     - Not built: the guarded core is drawn and signed off alone (signoff/cts_core.toml); the
       macro benches still read the schematic (pending, core_extracted)
   * - R23
     - Power and the collapse pull against each other: the collapse wants loop current near the
       fold
     - Medium
     - The design's budget is 0.54 uA at tt and 27 C, 10% under the row; the loop takes what the
       collapse needs
     - power bench, with its breakdown by block
     - 0.5724 uA at tt, periods 2 to 4 (CI run of 8a3e655): met against the row, 32 nA over the
       design's 0.54 uA (doc/notes/power-guarded-core.md)
   * - R24
     - A 2 C fold offset is out of reach of the named levers within the power row
     - Medium
     - The design works to the 10 C that the rows need (R25); fold_offset keeps its 2 C and stays
       pending with its best figure
     - sixth sizing round (doc/notes/sizing-6-fold-offset.md), three or more candidates through
       the model bench at every corner
     - offset 7.03, 6.61 and 7.12 C on transistors with five readout copies (CI run of 8a3e655),
       4.98, 4.71 and 4.39 C with three; thirteen candidates recorded; 2 C judged out of reach
       (signoff/pending)
   * - R25
     - With a large offset the trimmed code has no point A at 70 C, where loop_floor reads the
       loop
     - High
     - The trimmed code's DC fold at 75 C or above at every corner, which caps the offset near
       10 C
     - trip bench (fold beside the trip); row loop_floor
     - trimmed folds 77.97, 77.39 and 76.88 C; loop_floor 93.8, 88.4 and 85.9 nA (CI run of
       8a3e655)
   * - R26
     - CI with the extracted guarded core and transistor trips in every sample would take 1.5 to
       2.5 hours
     - Medium
     - Transistor trips at the nominal corners only, the model alone in mismatch samples; the trip
       search from the fold plus that corner's measured offset; the cost table printed
     - scripts/bench_cost.py in CI
     - the CI run of 8a3e655: 16,422 s of CPU with the planted faults (trim sweep 4,377 s, trip
       3,494 s, K-array fault 1,845 s, trim 1,727 s), 4.56 core-hours, and 51 minutes on 8 cores:
       over the 3.3 core-hour budget and the 30-minute aim (signoff/pending, ci_cost;
       doc/notes/ci-cost.md)
   * - R27
     - On the 1 C grid a small positive step reads 0, and so does a reversed one
     - Medium
     - The model bisects each code's reset-and-sample edge to 0.05 C, finer at the carry
     - row min_step over 8 samples
     - carry step 1.57 to 1.99 C in all 8 samples (row min_step met, CI run of 8a3e655)
   * - R28
     - The model's capacitance was read at one code, which put code 0 2 C off at ss_cold
     - Medium
     - The capacitance read at each code that a row uses, and the model held to the transistors
       at codes 0, 7, 8 and 15
     - trimsweep's model-against-transistor differences (row trimsweep_model_error)
     - 1, 1 and 0 C at tt, ss_cold and ff_hot (row sweep_model_agreement, CI run of 8a3e655)
