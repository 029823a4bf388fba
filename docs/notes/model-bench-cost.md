# The model bench: slow's trim case level 48, and the operating points' cost

All figures here are from the schematic (the kit's models, the project's netlists), on the
block benches' own decks (model/blocks.py), run by hand with `ngspice -b` (ngspice-45, one
thread) on 2026-12-19 between 19:55 and 20:45 UTC: the decks that the model bench wrote under
`signoff sim benches/model/model.toml model --corner C` (commit 0f530ca with the first change
below, 0eb4579), edited one line at a time as stated. The bench runs that followed are in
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
   gmin stepping at tt (1051 s of the bench's 24 minutes); at slow the first of them took
   6 minutes.

## Causes (measured)

- No operating point of these decks converged by Newton, at any corner, even from the exact
  solution: an op solved once, then every node of it given as `.nodeset`, went through gmin
  stepping again (trim deck at tt: 658 iterations either way; the pulse deck at tt, self-heating
  off: 382 s with the exact solution as nodeset). Taking the trim deck apart at tt: the bias
  block alone converged in 16 iterations and the trim DAC alone from its nodeset in 4, but
  cml_latch alone not; without its two neutralising dummies XQN1/XQN2 (base and emitter on one
  net, so always off) it converged in 16 iterations from nothing and 7 from its nodeset. An
  HBT that is off starts its internal nodes far off (ngspice takes no nodeset on a device's
  internal nodes) and Newton does not settle them.
- A `.nodeset` is enforced by ngspice in the INITJCT and INITFIX iterations by zeroing its
  node's row, as `.ic` is (O(N x K) an iteration, the lane's held op); the pulse deck carries
  3,100 nodesets on 7,450 nodes. Pulse deck at tt, one operating point (the run's whole
  ngspice time): 227 s with the start's nodesets (gmin stepping); 24 s with the nodesets and
  the off hint below (26 iterations: about 0.8 s each); 12 s with the off hint and no nodeset
  (gmin stepping, 564 iterations, about 14 ms each). With neither it failed (NaN in the
  thermal limiting, then a singular matrix).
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
- the pulse bench (`.ac`) runs without the start's nodeset (Runner.run(nodeset=False)): its
  operating point from the off hints alone. Its pulses at tt against the nodeset-started run:
  0.011 mV at most over every code (latch input), 0.004 mV (summer output); common modes the
  same to 0.07 mV.
- the trim bench sweeps once from -0.45 V to +0.45 V (TRIM_V0) with its start (and the
  nodeset) at -0.45 V; every case at slow converged (by hand, summer cm 2.2674 V, the slow
  signoff header). Its step is 5 mV: the tt run's 1 mV sweeps taken every 5th point gave
  every case's threshold to 0.1 uV (the latch output is linear across a step).
- the pulse sweep stops at 20 GHz (200 points): the tt run's 40 GHz sweeps cut at 20 GHz
  moved no pulse by more than 0.005 mV. The common modes come from the first `ac`'s kept
  operating point (`.option keepopinfo`), not from an operating point of their own.
- the held transients (clock, latch, taps) take 10 ps as their largest step (TMAX, was 5 ps:
  about half their points were at that limit). Their decks of the tt run rerun so: sampling
  instants 17.16 / 121.17 ps against 16.96 / 120.97 ps; latch hysteresis -4.372 against
  -4.392 mV, own offset -0.763 against -0.759 mV, full swing 228.8 against 231.0 mV; tap steps
  1.4037 / 1.3961 against 1.4041 / 1.3964 mV per LSB; 73, 93 and 58 s against 100, 131 and
  88 s. Their held operating points were not the cost: the clock deck's took 20 iterations
  (3.6 s of 100 s); its transient took 6,584 iterations, 85 % of them in the device load (the
  PSP MOS of the DACs and the bias block are loaded at every iteration).

What was not changed: the clock, latch and taps benches' events and the trim and pulse cases
(the same codes, levels and x list); every check of the bench (a failed run or stepping fails
the bench, no retry).
