# The whole lane's operating point did not converge

What failed: once the deserialiser became TSPC cells (deser4, wordclk), ngspice could not find
the lane's operating point: dynamic and true gmin stepping, source stepping and the transient
operating point all failed ("timestep too small"), with KLU and with Sparse alike. The lane
without the eight deser4 and the wordclk (their outputs on 1 kohm) converged at once, and so
did the lane with the wordclk alone; with the eight deser4 it did not.

Cause (deserialiser): under a static clock a TSPC flip-flop leaves nodes floating or ratioed,
and the CMOS clock itself sits near mid-rail at DC, because the ÷2 dividers' only DC solution is
their balanced point. 64 such flip-flops gave Newton no usable start.

Fix (deserialiser): deser4 and wordclk are now static master-slave flip-flops (a transmission
gate and a weak feedback inverter a latch): every node is driven at DC in either clock phase.
Checked with `make lane-op` (benches/lane/lane.py --op-check: the lane deck with `op` for
`tran`), schematic, 2026-12-19:
- the lane with the DFE halves, data_sel, the error slicers, the spare and spare_dec stood in
  by static CML levels (input, CTLE, clk_buf, demux8, the nine cml2cmos, eight deser4, wordclk,
  bias): converges at tt (42 s), with ck125 at 0 V (the divider's balanced point resolves low),
  wordclk in state a = 0, b = 1.
- the whole lane on the first cut's data-path cells with the static deserialiser: the lane
  without the deserialiser converges at tt (34 s), the whole lane does not (singular at
  tap_sel's tail node in xtse: its off pair's tail has no DC path).
- the whole lane on the second cut (commit 0f28584): fails at tt, slow and fast, even without
  the deserialiser (docs/attempts/prbs-1.md).

So the lane bench keeps its two-step start (`preop_ic` in benches/lane/lane.py) until
`make lane-op` converges at tt, slow and fast: first the same deck with deser4 and wordclk stood
in by 1 kohm loads, then the full lane's transient with every other node held by `.ic` while
its own operating point is solved (SPICE holds .ic nodes then and releases them at t = 0).
wordclk's state nodes are no longer held: the static counter has a DC solution of its own.
(Holding nodes by `.ic` and then running `op` proves nothing: `.ic` applies only to a
transient's own operating point.) A power-up from zero (`uic`) was tried and dropped: see
bias-power-up-slow.md. No solver option was loosened.

Later (2026-12-19, afternoon): the two-step start is replaced by the start in partitions of
benches/lane/start.py, which holds every node of the lane, the deserialiser's too; the causes
(self-heating NaNs of off HBTs, and the whole lane's size) and the runs are in
docs/notes/lane-partitioned-start.md. The whole lane's own operating point still does not
converge.
