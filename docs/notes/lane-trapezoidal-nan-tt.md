# The lane's transient stopped at 0.4 ns at tt (trapezoidal rule, smooth clock)

What failed: CI on commit a566538 exited 1 after 4749 s. A clean-clone rerun of its crestrx
configuration (`signoff run -j 7 signoff/crestrx.toml`, 2026-12-21 from 03:43 UTC, schematic)
shows why: the lane bench at tt ended its transient at 0.399 ns of 38 ns ("The temperature
limiting function received NaN", then "Timestep too small; time = 3.99274e-10, timestep =
6.25e-24: trouble with xlane.xc2cm.xq2n", an HBT of the deserialiser clock's cml2cmos), so the
lane's rows at tt had no figure. That tree's cells are those of commit 5b34b80; the smooth 5 GHz
bench clock (benches/lane/tx.py smooth_square) and 380 bits had been run at tt only on other
cells (tap_sel's hv cascodes, lat_in1 / lat_in's follower gate rail, slicer_e's dummy L2), where
the same transient ran to its end.

Cause: numerical, not the circuit. The run's own deck, rerun by hand to 2 ns (ngspice-45, one
thread, 2026-12-21 04:15 UTC, scratch copies of the run folder):
- unchanged (trapezoidal, 5 ps largest step, KLU): NaN and "timestep too small" at 0.399 ns again,
  to the digit (the failure is deterministic);
- `method=gear` in its `.option` line: past 1.9 ns, no warning;
- largest step 4 ps, trapezoidal: past 1.9 ns, no warning;
- without KLU (Sparse): the NaN message at the same point (not run further).
The trapezoidal rule's undamped ringing on a stiff node is the known way this kit's HBT decks
stall (docs/notes/dfe_loop-fast-trapezoidal-stall.md, frontend-chan-fast-timestep-stall.md: the
same cure there).

Fix: the lane's transient (and its start check, which runs the same control lines) uses
`option method=gear` at every corner (benches/lane/lane.py, write_deck). The 4 ps step would
cost more on every run; gear costs the same steps where the review measured the tolerances and
methods (0 to 6 %).
