# ci_budget, attempt 1: smooth bench clocks and a 6 ps step

**Row.** `ci_budget` (the project's own, in signoff/pending): `.ci/run` on a clean clone in at
most 60 minutes and 360 CPU minutes on 8 cores, the offset bench's 30 runs in at most 150 CPU
minutes. The clean-clone rehearsal of commit 823df1a (2026-12-20) took 83.4 minutes and 600 CPU
minutes, the offset runs 388 of them.

**What was changed** (commit a566538): the bench clocks of the lane and of the offset bench as
smooth sources (tanh of a sine: the same zero crossings, levels, source impedance and slope at
the crossings as the trapezoids, no PULSE breakpoints), the offset bench's largest step 6 ps
(4 ps before), its fixed-cm ramp only at the typical corner, LSB_EST 0.78 mV
(docs/notes/offset-bench-cost.md).

**The runs.** On samples 1 and 2 at tt 0 °C and slow 100 °C before the change (2026-12-20,
`signoff sim signoff/crestrx.toml offset ...`, schematic, a load of 9 to 11): 440 / 556 and
547 / 618 CPU s a run against 666 / 810 and 840 / 983, the same codes and decisions at every
position, the figures within 1.04 mV (docs/notes/offset-bench-cost.md's table). The lane's
transient with the smooth clock: about 18 % less (docs/notes/lane-simulation-cost.md).

**Figure.** The CI run of commit a566538 failed (exit 1 after 4749 s, 535 CPU minutes): the lane
at tt stopped at 0.399 ns and three of the 30 offset runs at mon4's HBT xq2n; their retries at
2 ps were void under signoff (docs/notes/lane-trapezoidal-nan-tt.md,
docs/notes/offset-bench-trapezoidal-retries.md). Its clean-clone rerun of crestrx alone: 98.8
minutes beside other work, the offset runs 345 CPU minutes.

**Analysis.** The cut was real (about 20 % of the offset runs, 18 % of the lane's transient) but
not robust: both failures are numerical, on the follower HBTs of level shifters (cml2cmos_l's
and mon's xq2n), at steps and clocks that other samples ran through. Taken back in commit
b37067f.
