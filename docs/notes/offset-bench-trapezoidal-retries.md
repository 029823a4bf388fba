# offset bench: 6 ps runs stopped at mon4's HBT, and their retries void under signoff

What failed: the clean-clone run of the crestrx configuration on commit a566538 (`signoff run
-j 7 signoff/crestrx.toml`, 2026-12-21 03:43 to 05:22 UTC, schematic with mismatch) failed the
row `offset_trimmed`: "3 of 20 runs gave no value". In tt 0 °C sample 5 and tt 100 °C samples 5
and 8 the transient at the 6 ps largest step under KLU stopped ("Timestep too small ... trouble
with xmon4.xq2n", the spare's monitor's second emitter follower, at 11.06, 1.46 and 10.36 ns).
The bench ran each again, whole, at 2 ps under Sparse, as it is written to, and those runs gave
figures (residual_mv 3.037, 2.921 and 2.868; 1379, 1677 and 1842 CPU s against about 600 for
a run at 6 ps); but the bench prints the first run's ngspice message, and signoff voids a run
whose output carries an ngspice error (`signoff help spec`: "Any ngspice error voids a run").
The other 27 runs gave residual_mv 1.53 to 4.21 mV (the slow samples included).

Cause: numerical. The same HBT (xq2n of mon's level shifter) had stopped the 7 and 8 ps trials
of 2026-12-20 (docs/notes/offset-bench-cost.md); 6 ps is at the edge for some samples. Gear in
place of the trapezoidal rule at 6 ps is no cure: tt 100 °C samples 1 to 6 under Gear
(`signoff sim signoff/crestrx.toml offset --corner tt --samples 8 --at temp=100`, 2026-12-21
05:03 UTC, stopped after six) stopped sample 4 at 7.66 ns on the same HBT, a sample that had run
through under the trapezoidal rule. The lane's transient failed the same way at tt, on another
copy of the same level shifter (docs/notes/lane-trapezoidal-nan-tt.md).

First fix, not kept: the largest step 4 ps again (the step of the CI run of commit 823df1a, whose
30 runs all ran through). The failing decks of the run above, rerun by hand at 4 ps under KLU
with the trapezoidal rule (ngspice-45, one thread, 2026-12-21 05:27 UTC, each run's own deck with
its header and mismatch, only the step changed): tt 0 °C sample 5 and tt 100 °C samples 5 and 8
ran to their end, as did tt 100 °C sample 4 (Gear's failure) at 4 ps under either method. But in
the clean-clone rehearsal of this tree's cells (tap_sel's hv cascodes, the follower cal-gate
rail, the error slicers' dummy L2, the 7-bit trim; commit e8f8198 then b77a5df, 2026-12-21 05:56
UTC) every tt 0 °C run at 4 ps stopped at 4.9504 ns ("Timestep too small ... trouble with node
vvss#branch"), and so did its retry at 2 ps under Sparse (4.9502 ns), in all ten samples; the
tt 100 °C runs ran through. 4.95 ns is the search's first read: the transient is paused there
(`stop when time > 4.95e-9`, then `resume`), and that instant is a falling zero crossing of the
5 GHz clock with mon's ck125 rising through its edge (every node written at the failure, a
scratch copy of sample 1 at 4 ps with `save all`: ck125 from -0.04 to 0.92 V, ckp_s crossing 0,
clk_buf's outputs switching, in the last 16 points). The same deck at 6 ps ran past it to its end
(06:20 UTC), as the six runs of these cells at 6 ps on 2026-12-20/21 had (samples 1 and 2 at tt
0 °C, tt 100 °C and slow 100 °C, docs/notes/offset-bench-cost.md).

Where it stands: the step stays 6 ps. On the cells of commit 5b34b80 3 of 30 runs failed so at
6 ps; on this tree's cells 7 runs at 6 ps ran through and the rows' 30 are in the CI run. A
bench whose pauses fall off the clock edges (its reads moved within the latch's hold) would take
the pause out of the failure; it was not built here.
