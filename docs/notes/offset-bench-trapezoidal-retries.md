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

Fix: the largest step is 4 ps again (benches/offset/offset.py TMAX), the step of the CI run of
commit 823df1a, whose 30 runs all ran through. The failing decks of the run above, rerun by hand
at 4 ps under KLU with the trapezoidal rule (ngspice-45, one thread, 2026-12-21 05:27 UTC, each
run's own deck with its header and mismatch, only the step changed): tt 0 °C sample 5 and tt
100 °C samples 5 and 8 ran past their failure points to the end, as did tt 100 °C sample 4
(Gear's failure) at 4 ps under either method. What it costs: a run at 4 ps took 0.70 to 0.72 of
a 2 ps run's CPU time and about 1.33 times a 6 ps run's on the same samples
(docs/notes/offset-bench-cost.md); the rows' 30 runs rise from about 345 CPU minutes (this run,
retries included, under a load of 9 to 14 on 8 cores) by about a third, and signoff/pending's
ci_budget says so.
