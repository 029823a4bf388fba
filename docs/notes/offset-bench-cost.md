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

**Later (2026-12-20): that fix did not hold.** The track-mode bench could not see what a clocked
decision does: with the clock running the shorted latch's decision alternated over many trim
codes and its threshold and trim step were not the track-mode ones
(docs/notes/calibration-clocked-kick.md). The bench is clocked again (benches/offset/offset.py);
it fits its budget by a successive approximation on the decisions (0.8 ns a trial) instead of a
walk, one ramp for all positions at once, no second search at the second tap pair (the logic's
sign-sign step from the first pair's codes), and a 2 ps largest step under KLU (17.5 CPU s a
simulated ns at slow, against 41 at 1 ps under Sparse; the same sample at 1 ps gave the same
figures). A run costs 363 to 440 CPU s.

**Later (2026-12-20): the monitors' capture.** With mon's stream-edge capture on each simulated
position (five CML latches and two CMOS flip-flops a monitor, with their clocks), a run at 2 ps
took 754 and 933 CPU s at tt 0 C (samples 1 and 2, under a load of about 10), and the two slow
100 C runs did not end within the bench's 25-minute time-out. At 4 ps the same tt samples took
546 and 652 CPU s and found the same codes, search and sign-sign decisions at every position;
their figures moved by at most 0.37 mV (sample 2: residual 1.87 against 2.12 mV, E_e's and S's
thresholds by about half a ramp step, 0.7 mV); sample 1's by at most 0.06 mV. Slow 100 C at 4 ps:
739 and 855 CPU s, 18 and 20 minutes of wall time under that load (`signoff sim
signoff/crestrx.toml offset --corner C --samples 2 -j 2`, CRESTRX_OFFSET_TMAX=4e-12 against the
default of then, 2 ps). The bench's largest step is now 4 ps (its retry 2 ps under Sparse) and its
time-out 45 minutes. Not compared at slow: 2 ps did not end there.
