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
