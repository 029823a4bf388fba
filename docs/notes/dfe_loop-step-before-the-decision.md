# dfe_loop measurement: the tap-1 step starts before the deciding latch's clock edge

**What failed.** The first measurement took the step as the difference of D_e's input averaged
just before and well after each D_o decision and found a 3.7 mV "step" (no loop).

**Cause.** D_o is a latch, not a flip-flop: while it is transparent its output follows its input
(tracking gain about 1), so with a 20 mV input its output moves from the last full decision
(-250 mV) to about +20 mV before the clock edge, and tap_sel and the summer follow. The window
just before the edge sat in the middle of the step; the window well after it sat past D_o's next
transparent phase, where the tap moves again. A decision is held only for the 100 ps from D_o's
clock edge to its next transparent phase, which is also when D_e samples.

**Fix.** The bench stops the clock twice (D_o holding, once after a decision of each sign) and
takes the value D_e's input settles to under a held decision as the reference; the step is the
difference of the two references. Each decision is judged from its clock crossing to D_e's
sampling instant 100 ps later (benches/dfe/loop_measure.py; tests in
tests/test_dfe_loop_measure.py). The input's transitions reach D_o half a UI before its decision,
as a bit boundary does with the clock at the eye's centre.
