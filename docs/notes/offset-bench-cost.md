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


**Later (2026-12-20, night): the waits where the cal gates settle, a larger step tried, and the
first runs on the merged cells** (the 7-bit trim, tap_sel's cascoded tails, lat_in1's and
lat_in's npn-follower gate rail and body-tied pull-downs, the error slicers' dummy L2).

What failed: SETTLE_OP (1.2 ns after cal falls, before a centring or a ramp) was shorter than
the cal gates' settling to within 10 mV at tt 0 C (lat_in1 sa 1204 ps) and at slow 100 C (lat_in
sa/sb 1494 ps, lat_in1 sa 1353 ps), so the ramps of the other pair could start on gates still
moving; TAP_SETTLE (3.6 ns after the taps' step, cal high) was sized for lat_in1's earlier, later
short and was 1.7 ns longer than needed at tt. Cause: the waits were fixed when the gates took
5 to 10 ns. Fix (benches/offset/offset.py, CAL_GATES_PS and cal_waits): each wait after a cal
edge is the slowest gate's settling at the run's corner and temperature plus 0.15 ns, up to the
next 50 ps; a corner or temperature without figures raises. Figures (ps, slowest gate; `python3
benches/blocks/calgates.py --cell lat_in1|lat_in --corner C`, schematic, 2026-12-20; tt 0 and
100 C with the same decks and calgates.analyse, only tools/rundeck.sh's tt header's .temp
changed, same date): after cal rises 1890 / 1865 / 1878 at tt 0 / 27 / 100 C, 2779 slow 100 C,
1281 fast 0 C (lat_in1 sc or sa); after cal falls 1204 / 1001 / 1110, 1494 (lat_in sa/sb), 788.
Waits: TAP_SETTLE 2.05 ns at tt (every temperature), 2.95 at slow, 1.45 at fast (was 3.6);
SETTLE_OP 1.4 / 1.2 / 1.3 ns at tt 0 / 27 / 100 C, 1.65 at slow, 0.95 at fast (was 1.2);
MON_WAIT (pair 0's first ramp after cal falls) max(SETTLE_OP, mon's capture) = 1.64 ns, 1.65 at
slow. The search's first trial stays at 4.35 ns (CAL_SETTLE 4.0 ns after the clock starts: the
thermal settling after the release), past every corner's settling after cal rises (checked at
import).

