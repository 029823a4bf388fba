# dfe_loop: no operating point with the latch cells netlisted at 07:55 UTC

**What failed.** `signoff run signoff/crestrx_dfe.toml -j 1` (started 07:53 UTC) gave no value at
tt, slow or fast: the first operating point failed (dynamic gmin, true gmin and source stepping).
The same deck had passed `signoff sim ... dfe_loop` at all three corners between 06:45 and 07:14
UTC (45.7 / 48.8 / 37.5 ps).

**Cause (narrowed, not found).** cml_latch, cml_latch_sel and trim_dac were changed and netlisted
again at 07:55. With the three netlisted from the last commit's schematics the deck's operating
point converges at tt at once (gain_o_dc = 0.456, as before); with only cml_latch from the commit,
or only trim_dac from the commit, it still fails. So cml_latch_sel's new version, or the new
versions together, are what the operating point cannot solve in this circuit (two halves, the
spare on cml_latch_sel, clk_buf at a balanced clock).

**Fix.** Open: for the latch cells' owner, with this bench as the check
(`tools/rundeck.sh benches/dfe/dfe_loop.sp tt DIR`, about a minute to the operating point).

**Update (2026-12-19, c63699c).** The deck still has no operating point with the current cells,
with self-heating on or off; the bench is now a command bench with a partitioned start
(docs/notes/dfe_loop-partitioned-start.md), which runs at tt, slow and fast.
