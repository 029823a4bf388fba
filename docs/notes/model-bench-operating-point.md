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

## 2026-12-19, afternoon: the block benches on the c63699c cells (the lane's start recipe)

What failed: with the second-cut latch cells of c63699c none of the multi-latch benches of
model/blocks.py had an operating point with the kit's models as given; the old remedy, a
retry in two steps after a failure (Runner.run), hid which bench needed what, and the trim
bench went on with cases whose run had failed (`files[case] = None`), the level range then
stopping short without an error. Run by hand at tt (model/blocks.py, tools/rundeck.sh's
corner): the clock bench's operating point with self-heating off, the whole deck at once,
still failed (dynamic gmin, true gmin and source stepping: "singular matrix: check node
n.xckb.xmsb2.nsg13_lv_nmos#NOI", 136 HBT powers printed as NaN).

Cause: the self-heating NaN of docs/notes/cml_latch-operating-point.md and the lane's start
(benches/lane/start.py): the off HBTs (the latches' neutralising dummies xqn1/xqn2 and the L2
trim steering pairs at trim code 0: 28 HBTs under 1e-13 W in the pulse deck) give the
thermal limiting a NaN; and a deck of both halves, both error slicers, the spare and the clock
path is too large for one Newton solve even with self-heating off.

Fix (model/blocks.py, Runner.run and Runner.start_lines): every deck runs in two steps, as the
lane starts. (1) Its operating point with self-heating off (start.no_selfheat_header: the
kit's VBIC cards with selft = 0, rth kept), solved in partitions in signal order (front end
and clock path, half e, half o, data selectors, error slicers, spare; the bias block in each),
each partition's inputs from earlier ones driven at their solved values behind 100 ohm and
feedback inputs from later ones (qdo, de, do, the spare's outputs) at vcc - 0.12 V; each
HBT's p x rth printed. (2) The deck itself on the corner's real header (self-heating on), with
every node of (1) and the thermal nodes at p x rth held by `.ic` (the clocked transients:
clock, latch, taps; released at t = 0) or given as `.nodeset` (the pulse bench's `.ac` and the
trim bench's `.dc`). Every partition and the real run must converge: any ngspice error,
singular matrix, failed stepping or "timestep too small" is the bench's failure. The retry is
gone, and every trim case must run and cross (trim_extract). With this start the spare is
back in the clock, latch and taps benches (its lat_in on both summers, its latches on cka:
the lane's loads).

Seen while making it (by hand at tt, tools/rundeck.sh's corner, 12:20 to 12:37 UTC): the
clock bench converged in 114 s (start 10 s) with 0 wrong decisions; the trim bench 7 s a case.
The pulse bench's `.ac` operating point, started by `.nodeset` from (1), converges only
through gmin stepping (dynamic stepping fails, true gmin stepping completes) and takes 3 to 4.5
minutes per CTLE code at tt (one per `ac`: ngspice solves the operating point again for each);
without KLU 5.3 minutes; `gminsteps = 10` (spice3 stepping first) failed and fell back to the
dynamic stepping; a `.nodeset` from the self-heated state of a held transient (step 2 as a
0.4 ns transient) gave no direct convergence either (ngspice ignores a nodeset on the devices'
internal nodes). The held transient's operating point (`.ic`) converges in about 2.5 minutes on
the same deck. The pulse bench is therefore the bench's largest cost.

Then, under signoff (12:37 to 13:33 UTC), three more failures of the start, each fixed:
- slow, pulse deck, partition half_e: "singular matrix: check node ib8" with KLU, then
  "n.xhe.xd.xl2.xre2.nr1#i1": the partitions ran with `klu`, which the lane's start does not
  use. Without KLU the partition converged in 7 s. The partitions now run without KLU; the
  real runs keep `rshunt=1e9 klu`.
- the bias block's outputs that no block of a deck takes (ib24 to ib47 in most decks, and in a
  partition the outputs into the other partitions' blocks) had no DC load: they are loaded with
  6.2 kohm (about a block's diode-connected input at 100 uA), in the real deck for the unused
  ones (a bench load), in the partitions for the others (start only). With them, the pulse
  bench's `.ac` operating points went through dynamic gmin stepping alone (about 2.5 minutes
  each instead of 3 to 4.5).
- tt, trim case lev 63: a "singular matrix" warning inside a dynamic gmin stepping that then
  completed, and whose sweeps were whole, was counted as a failure: a singular matrix or a
  failed stepping now fails a run only when no later stepping of that solve completed
  (log_failures).
- slow, clock deck, partition half_e: no operating point with the stand-ins at +-100 mV at
  t = 0 (the summer driven hard one way; the partition's pins of other blocks behind the
  bench's capacitors also had no DC path, now 1 Mohm each in the start). With the stand-ins
  balanced at t = 0 and moving to their first level from 20 to 50 ps (balanced_start; every
  bench's first event is after 0.9 ns), it converged in 3 s.

Open (13:32 to 13:54 UTC, `signoff sim signoff/crestrx.toml model --corner slow`, commit
cfdfcd0): at slow the pulse, clock, latch and taps benches and trim cases 0 to 6 ran, then trim
case 7 (level 48, E_e's latch alone, `.dc`) failed in its real run: the `.nodeset` operating
point at vd = 0 with self-heating on found no solution ("Transient op failed, timestep too
small"), while its start (self-heating off) had converged. Not investigated yet; the bench
fails there, as it should. A `.dc` cannot hold its start by `.ic`; a held transient ramp in
place of the `.dc` sweep is one way.

Fixed (commits 0eb4579 to d0ab3ba, docs/notes/model-bench-cost.md): the trim sweep runs once from
vd = -0.45 V (its start and nodeset there) to +0.45 V, every point from its neighbour's
solution; at slow the operating point at vd = 0 of level 48 had no solution by any method,
with or without the nodeset, while both ends of the sweep had one. Every HBT that the start
finds off is flagged `off` before the first analysis (an initial guess).
