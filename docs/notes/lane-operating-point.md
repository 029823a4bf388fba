# The whole lane's operating point did not converge

What failed: once the deserialiser became TSPC cells (deser4, wordclk), ngspice could not find
the lane's operating point: dynamic and true gmin stepping, source stepping and the transient
operating point all failed ("timestep too small"), with KLU and with Sparse alike. The lane
without the eight deser4 and the wordclk (their outputs on 1 kohm) converged at once, and so
did the lane with the wordclk alone; with the eight deser4 it did not.

Cause: under a static clock a TSPC flip-flop leaves nodes floating or ratioed, and the CMOS
clock itself sits near mid-rail at DC, because the ÷2 dividers' only DC solution is their
balanced point. 64 such flip-flops gave Newton no usable start. (Holding nodes by `.ic` and
then running `op` proved nothing: `.ic` applies only to a transient's own operating point.)
A power-up from zero (`uic`) was tried and dropped: see bias-power-up-slow.md.

Fix: the lane bench solves the operating point in two steps (`preop_ic` in
benches/lane/lane.py). First the same deck with deser4 and wordclk stood in by 1 kohm loads;
then the full lane's transient, with every node voltage of that first solution held by `.ic`
while its own operating point is solved (SPICE holds .ic nodes then and releases them at
t = 0), so that only the deserialiser's nodes are solved there; wordclk's two state nodes are
held at state 00. The words that the deserialiser fills in its first cycles are skipped
(SETTLE_WORDS). The first step adds about two minutes to a lane run.
