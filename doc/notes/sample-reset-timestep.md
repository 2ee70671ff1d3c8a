# Reset run stopped by "timestep too small" on VDDA

**Failure.** On a core of single 0.5u/15u units (sizing round 6, candidate F), the model bench's reset run at tt (one RST pulse after a collapsed start, 85 C) stopped at 3.27 us, as RST opened, with "Timestep too small ... trouble with node vdda", in all four of its tries: trap and gear, full and 0.7 step (`signoff sim signoff/cts.toml model --corner tt --samples 0`, 2026-12-25). The same deck ran at ss_cold and ff_hot.

**Cause.** A numerical stall, not a circuit fault: the same deck by hand ran to the end with any one of a 2 ns maximum step, `gmin=1e-14` or `reltol=1e-3`, and all three gave the same RST start (3.29 to 3.30 us) and charge (1.290 to 1.295 pC). The reset deck types its step (`tran 10n 12u`), so the retries' shorter step did not reach it.

**Fix.** A fifth retry with gear and gmin at 1e-14 in benches/macro.py, which every bench's simulate() shares.
