# tap1_loop (slow over 80 ps), attempt 1: the latches' neutralising dummies at Nx=1

**Row.** `tap1_loop` (locked, at most 80 ps at every corner): 68.4 / 85.3 / 53.5 ps tt / slow /
fast on c63699c's cells (docs/notes/dfe_loop-slow-over-limit.md).

**How the tail was found** (2026-12-19, slow, schematic, scratch decks in build/try/ of branch
dfe2, not sign-off figures). The held deck of the sign-off run
`signoff sim signoff/crestrx_dfe.toml dfe_loop --corner slow --out build/signoff/dfe1_slow`
(its loop.sp: the corner's real header, self-heating on, the start's 818 nodes held by `.ic`)
was rerun by hand (`ngspice -b loop.sp`) with 30 more nodes written (build/try/mkdiag.sh,
analysed by build/try/an.py with benches/dfe/loop_measure.py). Unchanged it gives 85.28 ps, the
sign-off figure to the digit (diag0). Around the decision at 1.029 ns (t0, D_o's clock crossing),
values relative to the window's end (t0 + 100 ps):
- lat_in1's gate rail vg moves by 0.2 mV at most: the large-resistor bias and XCG are not it.
  The switches' common gate sa is kicked by 15 mV at t0 + 10 ps (common mode) and drifts back
  over the window; it kicks both switches alike.
- The summer's output vse overshoots by itself: -54.0 mV at t0 + 45 ps against -47.0 at t0 + 100
  (a held decision settles at about -45). The tap pair's emitter it1p (tap_dac's output) rises
  94 mV from t0 + 15 to t0 + 70 ps as tap_sel e's output completes its swing: its capacitance is
  recharged through the pair's on device, an extra collector current in the step's direction
  (the slope at t0 + 50 ps, about 0.7 mV/ps into some 120 fF, is about 85 uA, 7 mV on the
  summer's 88 ohm: the overshoot seen). This is docs/notes/tap_dac-output-capacitance-settling.md's
  mechanism, larger here because tap_sel's output edge, set by D_o's regeneration, is slow
  (10 - 90 % over about 60 ps).
- D_e's latch input (vde, behind lat_in1) overshoots more and later than vse (-53.6 mV at
  t0 + 55 ps) and is the last to settle: D_e turns transparent at t0 and its output goes from the
  held +243 mV to the tracked -45 mV across the window. Its input pair's Cbc (Nx=1, d_p to q_n)
  and the neutralising dummy QN1 (Nx=2, d_p to q_p) leave a net Cbc of one Nx=1 device from each
  input to the output of the same sign: D_e's own output swing is fed back in phase into its
  input. E_e (slicer_e) and the spare S sit on summer e the same way.
- The trim steering pairs move e1/e2/et with the clock (et 300 mV at t0) but that is common mode;
  tap_sel's emitter ea settles to 1 % of the tap_sel swing; D_o's output crosses half its swing
  28 ps after t0.

**What was changed** (scratch only, build/try/cells_qn1.spice and build/try/cells_qn1/): QN1/QN2 of
cml_latch and of cml_latch_sel at Nx=1 instead of 2 (every latch of the deck), so that the dummy
cancels its latch's own input-pair Cbc exactly.

**The run.** The held slow deck above with those cells (build/try/diag_qn1, 2026-12-19 13:21 UTC,
schematic, about 7 minutes); `tools/rundeck.sh`'s recipe with those cells for
benches/blocks/latch_hyst.sp at tt and slow (build/try/hyst_qn1_tt, hyst_qn1_slow).

**The figure.** tap1_loop 72.5 ps at slow (rise 72.5, fall 70.6; step 88.6 mV, do_input 21.1 mV),
against 85.3. vde's overshoot fell from 6.5 to 3.5 mV. latch_hyst: hysteresis 4.39 mV tt,
6.39 mV slow (thresholds +-2.2 / +-3.2 mV), against -0.81 / +0.19 mV with Nx=2.

**Analysis.** The dummies are the larger part of the slow tail (13 of the 85 ps), but the Nx=2
over-neutralisation is what holds the latch's hysteresis under 1 mV
(docs/notes/cml_latch-hysteresis-kickback-and-heating.md: the in-phase kick from the latch's own
output cancels the next stage's kick and the hold pair's thermal memory). Rejected: the hysteresis
limit is broken by a factor of 4 to 6. Not committed.
