# handover.py: the hand-over bench stopped netlisting (port lists copied by hand)

**What failed.** `python3 benches/blocks/handover.py --corner tt` on the tree of commit 5b34b80
(2026-12-20) stopped in ngspice's netlist parse: "Too few parameters for subcircuit type
demux8" and the same for mon. The bench's deck wrote each block's instance line by hand, and
two blocks had gained ports since: demux8 its monitor clock buffers (mci, mcq, mck and their
bias pins ib37..ib39) and mon its stream-edge capture (ckb, mci, mck, ck125m, ckl and its own
bias pin in place of the old ck312 input). The lane (spice/crestrx_lane.sp) had been updated; the
bench's copies had not, so the hand-over figures in lat_in1's, tap_sel's and spare_dec's comments
could no longer be re-measured.

**Cause.** Port lists copied by hand into a second place: nothing ties the copy to the level
that defines the blocks' connections.

**Fix (benches/blocks/handover.py).** The deck no longer spells any IP block's instance line. A
helper (lane_blocks) reads spice/crestrx_lane.sp and spice/dfe_half.sp, takes the lane's own
instance lines of the blocks the bench uses (clk_buf, slicer_e x2, slicer_s, spare_dec, data_sel
x2, cm_replica x2, demux8, mon on D_e and on S) and the parts of each dfe_half it uses (lat_in1 of
D and E, slicer_d, tap_sel), and renames only the nets the bench drives itself: the lane's ports
by one table (LANE_PORTS: tap codes and trims at 0, spare_pos onto the step's sources, the
power-downs onto their ties, vss onto 0), dfe_half's ports through the half's instance line in
the lane, and four inner nets of each half by name (HALF_NETS). A port added to a block in the
lane reaches the bench without an edit; an inner net without a bench name stops the deck with
an error. The monitors' CMOS clocks ck125m and ckl are held low through 1 kohm (their words are
not read; their load on the latch outputs and demux8's monitor clock buffers is what the bench
needs). tests/test_calgates.py checks the helper on a small file (continuation lines, a missing
instance or subcircuit raises) and on the lane (demux8's and mon's present ports, the halves'
nets, no lane port left floating).

The bench's figures after the repair, on the cells of this tree: cells/lat_in1.sch's comment and
docs/notes/lat_in-cal-gates-slow.md.
