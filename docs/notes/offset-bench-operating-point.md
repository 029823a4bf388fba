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
