# frontend_chan: the fast-corner transient stalled with the trapezoidal rule

What failed: frontend_chan.sp (transmitter -> the project's channel -> pads, termination,
ctle, summer loads) ran at tt and slow in about 2 minutes per code, but at the fast corner
the first transient was still at 1.27 ns of 27.8 ns after 10 minutes, stepping about 0.1 ps,
before any data had crossed the 2.1 ns channel. Stopped by hand (its own process group).

Cause: not found in detail; the circuit is quiescent at that time, so the steps are set by
numerical ringing of the trapezoidal rule (ngspice's default) in a stiff node, not by signal.
The same front end without the channel (frontend_tran.sp) runs at fast with the default.

Fix: `option method=gear` in frontend_chan.sp's control block; a 3 ns fast run then took
37 s. The slow figures were taken with the trapezoidal rule (not rerun); at tt a gear rerun
agrees with the trapezoidal one to 0.3 mV in eye height and 0.2 mV in swing.
