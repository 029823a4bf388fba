# The lane's transient on the smooth clock stopped at 0.4 ns at tt

What failed: CI on commit a566538 exited 1 after 4749 s. A clean-clone rerun of its crestrx
configuration (`signoff run -j 7 signoff/crestrx.toml`, 2026-12-21 03:43 to 05:22 UTC, schematic)
shows why: the lane bench at tt ended its transient at 0.399 ns of 38 ns ("The temperature
limiting function received NaN", then "Timestep too small; time = 3.99274e-10, timestep =
6.25e-24: trouble with xlane.xc2cm.xq2n", the follower of cml2cmos_l, which makes the
deserialiser's 1.25 GHz CMOS clock), so the lane's rows at tt had no figure; slow and fast ran
through (0 errors in 288 bits each; eye 104.0 mVppd, 0.978 UI and 113.2 mVppd, 0.951 UI). That
tree ran the lane on the smooth 5 GHz bench clock (tx.smooth_square) with a 5 ps largest step,
which had been run at tt only on other cells (the cell fixes of 2026-12-20). The same run's
offset bench failed too (docs/notes/offset-bench-trapezoidal-retries.md).

Cause: numerical, not the circuit. The run's own deck, rerun by hand to 2 ns (ngspice-45, one
thread, 2026-12-21 04:15 UTC, scratch copies of the run folder):
- unchanged: NaN and "timestep too small" at 0.399 ns again, to the digit (deterministic);
- `method=gear`: past 1.9 ns; largest step 4 ps: past 1.9 ns; without KLU: the NaN at the same
  point;
- 100 fF from each follower collector of cml2cmos, cml2cmos_l and mon to vcc: the same failure
  at the same time, so that node is not the cause.
Gear alone did not hold: on the cells with the day's fixes (tap_sel's hv cascodes, the follower
gate rail, the error slicers' dummy L2, the 7-bit trim) the lane under Gear at 5 ps stopped at
4.0925 ns at fast on the same HBT (`signoff sim signoff/crestrx.toml lane --corner fast`,
2026-12-21 05:04 UTC); that deck to 8 ns ran through at 4 ps under either method.

Fix: the lane bench's clock is the PULSE trapezoid again by default (benches/lane/lane.py
PULSE_CLOCK; the smooth one with CRESTRX_LANE_SMOOTH for design runs), the trapezoidal rule and
5 ps kept: the configuration with which the lane ran through at every corner in the CI run of
commit 823df1a, on the cells of commit 5b34b80. It costs the smooth clock's saving (about 18 % of
the lane's transient, docs/notes/lane-simulation-cost.md). Not tried: the smooth clock at 4 ps
over a whole run.

Later (2026-12-21, the cells with the day's fixes, which are now this tree's): on the PULSE
clock at 5 ps under the trapezoidal rule the fast lane ran past the 4.09 ns where the smooth
clock under Gear had stopped, to the end of a 120-bit run (12 ns; `CRESTRX_LANE_BITS=120 signoff
sim signoff/crestrx.toml lane --corner fast`, 10:19 to 10:33 UTC, schematic; too few bits to
compare, so it gave no figures). The whole lane at tt, slow and fast on these cells is the CI
run's.
