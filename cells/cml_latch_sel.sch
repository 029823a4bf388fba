v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_latch_sel: the spare's latch, cml_latch with two clock pairs and an edge select.
Identical to cml_latch (loads RL1/RL2 250 ohm, tracking pair Q1/Q2 with RE 150 ohm, hold pair
Q3/Q4 Nx=3, neutralising dummies QN1/QN2, lv tail MT mirrored 9.5:1 from ib, L 1 um)
except the clock: pair A Q5 (ck_p, tracking side) / Q6 (ck_n, hold side) and pair B, crossed,
Q7 (ck_n, tracking side) / Q8 (ck_p, hold side), each with its hv NMOS tail switch (MSW1,
MSW2) from the one tail MT; and the trim/level steering: pair A's Q9A..Q12A (bases as pair A)
and pair B's Q9B..Q12B (bases crossed), each set behind hv NMOS switches from io_p/io_n (MSAP,
MSAN on g1; MSBP, MSBN on g2; 4u/0.45u), so the DAC current follows the tracking phase of the chosen edge.
Gate drive: g1/g2 are pulled up to vcc by rhigh RG1/RG2, 8 kohm (w 0.5u, l 2.9u), and down by
hv NMOS 8u/0.45u: g1 low when edge or pd is high (MPD1, MPD2), g2 low when NOT edge (lv inverter
MIP/MIN from vdd) or pd is high (MPD3, MPD4). Gate load: MSW (10u), two steering switches (4u)
and the pull-downs' drains, about 60 fF: rise time constant about 0.5 ns; the pull-down's
on-resistance (about 1 kohm at a 1.2 V gate) leaves the low gate near 0.3 V, under the hv
threshold. The first pull-ups, 220 kohm, took 13 ns to swap the edge at slow; 8 kohm costs
0.3 mA from vcc through the pulled-down side (both sides when parked). A CMOS level-shifter
drive (no static current) was tried and dropped: with it the cell's operating point did not
converge (the HBTs' thermal nodes went to NaN in gmin and source stepping). latch_sel_resel.
edge low: pair A on, transparent while ck_p > ck_n (as cml_latch); edge high: pair B on,
transparent while ck_p < ck_n. The unused pair and its steering add only their collector
capacitance (a few fF on et/eh/e1/e2), so the delay matches cml_latch (latch_sel_clk2q). Each
steering pair's emitters have a 100 kohm rhigh to vss (RP1A.., 7.5 uA), a DC path when off.
Vce: as cml_latch. Static: 1.0 mA tail + the DAC's current + 0.35 mA from vcc, 0.1 mA into ib.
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
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RE1 w=2e-6 l=0.885e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l21 lab=e1}
C {lab_pin.sym} 400 -170 0 0 {name=l22 lab=et}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RE2 w=2e-6 l=0.885e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l23 lab=e2}
C {lab_pin.sym} 600 -170 0 0 {name=l24 lab=et}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 820 -230 0 0 {name=l25 lab=q_n}
C {lab_pin.sym} 780 -200 0 0 {name=l26 lab=q_p}
C {lab_pin.sym} 820 -170 0 0 {name=l27 lab=eh}
C {lab_pin.sym} 820 -200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=3}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MT l=1u w=10u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l45 lab=ts}
C {lab_pin.sym} 580 0 0 0 {name=l46 lab=ib}
C {lab_pin.sym} 620 30 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MD l=1u w=10.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l49 lab=ib}
C {lab_pin.sym} 780 0 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 820 30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RG1 w=0.5e-6 l=2.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 1000 30 0 0 {name=l54 lab=g1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MPD1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l57 lab=g1}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 1220 30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MPD2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
C {sg13g2_pr/rhigh.sym} 1000 300 0 0 {name=RG2 w=0.5e-6 l=2.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l77 lab=vcc}
C {lab_pin.sym} 1000 330 0 0 {name=l78 lab=g2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MPD3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l79 lab=g2}
C {lab_pin.sym} 1180 300 0 0 {name=l80 lab=pd}
C {lab_pin.sym} 1220 330 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MPD4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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

