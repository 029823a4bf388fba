# handover: wrong samples at tt and slow on the merged cells (tap_sel's cascoded tails), and the start that mends them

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

**Fix: an operating-point start (benches/blocks/handover.py, operating_point).** The supplies,
the bias currents and the selectors' loads' currents are DC sources at their values from t = 0
and the transient has no `uic`. ngspice's own `op` of that deck found none (tt, 2026-12-21,
schematic: gmin stepping failed, NaN in every branch current, "Timestep too small; initial
timepoint: trouble with xckb.xqi1", the self-heating NaN that benches/lane/start.py describes).
So the bench solves the deck's `op` with the HBTs' self-heating off (start.no_selfheat_header,
one deck, no partitions needed: it converged after dynamic gmin stepping at tt) and the
transient holds every electrical node there (start.hold_lines) while it solves its own operating
point with self-heating on, released at t = 0, as the lane bench's start does. The step's timing
(T_POS, T_ON, T_OFF, T_END) is unchanged. In the start's op at tt (run
/tmp/h10-handover/p1tt, `python3 benches/blocks/handover.py --corner tt --out /tmp/h10-handover/p1tt`,
2026-12-21, schematic): every tap_sel's vcg 1.597 V (the scratch deck's DC 1.598 V), data_sel e's
output -257.3 mV, tap_sel o's -200.0 mV (a full swing, against +-8 mV 5.7 ns into the uic run).

**Figures with the fix (2026-12-21, schematic).** `python3 benches/blocks/handover.py --corner tt`
(run /tmp/h10-handover/p1tt): 55 samples, wrong_data_sel = 0, wrong_tap_sel = 0,
own_wrong_outside_short = 0; handover_margin_on_ps 920.4, handover_margin_off_ps 1035.8 (942.4 /
1030.4 under the uic start); 26 shorted decisions, sel_de 375.0 ps after cal's rise, both
selectors' selb 532.5 ps after it. `python3 benches/blocks/handover.py --corner tt --pos 3` (run
/tmp/h10-handover/p3tt): 55 samples, wrong_data_sel = 0, wrong_tap_sel = 0, d_e_wrong = 0; 26
shorted decisions of E_e. Each transient took about 10 minutes on the shared machine.
Not run: slow and fast (the run at slow, 10 / 11 wrong samples under the uic start, is open), so
the fix is shown at tt only. The hand-over figures in cells/lat_in1.sch and spice/spare_dec.sp
were not changed (the margins at tt moved by 22 and 5 ps).
