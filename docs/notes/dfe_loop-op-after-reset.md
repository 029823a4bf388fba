# dfe_loop bench: the operating point after alterparam and reset did not converge

**What failed.** The bench sets summer o's input amplitude from a first operating point (its DC
gain to D_o's latch input). With `alterparam amp = ...` and `reset`, the second operating point
failed at tt (gmin and source stepping failed, "timestep too small" in the transient op), while
the same deck with that amplitude written in converged at once.

**Cause.** Not found; the reset re-parses the whole netlist of two DFE halves, the spare and the
clock buffer, and the second solve started from a state the solver could not leave.

**Fix.** The amplitude is a voltage source (Vamp) read by the input B-sources; the control section
changes it with `alter Vamp dc = ...`, which needs no reset. The transient's operating point
converges at tt, slow and fast.
