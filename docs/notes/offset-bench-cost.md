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

**Later (2026-12-20, evening): the bench's cost cut on the same samples.** The review of
2026-12-20 measured most time steps at the 4 ps cap or at the bench sources' PULSE
breakpoints, and the tolerances (reltol, trtol, chgtol, abstol, gear) moving the cost by 0 to 6 %.
What was changed, each on samples 1 and 2 (`signoff sim signoff/crestrx.toml offset --corner tt
--samples 2 -j 2 --at temp=0 --out ...`, and `--corner slow ... --at temp=100`; schematic, under a
machine load of 9 to 11 on 8 cores, so the CPU seconds carry a few tens of percent of contention;
figures in mV at the latch input, per position D_e / E_e / S):

| run (2026-12-20) | bench | tt 0 C CPU s (s1 / s2) | sim ns | slow 100 C CPU s (s1 / s2) | sim ns |
|---|---|---|---|---|---|
| base (commit 5b34b80) | 4 ps, trapezoid 5 GHz, PULSE mon clocks | 666 / 810 | 31.55 / 37.15 | 840 / 983 | 39.75 / 46.15 |
| v1 | smooth clocks, first ramp inside mon's wait | 569 / 721 | 29.55 / 37.15 | not run | |
| v2 | v1, 6 ps, LSB_EST 0.78 mV | 426 / 574 | 29.35 / 37.15 | not run | |
| final | v2 without the first-ramp overlap | FINAL_TT0 | | FINAL_SLOW | |

1. Smooth bench clocks (benches/offset/offset.py, smooth_square): the 5 GHz source (a trapezoid
   from the time, whose kinks cut the step) and mon's four clock sources (PULSE: a breakpoint at
   each edge corner, about 20 a nanosecond) are B-sources tanh(A sin(2 pi t / T)) / tanh(A) with
   the same zero crossings, levels, 50 % duty and source impedance, A chosen so that the slope at
   a crossing is the 40 ps trapezoid's (A = 1.41 at 5 GHz, 3.17 for c2, 6.37 for c4 and ck125,
   25.5 for ckl). With the first ramp moved as in 3 (v1 against base): 569 / 721 CPU s against
   666 / 810 (-15 / -11 %); CPU s a simulated ns 19.3 / 19.4 against 21.1 / 21.8 (-9 / -11 %).
   Same codes, search, confirming, sign-sign decisions and mon words at every position;
   mon's capture chain within 6 ps of the base's (ck125 falls +639 against +635 ps).
2. A 6 ps largest step (v2 against v1, which also carries LSB_EST below): 426 / 574 CPU s
   against 569 / 721 (-25 / -20 %), CPU s a simulated ns 14.5 / 15.4. Same codes, decisions and
   mon words. With the PULSE clocks an 8 ps cap had failed both runs ("timestep too small"); 6 ps
   with the smooth clocks did not fail at tt 0 C.
3. Pair 0's first ramp inside mon's wait (v1 and v2 only, not kept): the ramp started SETTLE_OP
   (1.2 ns) after cal fell instead of MON_WAIT (1.64 ns), mon read at the ramp's first read after
   MON_WAIT. D_e's residual at sample 1 moved from 0.54 to 1.23 mV (one ramp step) in v1 and v2,
   OVERLAP_RESULT. It saved 0.44 ns a run (1.3 %).
4. LSB_EST 0.63 -> 0.78 mV (only the start of the ramps after a trim step): the track-mode 0.63
   mV a code started the ramp at the codes + 12 up to 4 mV below its lowest threshold (measured
   clocked steps 0.73 to 1.34 mV a code); 0.78 lies below every position's measured step (E_e's
   0.76 / 0.73 at tt 0 C sample 1, v1 / v2, is within a ramp step of it). The shift ramp took 23 /
   31 steps against 24 / 34 (v2 against v1).
5. The fixed-cm ramp only where a row reads it (offset_fixed_cm, typical corner): at the slow
   corner each other pair has one ramp, at the sign-sign's codes (FIXED_CM); where the sign-sign
   changed no code that is the ramp the residual came from before, where it changed one the
   fixed-cm ramp and its settling (29 and 24 ramp steps plus 1.7 ns, 7.5 and 6.5 ns at the base's
   slow samples 2 and 1, 16 to 17 % of those runs) go. `make offset CORNER=slow` therefore leaves
   offset_fixed_cm unmeasured. The shift ramp stays at slow (the trim range's sizing reads its
   trim step and untrimmed offset there).

Figures, base -> final (pair 0 residual, pair 1 residual, untrimmed, trim step):
FIGURE_TABLE

Not changed: the waits that exist for lat_in1's cal gates (CAL_LATE inside CAL_SETTLE, TRD0 and
TAP_SETTLE; SETTLE_OP; named together in offset.py): 3.0 + 1.0 ns before the first search trial,
3.6 ns before pair 1's sign-sign, 1.2 ns after each fall of cal. Once lat_in1's gates settle
within 1 ns, CAL_LATE can shrink to about 1 ns (-2 ns before the search and -2 ns before the
sign-sign, about 4 ns or 11 to 14 % of a run) and SETTLE_OP towards SETTLE_FINE, each measured on
these samples again. Not tried: a coarser ramp step or fewer steps past the flips (RAMP_OVER),
which would change what the ramps measure.
