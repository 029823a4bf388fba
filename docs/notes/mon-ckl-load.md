# The monitors' clock load on ckl made the slow lane lose bits in deser4's output register

What failed: the lane bench at slow (`signoff sim signoff/crestrx.toml lane --corner slow --out
build/signoff/lane_mon_slow`, schematic, 412 bits, trained codes, 2026-12-20, work tree on top of
commit b3f28cc with the monitors of docs/notes/mon-capture-corner.md) lost 9 of 288 bits (eye
104.95 mVppd, 0.995 UI: the slicers were not the cause). 8 of the 9 errors were in q0 of a deser4
(d0, d2, d5, d6, d7; d14 once), spread over the words: the output register's oldest bit, loaded
on ckl's rising edge. tt (same tree) lost none of 288.

Cause: deser4's output register loads on ckl's rising edge 39 ps before the shift register's next
update at slow (benches/blocks/deserlean_tb.sp, docs/notes/deser4-lean-ckl-chain-late.md). Each
monitor put deser4's own clock load on ckl and ck125 (a local inverter N 0.3 / P 0.6 um and two
transmission gates, about 2.2 um of gate on each), five monitors about 11 um on ckl against the
eight deser4's 56 um: ckl rose later and its race with the shift register was lost now and then.
Not measured on its own (the lane bench does not save ckl or ck125); inferred from where the
errors fall. benches/blocks/mon_chain.sp at slow (clk_buf to d with the five monitors, the same
monitors) lost bits in d too: 23 of 256, by word 12, 0, 0, 0, 1, 2, 4, 4 (the first word read
9.2 ns after its start from zero); 0 of 192 at tt and fast.

A fix tried (not in this tree; docs/notes/mon-capture-corner.patch): each monitor takes ck125 and ckl through two local inverters, the first at the
kit's minimum (N 0.15 / P 0.3 um), so each carries 0.45 um of gate a monitor (2.25 um for five).
mon_tb: 0 capture errors at tt, slow and fast, ckl to mon 284 / 407 / 207 ps. But mon_chain at
slow on it: d clean after its first word, the monitors wrong in 5 of 8 words (even) and 2 of 8
(odd): their output register, clocked about 180 ps later, loses the race with their shift
register, so the claim that both registers keep deser4's order does not hold at slow. Its lane
runs were stopped before they ended. Open: see docs/notes/mon-capture-corner.md.
