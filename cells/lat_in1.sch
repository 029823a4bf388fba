v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lat_in1: one-input switch network in front of a regular slicer latch (D_e, D_o, E_e, E_o).
Series switches: lv PMOS MSP/MSN (W 6u L 0.13u ng=2, body vcc) a_p/a_n -> out_p/out_n, gate sa.
On: sa = vg (about vcc - 1.2 V), so Vgs = -0.8 .. -1.1 V over the 2.1 - 2.45 V signal range; off: sa = vcc.
sa is driven by two hv PMOS: MPU (1.5u/0.4u, vcc -> sa, gate gc) and MPD (2u/0.4u, sa -> vg, gate gcb), both with
0 / vcc gates from the hv level shifter of cal (MLC1..MLC5, hv PMOS loads MLC3/MLC4 0.5u/0.4u), so the switch has
no static current and the rail only supplies gate charge. MPD's n-well (body) is tied to its source sa, not to vcc:
with the body at vcc its |Vth| under 1.2 V of source-body bias left little overdrive (about 0.2 V, an estimate) at the end,
and sa crept to vg in sub-threshold (the review of 2026-12-20, tt: 1.56 V 2 ns after cal fell, 1.38 at 5, 1.31 at 10,
final 1.30). The well is never below its p+ drain (vg <= sa <= vcc). Its capacitance to the substrate (not in the
model) adds to sa, not to the summer node.
Cal timing: the short comes late and goes at once (the spare's hand-over, make-before-break:
docs/notes/rotation-hand-over.md). gc's pull-down is a series pair of hv NMOS 6u/0.45u, MLC1 (gate cal)
over MLC5 (gate cald); cald is cal through two lv inverters MDP1/MDN1 and MDP2/MDN2 (1u / 0.5u, L 0.13u),
each output on a cap_cmim (CD1, CD2, 6.3 x 6.3 um, about 60 fF). gcb's pull-down MLC2 (hv NMOS 6u/0.45u)
takes calb straight, so on cal falling MLC1 opens and MLC2 flips the shifter back without the delay.
MPU / MPUC 1.5u with MPD 2u / MPDC 1.5u keep the order (the crossings below: series off before short on, short
off before series on, at every corner); with MPD and MPDC at 3u the short closed first at tt (a scratch run).
calgates (python3 benches/blocks/calgates.py --cell lat_in1 --corner C: benches/blocks/latin1_cal.sp, cal from
1 kohm, 6 fF on each output; 2026-12-20, schematic), tt / slow / fast:
series switches off (sa through 0.76 vcc) 1304 / 2185 / 841 ps and short on (sc) 1412 / 2333 / 929 ps after cal
rises; short off 268 / 408 / 189 ps and series on 497 / 687 / 386 ps after it falls.
Settling to within 10 mV of the final value, from the cal edge: after cal falls sa 1001 / 1353 / 788 ps and sc
772 / 1139 / 588 ps; after cal rises (the late short, by design) sa 1667 / 2779 / 1033 ps and sc 1865 / 2728 / 1281 ps.
From each gate's own halfway crossing to within 10 mV: sa 362 / 593 / 192 (rise) and 505 / 671 / 402 ps (fall), sc
454 / 397 / 353 and 504 / 730 / 399 ps. So within 1 ns of the edge that moves it at fast, at tt but for sa after cal falls (1001 ps, 1 ps
over); at slow 1.14 to 1.35 ns after cal falls: docs/notes/lat_in-cal-gates-slow.md.
Largest voltage across two terminals of any lv MOS over both cal edges (calgates, lv_mos_max_v) 1.238 / 1.184 /
1.305 V (fast: the short MCS1, gate to body).
The pull-downs are 6u: at 2u the series pair with 1.2 V gates did not flip gc against MLC3 within 4 ns at tt
(a scratch run of latin1_cal with the earlier 1u gate drivers).
Hand-over (benches/blocks/handover.py, D_e = this cell + slicer_d, the selectors' real loads; 2026-12-20,
schematic): tt / slow / fast, the first decision of the shorted D_e 1452 / 2455 / 1049 ps after cal rises, the last
one ending 651 / 855 / 449 ps after it falls; margins against the selectors 929 / 1744 / 655 ps taking S,
1038 / 1620 / 681 ps giving it back; 0 wrong samples of 55 at data_sel e and tap_sel o at each corner.
E_e (handover.py --pos 3), tt / slow / fast: 0 wrong samples of 55 at data_sel e and tap_sel o and 0 wrong
decisions of D_e while E_e's lat_in1 shorts on summer e; E_e's shorted decisions from 1452 / 2455 / 1049 ps after
cal2 rises to 651 / 1055 / 449 ps after it falls.
Gate rail vg: a follower. R1 (rhigh w=1u l=9.86u), QD1 (npn13G2 Nx=1, diode: vb -> vm), R2 (rhigh w=1u
l=11.84u) and QD2 (Nx=1, diode: vx -> vss) in series from vcc, about 25 uA; QF (npn13G2 Nx=4, collector vcc, base vb)
with RE (rhigh w=1u l=9.6u, about 100 uA) to vss drives vg. With the two diodes vm = k vcc + VBE (1 - 2k),
k = R2 / (R1 + R2) about 0.55, so the VBE term is small (0.1 x VBE) and QF's VBE cancels QD1's (the same current
density); vg (calgates, vg_v) 1.302 / 1.243 / 1.367 V, vcc - vg 1.198 / 1.132 / 1.258 V tt / slow / fast. The
dump of the gates' charge into vg when sa or sc moves to it (about 30 fC) is taken by RE's 100 uA and QF: the
earlier rhigh divider (about 25 kohm Thevenin, 25 uA) with CG alone rose 0.36 - 0.48 V and recovered with
about 2.5 ns (scratch runs of latin1_cal at tt, 2026-12-20). CG (cap_cmim 6 x 6 um, about 55 fF) stays from vg to vcc. HBT Vce: QF vcc - vg = 1.13 - 1.26 V,
QD1 / QD2 one VBE (0.76 V at tt): inside the model card's 0.4 - 2.0 V.
Every lv PMOS voltage (series and cal switches) stays within 1.32 V: statically gate to body (vcc) at most vcc - vg
= 1.26 V, source and drain within 0.1 - 0.4 V of vcc; over the cal edges 1.305 V at fast (lv_mos_max_v above).
Cal high: the series switches open (sa = vcc), MCP/MCN (hv PMOS 1u/0.4u, gate gc = 0) connect
out_p/out_n to cm, and the short MCS1/MCS2 (lv PMOS W 2u L 0.13u each, one each way round so that
out_p and out_n carry the same junctions) closes across them: the latch is auto-zeroed at cm with
its 5 GHz clock running. The short's gate sc is vg in cal and vcc otherwise, driven like sa by two
hv PMOS 1.5u/0.4u, MPUC (vcc -> sc, gate gcb) and MPDC (sc -> vg, gate gc, n-well on sc as MPD's on sa).
sc has no resistor to vcc any more: RSC (rhigh 0.5u x 385u, about 1 Mohm, once added for dfe_loop's partitioned
start) put about 18 fF of its own on sc (the kit model's area and perimeter terms), and with it sc settled 400 ps later (calgates at tt,
sc after cal rises 2335 against 1865 ps); sc's DC path is MPUC (cal low) or MPDC (cal high), and dfe_loop's start sets sc
at vcc by a nodeset (benches/dfe/dfe_loop.py); the lane's start (benches/lane/lane.py --op-check) converged on this
cell at tt, slow and fast and held the whole lane through 0.5 ns (2026-12-20).
Short size: each decision kicks charge back into the latch input (the input pair's and the
neutralising dummies' Cbc), and with cal high only the short clears it before the next sampling
instant. az_sweep (benches/offset/az_sweep.py): cal_short_rdiff_ohm 698 tt, 729 tt at 100 C, 1030
slow, 486 fast (the hv PMOS 1u/0.4u short alone gave 3960 tt, 5760 slow, and with it the shorted
latch's decision alternated 0101... over about 19 trim codes at slow); with this short the kick left
at the next sampling instant is 0.2 mV slow, 0.1 tt at 100 C, 0.04 fast, and the decision alternates
only over 3 / 5 / 5 codes (cal_band_codes, slow / tt at 100 C / fast) around the clocked operating zero
(band centre 1.4 / 1.6 / 2.3 codes, 0.8 to 1.0 mV, above op_zero_code): the latch's own memory, which
toggles its operating decisions at the threshold as well (ramp_transitions_max 5 / 3 / 3). These codes
are of trim_dac at one unit a code, as az_sweep ran on 2026-12-20 (two units since: about half as many),
with the earlier gate drive and vg divider (az_sweep not rerun on this cell).
Switch size (latin_sw, 90 ohm source as dfe_sum, a transparent cml_latch as load): R_on 380 - 680 ohm tt over
vcc - 0.05 .. vcc - 0.3 V of signal (520 - 1060 slow, 280 - 450 fast); 14.4 fF added at the summer node
with the cal switches (14.3 slow, 14.7 fast; the hv 10 um switch pair of the earlier lat_in added 35 fF);
added delay 8.9 ps tt, 11.6 slow, 6.8 fast at the 50 % point, 14.5 / 23.0 / 9.6 ps at the 90 % point. 6 um: R_on x (latch input
5.2 - 6.7 fF, the cal switches and the wire) stays a few ps while the summer node, 88 ohm, sees a third
of the old switch load. (latin_sw with the earlier vg divider: the switches and their node capacitance are
unchanged, vcc - vg moved by less than 10 mV; not rerun.)
No wire load in the cell: it is drawn in dfe_half (layout/dfe_half.tcl), whose extraction gives its wires.
Supply: 121 / 112 / 160 uA from vcc tt / slow / fast (calgates, x1_vcc_current_ua, x2_vcc_current_ua; the divider about 25 uA, RE about 100 uA; the earlier
divider alone 25 uA), the same with cal high and low; no other static current (the delay inverters are static CMOS).} -800 -1600 0 0 0.25 0.25 {}
C {iopin.sym} -1000 -300 0 0 {name=p1 lab=a_p}
C {iopin.sym} -1000 -280 0 0 {name=p2 lab=a_n}
C {iopin.sym} -1000 -260 0 0 {name=p3 lab=cm}
C {iopin.sym} -1000 -240 0 0 {name=p4 lab=cal}
C {iopin.sym} -1000 -220 0 0 {name=p5 lab=out_p}
C {iopin.sym} -1000 -200 0 0 {name=p6 lab=out_n}
C {iopin.sym} -1000 -180 0 0 {name=p7 lab=vcc}
C {iopin.sym} -1000 -160 0 0 {name=p8 lab=vdd}
C {iopin.sym} -1000 -140 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MSP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=a_p}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=out_p}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=sa}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MSN l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=a_n}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=out_n}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=sa}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPU l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vcc}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=sa}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=gc}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPD l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=sa}
C {lab_pin.sym} 820 30 0 0 {name=l14 lab=vg}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=gcb}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=sa}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=R1 w=1e-6 l=9.86e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1000 30 0 0 {name=l18 lab=vb}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R2 w=1e-6 l=11.84e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=vm}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CG model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l21 lab=vg}
C {lab_pin.sym} 1400 30 0 0 {name=l22 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MCP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=cm}
C {lab_pin.sym} 1620 30 0 0 {name=l24 lab=out_p}
C {lab_pin.sym} 1580 0 0 0 {name=l25 lab=gc}
C {lab_pin.sym} 1620 0 0 0 {name=l26 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MCN l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=cm}
C {lab_pin.sym} 1820 30 0 0 {name=l28 lab=out_n}
C {lab_pin.sym} 1780 0 0 0 {name=l29 lab=gc}
C {lab_pin.sym} 1820 0 0 0 {name=l30 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MCS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l31 lab=out_p}
C {lab_pin.sym} 20 230 0 0 {name=l32 lab=out_n}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=sc}
C {lab_pin.sym} 20 200 0 0 {name=l34 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 220 230 0 0 {name=l36 lab=calb}
C {lab_pin.sym} 180 200 0 0 {name=l37 lab=cal}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l39 lab=calb}
C {lab_pin.sym} 420 230 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l41 lab=cal}
C {lab_pin.sym} 420 200 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MLC1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l43 lab=gc}
C {lab_pin.sym} 620 230 0 0 {name=l44 lab=gcs}
C {lab_pin.sym} 580 200 0 0 {name=l45 lab=cal}
C {lab_pin.sym} 620 200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MLC2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l47 lab=gcb}
C {lab_pin.sym} 820 230 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l49 lab=calb}
C {lab_pin.sym} 820 200 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MLC3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l51 lab=vcc}
C {lab_pin.sym} 1020 230 0 0 {name=l52 lab=gc}
C {lab_pin.sym} 980 200 0 0 {name=l53 lab=gcb}
C {lab_pin.sym} 1020 200 0 0 {name=l54 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MLC4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l55 lab=vcc}
C {lab_pin.sym} 1220 230 0 0 {name=l56 lab=gcb}
C {lab_pin.sym} 1180 200 0 0 {name=l57 lab=gc}
C {lab_pin.sym} 1220 200 0 0 {name=l58 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MPUC l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=lc1 lab=vcc}
C {lab_pin.sym} 20 1030 0 0 {name=lc2 lab=sc}
C {lab_pin.sym} -20 1000 0 0 {name=lc3 lab=gcb}
C {lab_pin.sym} 20 1000 0 0 {name=lc4 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MPDC l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=lc5 lab=sc}
C {lab_pin.sym} 220 1030 0 0 {name=lc6 lab=vg}
C {lab_pin.sym} 180 1000 0 0 {name=lc7 lab=gc}
C {lab_pin.sym} 220 1000 0 0 {name=lc8 lab=sc}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MCS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=lc9 lab=out_n}
C {lab_pin.sym} 420 1030 0 0 {name=lc10 lab=out_p}
C {lab_pin.sym} 380 1000 0 0 {name=lc11 lab=sc}
C {lab_pin.sym} 420 1000 0 0 {name=lc12 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MLC5 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=ld1 lab=gcs}
C {lab_pin.sym} 2020 230 0 0 {name=ld2 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=ld3 lab=cald}
C {lab_pin.sym} 2020 200 0 0 {name=ld4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MDP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=ld5 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=ld6 lab=cd1}
C {lab_pin.sym} -20 600 0 0 {name=ld7 lab=cal}
C {lab_pin.sym} 20 600 0 0 {name=ld8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MDN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=ld9 lab=cd1}
C {lab_pin.sym} 220 630 0 0 {name=ld10 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=ld11 lab=cal}
C {lab_pin.sym} 220 600 0 0 {name=ld12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CD1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=ld13 lab=cd1}
C {lab_pin.sym} 400 630 0 0 {name=ld14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MDP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=ld15 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=ld16 lab=cald}
C {lab_pin.sym} 580 600 0 0 {name=ld17 lab=cd1}
C {lab_pin.sym} 620 600 0 0 {name=ld18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MDN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=ld19 lab=cald}
C {lab_pin.sym} 820 630 0 0 {name=ld20 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=ld21 lab=cd1}
C {lab_pin.sym} 820 600 0 0 {name=ld22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CD2 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=ld23 lab=cald}
C {lab_pin.sym} 1000 630 0 0 {name=ld24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1400 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1370 0 0 {name=lf1 lab=vb}
C {lab_pin.sym} -20 1400 0 0 {name=lf2 lab=vb}
C {lab_pin.sym} 20 1430 0 0 {name=lf3 lab=vm}
C {lab_pin.sym} 20 1400 0 0 {name=lf4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 1400 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1370 0 0 {name=lf5 lab=vx}
C {lab_pin.sym} 180 1400 0 0 {name=lf6 lab=vx}
C {lab_pin.sym} 220 1430 0 0 {name=lf7 lab=vss}
C {lab_pin.sym} 220 1400 0 0 {name=lf8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1400 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 420 1370 0 0 {name=lf9 lab=vcc}
C {lab_pin.sym} 380 1400 0 0 {name=lf10 lab=vb}
C {lab_pin.sym} 420 1430 0 0 {name=lf11 lab=vg}
C {lab_pin.sym} 420 1400 0 0 {name=lf12 lab=vss}
C {sg13g2_pr/rhigh.sym} 600 1400 0 0 {name=RE w=1e-6 l=9.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1370 0 0 {name=lf13 lab=vg}
C {lab_pin.sym} 600 1430 0 0 {name=lf14 lab=vss}
