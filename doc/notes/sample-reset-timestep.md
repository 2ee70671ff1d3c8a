# Reset run stopped by "timestep too small" on VDDA

**Failure.** On a core of single 0.5u/15u units (sizing round 6, candidate F), the model bench's reset run at tt (one RST pulse after a collapsed start, 85 C) stopped at 3.27 us, as RST opened, with "Timestep too small ... trouble with node vdda", in all four of its tries: trap and gear, full and 0.7 step (`signoff sim signoff/cts.toml model --corner tt --samples 0`, 2026-12-25). The same deck ran at ss_cold and ff_hot.

**Cause.** A numerical stall, not a circuit fault: the same deck by hand ran to the end with any one of a 2 ns maximum step, `gmin=1e-14` or `reltol=1e-3`, and all three gave the same RST start (3.29 to 3.30 us) and charge (1.290 to 1.295 pC). The reset deck types its step (`tran 10n 12u`), so the retries' shorter step did not reach it.

**Fix.** A fifth retry with gear and gmin at 1e-14 in benches/macro.py, which every bench's simulate() shares.

**Later, the phases deck.** With M7 as three strings of 31 (doc/notes/sizing-7-window-lift.md), the phases bench at ss_cold stopped with "Timestep too small ... trouble with node vdda" at 112.68 us in the CI run of 8a3e655, so reset_width and phase_gap gave no value there. A deck bench has no retries. The same deck by hand ran through with a 70 ns largest step (or with trtol=1; gmin=1e-14 stopped at 215.6 us), and with 70 ns the tt and ff_hot decks of that run gave the same widths within 1 ns. The deck now takes a 70 ns largest step: RST 2.566, 2.943 and 2.115 us and the gap 15.4, 16.0 and 16.4 ns at tt, ss_cold and ff_hot (runs of that run's decks by hand, 2026-12-26).
