# handover: wrong samples at tt and slow on the merged cells (tap_sel's cascoded tails)

**What failed.** `python3 benches/blocks/handover.py --corner tt` and `--corner slow` (2026-12-20,
schematic, the merged cells with tap_sel's cascoded tails): wrong_data_sel = 8 / 10 and
wrong_tap_sel = 11 / 11 of 55 samples at tt / slow (0 required); D_e's own decisions outside its
short 0 wrong. The hand-over's timing is where it was: handover_margin_on_ps 942.4 / 1769.6,
handover_margin_off_ps 1030.4 / 1603.6 (929 / 1744 and 1038 / 1620 on the cells before the merge,
cells/lat_in1.sch). The wrong samples (tt) are decisions of 9.9 to 14.3 ns, while S is selected
and D_e is shorted: both selectors followed D_e's shorted q (stuck at 1) although S's q was right,
and their outputs were only +-8 mV at 5.7 ns, +-15 mV at 10 ns and +-40 mV at 16 ns, against the
+-260 mV tap_sel gives in dfe_loop (vt1): the selected pair carries a few per cent of its tail.

**Cause, as far as found: the bench's start (uic), not the cell.** tap_sel's cascode gate vcg is a
divider from vcc (RG1 / RG2, rhigh 0.5 x 53 / 94 um, about 92 kohm together) on CG (cap_cmim
12 x 12 um, 0.22 pF) and the cascodes' gates: an estimated time constant of 20 to 45 ns. The bench
starts with uic (supplies ramped over 1 ns), so vcg starts at 0. A scratch deck (tap_sel alone,
its inputs +-0.25 V, sel low, uic and the same 1 ns ramps, tt; /tmp/h9-checks/tsq, 2026-12-20):
vcg 0.41 V at 7 ns and the output 0.02 mV. The lane and dfe_loop solve vcg in their operating
points and do not see it.

**Tried.** `.ic v(X.vcg)={0.6395*vcc}` on every tap_sel of the handover deck: no effect (the
rerun's figures equal the first run's to the last digit; in the scratch deck vcg with the .ic was
the same 0.41 V at 7 ns): under uic the node's .ic did not hold on this cell. Not kept.
A B-source hold in the scratch deck, `i = 1e-2*(v(vcg)-1.5988)*(1-u(time-1n))` (as the lane's
start.hold_lines): vcg 1.617 V at 7 ns, but the output only 31.8 mV against 130.1 mV in the same deck's `op` with DC
supplies (vcg 1.598 V there), so another slow node of the cell under uic (the mirror's or the
cascodes' nodes) remains; not found.

**Fix.** Open: the hand-over bench needs a start that brings tap_sel to its operating point before
T_POS (an `op` solved first and held, as the lane's start does, or a hold on every slow node found);
then the rerun at tt and slow, and with --pos 3. Not made in the time of this run; the hand-over
figures in cells/lat_in1.sch and spice/spare_dec.sp were not changed (the margins moved by at most
26 ps, the wrong samples are from the bench's start).
