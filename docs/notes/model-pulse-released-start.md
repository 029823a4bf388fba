# The model's pulse bench at slow: a held start released in DC, and start partitions with attempts

All figures here are from the schematic (the kit's models, this tree's cells with tap_sel's hv
cascodes, lat_in1 / lat_in's follower cal-gate rail, slicer_e's dummy L2 and the signed 7-bit
trim_dac), run with `python3 -m model.blocks --corner C --out /tmp/fx_runs/p_C.json --run-dir
/tmp/fx_runs/C1` after `make cells` (tools/rundeck.sh's corner headers, ngspice-45, one thread,
at most two runs at a time on a shared machine at load 9 to 11 on 8 cores), 2026-12-21 between
03:51 and 05:03 UTC.

## What failed

docs/notes/model-pulse-op-slow.md (`python3 -m model.blocks --corner slow --out
/tmp/fx_runs/p_slow.json --run-dir /tmp/fx_runs/slow1` after `make cells`, 2026-12-21): with
the four cell fixes the pulse bench (`.ac`, one sweep a CTLE code) found no operating point in
time at slow. From the start's off hints alone ngspice
ended in NaN (thermal limiting), then every stepping failed; the fallback with the start's
nodeset took 11 to 16 minutes a CTLE code (gmin stepping at about 0.27 s an iteration: each of
the 3,100 nodesets is enforced by a search of its matrix row in every iteration until the
devices converge). With some of the fixes taken back, the taps bench's start partition half_e
and the pulse bench's half_o found no operating point (every stepping and the transient op
failed), and the start makes no second attempt.

## Causes

- `.ac`: ngspice solves each `.ac`'s operating point from scratch (ACan calls CKTop in
  MODEINITJCT: every junction at its critical voltage or, flagged off, at 0 V, whatever the
  nodes held before); a nodeset only forces the nodes in the first two modes and costs a row
  search a node and iteration. So neither an earlier solution nor a nodeset makes the `.ac`'s
  operating point cheap once Newton does not converge at once, which at slow it does not.
  Why Newton fails there from the hints alone was not found (the NaN of the HBTs' thermal
  limiting comes first, as in docs/notes/lane-operating-point.md).
- the partitions: a single attempt. The lane's start (benches/lane/start.py) already found
  partitions that fail at the 0.12 V feedback guess and converge at 0.10 or 0.20 V, or under the
  other solver.

## Fix (model/blocks.py, tests/test_model_blocks.py)

- Runner.run_ac_released (the pulse bench): (1) the start as before (partitions, self-heating
  off). (2) A release run on the corner's real header: every node of the start (the thermal
  nodes at p x rth; not the nets that the bench's own ideal sources set) pulled to its value by
  a current source s(h) (v - V), s = 1e4 S at h = 0 falling over 8 decades to exactly 0 at
  h = 1, and `dc vhold_ctl 0 1 0.05`: the first point is the held operating point, each next
  point Newton from the last, the last point the deck's own circuit (no hold left) and its own
  operating point. One sweep a CTLE code. (3) The `.ac`, one run a code: every such node held
  at that code's released point by a Norton source (100 S) through 100 H: a short in DC, so
  that the operating point converges to that point at once, and 1 / (2 pi f 100 H) to ground in
  the `.ac` (1.6e-11 S at 100 MHz, less above; rshunt already puts 1e-9 S on every node). Each
  hold's current at the `.ac`'s operating point is the free circuit's residual there and is
  checked: at most 0.1 uA at an electrical node, 1e-3 of the HBT's power at a thermal node;
  above it the bench fails. The hints stay in (2) and (3).
  Tried first and dropped: a hold whose strength was a node of its own, or full at h = 1 (its
  first Newton iteration then starts every node at 0 with the hold off or pulling the wrong
  way: no operating point at tt, singular matrix at xhe.xts.xrta); all six codes in one `.ac`
  run with the holds moved by `alter` (3,455 alters a code; 8 s for the first code, 67 s for
  the sixth at tt).
- Runner.start_solution: each start partition tries START_ATTEMPTS in order until one
  converges: the 0.12 V guess under Sparse; half_e's solution of its own nodes as half_o's
  nodeset (START_MIRRORS); the 0.10 V and 0.20 V guesses; KLU. A failed attempt's log stays as
  NAME_start_PART.attemptK.failed.log; the partition fails only when all fail; the start's
  .txt and the report's start_attempts name the attempt that converged.
- the report's cpu_s is now the ngspice CPU seconds of each bench (all its runs), wall_s its
  wall seconds; both are printed at the end.

## Checks

