# tap1_loop on the drawn half, attempt 6: the data latch's q on the nearest tracks

**Row.** `tap1_loop` (at most 80 ps, every corner), on the extraction: 96.2 / 100 / 75.2 ps at
tt / slow / fast after attempt 5.

**What was changed** (commit bf96ab0): q_p and q_n on the two tracks nearest the row,
3 um apart (their opposite swings double the coupling between them), tap_sel's t1 sharing the
same two tracks over its own span (tap_sel to the summer, clear of q's, the data latch to L2),
then s, ld and the rest. Extraction: q 15.2 / 17.2 fF (p / n; 19.4 / 20.9 before), their mutual
2.15 fF (2.85), t1 8.3 / 10.6 fF (12.2 / 14.4); s 19.2 / 22.8, ld 10.4 / 12.3 fF.

**The run**: the clean-clone CI rehearsal of commit 0e37317, which carries it (`.ci/run`:
signoff run signoff/crestrx_dfe.toml, 2026-12-21 18:24 UTC on): tap1_loop_ps 93.4 tt (rise 93.4,
fall 89.7; 96.2 before), 100 slow (5 of 6 edges not settled within the UI), 73.1 fast (75.2);
tap-1 step 83.9 / 88.0 / 81.8 mV.

**Analysis.** What is left is inside the data latch: its q runs about 8.6 fF of wiring in the
cell (its pins sit at the cell's middle, above the collectors), and the tap-1 DAC's output it1
carries about 70 fF (its switch array's buses), which attempt 3 showed to matter. Both are leaf
cell drawings, or a latch and DAC sized for the drawn loads: changes to the leaf cells before the
block is drawn again, not made in this tree. The row stays pending with its best figures.
