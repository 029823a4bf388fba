# offset bench: a clocked trim search costs far more than a run's 90 CPU seconds

What failed: the first offset bench clocked the latches at 5 GHz and ramped the summer input to
find each threshold; its transient of both DFE halves, two error slicers, the spare and two
replicas (about 1100 PSP MOS and 80 HBTs) ran at about 40 CPU seconds per simulated nanosecond
(build/runs/calib/hand/r1), so one code pair (trim search plus ramps, about 30 ns) took 20 minutes.

Cause: every device is evaluated at every time step, and the clock edges keep the step near 1 ps.

Fix: the bench holds every latch transparent (a static clock) and reads each position's track-mode
output: its sign is the auto-zero decision, its value against the summer's output gives the
residual offset by interpolation (benches/offset/offset_measure.py). Only half e is simulated (D_e, E_e,
S with summer e's replica); with static clocks the time step grows between the alters (about
5 CPU s per simulated ns). A run of four code pairs takes 84 to 96 s (signoff sim, 07:48 UTC),
with 0.5 ns after each trim step: after 0.3 ns the trim DAC's cascode nodes were still 0.8 mV
(input-referred) off, which moved a search's flip by a code. What this leaves
out (the hold pair's own mismatch, common to cal and operation; the latch's memory) is stated in
docs/calibration.md.
