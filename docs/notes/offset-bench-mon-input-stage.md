# offset bench: mon's input stage as the first latches' load, and the samples' mismatch draws

Two things failed while mon's capture chain was taken out of the offset bench's deck
(benches/offset/offset.py, 2026-12-22; each first latch keeps mon's input stage as its load).

**1. Latch B with its clock held static stopped the run.** mon's latch A (cells/mon.sch) drives
latch B's data pair, so the load a first latch sees is A with B behind it. With c2 static (B
holding: c2_p at vcc − 1.00 V, c2_n at vcc − 1.24 V) both tt 0 °C runs of samples 1 and 2 stopped
at once: "Timestep too small; time = 4.71232e-10 ... trouble with xmi4.xqbc2" (6 ps, KLU, Gear;
signoff sim, build/signoff/offset_v1_tt0). Cause: with B's clock pair static one of its emitter
nodes (be while B holds, bh while it is transparent) has no current path at all; in the lane c2
switches every 200 ps and each node is driven half the time. Fix: B is clocked by c2 as in the
lane (demux8's buffered first-divider phase, 2.5 GHz, timed after ckb as benches/blocks/mon_tb.sp
times it), at its mid level until its first crossing after the 5 GHz clock starts. (The same
failure at the same time remained at 6 ps with B clocked and with B left out, where it named
latch A's xmi4.xqac2: that is the step, docs/notes/offset-bench-larger-step.md.)

**2. The same seed gave other chips.** The first runs without mon's later stages (4 ps, tt 0 °C
samples 1 and 2 with the headers of signoff's runs, offset.py by hand, 2026-12-22) found the codes
D_e / E_e / S 8 / −1 / 5 and 0 / −1 / −12, untrimmed D_e −10.35 and −0.13 mV, where the bench with
mon (commit d848d0e, signoff sim the same day) found −10 / 9 / −5 and 12 / 8 / 0, +10.70 and
−15.26 mV. Cause: the kit's
mismatch sections draw a gauss() for each statistical parameter of each device as ngspice
expands the netlist, in the netlist's order; the two kit inverters that drove ck125 and ckl came
before clk_buf and the half, and mon0's and mon2's later stages and output inverters came before
mon2's and mon4's input stages, so every later device drew other numbers. Fix: the two inverters
stay at their place with static inputs (offset.draw_keepers, 4 MOS), and a subckt of resistors of
1 Gohm whose values are 1e9 + 0 × (a sum of agauss() terms) takes the draws of mon's later
stages (offset.mismatch_draws_subckt: MON_REST_DRAWS = 1135 on these cells, counted with a probe
of one agauss() a resistor in ngspice's expanded listing). Check: ngspice's `listing e` of the new
deck and of the deck of commit d848d0e, tt 0 °C sample 1's header: every device common to both
has the same drawn values, and every device of mon0's, mon2's and mon4's input stages the values
it had in mon (57 expanded lines each). A change of mon.sch or of the kit's mismatch models
changes the count; the samples are then other chips, as with any change of the cells.
