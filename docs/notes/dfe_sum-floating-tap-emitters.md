# dfe_sum, tap_sel: floating emitters of pairs without current

**What failed.** The first lane had no operating point at the fast corner: the solver found the
matrix singular at the summer's tap emitters. With a tap code of 0 (or tap 2 parked) a tap pair's
emitter node has no DC path: the tap DAC's output cascodes are off, so the node hangs on two
base-emitter junctions that carry no current (Vce of those HBTs was seen anywhere from 0.02 to
0.36 V). tap_sel's deselected pair is the same kind of node (its tail switch is open).

**Cause.** A node held only by junctions at zero current and by the kit's gmin; at the fast corner
(lowest leakage, 0 C) that was not enough for the operating point.

**Fix.** A bleed on every such emitter: rhigh w=0.5u l=40u (about 110 kohm, 14 - 16 uA at the
emitters' 1.6 - 1.8 V) from each of dfe_sum's four tap emitters (it1p, it1n, it2p, it2n) and from
each of tap_sel's two pair emitters to vss. In dfe_sum the bleeds of pair A and pair B of a tap are
equal and their pairs are crossed, so their differential effect cancels (only the summer's common
mode moves, by about 4 x 15 uA x 88 ohm / 2 = 2.6 mV); tap_sel's off pair steers its 15 uA by its
inputs, about 4 mV at the output (1.7 % of the swing). The tap DAC's outputs, parked or at code 0,
sit on these emitters and so have the same DC path. rhigh rather than rppd: about 80 squares
instead of 420 for the same current, and only a DC path is asked of it.
Checked: the dfe_loop bench's operating point with half o's taps at code 0
(its four tap emitters on bleeds only) converges (benches/dfe/dfe_loop.sp).
