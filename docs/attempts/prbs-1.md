# prbs (every corner), attempt 1: the second-cut data path

**Row.** `prbs` (and `bits`, `eye_height`, `eye_width`): error-free PRBS7 through the channel
at tt, slow and fast on transistors. Before this attempt the first cut met them at tt only: at
slow it made 38 errors in 288 bits on the tt codes, and at fast its operating point did not
converge.

**What was changed** (commit 0f28584, all block-benched on the schematic):
- CTLE gain halved so that its largest output (0.231 V at fast, 800 mVppd at DC) stays in the
  summer's linear range; the summer degenerated (1.1 to 1.6 % off linear at +-0.25 V).
- dfe_half: a one-input lat_in1 on lv PMOS (11.8 fF at the summer node instead of 35 fF),
  bleeds on the tap emitters and tap_sel, a 15 uA tap LSB; tap1_loop 37.5 / 45.7 / 48.8 ps at
  fast / tt / slow (signoff sim crestrx_dfe dfe_loop, before the latch cells below changed).
- Latches: hysteresis -0.81 / +0.19 / -0.81 mV (tt / slow / fast, latch_hyst), level injected at
  the emitters (4.47 mV a step, 0.14 % to 214 mV at tt), cml_latch_sel reselection 0.26 to
  0.36 ns; make-before-break spare_dec.
- deser4 and wordclk as static flip-flops (0 errors in 1,248 bits at every corner).
- cm_replica x2 and mon x5 in the lane.

**The run.** `python3 benches/lane/lane.py --op-check CORNER` (the lane deck with `op`) and the
lane bench's two-step start, 2026-12-19, schematic.

**The figure.** No lane figure: the operating point did not converge at tt, slow or fast, and
the first step of the two-step start (the lane without the deserialiser) failed at tt too, so no
transient ran. The singular node moved with each change (tap_sel's off tail, cml_latch_sel's
unused clock tail, the trim DAC at code 0, the summer's tail node, clk_buf); a start from zero
(`uic`, with the AC-coupling and bias nodes held at their values) failed at its first time point
with a NaN in the HBT self-heating. With the second-cut latch cells the dfe_loop bench, the
model's block benches and the offset bench lost their operating points as well; with the
first-cut latch cells back they converged, but the lane still did not.

**Analysis.** Several new nodes have no DC path when their branch is off (tap_sel's off tail,
the unused clock pair of cml_latch_sel, the trim DAC's outputs at code 0); bleeds cured the
first two in isolation (rhigh, about 110 and 220 kohm) but not the lane. The latches of the two
halves form a loop with no defined DC state at a DC-balanced (AC-coupled) clock. The tree goes
back to the first cut so that the lane keeps running at tt; the next attempt adds one
second-cut block at a time to the first-cut lane, each checked with `make lane-op` and the
two-step start, starting with the static deserialiser (already in) and the bleeds.

**Bisect after the attempt** (2026-12-19, tt, the lane's first start step: the operating point
without the deserialiser, `preop_ic` of benches/lane/lane.py, hand codes; the first-cut tree with
one group of second-cut cells put back at a time):

| second-cut cells put back | first step |
|---|---|
| ctle | converges (29 s) |
| rx_pad | converges (34 s) |
| ctle and rx_pad | converges (27 s) |
| dfe_sum | converges (27 s) |
| tap_dac | fails (singular at data_sel o's tail resistor, xdso.xrta) |
| tap_sel, with or without bleeds on its tail switches | fails (the same node) |
| tap_dac, tap_sel, dfe_sum, ctle, rx_pad | fails (the same node) |
| cml_latch | fails (D_e's trim DAC, D_o's L2) |
| trim_dac | fails (xdso.xrta) |
| cml_latch, cml_latch_sel, trim_dac | fails (D_e's latches, the summer's tail) |

So the CTLE's gain plan, the pad's wire estimate and the summer's degeneration and bleeds can
go into the lane first; the tap DAC, the selector and the latch and trim cells each break the
first step on their own and are the next attempt's subject.

**The first cut at slow, after the attempt.** In the clean-clone CI run of 2026-12-19 the first
cut at slow (tt codes, clock delay 34 ps) made 36 errors in 256 bits with an open eye (74.9
mVppd, 0.573 UI) whose centre lay 84 ps before the even half's sampling edge. A design run
outside CI (200 bits of PRBS7, schematic, slow, the same codes, clock delay 164 ps; measured by
measure.lane_figures with 64 bits as its least count) gave 0 errors in 96 compared bits and an
eye of 207 mVppd, 0.936 UI at the summer outputs: at slow the first cut's misses come from the
untrained clock phase. 96 bits prove no error rate.
