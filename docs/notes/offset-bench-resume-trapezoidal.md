# offset bench: the trapezoidal rule did not resume from the bench's pauses on the fix cells

What failed: on the cells with tap_sel's hv cascodes, the follower cal-gate rail of lat_in1 and
lat_in, the error slicers' dummy L2 and the 7-bit trim, every tt 0 °C run of the offset bench
stopped at 4.9504 ns ("Timestep too small ... trouble with node vvss#branch") in a clean-clone
rehearsal at 4 ps with the smooth bench clocks (docs/notes/offset-bench-trapezoidal-retries.md),
and again with the PULSE bench clocks at 4 ps under KLU (`signoff sim signoff/crestrx.toml
offset --corner tt --samples 2 --at temp=0 -j 2`, 2026-12-21 10:13 UTC, both samples: "trouble
with node n.xsp.xsw.xmpdc.nsg13_hv_pmos#GP", the gate of the spare's lat_in cal-short pass
device); the retries at 2 ps under Sparse stopped at 4.9502 ns.

Cause: the failure is at the resume, not at an instant of the waveform. 4.95 ns is the search's
first read: the transient runs uninterrupted from its start pause at 0.25 ns, pauses (`stop
when time > 4.95e-9`), and fails in the first step after `resume`. Scratch decks of tt 0 °C
sample 1 (its own header, mismatch and start, 4 ps, KLU, one thread; the bench's control cut to
two pauses, the first at time T and one at 5.4 ns), 2026-12-21:
- the trapezoidal rule, the pause at T = 4.86, 4.88, 4.90, 4.92, 4.94, 4.95, 4.96, 4.98, 5.00,
  5.04 and 5.10 ns: the resume failed at 4.88, 4.90, 4.92, 4.94, 4.95, 5.04 and 5.10 ns, each in
  its first step (T plus 0.4 ps), and ran on to 5.4 ns from the other four; no clock phase
  separates the two sets;
- the pause on a node's value instead of time (`stop when v(tn) > T`, tn a B-source equal to
  time in ns; no breakpoint at T): 4.92 and 4.95 resumed, 4.90 and 5.10 failed: not the stop's
  breakpoint;
- `.option itl4=60` (six times the iterations a time point): the same failures at 4.90, 4.92 and
  4.95 ns;
- 20 fF from each cal gate node of the three first latches to ground (sa, sb, sc): the failure
  moved to the follower's substrate node (xsp.xsw.xqf) at 4.90 and 4.92 ns;
- the HBT library with `temper` folded into a number (the only expression of the kit's models
  that ngspice re-evaluates at every job): the same failures, and the same cost a resume;
- Gear (`.option method=gear`): resumed at 4.90 and 4.95 ns, where the trapezoidal rule had
  failed.
A resume also costs: with 10 pauses in 2 ns a scratch deck took 9 to 12 s more analysis time
than without them (about 1 s a resume, the kit's PSP devices set up again; `perf`: PSP's
setup_model and setup_instance 12 % of the samples), and a whole tt run 108 of its 566 s
(about 160 pauses).

Fix: the offset bench integrates with Gear (benches/offset/offset.py GEAR; the trapezoidal rule
with CRESTRX_OFFSET_TRAP for design runs), the PULSE clocks and the 4 ps step kept. On these
cells tt 0 °C samples 1 and 2 then ran through (545 and 476 CPU s under a load of about 5 on 8
cores; residual 1.26 and 2.47 mV). On the cells before them (commit 5b34b80, the CI figures of
commit b37067f at hand) Gear against the trapezoidal rule, the same samples: the same codes, the
residuals 1.81 against 1.82 mV and 1.79 against 2.12 mV (within half a ramp step), E_e's memory
-4.38 against -4.38 mV and -3.82 against -3.11 mV (one ramp step), 497 and 582 CPU s against
622 and 742 in the CI run (a different load: no cost figure is drawn from that). Gear at 6 ps is
no cure for the continuous failures at mon4's HBT (docs/notes/offset-bench-trapezoidal-retries.md).

Tried after (the same day, branch nc, not in this tree): a control loop beside one
uninterrupted transient (benches/offset/offset_ctl.py there): ngspice's shared library calls
back at every accepted point with the saved vectors, the loop reads the decisions at the first
point past each read time (where `stop when time > t` had stopped), and sets the codes, cal, the
clock's enable and the summer input through EXTERNAL sources from that point on (a 10 ps edge
each); `stop when v(xdone) > 0.5` ends the run when the schedule is done. On tt 0 °C sample 1 of
these cells (its own header, mismatch and start, Gear, 4 ps, KLU, one thread, 2026-12-21 11:09
to 11:19 UTC, beside the 8 processes of a CI rehearsal): the same codes, trials and sign-sign
decisions as the pausing bench's run of that sample, residual_mv 1.263 against 1.264,
untrimmed_mv 12.23 against 12.23, every per-position untrimmed offset, trim step and memory
within 0.001 mV, sim_ns 31.15 against 31.15; 510.5 CPU s against 545.1 (the pausing run under a
load of about 5, this one of about 10). Its clean-clone rehearsal (commit cc9a098, 12:30 to 13:50
UTC) took 80.1 minutes and 548 CPU minutes (the pausing bench's 87.7 and 571), the 30 offset runs
300 CPU minutes against 346, and failed one run: at slow sample 10 the loop read a decision
within 10 mV of 0 (unresolved_decisions 2) at the first point after its read time, where the
bench's check interpolates the waveform at the read time, and the two signs differed
(decision_mismatch 1; the run exits non-zero). The pausing loop's stop put a point at the read
time, so its read and the check agree. The cure, reading the loop's decisions at the read time
from the last two points as the check does (branch nc, commit 54708d9), ran that sample through
by hand (its rehearsal's header and netlist, 13:58 to 14:05 UTC): residual_mv 2.166 as the
pausing bench's run of it, decision_mismatch 0, 388.7 CPU s; the 30 runs with it were not
rehearsed, so the pausing loop stays.
