v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_latch_sel: the spare slicer's latch, cml_latch with two clock pairs and an edge select.
Identical to cml_latch (same loads RL1/RL2 250 ohm, tracking pair Q1/Q2 with RE 100 ohm, hold pair
Q3/Q4, 1.0 mA lv tail MT mirrored 10:1 from ib) except the clock: pair A Q5 (ck_p, tracking side)
/ Q6 (ck_n, hold side) and pair B, crossed, Q7 (ck_n, tracking side) / Q8 (ck_p, hold side). Each
pair has its hv NMOS tail switch (MSW1, MSW2) from the one tail MT. Switch gates g1/g2 are pulled
to vcc by rhigh RG1/RG2 (220 kohm) and to vss by hv NMOS: g1 low when edge or pd is high, g2 low
when NOT edge (lv inverter MIP/MIN from vdd) or pd is high. edge low: pair A on, transparent
while ck_p > ck_n (as cml_latch); edge high: pair B on, transparent while ck_p < ck_n.
The unused pair only adds its collector capacitance (Q7/Q8 off, a few fF on et/eh), so the
delay matches cml_latch (latch_sel_clk2q bench). Its emitter node floats below its bases; the
hv switch, not the lv tail, holds that voltage.
Vce: as cml_latch (0.41..1.11 V measured there at slow/fast). Static: 1.0 mA tail from vcc,
plus 11 uA through the pulled-down gate resistor (vcc/220k), 0.1 mA into ib.
Wire loads: Cwp/Cwn 5 fF on q_p/q_n, 50 um of Metal2 to the cell edge.} -600 -1100 0 0 0.25 0.25 {}
C {iopin.sym} -800 -100 0 0 {name=p1 lab=d_p}
C {iopin.sym} -800 -80 0 0 {name=p2 lab=d_n}
C {iopin.sym} -800 -60 0 0 {name=p3 lab=ck_p}
C {iopin.sym} -800 -40 0 0 {name=p4 lab=ck_n}
C {iopin.sym} -800 -30 0 0 {name=p4b lab=edge}
C {iopin.sym} -800 -20 0 0 {name=p5 lab=q_p}
C {iopin.sym} -800 0 0 0 {name=p6 lab=q_n}
C {iopin.sym} -800 20 0 0 {name=p7 lab=io_p}
C {iopin.sym} -800 40 0 0 {name=p8 lab=io_n}
C {iopin.sym} -800 60 0 0 {name=p9 lab=pd}
C {iopin.sym} -800 80 0 0 {name=p10 lab=ib}
C {iopin.sym} -800 100 0 0 {name=p11 lab=vcc}
C {iopin.sym} -800 120 0 0 {name=p12 lab=vdd}
C {iopin.sym} -800 140 0 0 {name=p13 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RL1 w=2e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=q_p}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=RL2 w=2e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 200 -370 0 0 {name=l4 lab=q_n}
C {sg13g2_pr/rsil.sym} 400 -400 0 0 {name=RIO1 w=2e-6 l=0.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 0 {name=l5 lab=io_p}
C {lab_pin.sym} 400 -370 0 0 {name=l6 lab=q_p}
C {sg13g2_pr/rsil.sym} 600 -400 0 0 {name=RIO2 w=2e-6 l=0.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l7 lab=io_n}
C {lab_pin.sym} 600 -370 0 0 {name=l8 lab=q_n}
C {capa.sym} 800 -400 0 0 {name=Cwp value=5f m=1}
C {lab_pin.sym} 800 -430 0 0 {name=l9 lab=q_p}
C {lab_pin.sym} 800 -370 0 0 {name=l10 lab=vss}
C {capa.sym} 1000 -400 0 0 {name=Cwn value=5f m=1}
C {lab_pin.sym} 1000 -430 0 0 {name=l11 lab=q_n}
C {lab_pin.sym} 1000 -370 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 0 0 {name=l13 lab=q_n}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=d_p}
C {lab_pin.sym} 20 -170 0 0 {name=l15 lab=e1}
C {lab_pin.sym} 20 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -230 0 0 {name=l17 lab=q_p}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=d_n}
C {lab_pin.sym} 220 -170 0 0 {name=l19 lab=e2}
C {lab_pin.sym} 220 -200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RE1 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l21 lab=e1}
C {lab_pin.sym} 400 -170 0 0 {name=l22 lab=et}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RE2 w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l23 lab=e2}
C {lab_pin.sym} 600 -170 0 0 {name=l24 lab=et}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -230 0 0 {name=l25 lab=q_n}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=q_p}
C {lab_pin.sym} 820 -170 0 0 {name=l27 lab=eh}
C {lab_pin.sym} 820 -200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -230 0 0 {name=l29 lab=q_p}
C {lab_pin.sym} 980 -200 0 0 {name=l30 lab=q_n}
C {lab_pin.sym} 1020 -170 0 0 {name=l31 lab=eh}
C {lab_pin.sym} 1020 -200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l33 lab=et}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=ck_p}
C {lab_pin.sym} 20 30 0 0 {name=l35 lab=t}
C {lab_pin.sym} 20 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l37 lab=eh}
C {lab_pin.sym} 180 0 0 0 {name=l38 lab=ck_n}
C {lab_pin.sym} 220 30 0 0 {name=l39 lab=t}
C {lab_pin.sym} 220 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MSW1 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l41 lab=t}
C {lab_pin.sym} 380 0 0 0 {name=l42 lab=g1}
C {lab_pin.sym} 420 30 0 0 {name=l43 lab=ts}
C {lab_pin.sym} 420 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MT l=0.5u w=5u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l45 lab=ts}
C {lab_pin.sym} 580 0 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 620 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MD l=0.5u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l49 lab=ib}
C {lab_pin.sym} 780 0 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 820 30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RG1 w=0.5e-6 l=80e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 1000 30 0 0 {name=l54 lab=g1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MPD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l57 lab=g1}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 1220 30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MPD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l61 lab=g1}
C {lab_pin.sym} 1380 0 0 0 {name=l62 lab=edge}
C {lab_pin.sym} 1420 30 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 0 {name=l65 lab=et}
C {lab_pin.sym} -20 300 0 0 {name=l66 lab=ck_n}
C {lab_pin.sym} 20 330 0 0 {name=l67 lab=t2}
C {lab_pin.sym} 20 300 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 270 0 0 {name=l69 lab=eh}
C {lab_pin.sym} 180 300 0 0 {name=l70 lab=ck_p}
C {lab_pin.sym} 220 330 0 0 {name=l71 lab=t2}
C {lab_pin.sym} 220 300 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MSW2 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l73 lab=t2}
C {lab_pin.sym} 380 300 0 0 {name=l74 lab=g2}
C {lab_pin.sym} 420 330 0 0 {name=l75 lab=ts}
C {lab_pin.sym} 420 300 0 0 {name=l76 lab=vss}
C {sg13g2_pr/rhigh.sym} 1000 300 0 0 {name=RG2 w=0.5e-6 l=80e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l77 lab=vcc}
C {lab_pin.sym} 1000 330 0 0 {name=l78 lab=g2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MPD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l79 lab=g2}
C {lab_pin.sym} 1180 300 0 0 {name=l80 lab=pd}
C {lab_pin.sym} 1220 330 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MPD4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l83 lab=g2}
C {lab_pin.sym} 1380 300 0 0 {name=l84 lab=edgeb}
C {lab_pin.sym} 1420 330 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l87 lab=edgeb}
C {lab_pin.sym} 1580 300 0 0 {name=l88 lab=edge}
C {lab_pin.sym} 1620 270 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l91 lab=edgeb}
C {lab_pin.sym} 1780 300 0 0 {name=l92 lab=edge}
C {lab_pin.sym} 1820 330 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=l94 lab=vss}
