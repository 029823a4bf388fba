# ci_budget, attempt 3: where an offset run's time goes, and the pauses taken out

**Row.** `ci_budget` (signoff/pending): `.ci/run` in at most 60 minutes and 360 CPU minutes on
8 cores, the offset bench's 30 runs in at most 150. Best before this attempt: 89.9 minutes and
607 CPU minutes, the offset runs 398 (the rehearsal of commit b37067f, attempt 2); on this tree
(commit a4c17fe, the cell fixes, the offset bench on Gear) 87.7 minutes and 571 CPU minutes,
the offset runs 346.

**Where the time goes** (2026-12-21, tt 0 °C sample 1, the CI deck of commit b37067f rerun by
hand with `rusage all`, one thread, beside four other ngspice): 566 s of analysis; the transient
458 s: 9,974 time points over 31.55 ns (3.16 ps on average, the cap 4 ps), 4.2 iterations a
point, the device load 388 s (9.3 ms an iteration for 733 PSP MOS, 204 HBTs and the kit's
resistors: `perf` puts PSP's eval and `pow` at over a third of the samples), matrix factor and
solve 44 s; the other 108 s in the roughly 160 pauses of the control loop (about 1 s a `resume`:
the PSP devices set up again). The monitors are a third of the devices; the ramps about 40 % of
the simulated time, the search and confirming period about 20 %, the start's thermal settling
14 %.

**What was changed** (branch nc, commits 9cb2408 to cc9a098; not in this tree). The control
loop runs beside one uninterrupted transient (benches/offset/offset_ctl.py there, EXTERNAL
sources of ngspice's shared library): no pause, no `resume`, the schedule as before.

**The runs.** tt 0 °C sample 1 by hand: the same figures to 0.001 mV as the pausing bench's
run, 510.5 CPU s against 545.1 (under loads of about 10 and 5). The clean-clone rehearsal of
commit cc9a098 (`.ci/run`, 2026-12-21 12:30 to 13:50 UTC, 8 cores): 80.1 minutes and 548 CPU
minutes (user and system), the 30 offset runs 300 CPU minutes (492 to 728 CPU s a run) against
346; exit 1: slow sample 10 failed the bench's own check (decision_mismatch 1: the loop read a
decision within 10 mV of 0 at the first time point after its read time, the check interpolates
the waveform at the read time; docs/notes/offset-bench-resume-trapezoidal.md). With the loop's
reads interpolated at the read time (commit 54708d9) that sample ran through by hand with the
pausing bench's residual; not rehearsed.

**Figure.** Best CI run: 80.1 minutes, 548 CPU minutes, the offset runs 300 (failed); best that
passed: 87.7 minutes, 571 CPU minutes, the offset runs 346 (commit a4c17fe).

**Analysis.** Without the pauses a run is its transient: about 14.5 CPU s a simulated ns alone
(about 1.2 to 1.7 times that with 8 ngspice at once) and 31 to 41 ns a run, so the 30 runs need
about 250 CPU minutes even on an idle machine, 300 in CI: 150 is out of reach while a run
simulates this circuit (three positions with their monitors, the summer, its replica) for this
long at a 4 ps step. Steps above 4 ps failed on the monitors' level-shifter HBTs (attempt 1).
What would reach it changes what a run simulates: fewer simulated nanoseconds a run (the ramps:
a coarser step or a narrower span), or a cheaper circuit a nanosecond; neither is taken here,
since each changes a row's figure or the circuit the row signs off.