Runs, samples 1 and 2 on this tree: before = the bench as merged (commit d041b4b), after = the
waits above (6 ps largest step, as before); `signoff sim signoff/crestrx.toml offset --corner tt
--samples 2 -j 2 --at temp=0 --out build/signoff/o_tt0_X` and `--corner slow --samples 2 -j 1|2
--at temp=100` (the row offset_trimmed_slow runs slow at the corner's 100 C; `signoff sim
--corner slow` without `--at` ran 0 C here, folders slow_temp_0_sample_k, so the slow runs name
100 C; the tt rows run 0 and 100 C, `--at temp=0|100`); 2026-12-20 23:25 to 2026-12-21 00:15
UTC, schematic, under a machine load of about 5 to 7 on 8 cores (other work beside), so the CPU
seconds carry some contention; sim ns is load-free. Every run ended with an operating point
and no ngspice error, search_at_rail 0, mon_disagree 0, decision_mismatch 0, unresolved 0,
every residual under 6 mV.

| run | cpu_s (s1 / s2) | sim_ns | CPU s a sim ns | residual_mv | untrimmed_mv | fixed_cm_residual_mv | band_mv |
|---|---|---|---|---|---|---|---|
| tt 0 C before | 691.5 / 592.7 | 34.55 / 30.75 | 20.0 / 19.3 | 2.021 / 1.846 | 13.29 / 16.56 | 1.437 / 1.073 | 2.292 / 0.930 |
| tt 0 C after | 588.0 / 473.1 | 32.35 / 27.75 | 18.2 / 17.0 | 2.021 / 2.022 | 13.29 / 16.56 | 1.376 / 1.247 | 2.292 / 1.631 |
| slow 100 C before | 802.3 / 570.1 | 41.75 / 28.35 | 19.2 / 20.1 | 3.192 / 1.441 | 18.38 / 19.96 | - | 5.055 / 2.199 |
| slow 100 C after | 711.3 / 475.7 | 40.95 / 27.95 | 17.4 / 17.0 | 3.192 / 1.442 | 18.38 / 19.96 | - | 5.055 / 2.199 |
| tt 100 C after (not run before) | 498.3 / 511.2 | 30.75 / 30.35 | 16.2 / 16.8 | 2.384 / 1.274 | 19.50 / 20.45 | 0.582 / 0.995 | 2.207 / 1.044 |

Pair 0 is unchanged by the waits (its search starts at 4.35 ns, its ramps after mon's read,
1.64 ns after cal falls, 10 ps later at slow): the same codes, trials, confirming decisions and
mon words, and the same figures (memory within 0.01 mV at slow). Per position at pair 0, code /
residual / untrimmed (extrapolated) / clocked trim step / memory (mV at the latch input; before =
after; these feed the trim range's table in docs/calibration.md):

| run | D_e | E_e | S |
|---|---|---|---|
| tt 0 C sample 1 | -10 / 0.56 / 10.74 / 1.130 / -0.83 | 9 / 2.02 / -13.29 / 1.252 / -0.74 | -4 / -0.49 / 5.76 / 1.318 / -0.13 |
| tt 0 C sample 2 | 11 / 1.46 / -16.56 / 1.373 / -0.09 | 8 / 1.00 / -9.70 / 1.087 / +0.37 | 0 / 1.46 / -1.46 / 1.404 / -0.09 |
| slow 100 C sample 1 | -11 / -2.71 / 15.90 / 1.200 / -3.85 | 11 / 3.19 / -18.38 / 1.381 / -3.65 | -3 / -2.20 / 6.30 / 1.367 / -3.92 |
| slow 100 C sample 2 | 13 / 1.44 / -19.96 / 1.425 / +0.41 | 8 / 1.19 / -10.04 / 1.106 / -0.48 | 0 / 1.38 / -1.38 / 1.442 / -1.01 |
| tt 100 C sample 1 (after only) | -13 / 1.27 / 15.10 / 1.259 / -0.88 | 13 / 1.27 / -19.50 / 1.402 / -0.88 | -4 / -0.02 / 5.30 / 1.319 / -0.86 |
| tt 100 C sample 2 (after only) | 15 / -0.17 / -20.45 / 1.375 / -0.12 | 9 / 0.52 / -9.96 / 1.049 / +1.21 | 0 / 0.81 / -0.81 / 1.366 / +0.51 |

Pair 1 (+31/+31), code / residual / fixed-cm residual, before -> after:
- tt 0 C sample 1: D_e -10 / 0.18 / 0.40 -> -10 / -0.01 / 0.33; E_e 9 / 1.22 / 1.44 -> 9 / 1.45 /
  1.38; S -6 / 1.63 / -1.08 -> -5 / 0.31 / -1.16.
- tt 0 C sample 2: D_e 9 / 1.85 / 0.03 -> 10 / 1.65 / 0.12; E_e 8 / 0.35 / 0.36 -> 7 / 1.25 / 0.48;
  S 1 / 0.03 / 1.07 -> -1 / 2.02 / 1.25.
- slow 100 C: the same sign-sign trials and codes; residuals sample 1 D_e -0.85 -> -0.97, E_e 2.42
  -> 2.65, S 0.40 -> 0.27; sample 2 0.30 -> 0.55, 0.85 -> 0.98, 0.51 -> 0.73 (SETTLE_OP 1.65
  against 1.2 ns and the sign-sign 0.65 ns earlier move the reads on the summer's thermal tail).
At tt 0 C the sign-sign now starts 1.55 ns (7.75 periods) earlier, and its code moved by 1 or 2 at
4 of 6 positions. Each move comes from a trial whose two decisions alternate (the latch's memory
band, where the last read's phase decides the trial): sample 1 S at -5 read 1, 0 before and 1, 1
after; sample 2 D_e at 10 read 1, 0 / 0, 1, E_e at 8 0, 1 / 1, 0, S at 0 0, 1 / 1, 0 (before /
after); no trial outside such a band changed. The residuals there stay within 2.02 mV (S at -1,
sample 2: 1.4 of its trim steps, the band's width); residual_mv 2.021 / 2.022 against 2.021 / 1.846.
search_alternating (sign-sign trials included) 1 / 7 -> 0 / 5, signsign_moved 2 / 2 -> 1 / 1,
replica_cm_err_mv (read at the end of pair 1's cal-high, now earlier) 2.555 / 1.086 -> 1.657 /
1.770 at tt 0 C, 0.224 / 3.802 -> 0.224 / 3.943 at slow.

The waits save 2.2 / 3.0 ns at tt 0 C (TAP_SETTLE -1.55 ns, SETTLE_OP +0.2 ns, one sign-sign
trial fewer and a shorter last ramp on these samples) and 0.8 / 0.4 ns at slow 100 C (-0.65 +
0.45 ns, 10 ps at mon's wait), -6 to -10 % and -1 to -2 % of sim ns.

A larger largest step (CRESTRX_OFFSET_TMAX, on the after bench): 8 ps failed at tt 0 C sample 1,
"doAnalyses: TRAN: Timestep too small; time = 9.27687e-09, timestep = 1e-23: trouble with
xmon4.xq2n" (mon4's HBT, on S); 7 ps failed the same sample the same way at 7.0769 ns (xmon4.xq2n
again). Each went on to the bench's retry at 2 ps under Sparse, which was stopped; the other
runs of the trial (8 ps sample 2; 7 ps sample 2 and slow 100 C and tt 100 C) were stopped unfinished
before any result. So the step stays 6 ps: a cap above it fails on mon's HBTs, and a failed run
costs its failed part plus a whole run again at 2 ps under Sparse (at 2 ps a run took 754 and 933
CPU s at tt 0 C on the earlier cells, above).

Cost of the 30 runs of the rows (10 samples each at tt 0 C, tt 100 C, slow 100 C), about 10 x the
sum of the three means under this load: after, 10 x (530.6 + 504.8 + 593.5) s = 271 CPU
minutes (tt 0 C, tt 100 C, slow 100 C means); before, 10 x (642.1 + 611 + 686.2) s = 323 CPU
minutes, its tt 100 C not run and taken at tt 0 C's after / before ratio (0.826): -16 %. The CPU
seconds fell by 13 to 20 % a run where the sim ns fell by 1 to 10 %, so part of that is the
machine's load, which changed between the runs; by sim ns the waits save about 6 % of the
30 runs. tt 100 C after: pair 1 residuals D_e 2.38 / 1.27, E_e 1.75 / 0.22, S 1.04 / -0.41 mV
(samples 1 / 2), search_alternating 1 / 7, mon_in_band 0 / 2. The 150 CPU minutes in CI (8 ngspice at once,
CPU about 1.7 times its idle figure) are not reached: what is left is the 4.35 ns before the
search (the thermal settling), the search and confirming period (about 6.4 ns), the ramps and
the cost a simulated ns at the 6 ps cap (17 to 18 CPU s under this load).
Not run: the fast corner (no row reads the bench there; its waits, 1.45 / 0.95 ns, are from the
cal gates bench only); the 30 runs themselves.

**Later (2026-12-21): where a run's time goes, and the pauses.** A tt 0 °C run of the
bench then (sample 1, commit 5b34b80's cells, 4 ps, trapezoidal rule, KLU; its CI deck rerun
by hand with `rusage all` added, 10:06 to 10:16 UTC, beside four other ngspice): 566 s of
analysis, of which the transient 458 s; 9,974 time points over 31.55 ns (3.16 ps on average
against the 4 ps cap), 41,709 iterations (4.2 a point), the device load 388 s (9.3 ms an
iteration: 733 PSP MOS, 204 HBTs and the kit's resistors), the matrix factor 34 s and solve 10 s.
The other 108 s were the roughly 160 pauses: a scratch deck with 10 pauses in 2 ns took 9 to
12 s more than without (about 1 s a `resume`; `perf`: the PSP model's setup_model and
setup_instance 12 % of its samples). The monitors are a third of the devices (three of 46 MOS
and 34 HBTs each) and were 1.4 times a run at 2 ps (above). A loop beside one uninterrupted
transient (branch nc, not in this tree: docs/notes/offset-bench-resume-trapezoidal.md) gave the
same figures and took the 30 runs of its CI rehearsal to 300 CPU minutes against the pausing
loop's 346, but failed one run's decision check. What a run still costs at this step is the transient itself, about 14.5 CPU s a simulated ns alone and 31 to
41 ns a run: the 30 runs stay above 150 CPU minutes (about 250 even without load) unless a run
simulates less time or fewer devices.

**Later (2026-12-22): mon's capture chain out of the deck, the loop beside one transient.** Each
first latch keeps mon's latches A and B as its load (docs/notes/offset-bench-mon-input-stage.md),
the confirming period and mon's read left with the rest of mon (mon's check over the short is
the lane bench's), the search starts right after the cal gates' settling, SETTLE_FINE is 0.2 ns,
the loop runs beside one uninterrupted transient (benches/offset/offset_ctl.py) and the largest
step is 5 ps at tt 0 °C and 6 ps at tt 100 °C and slow 100 °C (docs/notes/
offset-bench-larger-step.md). The rows' 30 runs: 62.0 CPU minutes on this 8-vCPU machine with 4
at once; side by side with the bench before, 0.44 of its CPU seconds, about 153 to 168 CPU minutes
in CI by that ratio (docs/calibration.md, docs/attempts/ci_budget-4.md).
