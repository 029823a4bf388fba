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

Tried, 2026-12-21 (ngspice-45, one thread, each run's own deck with its header and mismatch, only
the step changed): the failing decks of the run above at 4 ps under KLU with the trapezoidal rule
(05:27 UTC): tt 0 °C sample 5 and tt 100 °C samples 5 and 8 ran to their end, as did tt 100 °C
sample 4 (Gear's failure) at 4 ps under either method. On the cells with the day's fixes (tap_sel's
hv cascodes, the follower cal-gate rail, the error slicers' dummy L2, the 7-bit trim; not this
tree's), a clean-clone rehearsal at 4 ps (05:56 UTC) stopped every tt 0 °C run at 4.9504 ns, the
search's first pause (`stop when time > 4.95e-9`, then `resume`), on a falling crossing of the
5 GHz clock with mon's ck125 edge, "trouble with node vvss#branch" (their retries at 2 ps under
Sparse too); at 6 ps that deck ran through, but the next rehearsal at 6 ps (06:23 UTC) stopped
tt 0 °C sample 4 at 9.75 ns ("trouble with node xhe.xswd.sc", lat_in1's short gate). So no step
of the smooth-clock bench ran every run of either cell set through.

Fix: the bench's clocks are the PULSE trapezoids again by default (benches/offset/offset.py
SMOOTH; the smooth squares with CRESTRX_OFFSET_SMOOTH for design runs) and the largest step 4 ps
(TMAX): the configuration with which all 30 runs of the rows ran through in the CI run of commit
823df1a, on the cells of then. It costs the smooth clocks' and the 6 ps step's savings (about
15 % and 25 % of a run, docs/notes/offset-bench-cost.md); signoff/pending's ci_budget says so.
On the cells with the day's fixes, which are now this tree's, the stop at 4.95 ns was the
trapezoidal rule failing to resume from the bench's pause (docs/notes/offset-bench-resume-trapezoidal.md):
the bench integrates with Gear.
