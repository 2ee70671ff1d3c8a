# Core mismatch by device group

This note splits the middle-code trip sigma of the first-cut core among its device groups (architecture, "Trim", R17). Each run turns on the kit's mismatch for one group, or for several, and keeps every other device at nominal tt. The core is simulated alone with the default sizes of scripts/gen_core.py (the core in the macro), at code 8, tt and 1.2 V, over seeds 1 to 8.

## Method

scripts/core_scan.py finds the fold as before. At each temperature on a 4 C grid from -40 C to 150 C, a 200 nA kick into VB is swept to zero, and the fold lies in the first step where the loop current falls by more than 2.5 times. With `FOLD_STEP=0.1` that step is then bisected to 1/16 C, and the middle of the final bracket is printed. In the bisection the loop reads collapsed below the geometric mean of the two bracket currents, and both bracket ends are solved again and must read alive and collapsed.

`GROUP_MISMATCH` moves the chosen groups onto a renamed copy of the kit's lv MOS models. For that copy the script includes what the kit's `mos_tt_mismatch` section includes, which is the sigma parameters of sg13g2_moslv_mismatch.lib and the agauss models of sg13g2_moslv_mod_mismatch.lib. The section's corner parameters are the same as those of `mos_tt`. The rest of the core stays on `.lib cornerMOSlv.lib mos_tt`, whose models hold `delvto=0` and `factuo=1`. Each run sets its seed with `.option seed=N`.

The isolation was checked in three ways:

- `listing expand` of the seed 1 deck with M7 as the group shows drawn `w`, `l`, `delvto` and `factuo` on the eight M7 instances, and `delvto=0`, `factuo=1` on the other 202.
- With the K array removed (`ARRAY_SIDE=none`), the switch groups contain no devices. The fold was then 109.78 C at seeds 1 and 2, the same as the nominal core without the array.
- With M7 as the group, the fold moved from its nominal 74.59 C to 73.91 C at seed 1 and 73.34 C at seed 2.

## Results

The nominal fold is 74.59 C. At a 4 C grid the same core reads 74 C, and the trim sweep's whole-macro bisection gives 74.7 C (doc/notes/sizing-1-first-cut.md). All folds are in C. Sigma is the sample sigma (n - 1).

| Group | Devices | Seed 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | Mean | Sigma |
|---|---|---|---|---|---|---|---|---|---|---|---|
| mirror (M1, M2) | 6 | 76.91 | 74.03 | 71.22 | 71.53 | 77.09 | 75.47 | 74.78 | 74.16 | 74.40 | 2.18 |
| m3 | 1 | 75.28 | 75.16 | 74.66 | 74.59 | 74.47 | 73.47 | 74.66 | 74.03 | 74.54 | 0.58 |
| m4 | 1 | 74.47 | 74.47 | 74.59 | 74.59 | 74.59 | 74.78 | 74.59 | 74.66 | 74.59 | 0.10 |
| m5 (base and array units) | 129 | 74.72 | 74.78 | 74.84 | 74.59 | 74.53 | 74.41 | 75.03 | 74.72 | 74.70 | 0.19 |
| m6 | 27 | 74.59 | 74.53 | 74.59 | 74.34 | 74.66 | 74.53 | 74.59 | 74.22 | 74.51 | 0.15 |
| m7 | 8 | 73.91 | 73.34 | 74.28 | 73.91 | 74.03 | 75.16 | 74.09 | 74.28 | 74.12 | 0.51 |
| switches (switch_on, switch_short) | 30 | 73.97 | 74.41 | 75.22 | 74.72 | 74.09 | 74.03 | 74.09 | 74.41 | 74.37 | 0.43 |
| all groups | 210 | 77.09 | 74.91 | 68.59 | 71.34 | 77.41 | 73.09 | 74.34 | 76.84 | 74.20 | 3.09 |
| inverter | 8 | 74.59 | 74.59 | 74.59 | 74.59 | 74.59 | 74.59 | 74.59 | 74.59 | 74.59 | 0.00 |
| all groups but the mirror | 204 | 76.22 | 75.66 | 75.59 | 74.78 | 73.78 | 72.47 | 74.84 | 74.34 | 74.71 | 1.19 |

The bisection bracket is 1/16 C wide, so the m4 and m6 sigmas are close to the resolution. "All groups" includes the code inverters.

