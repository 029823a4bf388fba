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
--samples 2 -j 2 --at temp=0 --out ...`, and `--corner slow ... --at temp=100`; -j 1 for the
final runs and the base's slow ones; v1 and v2 are working copies between the base and this
commit, v2 run with CRESTRX_OFFSET_TMAX=6e-12; schematic, under a machine load of 9 to 11 on 8
cores, so the CPU seconds carry a few tens of percent of contention; figures in mV at the latch
input, per position D_e / E_e / S):

| run (2026-12-20) | bench | tt 0 C CPU s (s1 / s2) | sim ns | slow 100 C CPU s (s1 / s2) | sim ns |
|---|---|---|---|---|---|
| base (commit 5b34b80) | 4 ps, trapezoid 5 GHz, PULSE mon clocks | 666 / 810 | 31.55 / 37.15 | 840 / 983 | 39.75 / 46.15 |
| v1 | smooth clocks, first ramp inside mon's wait | 569 / 721 | 29.55 / 37.15 | not run | |
| v2 | v1, 6 ps, LSB_EST 0.78 mV | 426 / 574 | 29.35 / 37.15 | not run | |
| final (this commit) | v2 without the first-ramp overlap | 440 / 556 | 31.15 / 37.55 | 547 / 618 | 34.75 / 40.35 |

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
   MON_WAIT. It saved 0.44 ns a run (1.3 %). D_e's residual at sample 1 read 1.23 mV in v1 and
   v2 against the base's 0.54; without the overlap (final) it reads 1.58, so that step is not the
   overlap's: with any change of the ramps' timing a flip moves by up to a ramp step (0.69 mV at
   the latch input) and a residual by up to that (the thermal drift and the summer's tail are read
   at other instants). Not kept, since it brought too little to re-run; it stays an option.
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

pair 0 code / residual / untrimmed / trim step and pair 1 code / residual (mV; base -> final):

| sample | D_e | E_e | S |
|---|---|---|---|
| tt 0 C 1 | 16 / 0.54 -> 1.58 / -19.60 -> -21.12 / 1.191 -> 1.221; 16 / 0.52 -> 1.10 | 0 / 1.64 -> 1.63 / -1.64 -> -1.63 / 0.789 -> 0.762; 0 / 1.89 -> 1.71 | -3 / 1.21 -> 0.54 / 2.36 -> 2.78 / 1.190 -> 1.107; -3 / 0.82 -> 0.76 |
| tt 0 C 2 | -5 / -0.42 -> -0.41 / 5.40 -> 5.26 / 0.995 -> 0.969; -6 / 0.69 -> 0.20 | 6 / 2.12 -> 2.51 / -7.30 -> -7.53 / 0.863 -> 0.837; 6 / 1.79 -> 2.02 | 2 / 0.28 -> 0.64 / -2.88 -> -3.31 / 1.301 -> 1.336; 1 / 1.11 -> 0.97 |
| slow 100 C 1 | 18 / 1.80 -> 2.18 / -24.34 -> -24.85 / 1.252 -> 1.260; 18 / 1.65 -> 1.90 | 0 / 1.50 -> 1.26 / -1.50 -> -1.26 / 0.918 -> 0.845; 0 / 1.29 -> 1.12 | -1 / -0.54 -> -0.94 / 1.84 -> 2.22 / 1.301 -> 1.273; -3 / 1.09 -> 1.65 |
| slow 100 C 2 | -6 / -1.21 -> -1.55 / 8.00 -> 8.02 / 1.131 -> 1.080; -7 / 0.13 -> -0.30 | 6 / 3.41 -> 3.42 / -9.13 -> -8.82 / 0.953 -> 0.900; 6 / 3.15 -> 3.00 | 2 / 2.08 -> 2.43 / -4.75 -> -5.20 / 1.332 -> 1.387; 3 / 0.76 -> 0.30 |

residual_mv (the rows' figure) 1.891 / 2.124 -> 1.707 / 2.512 at tt 0 C, 1.803 / 3.411 -> 2.178 /
3.421 at slow 100 C; untrimmed_mv 19.6 / 7.30 -> 21.12 / 7.535 and 24.34 / 9.127 -> 24.85 / 8.822;
fixed_cm_residual_mv (tt) 1.891 / 2.066 -> 1.707 / 2.325. Every code found (search and
sign-sign) is the base's at every position and sample at tt 0 C and slow 100 C; mon_disagree 0 and
decision_mismatch 0 in every run. Where a decision changed it was at a code in the latch's
memory band: at slow sample 1 D_e's search trial at 18 read 0 then 1 in the base (alternating)
and 1, 1 in the final, its confirming decisions 0, 0, 1 (mon 0, mon_in_band) against 1, 1, 1
(mon 1), and its third sign-sign trial at 18 read 0 against 1; the code found is 18 in both. The
largest change of a residual is 1.04 mV (tt 0 C sample 1, D_e, pair 0: 1.5 ramp steps), of an
untrimmed offset 1.52 mV (the same position: the extrapolation multiplies the ramps' step by c /
SHIFT = 1.33), of a trim step 0.083 mV a code. The per-position prints (final, samples 1 / 2): memory at slow 100 C D_e
-1.57 / -4.37, E_e -3.67 / -5.13, S -1.62 / -3.16 mV; at tt 0 C D_e -0.13 / -0.83, E_e -4.38 /
-3.86, S +0.59 / -0.15 mV (negative: the last decision favoured; within a ramp step, 0.69 mV, of
0 means none measured). The review's bisection of sample 1 (tt) gave E_e +3.4 mV "sticky", D_e
-0.35, S -0.37, the opposite sign where it is larger than a step, which suggests that its
figures are in offset terms (residual = -threshold); these are in latch-input threshold terms.

Not changed: the waits that exist for lat_in1's cal gates (CAL_LATE inside CAL_SETTLE, TRD0 and
TAP_SETTLE; SETTLE_OP; named together in offset.py): 3.0 + 1.0 ns before the first search trial,
3.6 ns before pair 1's sign-sign, 1.2 ns after each fall of cal. Once lat_in1's gates settle
within 1 ns, CAL_LATE can shrink to about 1 ns (-2 ns before the search and -2 ns before the
sign-sign, about 4 ns or 11 to 14 % of a run) and SETTLE_OP towards SETTLE_FINE, each measured on
these samples again. Not tried: a coarser ramp step or fewer steps past the flips (RAMP_OVER),
which would change what the ramps measure.

The final bench at tt 100 C (not run before the change, so no comparison): 552 / 623 CPU s,
35.75 / 39.55 ns, residual_mv 1.525 / 2.938, untrimmed_mv 25.38 / 9.372, fixed_cm_residual_mv
1.114 / 2.508, mon_disagree 0, decision_mismatch 0 (`signoff sim signoff/crestrx.toml offset
--corner tt --samples 2 -j 1 --at temp=100`). Not run: the fast corner (no row reads the bench
there).

Cost of the final bench under that load: tt 0 C 440 / 556, tt 100 C 552 / 623, slow 100 C 547 /
618 CPU s a run (7.3 to 10.4 CPU minutes); the rows' 30 runs about 10 x (498 + 587 + 583) s =
278 CPU minutes, against about 420 for the base by the same measure (its tt 100 C runs not made,
taken at its tt 0 C ratio), -34 %; the longest wall time 22 minutes (tt 100 C sample 2), so the
bench's `minutes` stays 45. The base's runs here took 1.7 to 2.1 times the CPU seconds the review
measured with the machine otherwise idle (318 / 471 at tt 0 C); scaled so, the final bench's 30
runs are about 170 CPU minutes on an idle machine. Either way the 150 CPU minutes the bench is
to fit are not reached: what is left is mostly the waits for lat_in1's gates (about 8.8 ns of a
31 to 40 ns run) and the ramps (61 to 103 steps of 200 ps, 12 to 21 ns).