C {sg13g2_pr/npn13G2.sym} 0 700 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 670 0 0 {name=lg1 lab=q_p}
C {lab_pin.sym} -20 700 0 0 {name=lg2 lab=d_p}
C {lab_pin.sym} 20 730 0 0 {name=lg3 lab=d_p}
C {lab_pin.sym} 20 700 0 0 {name=lg4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 700 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 670 0 0 {name=lg5 lab=q_n}
C {lab_pin.sym} 180 700 0 0 {name=lg6 lab=d_n}
C {lab_pin.sym} 220 730 0 0 {name=lg7 lab=d_n}
C {lab_pin.sym} 220 700 0 0 {name=lg8 lab=vss}
C {sg13g2_pr/rhigh.sym} 1600 900 0 0 {name=RB w=0.5e-6 l=72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=lg9 lab=dmp}
C {lab_pin.sym} 1600 930 0 0 {name=lg10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 900 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 870 0 0 {name=lg11 lab=vcc}
C {lab_pin.sym} 1380 900 0 0 {name=lg12 lab=vcc}
C {lab_pin.sym} 1420 930 0 0 {name=lg13 lab=dmp}
C {lab_pin.sym} 1420 900 0 0 {name=lg14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Q9A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1170 0 0 {name=lg15 lab=e2}
C {lab_pin.sym} -20 1200 0 0 {name=lg16 lab=ck_p}
C {lab_pin.sym} 20 1230 0 0 {name=lg17 lab=sap}
C {lab_pin.sym} 20 1200 0 0 {name=lg18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 1200 0 0 {name=Q10A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1170 0 0 {name=lg19 lab=dmp}
C {lab_pin.sym} 180 1200 0 0 {name=lg20 lab=ck_n}
C {lab_pin.sym} 220 1230 0 0 {name=lg21 lab=sap}
C {lab_pin.sym} 220 1200 0 0 {name=lg22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=Q11A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1170 0 0 {name=lg23 lab=e1}
C {lab_pin.sym} 380 1200 0 0 {name=lg24 lab=ck_p}
C {lab_pin.sym} 420 1230 0 0 {name=lg25 lab=san}
C {lab_pin.sym} 420 1200 0 0 {name=lg26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=Q12A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1170 0 0 {name=lg27 lab=dmp}
C {lab_pin.sym} 580 1200 0 0 {name=lg28 lab=ck_n}
C {lab_pin.sym} 620 1230 0 0 {name=lg29 lab=san}
C {lab_pin.sym} 620 1200 0 0 {name=lg30 lab=vss}
C {sg13g2_pr/rhigh.sym} 800 1200 0 0 {name=RP1A w=0.5e-6 l=36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=lg31 lab=sap}
C {lab_pin.sym} 800 1230 0 0 {name=lg32 lab=vss}
C {sg13g2_pr/rhigh.sym} 1000 1200 0 0 {name=RP2A w=0.5e-6 l=36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=lg33 lab=san}
C {lab_pin.sym} 1000 1230 0 0 {name=lg34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=Q9B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1470 0 0 {name=lg35 lab=e2}
C {lab_pin.sym} -20 1500 0 0 {name=lg36 lab=ck_n}
C {lab_pin.sym} 20 1530 0 0 {name=lg37 lab=sbp}
C {lab_pin.sym} 20 1500 0 0 {name=lg38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 1500 0 0 {name=Q10B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1470 0 0 {name=lg39 lab=dmp}
C {lab_pin.sym} 180 1500 0 0 {name=lg40 lab=ck_p}
C {lab_pin.sym} 220 1530 0 0 {name=lg41 lab=sbp}
C {lab_pin.sym} 220 1500 0 0 {name=lg42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1500 0 0 {name=Q11B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1470 0 0 {name=lg43 lab=e1}
C {lab_pin.sym} 380 1500 0 0 {name=lg44 lab=ck_n}
C {lab_pin.sym} 420 1530 0 0 {name=lg45 lab=sbn}
C {lab_pin.sym} 420 1500 0 0 {name=lg46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=Q12B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1470 0 0 {name=lg47 lab=dmp}
C {lab_pin.sym} 580 1500 0 0 {name=lg48 lab=ck_p}
C {lab_pin.sym} 620 1530 0 0 {name=lg49 lab=sbn}
C {lab_pin.sym} 620 1500 0 0 {name=lg50 lab=vss}
C {sg13g2_pr/rhigh.sym} 800 1500 0 0 {name=RP1B w=0.5e-6 l=36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1470 0 0 {name=lg51 lab=sbp}
C {lab_pin.sym} 800 1530 0 0 {name=lg52 lab=vss}
C {sg13g2_pr/rhigh.sym} 1000 1500 0 0 {name=RP2B w=0.5e-6 l=36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1470 0 0 {name=lg53 lab=sbn}
C {lab_pin.sym} 1000 1530 0 0 {name=lg54 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MSAP l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=lg55 lab=sap}
C {lab_pin.sym} 1380 1200 0 0 {name=lg56 lab=g1}
C {lab_pin.sym} 1420 1230 0 0 {name=lg57 lab=io_p}
C {lab_pin.sym} 1420 1200 0 0 {name=lg58 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MSAN l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=lg59 lab=san}
C {lab_pin.sym} 1580 1200 0 0 {name=lg60 lab=g1}
C {lab_pin.sym} 1620 1230 0 0 {name=lg61 lab=io_n}
C {lab_pin.sym} 1620 1200 0 0 {name=lg62 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1500 0 0 {name=MSBP l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=lg63 lab=sbp}
C {lab_pin.sym} 1380 1500 0 0 {name=lg64 lab=g2}
C {lab_pin.sym} 1420 1530 0 0 {name=lg65 lab=io_p}
C {lab_pin.sym} 1420 1500 0 0 {name=lg66 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=MSBN l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=lg67 lab=sbn}
C {lab_pin.sym} 1580 1500 0 0 {name=lg68 lab=g2}
C {lab_pin.sym} 1620 1530 0 0 {name=lg69 lab=io_n}
C {lab_pin.sym} 1620 1500 0 0 {name=lg70 lab=vss}
C {sg13g2_pr/rhigh.sym} 1800 900 0 0 {name=RBT1 w=0.5e-6 l=80e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 870 0 0 {name=lbt1 lab=t}
C {lab_pin.sym} 1800 930 0 0 {name=lbt2 lab=vss}
C {sg13g2_pr/rhigh.sym} 2000 900 0 0 {name=RBT2 w=0.5e-6 l=80e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=lbt3 lab=t2}
C {lab_pin.sym} 2000 930 0 0 {name=lbt4 lab=vss}