The mirror dominates. Its 2.18 C is close to the plan's estimate of 1.8 C for 12 um2 of PMOS a side. Every other group is 0.6 C or less. M3 (one 1.5u/10u device) is 0.58 C, and M7 is 0.51 C. The M7 figure is for the present eight 0.15u/6u devices, not for the four 0.15u/0.75u units that the plan's 3.5 C estimate assumes. The 30 narrow 1 um switches give 0.43 C, which is more than the 129 M5 units give.

The seven single-group sigmas add in quadrature to 2.37 C. The all-groups run gives 3.09 C. Without the mirror, the single groups add to 0.92 C, and their joint run gives 1.19 C. With 8 samples a sigma is known only to within roughly 0.66 to 2 times its estimate (95%), so these pairs agree.

Note that the draws are taken in netlist order and the mirror comes first in the netlist. The mirror therefore gets the same draws alone as in the all-groups run, and those two rows are correlated seed by seed (seed 3: 71.22 C and 68.59 C). Every other group gets different draws in its own run than in the all-groups run.

## Against the trim sweep

The trim sweep gave a middle-code sigma of 3.88 C over 8 samples (code 8, doc/notes/sizing-1-first-cut.md). The core alone with all groups gives 3.09 C over 8 seeds. That is a ratio of 1.26, which is well inside the sampling spread of two 8-sample sigmas. The trim sweep runs the whole macro with signoff's own seeds, so its samples are not these samples. The comparison says only that the core's own devices account for most or all of the measured sigma, and that the mirror is most of that.

## Commands

Dev runs of 2026-12-25, in /work/main:

```
PROCS=tt CODES=8 JOBS=3 python3 scripts/core_scan.py fold chk_default:
PROCS=tt CODES=8 JOBS=3 FOLD_STEP=0.1 python3 scripts/core_scan.py fold nominal:
PROCS=tt CODES=8 JOBS=3 FOLD_STEP=0.1 SEEDS=1-8 GROUP_MISMATCH=GROUPS python3 scripts/core_scan.py fold mm_LABEL:
```

GROUPS was, in turn, `mirror`, `m3`, `m4`, `m5`, `m6`, `m7`, `switch_on+switch_short`, `mirror+m3+m4+m5+m6+m7+switch_on+switch_short+inverter`, `inverter` and `m3+m4+m5+m6+m7+switch_on+switch_short+inverter`. The isolation check used these commands:

```
PROCS=tt CODES=8 JOBS=3 FOLD_STEP=0.1 python3 scripts/core_scan.py fold chk_noarray_nom:ARRAY_SIDE=none chk_nom:
PROCS=tt CODES=8 JOBS=3 FOLD_STEP=0.1 SEEDS=1,2 GROUP_MISMATCH=switch_on+switch_short python3 scripts/core_scan.py fold chk_noarray_sw:ARRAY_SIDE=none
PROCS=tt CODES=8 JOBS=3 FOLD_STEP=0.1 SEEDS=1,2 GROUP_MISMATCH=m7 python3 scripts/core_scan.py fold chk_m7:
```

The eight groups over 8 seeds took 16 minutes on three cores.

## Fix

The mirror is now 1u/16u a leg, four times its first length, which should halve its part of the sigma. The core alone then gives a code-8 fold sigma of 1.98 C with every group's mismatch on (mean 73.76 C), against 3.09 C at 4u. The nominal folds of codes 0/8/15 barely move: 71.0/88.6/105.1 C at ss, 57.3/74.0/88.6 C at tt and 25.2/46.5/65.2 C at ff. The readout copies follow the mirror (scripts/gen_core.py --check).

```
JOBS=3 FOLD_STEP=0.1 python3 scripts/core_scan.py fold ml16:MIRROR_LENGTH=16u
PROCS=tt CODES=8 JOBS=3 FOLD_STEP=0.1 SEEDS=1-8 GROUP_MISMATCH=mirror+m3+m4+m5+m6+m7+switch_on+switch_short+inverter python3 scripts/core_scan.py fold mmall16:MIRROR_LENGTH=16u
```

## Not run

- ss and ff, and any code other than 8. The carry step from code 7 to code 8 (R16) needs both codes from the same seed.
- More than 8 seeds.
- The whole macro with one group at a time. Mismatch in the bias, the readout legs on VP and the code drivers is not in these figures.
- The trip bench (transient), which reads about 6 C above the DC fold.
- `transfer` with `GROUP_MISMATCH` was run once as a smoke test (M7, seed 1) and gave the same crossings as nominal at its 10 mV grid.
