# tap1_loop on the drawn half, attempt 5: quiet tracks apart from loud ones

**Row.** `tap1_loop` (at most 80 ps, every corner), on the extraction: 96.0 / 100 / 75.3 ps at
tt / slow / fast after attempt 4.

**What was changed** (commit 4ea0142): a guess from the overshoot: in the channel t1_n
(tap_sel's output, 0.5 Vpp) ran 1 um beside the summer's output s_p (an 84 mV step). The
small-swing nets (s, ld, le, in, the tap pairs' tails) took the tracks nearest the row and the
large-swing ones (t1, q, fb, io, t2, q2, fbs, the clocks) started 5 um further, fast tracks
1.5 um apart. In the extraction s_p's couplings to t1 went to nothing (its largest: s_n 2.9,
it2n 1.8, le_p 1.4, ld_p 1.3 fF).

**The runs** (`signoff sim signoff/crestrx_dfe.toml dfe_loop --corner C`, 2026-12-21,
extracted): tap1_loop_ps 96.2 tt, 100 slow (unsettled 5 of 6), 75.2 fast.

**Analysis.** No change: the coupling was not the cause. The 50 % edge times against D_o's clock
at tt (schematic / extracted) put the loss in D_o's clock-to-q: q at 59 / 78 ps, then t1 67 / 82,
s 78 / 92, D_e's latch input 85 / 98 (docs/notes/dfe_half-loop-coupling.md). The data latch's q
wiring is what to shorten.