- tt, the same cells, the old bench (hints alone, commit 6c15411, 03:51 UTC) against the new:
  pulse peaks at the latch input 38.896 / 43.979 / 49.997 / 55.718 / 60.895 / 65.445 mV
  (CTLE 0 / 3 / 6 / 9 / 12 / 15) in both; every sample of every code's pulse, at the latch
  input and at the summer output, within 0.0001 mV (the figure's rounding); CTLE output cm
  2.20268 V, summer cm 2.39411 V in both. The largest hold current 0.28 uW at xctle.xq2.t
  (9e-5 of its 3.0 mW), 0.19 nA at an electrical node.
- the start partitions' attempts on a copy of this tree with the three cell fixes taken back
  (tap_sel, lat_in1, lat_in of 5b34b80, slicer_e without its dummy L2, the 7-bit trim kept),
  the taps deck's start alone at slow (scratch script, 04:31 UTC): half_e's first attempt failed
  as recorded ("timestep too small, trouble with xhe.xsum.xqm1", "singular matrix check node
  rxp"), its third (0.10 V guess, Sparse) converged, the other partitions at their first; 63 s.
  On a copy with only the follower rail and the trim (tap_sel without cascodes, no dummy L2)
  the pulse deck's start converged at the first attempt of every partition at slow.
- slow, CTLE code 0: the deck's own `.ac` operating point, with no hold, from the released point
  given as nodeset on every node and the off hints (scratch deck from the bench's, 04:32 to 04:41
  UTC): NaN in the thermal limiting, singular matrix at xhe.xts.xrta, dynamic gmin stepping
  failed, true gmin stepping completed after 8.7 minutes. Its pulse against the bench's (held):
  peaks 35.2953 / 35.2952 mV at the latch input, 35.9283 / 35.9283 mV at the summer output,
  every sample within 0.0001 mV; the two operating points within 0.71 uV on every electrical node
  (8,170 nodes compared, largest in the CTLE) and 1.4 mK on the thermal nodes.

## Runs (the whole bench, this tree)

`python3 -m model.blocks --corner C --out /tmp/fx_runs/p_C2.json --run-dir /tmp/fx_runs/C2`
(fast: p_fast.json, fast1), this tree with the change, every bench converged, no partition
needed a later attempt; wall and ngspice CPU seconds as printed at the end:

| corner | when (UTC) | wall | CPU s: pulse / clock / latch / taps / trim (9 cases) | all benches |
|---|---|---|---|---|
| tt   | 04:37 to 04:48 | 10:21 | 85 / 154 / 199 / 116 / 57  | 611 s |
| slow | 04:48 to 05:03 | 15:20 | 195 / 207 / 233 / 183 / 92 | 909 s |
| fast | 04:27 to 04:37 | 9:45  | 95 / 131 / 192 / 109 / 50  | 577 s |

(the old bench at tt on the same cells: 7:25, pulse 66 s; at slow it did not finish: the
nodeset run's 11 to 16 minutes a code. The transients' CPU seconds move by up to 30 % from run to
run on this loaded machine: tt's clock bench took 118 s in an earlier run of the same code.)

Figures (latch input; the summer output's peaks in brackets):
- tt: pulse peaks 38.90 / 43.98 / 50.00 / 55.72 / 60.89 / 65.44 mV (39.23 / 44.40 / 50.50 /
  56.29 / 61.52 / 66.12) for CTLE 0 / 3 / 6 / 9 / 12 / 15, CTLE output cm 2.2027 V, summer cm
  2.3941 V; sampling instants 18.47 / 121.48 ps (D_e / D_o); latch hysteresis -4.359 mV, own
  offset -0.761 mV, full swing 229.0 mV, sensitivity below the x list's step; taps 1.4062 /
  1.3975 mV per LSB, signs +1 / +1, tap-1 settled 1.000; trim 1.3070 mV per LSB (track 2.1050),
  level 4.5619 mV per LSB, linear to 63; pick CTLE 14, t_c 2085.9 ps, taps 9 / -1, eye 103.52 mV,
  0.89 UI. Every one of these equals the old bench's run at tt (03:51 UTC) to its last digit but
  the pulses (0.0001 mV) and the pick's eye (103.5227 against 103.5228 mV).
- slow: pulse peaks 35.30 / 40.79 / 46.58 / 51.77 / 56.29 / 60.15 mV (35.93 / 41.60 / 47.52 /
  52.82 / 57.42 / 61.37), CTLE output cm 2.0744 V, summer cm 2.2675 V; sampling instants
  21.04 / 125.06 ps; latch hysteresis -0.634 mV, own offset -0.435 mV, full swing 229.6 mV,
  sensitivity below the step; taps 1.4800 / 1.4398 mV per LSB, +1 / +1, tap-1 settled 0.9965;
  trim 1.3260 (track 2.1357), level 4.6151 mV per LSB, linear to 63; pick CTLE 15, t_c 2091.9
  ps, taps 11 / -2, eye 99.31 mV, 0.89 UI. An earlier run of the same start and release (the six
  codes' `.ac` in one run, 04:13 to 04:30 UTC) gave the same figures to the last digit.
- fast: pulse peaks 41.20 / 45.45 / 51.00 / 56.59 / 61.87 / 66.65 mV (41.37 / 45.66 / 51.24 /
  56.86 / 62.18 / 66.98), CTLE output cm 2.3327 V, summer cm 2.5204 V; sampling instants
  20.96 / 118.96 ps; latch hysteresis -4.882 mV, own offset -0.773 mV, full swing 225.1 mV,
  sensitivity below the step; taps 1.3894 / 1.3877 mV per LSB, +1 / +1, tap-1 settled 1.000;
  trim 1.2827 (track 2.0659), level 4.4999 mV per LSB, linear to 63; pick CTLE 15, t_c 2079.4
  ps, taps 8 / -1, eye 106.46 mV, 0.87 UI.
- the largest hold current at the `.ac`'s operating points: 0.092 / 0.085 / 0.020 of its limit
  at tt / slow / fast (0.28 uW at xctle.xq2.t, 0.23 uW at xctle.xq1.t, 4 nW at
  xhe.xd.xl2.xq1.t).

What was not run: the model bench under signoff (`signoff sim signoff/crestrx.toml model`,
with the training) and the lane; the old bench at slow and fast on these cells (at slow only
code 0's free operating point above); a start partition that needs the mirror's nodeset (no
partition failed at its first attempt in these runs; the recorded half_o failure with only the
follower rail applied did not come back on the copy above).
