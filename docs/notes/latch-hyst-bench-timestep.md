# latch_hyst: "Timestep too small" in tap_sel at slow with a 2 ps step

What failed: the hysteresis bench at slow, run with `tran 2p`, stopped at 15.6 ns with
"Timestep too small ... trouble with xts.xq1" (the tap_sel load's input device) and the control
section then measured nothing (the bench printed its error line, not a figure).
Cause: not found; the same deck ran with `tran 1p`.
Fix (bench): the bench runs with a 1 ps step at every corner; a plateau or threshold that
cannot be measured prints hyst_error and no figure.
