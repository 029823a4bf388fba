# The model bench: slow's trim case level 48, and the operating points' cost

All figures here are from the schematic (the kit's models, the project's netlists), on the
block benches' own decks (model/blocks.py), run by hand with `ngspice -b` (ngspice-45, one
thread) on 2026-12-19 between 19:55 and 21:15 UTC: the decks that the model bench wrote under
`signoff sim benches/model/model.toml model --corner C` (commits 0eb4579 and d8fb7b9),
edited as stated, and by scratch scripts that wrote the same decks through
model.blocks.Runner under those runs' headers. The bench runs that followed are in
docs/model.md.

## What failed

1. slow, trim case 7 (level 48, E_e's latch alone, `.dc`): its operating point at vd = 0 with
   self-heating on, started by `.nodeset` from the start (self-heating off, which converged),
   had no solution: dynamic gmin, true gmin and source stepping failed, then ngspice's
   transient operating point ("Transient op failed, timestep too small", trouble with
   xee.xl1.xq1). Rerun by hand at slow with the summer's measured common mode (2.2674 V),
   cases 5 (level 24) and 7 failed the same way with the operating point solved without the
   nodeset.
2. Cost: the pulse bench's seven `.ac` operating points each went through about 2.5 minutes of
   gmin stepping at tt (1051 s of the bench's 24 minutes, docs/model.md).

## Causes (measured)

- No operating point of these decks converged by Newton, at any corner, even from the exact
  solution: an op solved once, then every node of it given as `.nodeset`, went through gmin
  stepping again (trim deck at tt: 658 iterations either way; the pulse deck at tt, self-heating
  off: 382 s with the exact solution as nodeset). Taking the trim deck apart at tt: the bias
  block alone converged in 16 iterations and the trim DAC alone from its nodeset in 4, but
  cml_latch alone not; without its two neutralising dummies XQN1/XQN2 (base and emitter on one
  net, so always off) it converged in 16 iterations from nothing and 7 from its nodeset; with
  them flagged `off` (below) in 17 and 7. Our reading, not traced in ngspice: an off HBT's
  internal nodes start far from their solution (ngspice takes no nodeset on a device's
  internal nodes) and Newton does not settle them. At slow the latch alone did not converge
  by Newton even without its dummies (nor from its exact solution as nodeset); why was not
  found.
- The nodeset makes each iteration dear: pulse deck, one operating point (the run's whole
  ngspice time, 3,100 nodesets on 7,450 nodes): at tt 227 s with the start's nodesets alone
  (gmin stepping), 24 s with the nodesets and the off hint below (26 iterations), 12 s with
  the off hint and no nodeset (gmin stepping, 564 iterations, about 14 ms each); at slow, with
  the nodesets and the hint, 267 s (gmin stepping, 1,000 iterations, about 0.27 s each). With
  neither nodeset nor hint it failed (NaN in the thermal limiting, then a singular matrix).
- slow, trim: with the off hint and the nodeset, the operating point at vd = 0 of level 48
  still had no solution (every method failed); from either end of the sweep (vd = -0.45 or
  +0.45 V) it converged, and the sweep through vd = 0 from its neighbour points too. The
  threshold from the sweep up and from the sweep down: 222.6101 and 222.6098 mV (no
  hysteresis in the transparent latch).

## Fix (model/blocks.py)

- `off_hbts`, `off_hints`: the start already prints every HBT's power; each HBT below 1 nW
  there (OFF_W; at tt the off ones are 5e-15 to 1.2e-14 W, the least of the others 1.1e-6 W;
  at slow the dummies reach 6e-10 W) gets `alter @q.PATH.qnpn13g2[off] = 1` before the deck's
  first analysis. VBIC's `off` is an initial guess only (its junctions start at 0 V in the
  INITJCT and INITFIX iterations, then it is free): no element changes. With it the trim deck
  at tt converged in 22 iterations to the same solution (largest difference 57 uK on a thermal
  node), the pulse deck in 26.
- the pulse bench (`.ac`) keeps the start's nodeset. Without it (Runner.run(nodeset=False),
  the operating point from the off hints alone) an operating point took 12 s at tt and 17 s at
  slow (gmin stepping, 564 and 748 iterations), and the pulses at tt moved by 0.011 mV at most
  (latch input; 0.004 mV at the summer output; common modes 0.07 mV); but at fast it had none
  (every stepping failed: NaN in the thermal limiting, singular at xhe.xts.db, the deselected
  tail of half e's tap_sel), and so the bench failed there (`signoff sim
  benches/model/model.toml model --corner fast`, 20:52 UTC, commit d8fb7b9). Tried by hand on
  the pulse deck's operating point, and failed: the nodeset on the top-level nets only (113)
  at fast and slow; on those and the thermal nodes (267) at fast and slow; on the thermal
  nodes only (154) at fast; the off hint for every HBT below 10 uW (87) at fast; self-heating
  off (selft = 0) with each HBT's dtemp at its start rise, no nodeset, at slow (it converged
  at tt in 15 s and at fast in 29 s). With the whole nodeset and the hints an operating point
  converged by Newton at tt and fast (26 iterations, 24 s) and by gmin stepping at slow (1,000
  iterations, 267 s; with the whole nodeset and no hint 1,000 iterations, 223 s, 22:05 UTC).
- the trim bench sweeps once from -0.45 V to +0.45 V (TRIM_V0) with its start (and the
  nodeset) at -0.45 V; every case at slow converged (by hand, summer cm 2.2674 V, the slow
  signoff header). Its step is 5 mV: the tt run's 1 mV sweeps taken every 5th point gave
  every case's threshold to 0.1 uV (the latch output is linear across a step).
- the pulse sweep stops at 20 GHz (200 points): the tt run's 40 GHz sweeps cut at 20 GHz
  moved no pulse by more than 0.005 mV. The common modes come from the first `ac`'s kept
  operating point (`.option keepopinfo`), not from an operating point of their own.
- tried and taken back: the held transients (clock, latch, taps) at 10 ps largest step (5 ps:
  about half their points were at that limit). Their decks of the tt run rerun so: sampling
  instants 17.16 / 121.17 ps against 16.96 / 120.97 ps; latch hysteresis -4.372 against
  -4.392 mV, own offset -0.763 against -0.759 mV, full swing 228.8 against 231.0 mV; tap steps
  1.4037 / 1.3961 against 1.4041 / 1.3964 mV per LSB; 73, 93 and 58 s against 100, 131 and
  88 s. But at fast the clock bench stopped at 5.2 ns ("timestep too small", trouble with
  xckb.xqi1; `signoff sim benches/model/model.toml model --corner fast`, 21:29 to 21:39 UTC,
  commit 205bd8e): TMAX is 5 ps again. The held operating points were not these benches' cost:
  the tt clock deck's took 20 iterations (3.6 s of 100 s) and its transient 6,584 iterations,
  85 % of them in the device load (the PSP MOS of the DACs and the bias block are loaded at
  every iteration); at slow the held operating point went through gmin stepping (366
  iterations, about 47 s; without the `.ic`, from the off hints alone, 1,586 iterations and
  24 s, not taken: the held state is the bench's start).
- the training's outcome at tt sits on a tie: the tt parameter set of the 10 ps run (commit
  205bd8e, 21:13 to 21:22 UTC) with the latch figures of a 5 ps run put in (hysteresis
  -4.3917 instead of -4.3723 mV, offset -0.7586 instead of -0.7621 mV; `model.pipeline.run`
  with the set given, by hand) moved the pick's t_c by 2 ps and gave taps 8 / -2 instead of
  7 / -3 (h_margin 0.685 instead of 0.670 UI).

What was not changed: the clock, latch and taps benches' events and the trim and pulse cases
(the same codes, levels and x list); every check of the bench (a failed run or stepping fails
the bench, no retry).
