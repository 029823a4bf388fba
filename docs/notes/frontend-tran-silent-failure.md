# frontend_tran: a transient that aborted printed zeros as figures

What failed: at the fast corner the code-0 transient of an earlier frontend_tran.sp stopped at
10 ps ("doAnalyses: TRAN: Timestep too small ... trouble with node vdd#branch"), and the
deck still printed every figure, as 0 (tran_out_swing_vppd_c0 = 0, cm drop 2.625 V).
rundeck.sh did not flag it: ngspice's message does not start with "error".

Cause: a timestep failure at the first picoseconds; it did not come back after the source
section was rewritten (EMF through two series VCVS) and the same case runs clean at fast
(29 s). Such failures flip with small deck changes, so the deck must not rely on luck.

Fix: after every `tran` the deck checks the last time point and prints
"ERROR: frontend_tran case ... stopped at ..." when it is short of 25.6 ns, which rundeck
and signoff both treat as an error.
