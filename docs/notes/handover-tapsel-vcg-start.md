# handover: wrong samples at tt from tap_sel's cascode gate starting at 0 under uic

**What failed.** `python3 benches/blocks/handover.py --corner tt` (2026-12-20 23:49 - 00:04 UTC,
schematic, the merged cells with tap_sel's cascoded tails): wrong_data_sel = 8 and wrong_tap_sel = 11
of 55 samples (0 required), with the hand-over's timing where it was (handover_margin_on_ps 942.4,
handover_margin_off_ps 1030.4; 929 / 1038 on the cells before the merge). The wrong samples are
the decisions of 9.9 to 14.3 ns, while S is selected and D_e is shorted: both selectors followed
D_e's shorted q (stuck at 1) although S's q was right, and their outputs were only +-8 mV at
5.7 ns, +-15 mV at 10 ns and +-40 mV at 16 ns, against the +-260 mV tap_sel gives in dfe_loop
(vt1). A selector whose selected pair carries a few per cent of its tail current cannot hold the
other pair out.

**Cause.** The bench's start, not the cell. tap_sel's cascode gate vcg is a divider from vcc
(RG1 / RG2, rhigh 0.5 x 53 / 94 um, about 92 kohm together) on CG (cap_cmim 12 x 12 um, 0.22 pF)
and the cascodes' gates: an estimated time constant of 20 to 45 ns. The bench starts with uic
(supplies ramped over 1 ns), so vcg starts at 0 and is still below the hv cascodes' threshold
through the 18 ns run. The lane and dfe_loop solve vcg in their operating points and do not see it.

**Fix (the bench's start only; no cell changed).** benches/blocks/handover.py sets `.ic
v(X.vcg)={0.6395*vcc}` (RG2 / (RG1 + RG2)) for every tap_sel instance of the deck (data_sel e / o,
tap_sel e / o), found by cell name; a deck without a tap_sel raises. Rerun at tt and slow with it:
see the figures in cells/lat_in1.sch's comment and the hand-over runs of this date.
