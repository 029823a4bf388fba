# The model's pulse bench: no operating point with static latch clocks

What failed: the first pulse bench of model/blocks.py (front end, both dfe_half, both error
slicers and the spare, every first latch held transparent by a static CML-L clock of
vcc - 0.9 / vcc - 1.1 V) found no operating point at tt: dynamic gmin, true gmin and source
stepping all failed after about 10 minutes. The same deck without the spare, or without the two
error slicers, converged in 10 s; KLU did not help (failed in 34 s). Holding the first solution
by `.ic` (the lane bench's two-step way) got through gmin stepping only after minutes.

Cause: with the clock held at its static levels from the operating point on, every L2 (and the
spare's two latches) is a cross-coupled pair in its holding state at DC: a bistable circuit
whose symmetric solution Newton has to find in a deck of some 3,000 nodes. The lane itself never
meets this: its clock is AC-coupled and sits balanced at the operating point.

Fix: every deck of model/blocks.py now solves its operating point with `.option rshunt=1e9 klu`
(as the lane bench does); with KLU the pulse bench's operating point converged in 16 s. The
static clock starts balanced (both pins at vcc - 1.0 V, as the lane's clock is at its
operating point) and opens to +-0.1 V a pin between 50 and 150 ps (`static_clock()` in
model/blocks.py). The operating point then converged in 14 s. The small-signal pulse (`.ac`)
is computed at that balanced operating point, so its latches' input pairs carry half their
tail current instead of all of it; the transient check of the pulse (docs/model.md) measures
what that changes.

Seen again later the same morning: with the cells as changed by then, a clocked bench (the latch
bench) failed at its first time point ("timestep too small, trouble with xckb.xqi1") while the
clock bench, the same circuit with other stimulus values, had converged. The benches therefore
retry once in two steps when an operating point fails (Runner.run in model/blocks.py): the
operating point of the deck without the spare, then the full deck with every other node held
there by `.ic` (released at t = 0). The report of each run lists the benches that needed it.

Later still (07:45 to 07:58, after cml_latch and cml_latch_sel were changed): the clock bench's
operating point failed directly and in two steps, at the spare's latches ("singular matrix,
xsp.xl1.xq2 collector") and, in the first step without the spare, at dfe_half's tap_sel whose b
inputs (the spare's outputs) were left floating. Fix: the first step now holds the spare's
outputs at a CML-H level, and the clock, latch and taps benches leave the spare out altogether
(its outputs held the same way); only the pulse bench keeps it. What the spare's loads change
(one lat_in on each summer, one latch's clock pins on cka) is not measured.

Two more failures of small decks, both fixed by staying away from the state: the trim bench's DC
operating point failed whenever the trim code was 0 (the trim DAC's outputs float with both
cascodes off: singular matrix in the latch), so the level cases run at trim code 1; and E_e's
lat_in1 in front of the latch gave a singular gate node in its level shifter in that DC deck,
so the trim bench reads the threshold at the latch input without the switch (no DC current).
