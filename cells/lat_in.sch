v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lat_in: two-input switch network in front of the spare slicer S (summer e on a, summer o on b).
Series switches: lv PMOS (W 6u L 0.13u ng=2, body vcc) a_p/a_n -> out_p/out_n (MSAP/MSAN, gate sa)
and b_p/b_n -> out_p/out_n (MSBP/MSBN, gate sb). On: gate at vg (about vcc - 1.2 V); off: vcc.
Each gate is driven by two hv PMOS with 0 / vcc gates from its level shifter: MPUA (1.5u/0.4u, vcc -> sa, gate gab),
MPDA (2.5u/0.4u, sa -> vg, gate ga, its n-well on its source sa: no body effect at the end of the pull-down, as
lat_in1's MPD); likewise MPUB/MPDB from gb/gbb. No static current in the switches.
Gate rail vg: the follower of lat_in1 (its comment has the reasons): R1 (rhigh w=1u l=9.86u), QD1 (npn13G2 diode),
R2 (rhigh w=1u l=11.84u), QD2 (diode) from vcc, about 25 uA; QF (npn13G2 Nx=4) with RE (rhigh w=1u l=9.6u, about
100 uA) drives vg; CG (cap_cmim 6 x 6 um, about 55 fF) from vg to vcc. vg 1.302 / 1.243 / 1.367 V, vcc - vg
1.198 / 1.132 / 1.258 V tt / slow / fast (calgates, below). Every lv PMOS voltage (series and cal switches) stays within
1.32 V: gate to body (vcc) at most vcc - vg = 1.26 V, source and drain within 0.1 - 0.4 V of vcc.
Control logic (lv, vdd): ena = NOR(selb, cal), enb = NOR(NOT selb, cal), and cal; each with its
complement drives a cross-coupled hv level shifter (hv NMOS pull-downs w=2u with vdd gates, hv PMOS
0.5u loads to vcc): ga = 0 when a is on, gb = 0 when b is on, gc = 0 when cal is high.
Cal high: both inputs open, MCP/MCN (hv PMOS 1u/0.4u, gate gc = 0) connect out_p/out_n to cm and the
short MCS1/MCS2 (lv PMOS W 2u L 0.13u each, one each way round) closes across them, gate sc at vg in cal
and vcc otherwise (MPUC 1.5u/0.4u vcc -> sc, gate gcb; MPDC 2.5u/0.4u sc -> vg, gate gc, n-well on sc; no resistor
on sc any more: lat_in1's comment): the latch is auto-zeroed at cm with its clock running. The same short as lat_in1's,
for the same reason (lat_in1's comment: az_sweep (benches/offset/az_sweep.py) measured it on D_e's
lat_in1); on the spare S the offset bench (benches/offset/offset.py) prints its clocked residual.
Switch size: the same as lat_in1 (latin_sw: 17.8 fF added at the summer node with the other input's off
switch and the cal switches, added delay 10.2 ps tt, 13.3 slow, 8.0 fast); only the spare's network has two
inputs, so each summer carries one switch of it (on for the summer the spare listens to, off for the other).
Wire loads: Cwp/Cwn 2 fF on out_p/out_n (20 um to the latch input next to it, 0.1 fF/um).
Cal timing: this short comes at once with cal (cal4), unlike lat_in1's late short: S carries no
position while cal4 is high (spare_dec's selects need cal0 / cal1, and the rotation raises cal4 only in
R_SAZ, before R_TAKE, rtl/crestrx_seq.sv), so no hand-over runs through it.
calgates (python3 benches/blocks/calgates.py --cell lat_in --corner C: benches/blocks/latin_cal.sp, cal from
1 kohm, selb low and high; 2026-12-20, schematic), tt / slow / fast: series off (sa through 0.76 vcc) 414 / 754 /
283 ps and short on 499 / 966 / 331 ps after cal rises, short off 326 / 639 / 213 and series on 540 / 976 / 363 ps
after it falls. Settling to within 10 mV of the final value from the cal edge: sa (or sb with selb high) 610 /
1066 / 437 ps after cal rises and 917 / 1494 / 676 ps after it falls; sc 880 / 1262 / 646 and 691 / 1155 / 501 ps:
within 1 ns at tt and fast, not at slow (docs/notes/lat_in-cal-gates-slow.md).
Largest voltage across two terminals of any lv MOS over both cal edges (lv_mos_max_v) 1.263 / 1.209 / 1.313 V, at
the NOR's pull-down MNA3 / MNB3 (drain to source: ena, or enb with selb high, 53 mV over vdd at fast as
cal rises, cal's edge coupling into the NOR's output before the NOR pulls it low), within the 1.32 V (the review of 2026-12-20 saw 1.355 V at fast in the offset bench's circuit).
Supply: 121 / 112 / 160 uA from vcc tt / slow / fast (calgates, x1_vcc_current_ua / x2_vcc_current_ua;
the divider about 25 uA, RE about 100 uA; the earlier divider alone 25 uA), no other static current.} -800 -1600 0 0 0.25 0.25 {}
C {iopin.sym} -1000 -300 0 0 {name=p1 lab=a_p}
C {iopin.sym} -1000 -280 0 0 {name=p2 lab=a_n}
C {iopin.sym} -1000 -260 0 0 {name=p3 lab=b_p}
C {iopin.sym} -1000 -240 0 0 {name=p4 lab=b_n}
C {iopin.sym} -1000 -220 0 0 {name=p5 lab=cm}
C {iopin.sym} -1000 -200 0 0 {name=p6 lab=selb}
C {iopin.sym} -1000 -180 0 0 {name=p7 lab=cal}
C {iopin.sym} -1000 -160 0 0 {name=p8 lab=out_p}
C {iopin.sym} -1000 -140 0 0 {name=p9 lab=out_n}
C {iopin.sym} -1000 -120 0 0 {name=p10 lab=vcc}
C {iopin.sym} -1000 -100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -1000 -80 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MSAP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=a_p}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=out_p}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=sa}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MSAN l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=a_n}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=out_n}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=sa}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MSBP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=b_p}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=out_p}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=sb}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MSBN l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=b_n}
C {lab_pin.sym} 820 30 0 0 {name=l14 lab=out_n}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=sb}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPUA l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1020 30 0 0 {name=l18 lab=sa}
C {lab_pin.sym} 980 0 0 0 {name=l19 lab=gab}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPDA l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=sa}
C {lab_pin.sym} 1220 30 0 0 {name=l22 lab=vg}
C {lab_pin.sym} 1180 0 0 0 {name=l23 lab=ga}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=sa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPUB l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 1420 30 0 0 {name=l26 lab=sb}
C {lab_pin.sym} 1380 0 0 0 {name=l27 lab=gbb}
C {lab_pin.sym} 1420 0 0 0 {name=l28 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPDB l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l29 lab=sb}
C {lab_pin.sym} 1620 30 0 0 {name=l30 lab=vg}
C {lab_pin.sym} 1580 0 0 0 {name=l31 lab=gb}
C {lab_pin.sym} 1620 0 0 0 {name=l32 lab=sb}
C {sg13g2_pr/rhigh.sym} 1800 0 0 0 {name=R1 w=1e-6 l=9.86e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 1800 30 0 0 {name=l34 lab=vb}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R2 w=1e-6 l=11.84e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l35 lab=vm}
C {lab_pin.sym} 0 230 0 0 {name=l36 lab=vx}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CG model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l37 lab=vg}
C {lab_pin.sym} 200 230 0 0 {name=l38 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MCP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l39 lab=cm}
C {lab_pin.sym} 420 230 0 0 {name=l40 lab=out_p}
C {lab_pin.sym} 380 200 0 0 {name=l41 lab=gc}
C {lab_pin.sym} 420 200 0 0 {name=l42 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MCN l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l43 lab=cm}
C {lab_pin.sym} 620 230 0 0 {name=l44 lab=out_n}
C {lab_pin.sym} 580 200 0 0 {name=l45 lab=gc}
C {lab_pin.sym} 620 200 0 0 {name=l46 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MCS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l47 lab=out_p}
C {lab_pin.sym} 820 230 0 0 {name=l48 lab=out_n}
C {lab_pin.sym} 780 200 0 0 {name=l49 lab=sc}
C {lab_pin.sym} 820 200 0 0 {name=l50 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 230 0 0 {name=l52 lab=calb}
C {lab_pin.sym} 980 200 0 0 {name=l53 lab=cal}
C {lab_pin.sym} 1020 200 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l55 lab=calb}
C {lab_pin.sym} 1220 230 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l57 lab=cal}
C {lab_pin.sym} 1220 200 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1420 230 0 0 {name=l60 lab=selbb}
C {lab_pin.sym} 1380 200 0 0 {name=l61 lab=selb}
C {lab_pin.sym} 1420 200 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l63 lab=selbb}
C {lab_pin.sym} 1620 230 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l65 lab=selb}
C {lab_pin.sym} 1620 200 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1820 230 0 0 {name=l68 lab=na_m}
C {lab_pin.sym} 1780 200 0 0 {name=l69 lab=selb}
C {lab_pin.sym} 1820 200 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l71 lab=na_m}
C {lab_pin.sym} 20 430 0 0 {name=l72 lab=ena}
C {lab_pin.sym} -20 400 0 0 {name=l73 lab=cal}
C {lab_pin.sym} 20 400 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l75 lab=ena}
C {lab_pin.sym} 220 430 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l77 lab=selb}
C {lab_pin.sym} 220 400 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l79 lab=ena}
C {lab_pin.sym} 420 430 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l81 lab=cal}
C {lab_pin.sym} 420 400 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 620 430 0 0 {name=l84 lab=nb_m}
C {lab_pin.sym} 580 400 0 0 {name=l85 lab=selbb}
C {lab_pin.sym} 620 400 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l87 lab=nb_m}
C {lab_pin.sym} 820 430 0 0 {name=l88 lab=enb}
C {lab_pin.sym} 780 400 0 0 {name=l89 lab=cal}
C {lab_pin.sym} 820 400 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MNB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l91 lab=enb}
C {lab_pin.sym} 1020 430 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l93 lab=selbb}
C {lab_pin.sym} 1020 400 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l95 lab=enb}
C {lab_pin.sym} 1220 430 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l97 lab=cal}
C {lab_pin.sym} 1220 400 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1420 430 0 0 {name=l100 lab=enab}
C {lab_pin.sym} 1380 400 0 0 {name=l101 lab=ena}
C {lab_pin.sym} 1420 400 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l103 lab=enab}
C {lab_pin.sym} 1620 430 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l105 lab=ena}
C {lab_pin.sym} 1620 400 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1820 430 0 0 {name=l108 lab=enbb}
C {lab_pin.sym} 1780 400 0 0 {name=l109 lab=enb}
C {lab_pin.sym} 1820 400 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l111 lab=enbb}
C {lab_pin.sym} 20 630 0 0 {name=l112 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l113 lab=enb}
C {lab_pin.sym} 20 600 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MLA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l115 lab=ga}
C {lab_pin.sym} 220 630 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l117 lab=ena}
C {lab_pin.sym} 220 600 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MLA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l119 lab=gab}
C {lab_pin.sym} 420 630 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l121 lab=enab}
C {lab_pin.sym} 420 600 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MLA3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l123 lab=vcc}
C {lab_pin.sym} 620 630 0 0 {name=l124 lab=ga}
C {lab_pin.sym} 580 600 0 0 {name=l125 lab=gab}
C {lab_pin.sym} 620 600 0 0 {name=l126 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MLA4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l127 lab=vcc}
C {lab_pin.sym} 820 630 0 0 {name=l128 lab=gab}
C {lab_pin.sym} 780 600 0 0 {name=l129 lab=ga}
C {lab_pin.sym} 820 600 0 0 {name=l130 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MLB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l131 lab=gb}
C {lab_pin.sym} 1020 630 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l133 lab=enb}
C {lab_pin.sym} 1020 600 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MLB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l135 lab=gbb}
C {lab_pin.sym} 1220 630 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l137 lab=enbb}
C {lab_pin.sym} 1220 600 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 600 0 0 {name=MLB3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l139 lab=vcc}
C {lab_pin.sym} 1420 630 0 0 {name=l140 lab=gb}
C {lab_pin.sym} 1380 600 0 0 {name=l141 lab=gbb}
C {lab_pin.sym} 1420 600 0 0 {name=l142 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MLB4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l143 lab=vcc}
C {lab_pin.sym} 1620 630 0 0 {name=l144 lab=gbb}
C {lab_pin.sym} 1580 600 0 0 {name=l145 lab=gb}
C {lab_pin.sym} 1620 600 0 0 {name=l146 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MLC1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l147 lab=gc}
C {lab_pin.sym} 1820 630 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 1780 600 0 0 {name=l149 lab=cal}
C {lab_pin.sym} 1820 600 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MLC2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l151 lab=gcb}
C {lab_pin.sym} 20 830 0 0 {name=l152 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l153 lab=calb}
C {lab_pin.sym} 20 800 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MLC3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l155 lab=vcc}
C {lab_pin.sym} 220 830 0 0 {name=l156 lab=gc}
C {lab_pin.sym} 180 800 0 0 {name=l157 lab=gcb}
C {lab_pin.sym} 220 800 0 0 {name=l158 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MLC4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l159 lab=vcc}
C {lab_pin.sym} 420 830 0 0 {name=l160 lab=gcb}
C {lab_pin.sym} 380 800 0 0 {name=l161 lab=gc}
C {lab_pin.sym} 420 800 0 0 {name=l162 lab=vcc}
C {capa.sym} 600 800 0 0 {name=Cwp m=1 value=2f}
C {lab_pin.sym} 600 770 0 0 {name=l163 lab=out_p}
C {lab_pin.sym} 600 830 0 0 {name=l164 lab=vss}
C {capa.sym} 800 800 0 0 {name=Cwn m=1 value=2f}
C {lab_pin.sym} 800 770 0 0 {name=l165 lab=out_n}
C {lab_pin.sym} 800 830 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MPUC l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=lc1 lab=vcc}
C {lab_pin.sym} 20 1030 0 0 {name=lc2 lab=sc}
C {lab_pin.sym} -20 1000 0 0 {name=lc3 lab=gcb}
C {lab_pin.sym} 20 1000 0 0 {name=lc4 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MPDC l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=lc5 lab=sc}
C {lab_pin.sym} 220 1030 0 0 {name=lc6 lab=vg}
C {lab_pin.sym} 180 1000 0 0 {name=lc7 lab=gc}
C {lab_pin.sym} 220 1000 0 0 {name=lc8 lab=sc}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MCS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=lc9 lab=out_n}
C {lab_pin.sym} 420 1030 0 0 {name=lc10 lab=out_p}
C {lab_pin.sym} 380 1000 0 0 {name=lc11 lab=sc}
C {lab_pin.sym} 420 1000 0 0 {name=lc12 lab=vcc}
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
