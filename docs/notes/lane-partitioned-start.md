# The lane's operating point: self-heating NaNs, then a start in partitions

**What failed.** With the second-cut data path (dfe_half, lat_in1, the latches with trim
steering, cm_replica, mon) the lane had no operating point at tt, slow or fast, not even without
its deserialiser (docs/attempts/prbs-1.md). Dynamic and true gmin stepping, source stepping and
the transient operating point all failed, "singular matrix" at a node that moved with every
change (most often the tail resistor of the even half's tap selector, xhe.xts.xrta). Iteration
limits (itl1 = 1000), more gmin or source steps, Sparse in place of KLU, a `.nodeset` from the
first cut's solution and a supply ramp (ngspice's optran) were tried on the lane and failed
(2026-12-19, scratch runs, schematic, tt).

**Cause 1, self-heating.** The kit's HBTs are VBIC cards with a thermal node (selft = 1).
ngspice's thermal limiting catches a NaN in a device's temperature only once a run (it prints
"The temperature limiting function received NaN" and then stops checking): an HBT that is off
gives such a NaN, and a second one goes into the matrix. A lone slicer_e (cml_latch and
trim_dac, inputs and clock from sources) had no operating point with the clock balanced or in
hold; with self-heating off it converged in every clock state. Two cross-coupled dfe_half with
tap 1 at 26 failed with self-heating on and converged with it off. Replacing the subcircuit's
`selft=1` by 0 does not switch VBIC's self-heating off (rth becomes 0, the thermal node stays);
the VBIC model flag `selft = 0` does, and keeps rth readable.

**Cause 2, size.** With self-heating off the whole lane still failed, and so did some unions of
its parts (front end with the DFE core; the DFE core with the slicers and the spare) while
others converged. Ideal voltage sources on a partition's latch inputs and clock pins failed where
the same sources behind 100 ohm converged. At slow, the even half alone failed under KLU and
converged under Sparse.

**Fix (benches/lane/start.py, tests/test_lane_start.py).** The lane bench solves its operating
point in twelve partitions in signal order (front end with the clock buffer, the spare's
decoder, the replicas, each DFE half, data_sel, the error slicers, the spare, the monitors, the
demultiplexer, the deserialiser, and last the bias block alone at its loads), each an `op` with self-heating off (a copy of the corner's HBT library with
`selft = 0` on every VBIC card), Sparse first and KLU second. Each partition's inputs from
earlier ones are driven behind 100 ohm at their solved values; the few that come from later ones
(the odd half's decision into the even half's tap 1, data_sel's outputs, the spare's outputs)
at a CML level, vcc - 0.12 V. The joined solution, with every HBT's thermal node at its rise
p x rth (printed by each partition), is held by `.ic` in the lane's own run, on the corner's real
header (self-heating on), which solves only the device-internal nodes and the lane's outputs
and releases everything at t = 0. The bias block's output mirrors are solved last, alone,
because each other partition loads only its own outputs. Checked with `make lane-op`
(benches/lane/lane.py --op-check, the partitions alone), schematic, 2026-12-19: every partition
converged at tt and slow. The lane's transient then ran at tt, slow and fast (the runs are named
in README.md).

**Seen again in the first clean-clone CI run of 2026-12-19 (14:00 UTC):** at slow the odd half's
partition had no operating point, under Sparse or KLU, at the 0.12 V guess, once the partitions
were cut from the whole lane's subcircuit instead of the preop deck's (the deserialiser's 1 kohm
stand-ins gone, nothing else of that partition changed); reruns of its deck converged at a
0.10 or 0.20 V guess, or with the guess unbalanced. So a partition now makes up to six attempts
(start.ATTEMPTS: the guess at 0.12, 0.10 and 0.20 V, each under Sparse and KLU) and fails only
when all fail; start.log names the attempt that converged. Checked with `make lane-op` at tt,
slow and fast (14:14 UTC): every partition converged at its first attempt but slow's half_o,
at its third (Sparse, 0.10 V).

**What it costs.** The partitions take 20 to 35 s. The lane's held operating point goes through
dynamic gmin stepping and took about 8 minutes at tt (about 1.6 s an iteration on the whole
lane, nearly all of it matrix load: ngspice enforces each of the ~4,700 `.ic` nodes in every
iteration); holding the deserialiser and the bias mirrors too did not make its first Newton
iteration converge, and a `uic` start from the held nodes failed at its first time point
(trouble with a summer HBT, whose internal nodes start at 0). The transient then runs at about
30 s a nanosecond.

