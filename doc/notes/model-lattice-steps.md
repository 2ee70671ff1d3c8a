# Model trim steps moved by the 5 C grid of the transfer curves

**Failure.** The trim sweep on the real-number model read codes 5, 6 and 7 at ss_cold as 87.6, 89.9 and 90.86 C, steps of 2.30 and 0.96 C between steps of about 1.7 C (dev run `signoff sim signoff/cts.toml trimsweep --corner ss_cold --samples 0`, 2026-12-25). The trips on the 1 C grid matched the transistors at codes 0, 7, 8 and 15, so no agreement row saw it; the steps, read on a 0.05 C grid, did.

**Cause.** The model reads its transfer curves at grid temperatures and blends them in log between two of them. With the model bench's 5 C grid the blend moved a trip that lies near a grid point: code 6 tripped at 89.9 C on the 5 C grid and at 89.2 C on 2.5 C and 1.25 C lattices, with the same capacitance and threshold, while codes 5 and 7 did not move (scratch check on the curves of that run).

**Fix.** The trim sweep reads its curves on a 2.5 C lattice (benches/trimsweep.py, LATTICE_C); two points still bracket each fold and each trip. At tt the figures moved by 0.05 C at most. At ff_hot the steps stay uneven on the 2.5 C lattice (3.09 C from code 7 to 8, 0.90 C from 10 to 11; dev run of the same day), and the transistors read the carry as 77 to 80 C, so that step is the circuit's and not the grid's.
