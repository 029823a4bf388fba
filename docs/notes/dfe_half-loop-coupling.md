# dfe_half drawn: the tap-1 loop 20 to 30 ps slower on the extraction, and why

Runs: `signoff sim signoff/crestrx_dfe.toml dfe_loop --corner C` (2026-12-21) on the drawings of
dfe_half (extracted, capacitance only, parallel fingers merged), against the same bench on this
tree's schematic (a scratch copy of the configuration without dfe_half's layout): tap1_loop_ps
on the schematic 66.6 at tt, 52.0 at fast.

1. **First drawing** (the cells' bottoms on one line, so a short cell's pins rose 25 to 50 um
   on Metal4 to the channel): 84.3 ps at fast. The wiring put 24 fF on each of the data latch's
   q, 31 on the summer's output s, 18 on the latch input ld, 15 on t1 (the schematic's own wire
   estimates had been 5, 5, 2 and 5 fF). Fix: the cells hang from one top line, where their
   signal pins are (q 18, s 21, ld 12, t1 10 fF): 75.3 ps at fast, 96.0 at tt, 100 at slow
   (there it never settled within the UI).
2. **A guess that was wrong**: the channel's fast tracks were in loop order, so that tap_sel's
   output t1_n (0.5 Vpp) ran beside the summer's output s_p; the summer output overshot more
   than on the schematic. The small-swing nets were moved to the tracks nearest the row and the
   large-swing ones 5 um further (s_p's coupling to t1 went to nothing): 96.2 ps at tt, 75.2 at
   fast, 100 at slow. No change: the coupling was not the cause.
3. **The cause**: the edge times against D_o's clock at tt (50 % of each step; schematic /
   extracted): D_o's q 59 / 78 ps, t1 67 / 82, s 78 / 92, D_e's latch input 85 / 98. Nearly all
   of the loss is D_o's clock-to-q, 15 to 19 ps: the latch's q carries its load resistor's RC
   through tracking and regeneration, and the drawing added about 15 fF to q (the latch cell's own
   q wiring about 8.6 fF, the block's columns and tracks to L2 the rest, and 2.9 fF between q_p
   and q_n, which their opposite swings double), on top of the lane-level 5 fF the bench keeps
   for the route to the other half. The stages after it lost 3 to 5 ps each.
4. **Fix so far**: q on the two tracks nearest the row, 3 um apart, with tap_sel's t1 sharing
   those tracks over its own span: q 15 / 17 fF (p / n), t1 8 / 11 fF. Its figures are in
   docs/attempts/tap1_loop-6.md (from the CI rehearsal of this tree). What is left is the latch itself: a shorter q inside the cell
   (its pins, now at the cell's middle, beside the collectors) or a latch sized for the drawn
   load; both are changes to the leaf cells before the block is drawn again.
