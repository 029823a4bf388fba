# tap1_loop (slow over 80 ps), attempt 2: Nx=1 dummies in the first latches only, L2 at Nx=2

**Row.** `tap1_loop` (at most 80 ps, every corner): 85.3 ps at slow on c63699c's cells.

**What was changed** (scratch only). Attempt 1 (docs/attempts/tap1_loop-1.md) showed that the
dummies QN1/QN2 at Nx=2 feed a transparent latch's own output swing back into its input, and
that setting them to Nx=1 everywhere breaks latch_hyst. The dummies act in two roles: in a latch
whose input sits on the summer (D_e, E_e, the spare's first latch) they kick that input; in an
L2 they neutralise the L2's input-pair kick on the first latch's outputs, which
docs/notes/cml_latch-hysteresis-kickback-and-heating.md names as the hysteresis cause. So the
split was tried: a copy of cml_latch (and of cml_latch_sel) with Nx=1 dummies used for xl1 of
slicer_d, slicer_e and slicer_s, the L2s (xl2) keeping Nx=2 (build/try/split_sp/slicers.sp,
build/try/cells_splitloop.spice; for latch_hyst, X1 on the Nx=1 copy and its L2 on the cell,
build/try/latch_split/). In the design this would be a second latch cell (or a cell parameter).

**The run** (2026-12-19, schematic, scratch): the held slow deck of attempt 1
(build/try/diag_split, 13:35 UTC); latch_hyst by tools/rundeck.sh's recipe at tt and slow
(build/try/hyst_split_tt, hyst_split_slow). Control run: latch_hyst on the unchanged cells at
slow gives +0.19 mV (build/try/hyst_base_slow), the figure of the latch's note.

**The figure.** tap1_loop 71.2 ps at slow (rise 71.2, fall 69.1; step 88.6 mV): a little better
than attempt 1 (72.5), as D_o's L2 keeps its neutralisation and D_o's edge stays as fast as
before. latch_hyst: 0.39 mV at tt (thresholds +-0.2 mV) but 2.19 mV at slow (+1.0 / -1.2 mV).

**Analysis.** The first latch's own over-neutralisation is part of what holds the hysteresis at
slow: its in-phase kick on its own input at the return to tracking works against the previous
decision and cancels the rest (the L2 and tap_sel kicks on the outputs, the hold pair's thermal
memory). Its Nx=1 copy leaves 2.2 mV at slow, over the 1 mV asked. Rejected; a latch that meets
both would need the hysteresis held another way (for example the hold pair's self-heating
memory, or tap_sel's input pair neutralised), which was not tried here. Not committed.
