# model block benches: no operating point at slow with the day's cell fixes

What failed: the clean-clone CI rehearsal of commit 5b8ce4f (2026-12-21, 00:43 UTC) stalled in the
lane bench's model pipeline at the slow corner. The pulse bench (model/blocks.py, pulse_ac_deck: the
front end and both DFE halves in .ac, one sweep a CTLE code) first solves its operating point from
the start's off hints alone; at slow that run ended in NaN ("The temperature limiting function
received NaN", then dynamic gmin, true gmin and source stepping failed, the transient op failed),
and the fallback with the start's full nodeset converged at about 11 to 16 minutes a CTLE code
(ac_c0 after 11 minutes, ac_c3 16 minutes later, ac_c6 not after 23 more): the lane's 100-minute
time-out would have ended the slow lane. tt and fast converged from the hints alone.

What was measured (python3 -m model.blocks --corner slow, the pulse bench's first run, schematic,
2026-12-21, each on a copy of the tree):
- the tree of 5b34b80 (the landed cells, 6-bit trim): converges from the hints alone (KLU);
- this tree with any one of tap_sel's hv cascodes, lat_in1 / lat_in's npn follower gate rail, or
  slicer_e's dummy L2 taken back: still NaN (KLU), and with Sparse in place of KLU too;
- all three taken back, the 7-bit trim kept: NaN under KLU, converges under Sparse (dynamic gmin
  stepping; every code's sweep in seconds);
- on the full tree, each of rshunt 1e8 / 1e10, gmin 1e-11 (KLU or Sparse) and the self-heating-off
  header: dynamic gmin stepping failed in every run (stopped during the steppings after it, within
  about two minutes; not run to their end).

Cause: not found. The deck's operating point from the off hints alone is marginal at slow (it
starts from NaN in the HBTs' thermal limiting and relies on gmin stepping), and each of the three
fixes (more HBTs on the emitter-follower rail and the dummy latch, the hv cascode nodes in every
selector) pushes it past what the stepping recovers; the start's nodeset makes it converge, but at
minutes an iteration.

Then, with the three taken back and the pulse deck under Sparse at slow, the model bench at slow
passed the pulse bench ("operating points off hints alone", peaks 35.4 to 60.3 mV over the six
CTLE codes) but stopped in the next block bench's start: the taps bench's half_e partition, with
the 7-bit trim DAC, found no operating point ("Transient op failed, timestep too small ... trouble
with xhe.xsum.xqm1"; `signoff sim signoff/crestrx.toml model --corner slow`, 2026-12-21).

First fix (commits c0fb0ec and f460553, 2026-12-21): every cell was taken back to commit
5b34b80's (the 7-bit trim and its width in the logic, the model and the benches too; spare_dec's
and2_2 stayed), and the four fixes stood in signoff/pending (lv_rating, cal_gates,
error_slicer_memory, trim_range). The lane's own start (partitions, then the whole deck held)
had converged with all of them at tt, slow and fast, which pointed to the bench, not the cells.

Fix (commit f5fd7b3, 2026-12-21, schematic): the pulse bench holds its start and releases it in a
DC sweep, then holds each code's released point through inductors for the `.ac`, and every start
partition tries several attempts in a fixed order; with all four cell fixes back, the model's
block benches ran at slow in 15.3 minutes, tt 10.4 and fast 9.8 (wall, under a load of about 9
on 8 cores; docs/notes/model-pulse-released-start.md), and the cells are those of the fixes again.
Those cells then stopped the offset bench's trapezoidal transient at its pauses; they came into
the tree with the bench on Gear (docs/notes/offset-bench-resume-trapezoidal.md).
