# ci_budget, attempt 2: the configurations side by side within the cores, the bench's phases cut

**Row.** `ci_budget` (signoff/pending): at most 60 minutes and 360 CPU minutes, the offset
bench's 30 runs at most 150.

**What was changed** (commits up to b37067f): `.ci/run` runs crestrx_dfe on one core and crestrx
on the others (never more ngspice processes than cores: the two configurations, each on all the
cores, had made a lane 53 to 58 minutes against about 32 alone); the offset bench's fixed-cm ramp
only where a row reads it (the typical corner), the ramps' start from the measured clocked step
(LSB_EST), the cal-gate waits per corner and temperature; the lane and offset benches on the
PULSE clocks at the steps with which every run had run through (5 ps lane, 4 ps offset).

**The run.** The clean-clone rehearsal of commit b37067f (2026-12-21 06:36 to 08:06 UTC,
`.ci/run`, empty HOME, 8 cores).

**Figure.** 89.9 minutes and 607 CPU minutes (user and system); the 30 offset runs 398 CPU
minutes (622 to 936 CPU s a run); each lane 43 to 50 minutes of wall time; crestrx_dfe's three
dfe_loop runs about 25 minutes on their core.

**Analysis.** The CI is CPU-bound: crestrx's 7 slots were busy from the start of signoff to the
end of the offset runs, so the wall time is about the CPU minutes over 7. The offset runs are two
thirds of the CPU. Attempt 3 measures where an offset run's time goes.
