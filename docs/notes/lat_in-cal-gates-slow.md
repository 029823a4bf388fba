# lat_in1 / lat_in: the cal gates crept to their final values for nanoseconds

**What failed.** The review of 2026-12-20 (schematic, tt) measured lat_in1's series gate sa
after cal fell at 1.56 V 2 ns later, 1.38 V at 5 ns, 1.31 V at 10 ns (final 1.30 V), and the short's
gate sc after cal rose at 1.73 / 1.46 / 1.37 V (final 1.35 V), while the cell's comment claimed the
series switches on 648 ps after cal fell (a crossing of 0.76 vcc, not the settled value). The offset
bench searches 3 - 9 ns after cal rises and ramps 1.6 - 5 ns after it falls, so it measured with the
switches still moving. lat_in (the spare's) has the same drive.

**Cause (scratch runs of benches/blocks/latin1_cal.sp at tt, 2026-12-20, schematic).** Two, in
series:
- The gate rail vg: a rhigh divider of about 25 kohm Thevenin (25 uA) held by CG (about 55 fF).
  When sa or sc is pulled from vcc to vg, the series switches' (or the short's) gate charge, about
  30 fC, is dumped on it: vg rose 0.36 V when cal rose (sc to vg) and 0.44 - 0.48 V when it fell (sa
  to vg), and recovered with about 2.5 ns (25 kohm x about 100 fF). sa and sc followed vg: at 6 ns,
  1 ns after cal fell, sa was 1.78 V with vg at 1.73 V.
- The pull-down devices MPD / MPDC (hv PMOS 1u / 0.4u, body at vcc) finish the pull-down with about
  1.2 V of source-body bias and so little overdrive that they end in sub-threshold: with vg held
  by a 50 um^2 to 400 um^2 lv MOS capacitor (vg's rise 100 mV to 16 mV) sa was still not within
  10 mV of vg 4 ns after cal fell.
A larger hold capacitor alone needs about 3 pF (30 fC in 10 mV), and vg would then start up with
25 kohm x 3 pF = 75 ns; a stiffer divider alone needs hundreds of uA, and the capacitor's
recovery time does not shrink with both (R C ln(Q / (C x 10 mV))).

**Fix (cells/lat_in1.sch, cells/lat_in.sch).**
- vg from an npn13G2 emitter follower QF (Nx=4) with RE (rhigh 1u x 9.6u, about 100 uA) to vss;
  its base from a divider R1 - QD1 - R2 - QD2 (two diode-connected npn13G2, Nx=1, about 25 uA), whose
  two diodes make vm = k vcc + VBE (1 - 2k) with k about 0.55 (a small VBE term) and QD1's VBE
  cancels QF's: vg 1.302 / 1.243 / 1.367 V, vcc - vg 1.198 / 1.132 / 1.258 V tt / slow / fast (the
  divider's 0.52 vcc gave 1.20 / 1.14 / 1.26 V). The dumped charge is taken by RE and QF: vg is back
  within a few mV in about 0.3 ns.
- MPD / MPDC (lat_in: MPDA / MPDB / MPDC) have their n-well on their source (sa, sb, sc), so they
  keep about 0.6 V of overdrive; sized 2u / 1.5u in lat_in1 (2.5u / 2.5u in lat_in), MPU / MPUC 1.5u.
  In lat_in1 the hand-over order needs MPU stronger than MPDC and MPUC stronger than MPD: at 3u /
  3u MPDC closed the short before the series switches opened (50 % points 1350 / 1384 ps at tt).
- The short's gate resistor RSC (rhigh 0.5u x 385u, about 1 Mohm vcc -> sc) is gone: it put about
  18 fF on sc and delayed sc's settling by about 400 ps (calgates at tt: lat_in1's sc 2335 against
  1865 ps after cal rises, lat_in's 1425 against 761 ps with MPDC 1.5u). It had been added for
  dfe_loop's partitioned start, whose failure a nodeset of sc at vcc mends
  (docs/notes/dfe_loop-start-cal-short.md). The lane's start on these cells (python3
  benches/lane/lane.py --op-check C, 2026-12-20) converged in every partition and held the whole
  lane through 0.5 ns at tt, slow and fast (lane_start_converged 1, lane_held_start 1).
- Static current: 121 uA a cell from vcc at tt (was 25 uA): 5 cells x 96 uA x 2.5 V = 1.2 mW, about
  0.12 pJ/bit at 10 Gb/s (the lane's 13.31 pJ/bit of the review, against 15).

**Figures (python3 benches/blocks/calgates.py --cell lat_in1|lat_in --corner tt|slow|fast,
2026-12-20, schematic; from the cal edge to the last instant the gate is more than 10 mV off its
final value), tt / slow / fast:**
- lat_in1, after cal falls: sa 1001 / 1353 / 788 ps, sc 772 / 1139 / 588 ps (was sa not within
  10 mV at 10 ns). After cal rises, the late short by design: sa 1667 / 2779 / 1033 ps, sc 1865 /
  2728 / 1281 ps; from each gate's own halfway crossing 192 - 730 ps at every corner.
- lat_in: sa (sb) 610 / 1066 / 437 ps after cal rises and 917 / 1494 / 676 ps after it falls; sc
  880 / 1262 / 646 and 691 / 1155 / 501 ps.
- The order: lat_in1 series off / short on (0.76 vcc) 1304 / 1412, 2185 / 2333, 841 / 929 ps after
  cal rises; short off / series on 268 / 497, 408 / 687, 189 / 386 ps after it falls.
- Hand-over (python3 benches/blocks/handover.py --corner C, the repaired bench:
  docs/notes/handover-port-lists-rot.md): into D_e, margins 929 / 1744 / 655 ps taking S and
  1038 / 1620 / 681 ps giving it back (the earlier cells: 933 / 1550 / 660 and 837 / 1419 / 480),
  0 wrong samples of 55 at data_sel e and tap_sel o at each corner; sel_de 368 / 489 / 289 ps after
  cal0 rises with one and2_2 (spice/spare_dec.sp). Into E_e (--pos 3): 0 wrong samples of 55 at data_sel e and tap_sel o and 0 wrong decisions of D_e while E_e's lat_in1 shorts on summer e, E_e's shorted decisions from 1452 / 2455 / 1049 ps after cal2 rises to 651 / 1055 / 449 ps after it falls (tt / slow / fast).
- Largest lv MOS terminal voltage over both edges: lat_in1 1.238 / 1.184 / 1.305 V, lat_in 1.263 /
  1.209 / 1.313 V.

**Still open.**
- Within 1 ns of the cal edge at slow: not met (lat_in1 sa 1353 ps, sc 1139 ps after cal falls;
  lat_in 1066 - 1494 ps). About half of it is the level shifter's own delay (gc, gcb: 780 ps at slow
  after cal falls) before the gate starts to move; a faster shifter (stronger pull-downs or weaker
  cross-coupled loads) was not tried in this change.
- lat_in1's short comes 929 ps after cal rises at fast, 71 ps earlier than the 1.0 ns of the
  hand-over's order (was 1048 ps); the hand-over bench's margins at fast are above.
- spare_dec's truth table on one and2_2 a select (tools/rundeck.sh benches/blocks/spare_dec_tt.sp
  tt): 0 wrong outputs of 352.
- Not rerun on these cells: latin_sw (the switches and their summer-node capacitance are
  unchanged; vcc - vg moved by at most 8 mV), az_sweep, the offset bench (its waits after the cal
  edges can follow the figures above; its CAL_LATE comment and docs/calibration.md still quote
  latin1_cal's earlier crossings), the lane's transient, dfe_loop.
