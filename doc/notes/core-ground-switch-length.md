# Core: the follower could not hold VR at VN at ff, code 15

**Failure.** The follower bench (`signoff sim signoff/cts.toml follower --corner ff_hot --samples 0`, 2026-12-25) found VR at 29.7 mV under a VN of 88.6 mV with the loop alive 1 C below the fold of code 15 (ff, 1.32 V, 68.7 C): an offset of -53 mV and a loop gain of -9.3 dB, so the follower did not follow and the guard did not hold. The core alone showed the same at 1.2 V (VR 24.6 mV, VN 89.8 mV at 68 C). Code 0 held within 3 mV.

**Cause.** At code 15 every group is out, so VR drives each group's ground T's middle node, and the open device below it, GROUND at 0.15u/1u, leaks to ground. Each passed 1.61 nA at 30 mV, four of them 6.4 nA of the follower's 9.4 nA tail, and more as VR rises. "Long" leaks more in this kit, not less: the lv NMOS has a higher threshold at its shortest length. A 0.15u device at VGS = 0 and VDS = 50 mV at ff passes 0.097 nA at 0.13u against 2.19 nA at 1u at 70 C, and 0.36 nA against 6.1 nA at 105 C (leakage deck, 2026-12-25).

**Fix.** GROUND_LENGTH = "0.13u" in scripts/gen_core.py; the netlist's comment on those devices ("long: leaks from VR when open") is now stale and is the generator's to change. The follower bench at ff_hot then gave, code 15 alive: VR 73.0 mV under VN 84.6 mV, -10.6 mV at the fold, 20.1 dB and 86.4 degrees. The core alone folds at code 15 at 71.83 C at ff instead of 69.09 C, with tt and ss_cold unchanged (72.39 and 76.10 C; `signoff sim signoff/cts_core.toml corefold --corner C --schematic`), which narrows the corner spread from 7.0 to 4.6 C. The collapsed loop after a start-up at ff and 105 C now carries 5.0 nA in the copies against 4.3 nA before, since VR no longer drains VN: the sink over the copies falls from 12.8 to 11.0, against a bar of 2.
