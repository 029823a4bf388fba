# ci_budget, attempt 4: the offset bench without mon's capture chain, beside one transient

**Row.** `ci_budget` (the project's own, in signoff/pending): `.ci/run` on a clean clone in at
most 60 minutes and 360 CPU minutes on 8 cores, the offset bench's 30 runs in at most 150 CPU
minutes. Before this attempt the 30 offset runs took 346 CPU minutes (clean-clone rehearsal of
commit a4c17fe) and 379 (of commit 0e37317), 525 to 889 CPU s a run, beside 7 other runs on 8
cores.

**What was changed** (commits 1bd19cc, 586cc84, c973bca and ba4242e; docs/calibration.md, "The
bench without mon's capture chain"):
1. Fewer devices: mon's capture chain (latches C to E, the level shifter and the CMOS flip-flops
   of mon0, mon2 and mon4, their clocks c4, ck125, ckl and the logic's inverters) left the deck;
   each first latch keeps mon's latches A and B as its load, taken from the run's netlist, A on
   ckb and B on c2 as in the lane (B with c2 static stopped the run: its emitter nodes had no
   path, docs/notes/offset-bench-mon-input-stage.md). The kit's mismatch draws are kept device by
   device (two static kit inverters in place, a draw-taking subckt for mon's later stages), so a
   sample is the same chip. The confirming period and mon's read, which served only mon's check
   (now the lane bench's), left with it. 226 HBTs and 127 .ic lines in the start before, 160 and
   100 after. A 4 ns cost run side by side: 7.5 CPU s a simulated ns before, 4.7 after.
2. The smooth 5 GHz source (no kinks), and a larger largest step where every one of the rows'
   samples ran through at it: 5 ps at tt 0 °C, 6 ps at tt 100 °C and slow 100 °C (6 ps still
   stops tt 0 °C at 0.47 ns, at mon4's input stage: docs/notes/offset-bench-larger-step.md).
3. Less simulated time: the search right after the cal gates' settling (2.35 ns after the release
   at tt, 3.35 at slow, against 4.35: the thermal drift that the longer wait was for moved a
   first latch's input pair by at most 104 mK, 0.19 mV, over the cut, against 354 to 553 mK
   between the search and the ramps); each position's own smallest clocked step to start the
   shift ramp; SETTLE_FINE 0.5 -> 0.2 ns (at most 0.14 mV at a threshold within one step of its
   ramp's start). tt 0 °C sample 1: 28.55 -> 25.35 simulated ns (23.95 at 4 ps).
4. The control loop beside one uninterrupted transient (benches/offset/offset_ctl.py, ngspice's
   shared library: EXTERNAL sources, each read interpolated at its time between the accepted
   points around it, each change a ramp of one largest step, two largest steps after the read
   it answers, breakpoints at its ends; the process ends at the loop's last point). Against the
   pausing loop on the same bench (tt 0 °C samples 1 and 2, 4 ps): the same codes and
   decisions, pair 0's figures within 0.04 mV, pair 1's within 0.48 mV, 132.9 against 159.1 CPU s
   (not side by side).

**The runs.** Before / after figures of samples 1 and 2 at tt 0 °C and slow 100 °C:
docs/calibration.md (the same pair-0 codes but S's at slow sample 1, which is on its flip; every
difference over 0.5 mV a ramp's flip one step away or a decision at a code in a latch's memory
band). The rows' 30 runs on the final bench (`signoff sim signoff/crestrx.toml offset --corner
tt|slow --samples 10 -j 2 --at temp=0|100`, two of these at once, 2026-12-22 01:04 to 01:27 UTC,
schematic): every run through, residual_mv at most 4.26 mV, 62.0 CPU minutes on this 8-vCPU KVM
guest with 4 runs at once (97 to 168 CPU s a run). The same deck ran 1.6 times slower at one
moment than five minutes before on this machine, so cost is compared side by side: each sample's
before (commit d848d0e's bench) and after started together (offset.py by hand with signoff's
headers, 4 at once, 01:16 to 01:32 UTC): tt 0 °C sample 1 234.9 / 104.6, tt 100 °C sample 1
275.4 / 134.4, slow 100 °C sample 1 319.8 / 128.0, sample 2 222.8 / 98.6 CPU s; after / before
0.44 over the four. Earlier pairs on the bench at 4 ps everywhere (c973bca, 00:53 to 01:06):
0.44, 0.51, 0.50, 0.66 (tt 0 °C samples 1, 2, slow 1, 2).

**Figure.** Projected before the CI run: the 30 runs at about 0.44 of the bench before, so about
153 to 168 CPU minutes in CI at the 346 to 379 its 30 runs took there (the ratio measured with 4
runs at once, CI runs 8; the pause-free loop alone, measured both ways, gave 0.87 in CI, branch
nc, and 0.84 here).

In CI: the clean-clone rehearsal of commit b58c73e (`.ci/run` on a fresh clone with shared/
beside it and an empty HOME, 2026-12-22 01:38 to 02:04 UTC, 8 cores, both configurations side by
side, at most 8 processes at once) took 26.2 minutes of wall time and 174 CPU minutes (user and
system, the shell's `times`), exit 0; the offset bench's 30 runs 58.2 CPU minutes by their own
cpu_s (93 to 151 CPU s a run, at most 152 s of wall time a run), every run through without a
retry, residual_mv at most 3.105 mV at tt and 4.258 at slow. That is within the 150 and the
whole run within its 60 minutes and 360 CPU minutes. The projection's 153 to 168 did not
foresee the machine: in that run the lane bench's runs (the same circuit and transient as in
the rehearsals before) took 19.8 to 22.2 minutes against 51 to 62 there, so this machine ran
2.3 to 3 times as fast as in those rehearsals; at the rehearsals' speed the 30 runs would take
about 150 to 170. The flow and the two circuit faults are not in CI yet.

**Analysis.** What is left is the transient itself: 25 to 39 simulated ns a run at 4 to 5 CPU s
a simulated ns here (2 to 2.5 times that in CI), the design's own 600 PSP MOS (trim and tap DACs,
replica, switches) and 160 HBTs at a 5 or 6 ps step that the 5 GHz clock's edges hold. Of a tt
0 °C run's 25 ns, about 9 are the ramps (45 steps of 200 ps), 5.6 the search, 8.7 the cal gates'
settling after the cal edges (with their 0.15 ns margins) and 2 the sign-sign. Next, in order of
yield: (a) a 6 ps step at tt 0 °C, once the stop at mon4's input stage 20 ps after the clock's
second edge is understood (at 6 ps the tt 0 °C runs would cost about 0.8 of what they do; that
alone puts the 30 runs near 150); (b) the start's 13 partition decks in one process (the shared
library; the start takes 3 to 4 % of a run, mostly 13 ngspice start-ups and model parses);
(c) RAMP_PRE 2.0 -> 1.4 mV (a step fewer a ramp, about 3 %; the run of 0s before a flip on the way
up one decision shorter, which the memory figure reads); (d) the loop's Python callbacks (36
sources at every iteration; an estimated 2 %, not measured). Each changes what a run costs, not what it measures,
except (c), whose effect on memory_P_mv is to be measured first.
