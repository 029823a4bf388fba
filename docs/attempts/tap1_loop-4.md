# tap1_loop on the drawn half, attempt 4: the cells hung from one top line

**Row.** `tap1_loop` (at most 80 ps, every corner), now on the extraction of the drawn dfe_half
(layout/dfe_half.tcl). On this tree's schematic: 66.6 ps at tt and 52.0 at fast (slow not run
on these cells; 87.9 on the cells of a4c17fe).

**The first drawing** (commit 3727f6f): the leaf cells in one row with their bottoms on one line,
their signal pins on their top edges, Metal4 columns up to a Metal5 channel above the tallest
cell (trim_dac, 66.3 um): a short cell's pins rose 25 to 50 um. Extraction (signoff extract,
capacitance only): 24 fF of wiring on each of the data latch's q, 31 on the summer output s, 18
on the latch input ld, 15 on t1. `signoff sim signoff/crestrx_dfe.toml dfe_loop --corner fast`
(2026-12-21): 84.3 ps.

**What was changed** (commit c62efc2): every cell placed so that its top is on one line, where
the signal pins are; the columns are then a few um long; fast tracks 1 um apart.

**The runs** (`signoff sim signoff/crestrx_dfe.toml dfe_loop --corner C --out /tmp/...`,
2026-12-21, extracted): q 18, s 21, ld 12, t1 10 fF of wiring; tap1_loop_ps 96.0 tt, 100 slow
(unsettled 4 of 6 edges within the UI), 75.3 fast.

**Analysis.** 9 ps gained at fast, but tt and slow far over. The waveforms against the schematic
run at tt (docs/notes/dfe_half-loop-coupling.md) show every edge later by about 15 ps and a
larger overshoot at the summer output.
