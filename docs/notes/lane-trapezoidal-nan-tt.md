# The lane's transient stopped at 0.4 ns at tt, and under Gear at 4.1 ns at fast

What failed: CI on commit a566538 exited 1 after 4749 s. A clean-clone rerun of its crestrx
configuration (`signoff run -j 7 signoff/crestrx.toml`, 2026-12-21 03:43 to 05:22 UTC, schematic)
shows why: the lane bench at tt ended its transient at 0.399 ns of 38 ns ("The temperature
limiting function received NaN", then "Timestep too small; time = 3.99274e-10, timestep =
6.25e-24: trouble with xlane.xc2cm.xq2n", the follower of cml2cmos_l, which makes the
deserialiser's 1.25 GHz CMOS clock), so the lane's rows at tt had no figure; slow and fast ran
through (0 errors in 288 bits each). That tree's cells were those of commit 5b34b80, with a
5 ps largest step, the trapezoidal rule and the smooth 5 GHz bench clock. (The same run's offset
bench failed too: docs/notes/offset-bench-trapezoidal-retries.md.)

Cause: numerical, not the circuit; the step at which the integration lets that HBT's solution
run away. The run's own deck, rerun by hand to 2 ns (ngspice-45, one thread, 2026-12-21 04:15 UTC,
scratch copies of the run folder):
- unchanged: NaN and "timestep too small" at 0.399 ns again, to the digit (deterministic);
- `method=gear`: past 1.9 ns; largest step 4 ps (trapezoidal): past 1.9 ns; without KLU: the NaN
  at the same point;
- with 100 fF from each follower collector (c2p, c2n) of cml2cmos, cml2cmos_l and mon to vcc:
  the same failure at the same time, so that node is not the cause.

First fix, Gear at 5 ps, did not hold: on this tree's cells (tap_sel's hv cascodes, the follower
gate rail, the error slicers' dummy L2, the 7-bit trim) the lane at fast under Gear stopped at
4.0925 ns on the same HBT (`signoff sim signoff/crestrx.toml lane --corner fast`, 2026-12-21
05:04 UTC); tt and slow had run to 11.4 ns when they were stopped. That deck to 8 ns: 4 ps
trapezoidal and 4 ps Gear both ran through (2,209 and 2,215 time points), 3 ps was not needed.

Fix: the lane's largest step is 4 ps (benches/lane/lane.py TMAX), the trapezoidal rule kept.
It costs about a fifth more of the lane's transient than 5 ps (half its steps sat at the cap:
docs/notes/lane-simulation-cost.md).