**What is still open.** The whole lane's own operating point (without partitions) does not
converge; the DFE's loop states at t = 0 are the guess, and the lane settles them in its first
words, which the bench skips. A transient of the start's first 0.2 ns showed the largest moves in
the CMOS monitors and the bias block's output mirrors; vcc's current rose from 35 to 51 mA in that
time (the run that held the mirrors' inner nodes, before they were released).

## 2026-12-19 (evening): the held operating point's cost, and a hold without `.ic`

**What cost.** The lane's run held the joined solution by `.ic` (4,714 nodes) in a circuit of
18,632 equations. ngspice's CKTload enforces each `.ic` node in every operating-point iteration
through ZeroNoncurRow, a search of that node's matrix row over every node of the circuit: 88
million element searches an iteration, nearly all of the op's time ("Matrix load time" in
`rusage`). On this machine, shared with other ngspice runs (load 6 to 10 on 8 cores), that was
3.9 to 4.6 s an iteration where the earlier runs saw 1.6 s.

**Fix (benches/lane/start.py hold_lines, lane.py start_hold).** The run now holds each node by a
behavioural current source to ground, `bstart_holdK NODE 0 i = 1e4*(v(NODE)-(V))*(1-u(time))`:
ngspice's u(0) is 0.5, so it is a 5 kS conductance to the node's value while time = 0 (the
transient's operating point) and nothing for time > 0, where `.ic` was released too. Its cost is
one expression a node and iteration, not a search over all nodes. Also left unheld: the
channel's inner nodes (linear; with their ends txp, txn, chp, chn held they take the front
partition's values: within 16 uV in the runs below) and the nodes that the bench's ideal
sources set (vcc, vdd, vdd_b, ckp_s, ckn_s: a hold there only fights the source, 1,250 A
through vckp at tt, and moves no node). 2,299 nodes are held in place of 4,714 (2,304 in the tt
and fast scratch runs below, made before the five source nodes were dropped).

**Runs** (scratch decks build/laneop/CORNER/{base,e6}: lane.sp of `make lane-op`'s hand-codes deck,
tools/rundeck.sh header, `tran 1p 1p`, `save all`, `rusage everything`; 2026-12-19 19:54 to 20:38
UTC; schematic; branch
lane-op-cost from 0f530ca with the change; base = the `.ic` hold of 4,714 nodes, new = the
current-source hold; CPU time of one ngspice thread on the loaded machine):

| corner | op iterations, `.ic` / new | op analysis s, `.ic` / new | ngspice user s, `.ic` / new |
|---|---|---|---|
| tt   | 247 / 247 | 1,136 / 12.2 | 1,146 / 23.8 |
| slow | 246 / 246 | 1,068 / 12.8 | 1,058 / 28.1 |
| fast | 10 / 10   | 39.5 / 3.6   | 54.2 / 17.4 |

Both holds take the same Newton path (the same iteration counts: dynamic gmin stepping at tt
and slow, the direct iteration at fast). The rest of the new run's time is the netlist's
parsing and subcircuit expansion (about 20 s, the same with `.ic`). The partitions before it
took 40 s at tt, 36 s at fast and 130 s at slow (half_o at its third attempt).

**The operating point.** Compared at t = 0 over all 15,276 node voltages of the two runs (every
lane node, the devices' internal nodes, the channel's nodes), the largest difference is 16 uV at
tt (in the channel), 30 uV at slow and 5 uV at fast; in the lane it is at vtt and the inner node
of its capacitor, xbias.xcore.xcvtt.1 (11, 30 and 5 uV): the joined solution has that inner
node 2.1 mV (slow) from vtt (the bias partition solved it with vtt driven behind 100 ohm), and
the two holds share the current through the capacitor model's series resistance. The summer
outputs (se, so), the latch outputs (qde, qdo), the clock (cka), the CTLE's outputs (ct), the
thermal nodes and the bias block's output mirrors (xbias.xo*) agree within 0.1 uV. The supply
currents at t = 0 differ (tt: vcc 34.60 mA with `.ic`, 43.66 mA new; vdd 0.55 and 5.94 mA;
slow: vcc 32.05 and 40.23 mA): with vcc and vdd held by `.ic` ngspice rewrites their rows, so
the `.ic` run's figure there is not the devices' current. From the first time point after the
release the two runs agree to 0.01 mA (tt: vcc 44.22 mA, vdd 6.57 mA; slow 40.66 and 5.70 mA;
fast 48.43 and 6.99 mA) and at 1 ps (43.86, 40.49, 47.73 mA).

**The transient.** The 2,304 sources stay in the deck, at zero current, for the transient. Over
the 36 iterations of the first picosecond their load time was within the spread of the runs
(1.23 s new against 1.28 s with `.ic` at tt; 1.34 s with all 4,714 held).

**The lane starts** (`make lane-op`, which now runs, after the partitions, the whole lane held by
them through its operating point and 0.5 ns of transient, lane_held_start = 1):

| corner | partitions | held op and 0.5 ns of transient (ngspice wall) | op iterations | vcc at t = 0, at 0.5 ns |
|---|---|---|---|---|
| tt   | 38 s  | 47 s | 247 | 43.66 mA, 42.71 mA |
| slow | 124 s | 49 s | 246 | 40.23 mA, 39.76 mA |
| fast | 34 s  | 41 s | 10  | 47.69 mA, 46.15 mA |

(`make lane-op CORNER=...`, 2026-12-19 20:37 to 20:44 UTC, commit 3f3f6a8, schematic, hand
codes.) So the start now costs under a minute beyond the partitions at each corner, where the
`.ic` hold cost 19 minutes at tt and 18 at slow on this machine (8 to 9 minutes on an idle one).
A 0.5 ns transient of the tt scratch deck with every node held showed the latches toggling and
the clock running from t = 0, as before.

**A full lane run with the new start** (`signoff sim signoff/crestrx.toml lane --corner tt --out
build/signoff/lane_tt`, 2026-12-19 20:24 to 20:59 UTC, commit 627b9d1, schematic, hand codes,
412 bits): bit_errors = 0 of 288 bits checked, eye 109.459 mVppd, 0.980557 UI, 11.633 pJ/bit,
mon_even and mon_odd 0 mismatches: the figures of the `.ic` start's tt run in the clean-clone CI
run of 7c71c10 (0 errors in 288 bits, 109.5 mVppd, 0.981 UI, 11.63 pJ/bit). 35.5 minutes in
all on the loaded machine: the partitions took 1 minute, the held operating point was done
within the next minute (lane.log's initial transient solution at 20:25), and the transient the
rest. At slow (`... lane --corner slow --out build/signoff/lane_slow`, 20:44 to 21:21 UTC, commit
3f3f6a8): bit_errors = 0 of 288, eye 103.288 mVppd, 1.00064 UI, 10.225 pJ/bit (the CI run of
7c71c10: 0 in 288, 103.3 mVppd, 1.001 UI, 10.23 pJ/bit); mon_even 0 mismatches, mon_odd 1 of 6
bits, its alignment not unique (too few words); no earlier slow figure of the monitors was
found in docs/ to compare it with. 36.7 minutes in all. Not run in full at fast (its start
converged as above).

**Tried.**
- `.ic` on 640 nodes (the HBTs' thermal nodes, the lane's top-level nets, the bench's nets) and
  `.nodeset` on the other 1,664 lane nodes (tt, scratch run build/laneop/tt/e2): stopped after
  9.5 CPU minutes, still in dynamic gmin stepping. A `perf` profile showed the same hottest
  address as the `.ic` run's (69 % of samples against 78 %; the binary is stripped, so the
  function is not named). The cause is in ngspice's NIiter: a nodeset is enforced in every
  iteration in MODEINITFIX, which ends only when the devices converge, and dynamic gmin
  stepping starts again from MODEINITJCT, so in a held start that does not converge at once a
  `.nodeset` costs what an `.ic` costs. Dropped for the current-source hold, which keeps every
  node of today's start.
- Not tried: gminsteps, srcsteps, itl1, Sparse for the held op. With the hold's cost gone the
  op's 247 iterations take about 11 s; the parsing and subcircuit expansion (about 20 s) are
  the rest.

**Still open.** The lane's own operating point is still not solved without the hold (as above).
In the full tt run below, progress.log still read "operating point" 19 minutes into
the transient: lane.log had had nothing from ngspice since its initial transient solution (its
"Reference value" lines reach the file in blocks).

**Progress since (the simulated time).** ngspice -b writes no "Reference value" lines for this
deck (none in a whole tt run on 2026-12-19, stdbuf or not), so the lane's transient now stops at
ten evenly spaced marks (`stop when time > t`, then `resume`) and writes the last time point it
reached to `sim_time.log` in its run folder, which the bench turns into progress.log's lines (the
simulated time, per cent, minutes to go). On a small RC deck the marked run's waveform equals an
uninterrupted run's, point for point, and a transient that ends short of a mark writes its
waveform and quits instead of a `resume` that would start it again (tests/test_lane_bench.py).
`make lane-op CORNER=tt` (2026-12-20, schematic, the lane's start check, which runs the same
control lines over 0.5 ns) wrote nine marks 50 ps apart and held its start as before (247
operating-point iterations).
