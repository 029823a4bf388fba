# tap_sel: the deselected pair's lv tail sat above the 1.32 V rating

What failed: in every tap_sel and data_sel (cells/tap_sel.sch), the tail NMOS of the deselected
pair (MB at sel low, MA at sel high) had its drain at the off pair's emitter, about vcc - Vbe:
the review of 2026-12-20 measured Vdb 1.68-1.76 V (tt), 1.71 V (slow), 1.79-1.86 V (fast) and
Vgd 1.40 V at fast, at DC, over docs/architecture.md's 1.32 V for lv MOS. The lane's rating bench
(benches/lane/stress.py, bench "stress" of signoff/crestrx.toml) reads the same failure on the
committed cell before the fix: `lv_worst_v = 1.6652` at tt on xlane.xhe.xts.xmb, xlane.xdse.xmb,
xlane.xdso.xmb and xlane.xho.xts.xmb (|Vdb|; run on 2026-12-20 with the old tap_sel netlist in
place of the new one, SIGNOFF_* set by hand, schematic).

Cause: the off pair's switch (SWB) carries no current, so its tail resistor RtB drops nothing
and the mirror's drain rises to the off emitter. RtA/RtB were sized (0.54 V at 0.9 mA) only for
the selected pair; the comment's claim that the lv drains stay at or below 1.25 V held for that
pair alone.

Fix: an hv NMOS cascode under each tail resistor (MCA, MCB: sg13_hv_nmos 12 x 5 um, L 0.45 um),
its gate at vcg = 0.639 vcc from an rhigh divider (RG1 53 um / RG2 94 um, w 0.5 um: 400 kohm,
6 uA; CG 12 x 12 um cap_cmim on vcg). The hv device takes the off emitter's voltage; the lv
mirror's drain under it stops at vcg less an hv threshold. A gate at vdd was tried first: the hv
NMOS needs about 1 V of Vgs at 0.9 mA (its source at 0.18 V for 40 um at tt, 0.05 V at slow, an
op of the device alone), too little for the mirror below (the same as
docs/notes/cml_latch-tail-switch-headroom.md). The mirror's drain now sits about 0.4 to 0.7 V
(near the diode's 0.45 to 0.65 V), not at about 1.1 V: the tail fell to 0.80 mA at tt with the
old 8 : 1, so the mirror is 9 : 1; with L 1 um it read 0.858 / 0.897 / 0.936 mA (slow / tt /
fast), its drain voltage swinging 0.27 V over the corners, and at L 2 um (MA, MB, MD) 0.855 /
0.886 / 0.912 mA, inside the cell's 0.85 - 0.92 mA (the old cell: 0.857 / 0.891 / 0.925 mA).
The ib pin rises from 0.45 - 0.55 V to 0.52 - 0.65 V, inside the bias rule's 0.75 V.
SWA/SWB, MPI/MNI and the loads are unchanged, so selb's load and delay are unchanged.

Figures (2026-12-20, schematic):
- tap_sel alone, DC, 100 uA into ib, inputs static (build-only deck of the cell with
  tools/rundeck.sh, both sel states): the off mirror's drain 1.048 / 1.113 / 1.197 V (slow / tt /
  fast) and its worst lv pair is now a CMOS rail (vdd); the hv cascode's Vdb 1.72 / 1.77 / 1.86 V
  (rated 3.3 V). Tail (MA's drain current) 0.855 / 0.886 / 0.912 mA, the same in either state.
- tapsel_delay (tools/rundeck.sh benches/blocks/tapsel_delay.sp tt|slow), before / after:
  tt rise 6.053 / 6.050 ps, fall 5.212 / 5.210 ps; slow rise 7.320 / 7.320 ps, fall 6.532 /
  6.532 ps; swing 261 / 261 mV (tt), 272 / 272 mV (slow); supply 0.913 / 0.916 mA (tt), 0.877 /
  0.881 mA (slow), which includes the bleeds and, after, the divider's 6 uA.
- The lane (python3 benches/lane/stress.py --corner tt|slow|fast, held operating point, hand
  codes, spare_pos 0: every selector with pair A on and pair B off): lv_worst_v 1.2000 / 1.1400 /
  1.2600 V (tt / slow / fast), each a device across a CMOS rail (vdd); data_sel e's off mirror
  drain (xlane.xdse.cb) 1.079 / 1.027 / 1.173 V.
Not run with this change: the lane bench's transient, the dfe_loop bench and the hand-over bench
on the new cell (the hand-over deck, which then stopped on mon's old port list, builds its port
lists from the lane's level since: docs/notes/handover-port-lists-rot.md).
