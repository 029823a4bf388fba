v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_sel: static-select CML 2:1 (sel low: a, sel high: b), HBT, CML-H in and out.
Topology: pair A (Q1 a_p->out_n, Q2 a_n->out_p) and pair B (Q3 b_p->out_n, Q4 b_n->out_p)
on one rppd load pair R1/R2 to vcc. Each pair has its own tail: series rppd RtA/RtB, an hv NMOS cascode
MCA/MCB (gate vcg), an lv NMOS mirror MA/MB (9 x the ib diode MD), a series lv switch (SWA gate selb,
SWB gate sel; SWD always on beside the diode so the drops match). Only the selected pair carries current.
Rating (docs/notes/tap_sel-off-tail-rating.md): the deselected pair's tail carries nothing, so its RtB drops
nothing and dB rises to the off emitter, about vcc - Vbe (1.72 / 1.77 / 1.86 V slow / tt / fast, tapsel op deck
of the note). Without the cascode that node was MB's drain: Vdb 1.665 V at tt in the lane (stress bench on the
old cell), over the 1.32 V of docs/architecture.md. The hv cascode (sg13_hv_nmos 12 x 5 um, L 0.45 um, rated
3.3 V) takes it; the lv mirror's drain under the off cascode stops at vcg less an hv threshold: 1.048 / 1.113 /
1.197 V (the cell alone, DC), 1.027 / 1.079 / 1.173 V in the lane (xlane.xdse.cb, python3 benches/lane/stress.py
--corner slow|tt|fast, lv_worst_v 1.140 / 1.200 / 1.260 V: a CMOS rail, no tail device). vcg = 0.639 vcc from
RG1/RG2 (rhigh w 0.5u, 53u / 94u long, drawn once bent: b=1, segments 26.16u / 46.66u of the same
leff; 400 kohm, 6 uA from vcc) with CG (cap_cmim 12 x 12 um) to hold it: 1.52 /
1.60 / 1.68 V. A gate at vdd leaves too little: the hv NMOS needs about 1 V of Vgs at 0.9 mA (its source at 0.05 V
at slow for 40 um), as in cml_latch (docs/notes/cml_latch-tail-switch-headroom.md).
Sizes: tail 0.855 / 0.886 / 0.912 mA slow / tt / fast (MA's drain current, the cell alone at DC, 100 uA into ib,
either sel state; before the cascode 0.857 / 0.891 / 0.925 mA). With the cascode the mirror's drain sits at
0.42 / 0.55 / 0.69 V, near the diode's, not at about 1.1 V: at the old 8 : 1 and L 1 um the tail fell to
0.80 mA at tt, so the mirror is 9 : 1 and MA, MB, MD have L 2 um (at L 1 um the tail spread 0.858 - 0.936 mA
with the drain's 0.27 V over the corners). Nx=1 HBTs, fT about 310 GHz.
Loads 284 ohm (rppd w=2u l=1.92u, 2 heads = 35 ohm of it) give 261 / 272 mV single-ended swing (tt / slow),
CM vcc - 0.135 / - 0.141 V (tapsel_delay). RtA/RtB 600 ohm (w=2u l=4.35u) drop 0.54 V on the selected pair
and keep its cascode's drain at 0.98 - 1.10 V (tapsel_delay vds_tail_max, slow / tt).
Vce of the HBTs (on side: base high at vcc, collector at vcc - 0.25 V; off side: collector vcc):
vcc 2.625 V cold (Vbe 0.87): on 0.62 V, off 0.87 V; vcc 2.375 V hot (Vbe 0.82, swing 0.275): on 0.55 V, off 0.82 V.
The deselected pair has no tail current: the bleeds RB1/RB2 (rhigh w=0.5u l=40u, about 110 kohm: 14 - 16 uA
at 1.6 - 1.8 V) keep a DC path on each pair's emitter, so the off pair's emitter does not float; an
off pair's bleed is steered by its inputs, about 15 uA x 284 ohm = 4 mV at the output (1.7 % of the swing).
ib: 100 uA into the diode MD (W 10u L 2u), pin at 0.52 - 0.65 V (fast - slow, tapsel_delay v_ib 0.576 V tt,
0.653 V slow), inside the bias rule's 0.75 V. Supply 0.916 / 0.881 mA from vcc at tt / slow (tapsel_delay ivcc:
tail, bleeds and the divider).
Delay (tools/rundeck.sh benches/blocks/tapsel_delay.sp tt|slow, 2026-12-20, schematic, dfe_sum tap-pair load):
rise / fall 6.050 / 5.210 ps tt, 7.320 / 6.532 ps slow; before the cascode 6.053 / 5.212 ps tt, 7.320 / 6.532 ps slow.
No wire load in the cell: in dfe_half it is drawn (layout/dfe_half.tcl: the extraction gives its
wires); as data_sel the level above (spice/crestrx_lane.sp) adds its 5 fF (50 um to the demux input).
Select inverter MPI/MNI (lv PMOS 8u / NMOS 4u, L 0.13u): selb drives SWA's 32 um of gate (unchanged by the
cascode: the switches are the same), and in a hand-over
the selector must take S before the shorted slicer's first decision arrives: at 2u / 1u data_sel's selb came
777 / 620 ps after cal0 (docs/notes/rotation-hand-over.md). Hand-over (benches/blocks/handover.py, tt / slow /
fast, selb after sel through vdd/2, falling / rising; 2026-12-20, schematic, with that day's lat_in1 and
spare_dec, before the tail cascodes, which leave the inverter and its load unchanged): 155 / 104 ps tt, 222 / 153 slow,
105 / 75 fast.} -700 -900 0 0 0.3 0.3 {}
C {iopin.sym} -900 -100 0 0 {name=p1 lab=a_p}
C {iopin.sym} -900 -80 0 0 {name=p2 lab=a_n}
C {iopin.sym} -900 -60 0 0 {name=p3 lab=b_p}
C {iopin.sym} -900 -40 0 0 {name=p4 lab=b_n}
C {iopin.sym} -900 -20 0 0 {name=p5 lab=sel}
C {iopin.sym} -900 0 0 0 {name=p6 lab=out_p}
C {iopin.sym} -900 20 0 0 {name=p7 lab=out_n}
C {iopin.sym} -900 40 0 0 {name=p8 lab=ib}
C {iopin.sym} -900 60 0 0 {name=p9 lab=vcc}
C {iopin.sym} -900 80 0 0 {name=p10 lab=vdd}
C {iopin.sym} -900 100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=2e-6 l=1.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=out_p}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=R2 w=2e-6 l=1.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 200 -370 0 0 {name=l4 lab=out_n}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=out_n}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=a_p}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=eA}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=out_p}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=a_n}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=eA}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=out_n}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=b_p}
C {lab_pin.sym} 420 -170 0 0 {name=l15 lab=eB}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=out_p}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=b_n}
C {lab_pin.sym} 620 -170 0 0 {name=l19 lab=eB}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RtA w=2e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l21 lab=eA}
C {lab_pin.sym} 100 30 0 0 {name=l22 lab=dA}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RtB w=2e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l23 lab=eB}
C {lab_pin.sym} 500 30 0 0 {name=l24 lab=dB}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MA l=2u w=10u ng=2 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l25 lab=cA}
C {lab_pin.sym} 80 200 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 120 230 0 0 {name=l27 lab=sA}
C {lab_pin.sym} 120 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=SWA l=0.13u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l29 lab=sA}
C {lab_pin.sym} 80 400 0 0 {name=l30 lab=selb}
C {lab_pin.sym} 120 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 120 400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MB l=2u w=10u ng=2 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l33 lab=cB}
C {lab_pin.sym} 480 200 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 520 230 0 0 {name=l35 lab=sB}
C {lab_pin.sym} 520 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=SWB l=0.13u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l37 lab=sB}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=sel}
C {lab_pin.sym} 520 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MD l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l41 lab=ib}
C {lab_pin.sym} -220 200 0 0 {name=l42 lab=ib}
C {lab_pin.sym} -180 230 0 0 {name=l43 lab=sD}
C {lab_pin.sym} -180 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=SWD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 0 {name=l45 lab=sD}
C {lab_pin.sym} -220 400 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} -180 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} -180 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 200 0 0 {name=MPI l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 230 0 0 {name=l49 lab=selb}
C {lab_pin.sym} -520 200 0 0 {name=l50 lab=sel}
C {lab_pin.sym} -480 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -480 200 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 400 0 0 {name=MNI l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 370 0 0 {name=l53 lab=selb}
C {lab_pin.sym} -520 400 0 0 {name=l54 lab=sel}
C {lab_pin.sym} -480 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -480 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rhigh.sym} 1200 -400 0 0 {name=RB1 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -430 0 0 {name=lb1 lab=eA}
C {lab_pin.sym} 1200 -370 0 0 {name=lb2 lab=vss}
C {sg13g2_pr/rhigh.sym} 1400 -400 0 0 {name=RB2 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -430 0 0 {name=lb3 lab=eB}
C {lab_pin.sym} 1400 -370 0 0 {name=lb4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MCA l=0.45u w=5u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=lc1 lab=dA}
C {lab_pin.sym} 80 100 0 0 {name=lc2 lab=vcg}
C {lab_pin.sym} 120 130 0 0 {name=lc3 lab=cA}
C {lab_pin.sym} 120 100 0 0 {name=lc4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MCB l=0.45u w=5u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=lc5 lab=dB}
C {lab_pin.sym} 480 100 0 0 {name=lc6 lab=vcg}
C {lab_pin.sym} 520 130 0 0 {name=lc7 lab=cB}
C {lab_pin.sym} 520 100 0 0 {name=lc8 lab=vss}
C {sg13g2_pr/rhigh.sym} 1600 -400 0 0 {name=RG1 w=0.5e-6 l=26.16e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1600 -430 0 0 {name=lg1 lab=vcc}
C {lab_pin.sym} 1600 -370 0 0 {name=lg2 lab=vcg}
C {sg13g2_pr/rhigh.sym} 1600 -200 0 0 {name=RG2 w=0.5e-6 l=46.66e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1600 -230 0 0 {name=lg3 lab=vcg}
C {lab_pin.sym} 1600 -170 0 0 {name=lg4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 -200 0 0 {name=CG model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -230 0 0 {name=lg5 lab=vcg}
C {lab_pin.sym} 1800 -170 0 0 {name=lg6 lab=vss}
