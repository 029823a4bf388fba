# offset bench: no operating point with a latch shorted at the replica's common mode

What failed: the operating point of a deck with cm_replica feeding lat_in whose cal was high (a
latch's inputs shorted at the replica's cm) did not converge (gmin and source stepping failed,
then the transient operating point ran for minutes); the same deck converged with cal low, and
with cal high when cm came from an ideal source behind 165 ohm. A second `op` after `alter`, and a
`dc` sweep's first point, start afresh and failed the same way. The first deck also needed
`.option rshunt=1e9` (1 Gohm from every node to ground) to converge at all.

Cause: not found in the time there was; the failing state is the diode-connected replica HBT and
the latch's input pair sharing the cm node while the solver starts from zero. The spare's L2 held
by a static clock (bistable) made a DC deck fail too.

Fix (benches): one operating point with cal low, then cal, codes and inputs changed by `alter` at
pauses of ONE transient (`stop when time > t` / `resume`), so the solver always continues from a
solution (benches/offset/offset.py, benches/blocks/replica_cm.sp); every latch of the DC offset
bench, the spare's L2 included, is held transparent. Open: the lane's own operating point with
cal high has not been tried.

Met again (07:35 UTC, after cml_latch, cml_latch_sel and trim_dac were re-netlisted): the offset
bench's own operating point failed at 100 °C, sample 1 (gmin and source stepping, then "Transient
op failed, timestep too small"), where the same seed had converged before. With `rshunt=1e8` it
converged (a scratch copy of that run's deck). In the next runs a 10 Mohm shunt
converged where 1 Gohm did not, and one run (100 °C, sample 2) converged only at the third value.
Fix (bench): offset.py starts with 10 Mohm on every node (at most 0.25 uA a node, under 0.1 mV on
the slicers' 250 ohm outputs) and repeats the run with 100 Mohm and then 1 Gohm when the operating
point fails, and says so in its output; a failed attempt costs about two minutes. Open: the cause
(which node starts the divergence) is not found.

Met again (2026-12-19, second-cut latch cells of c63699c): with the bench's one operating point
(self-heating on) the runs printed "The temperature limiting function received NaN", went
through gmin stepping to "Too many iterations without convergence" and the transient operating
point; 0 C sample 1 needed the second shunt value, and every attempt costs about two minutes.
Cause (today's finding for the whole tree, docs/notes/lane-partitioned-start.md): the kit's
HBTs self-heat, and ngspice repairs a NaN in a device's temperature only once a run; the off
HBTs of the latches, tail switches and trim DACs make more than one.
Fix (bench, benches/offset/offset.py): the start of benches/lane/start.py. A DC session with the
HBT library's self-heating off (`selft = 0` in copies of the kit's VBIC cards, the header's own
mismatch sections and seed) solves the bench's circuit in its t = 0 state, in nine partitions in
signal order (dfe_half and the two slicers flattened, with their hierarchical node names); the
bench's own run, with the real header (self-heating on), holds every node there by `.ic`
(thermal nodes at p x rth), solves its own operating point and releases them at t = 0; a 60 ns
settle at that state comes before pair 0. Every figure comes from that run. Seen while fixing:
- the whole deck with self-heating off converged in 9 of 10 samples at 0 C (sample 5 not) and
  not at all with a 100 Mohm shunt for sample 1; as one partition, dfe_half had no operating
  point at 0 C sample 5 nor at 100 C typical, and slicer_s none at 100 C in samples 1, 5 and 10.
  With the nine partitions all 20 starts (samples 1 to 10 at 0 and 100 C) converged, 4 to 6 s
  each (build/runs/starts, hand runs of the start alone on signoff's headers).
- the thermal nodes held at p x rth of the solution without self-heating are not the
  self-heated state: the electrothermal loop moves a latch's input pair by about 1 K (0 C sample
  2: E_e's output 1.2 mV off at 0.5 ns, settling with about 12 ns, 0.04 mV at 40 ns, 0.003 mV
  from 70 to 99 ns; a 100 ns hand run of the held deck). Hence the 60 ns settle, and the bench
  prints what is left of it over its last 10 ns (start_drift_mv, output-referred).
- the 1 Gohm shunt of the lane's deck is enough now: no retries with other shunt values.
- the same thermal settling follows every tap-code step: the summer's HBTs take a new current.
  With 1 ns after the step to -32/-32 (the bench as restored) the fixed-cm residuals of 0 C
  sample 2 read 0.4 to 0.6 mV off and replica_cm_err_mv 4.07 mV against 2.64 mV with 60 ns (hand
  runs on signoff's header). The bench now waits SETTLE_CODES = 60 ns after each tap-code step;
  in the lane the codes move slowly against this settling. With these settles a largest step of
  50 ps gave the figures of 20 ps within 0.02 mV in half the CPU time (100 ps did not: 3 mV off
  at -32/-32), so the transient runs at 50 ps.
