# dfe_sum's it2p track and the kit's M2.e

**What failed.** In dfe_sum (layout/dfe_half.tcl, `draw_dfe_sum`) the Metal2 track of it2p ran
0.22 um above the Metal2 emitter pads of QM1, QM2, Q2A1 and Q2A2 (1.85 um wide, their top at
y 29.48 in the cell), side by side for 1.2 to 1.85 um at each. That meets M2.b (0.21 um) but not
M2.e: 0.24 um between Metal2 lines where one is wider than 0.39 um and the parallel run is more
than 1.0 um (the kit's rule table, libs.tech/klayout/tech/drc/docs/main_rules.md, 5.17). Four
places, at y 52.59 and x 182.4, 188.7, 195.4 and 201.8 um in dfe_half's own frame.

**Why signoff's drc passed it.** The kit's deck writes Mn.e and Mn.f
(rule_decks/beol/5_17_metaln.drc; M1.e and M1.f alike in 5_16_metal1.drc) as a two-layer
separation between the metal and its own wide part (`met_lay.sep(met_lay.sized(-w).sized(w),
...)`). KLayout's two-layer separation gives no pair between polygons that overlap, and a wide
line always overlaps itself, so the deck reports no Mn.e or Mn.f on any drawing: on the old
drawing's dfe_sum, `separation_check` of Metal2 against its wide part gave 0 pairs where
`space_check` with the same 0.24 um and 1.0 um run gave the pair (scratch KLayout Python,
2026-12-24). The signoff command's drc item is the kit's deck, so its "no violation" does not
cover these rules.

**Fix.** The it2p track is drawn at y 29.75 to 30.15 (its stubs and its via2 up to the pin moved
with it): 0.27 um from the pads, and 0.75 um below track B. Nothing else moved. After the change,
on a scratch KLayout Python script that takes each rule as the table states it (a same-layer
space check of the given space and run, kept where one edge lies on the layer's part wider than
the given width: M1.e 0.22 / 0.3 um, M2.e to M5.e 0.24 / 0.39 um, Mn.f 0.6 / 10 um): no M1.e to
M5.e or M1.f to M5.f pair on dfe_half (make layout, 2026-12-24). The script is not committed.
`signoff run signoff/crestrx_dfe.toml --only drc,lvs,pex,faults`: drc, lvs (357 devices and 55
ports), pex (4,347 fF of wiring, as before to the fF) and the layout fault pass. A drawing that
puts a line closer than 0.24 um beside a wide one of the same metal is not caught by signoff.
