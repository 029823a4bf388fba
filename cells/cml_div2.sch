v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_div2: divide by 2, two HBT CML latches in a loop (master M, slave S), no reset, vcc = 2.5 V.
M is transparent while ck_p > ck_n and takes the slave's output crossed (inversion in the loop);
S is transparent while ck_n > ck_p and takes M's output. q = M through emitter followers, qb = S
through emitter followers: qb follows q half an input period later (90 degrees of the output).
Latch: data pair QMD1/QMD2, cross pair QML1/QML2, clock pair QMC1/QMC2 (all Nx=1), tail 0.2 mA
(MTM, 8 units of 25 uA mirrored from the ib diode MD, 4 units, w=2u l=1u each), loads 1.125 k
(rppd 1 x 4.06 um): 225 mV single-ended swing, loop gain I R / 2 Vt = 4.3; pole 1.125 k x about
20 fF = 23 ps, fast enough for a 100 ps half period at 5 GHz. RM2 is 1.15 k (2 % high) on purpose:
the only asymmetry, so the simulated divider leaves its balanced operating point in a known state.
RCM / RCS (250 ohm) drop 50 mV common to each latch's loads, so the outputs sit at vcc - 0.9 V or
lower at slow (the hot Vbe at 0.13 mA is only about 0.73 V).
Followers QQ1/QQ2/QQB1/QQB2 (Nx=1) 0.13 mA each (5 units) through 3 k rppd (RE*, 0.4 V drop) so the
lv NMOS drains stay near 1.0 V while the outputs sit at CML-L, vcc - 0.16 - Vbe.
Vce: data and cross pairs Vbe - 0.225 V with the base high and the collector low; the hot Vbe at 0.2 mA
is about 0.72 V, so the simulated minimum (benches/blocks/div_chain.sp) is 0.37 V at slow (0.40 V while
the latch conducts), at or below the contract's 0.4 V: OPEN, see the notes. Clock pairs 0.74 to 1.08 V,
followers up to 1.10 V; tail NMOS Vds 0.69 to 0.82 V.
Current from vcc: 2 x 0.21 + 4 x 0.14 = 0.98 mA at tt (budget 1.5 mA at 5 GHz, 1.0 mA at 2.5 GHz;
1.02 mA at fast, vcc 2.625 V).
Wire loads: CWQ*/CWQB* 10 fF each = 100 um of Metal2/3 per output side to the next clock pins.
Port order: ck_p ck_n q_p q_n qb_p qb_n ib vcc vss.} -900 -1300 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -100 0 0 {name=p1 lab=ck_p}
C {iopin.sym} -1000 -80 0 0 {name=p2 lab=ck_n}
C {iopin.sym} -1000 -60 0 0 {name=p3 lab=q_p}
C {iopin.sym} -1000 -40 0 0 {name=p4 lab=q_n}
C {iopin.sym} -1000 -20 0 0 {name=p5 lab=qb_p}
C {iopin.sym} -1000 0 0 0 {name=p6 lab=qb_n}
C {iopin.sym} -1000 20 0 0 {name=p7 lab=ib}
C {iopin.sym} -1000 40 0 0 {name=p8 lab=vcc}
C {iopin.sym} -1000 60 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RM1 w=1e-6 l=4.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vm}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=m_p}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RM2 w=1e-6 l=4.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=vm}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=m_n}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QMD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=l5 lab=m_n}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=s_n}
C {lab_pin.sym} 220 230 0 0 {name=l7 lab=emd}
C {lab_pin.sym} 220 200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QMD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=m_p}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=s_p}
C {lab_pin.sym} 420 230 0 0 {name=l11 lab=emd}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QML1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 0 {name=l13 lab=m_n}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=m_p}
C {lab_pin.sym} 620 230 0 0 {name=l15 lab=eml}
C {lab_pin.sym} 620 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=QML2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 170 0 0 {name=l17 lab=m_p}
C {lab_pin.sym} 780 200 0 0 {name=l18 lab=m_n}
C {lab_pin.sym} 820 230 0 0 {name=l19 lab=eml}
C {lab_pin.sym} 820 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=QMC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 370 0 0 {name=l21 lab=emd}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=ck_p}
C {lab_pin.sym} 320 430 0 0 {name=l23 lab=tm}
C {lab_pin.sym} 320 400 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 400 0 0 {name=QMC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 370 0 0 {name=l25 lab=eml}
C {lab_pin.sym} 680 400 0 0 {name=l26 lab=ck_n}
C {lab_pin.sym} 720 430 0 0 {name=l27 lab=tm}
C {lab_pin.sym} 720 400 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MTM model=sg13_lv_nmos w=2u l=1u ng=1 m=8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l29 lab=tm}
C {lab_pin.sym} 480 600 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 520 630 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RS1 w=1e-6 l=4.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l33 lab=vs}
C {lab_pin.sym} 0 830 0 0 {name=l34 lab=s_p}
C {sg13g2_pr/rppd.sym} 100 800 0 0 {name=RS2 w=1e-6 l=4.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 770 0 0 {name=l35 lab=vs}
C {lab_pin.sym} 100 830 0 0 {name=l36 lab=s_n}
C {sg13g2_pr/npn13G2.sym} 200 1000 0 0 {name=QSD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 970 0 0 {name=l37 lab=s_n}
C {lab_pin.sym} 180 1000 0 0 {name=l38 lab=m_p}
C {lab_pin.sym} 220 1030 0 0 {name=l39 lab=esd}
C {lab_pin.sym} 220 1000 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1000 0 0 {name=QSD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 970 0 0 {name=l41 lab=s_p}
C {lab_pin.sym} 380 1000 0 0 {name=l42 lab=m_n}
C {lab_pin.sym} 420 1030 0 0 {name=l43 lab=esd}
C {lab_pin.sym} 420 1000 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1000 0 0 {name=QSL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 970 0 0 {name=l45 lab=s_n}
C {lab_pin.sym} 580 1000 0 0 {name=l46 lab=s_p}
C {lab_pin.sym} 620 1030 0 0 {name=l47 lab=esl}
C {lab_pin.sym} 620 1000 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1000 0 0 {name=QSL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 970 0 0 {name=l49 lab=s_p}
C {lab_pin.sym} 780 1000 0 0 {name=l50 lab=s_n}
C {lab_pin.sym} 820 1030 0 0 {name=l51 lab=esl}
C {lab_pin.sym} 820 1000 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1200 0 0 {name=QSC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1170 0 0 {name=l53 lab=esd}
C {lab_pin.sym} 280 1200 0 0 {name=l54 lab=ck_n}
C {lab_pin.sym} 320 1230 0 0 {name=l55 lab=ts}
C {lab_pin.sym} 320 1200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 1200 0 0 {name=QSC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 1170 0 0 {name=l57 lab=esl}
C {lab_pin.sym} 680 1200 0 0 {name=l58 lab=ck_p}
C {lab_pin.sym} 720 1230 0 0 {name=l59 lab=ts}
C {lab_pin.sym} 720 1200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MTS model=sg13_lv_nmos w=2u l=1u ng=1 m=8 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l61 lab=ts}
C {lab_pin.sym} 480 1400 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 520 1430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 520 1400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=MD model=sg13_lv_nmos w=2u l=1u ng=1 m=4 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l65 lab=ib}
C {lab_pin.sym} 680 600 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 720 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 720 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QQ1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l69 lab=vcc}
C {lab_pin.sym} 1180 0 0 0 {name=l70 lab=m_p}
C {lab_pin.sym} 1220 30 0 0 {name=l71 lab=q_p}
C {lab_pin.sym} 1220 0 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QQ2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l73 lab=vcc}
C {lab_pin.sym} 1380 0 0 0 {name=l74 lab=m_n}
C {lab_pin.sym} 1420 30 0 0 {name=l75 lab=q_n}
C {lab_pin.sym} 1420 0 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QQB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l77 lab=vcc}
C {lab_pin.sym} 1580 0 0 0 {name=l78 lab=s_p}
C {lab_pin.sym} 1620 30 0 0 {name=l79 lab=qb_p}
C {lab_pin.sym} 1620 0 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QQB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l81 lab=vcc}
C {lab_pin.sym} 1780 0 0 0 {name=l82 lab=s_n}
C {lab_pin.sym} 1820 30 0 0 {name=l83 lab=qb_n}
C {lab_pin.sym} 1820 0 0 0 {name=l84 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RE1 w=0.5e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l85 lab=q_p}
C {lab_pin.sym} 1200 230 0 0 {name=l86 lab=xq_p}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RE2 w=0.5e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l87 lab=q_n}
C {lab_pin.sym} 1400 230 0 0 {name=l88 lab=xq_n}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RE3 w=0.5e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l89 lab=qb_p}
C {lab_pin.sym} 1600 230 0 0 {name=l90 lab=xqb_p}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RE4 w=0.5e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l91 lab=qb_n}
C {lab_pin.sym} 1800 230 0 0 {name=l92 lab=xqb_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MF1 model=sg13_lv_nmos w=2u l=1u ng=1 m=5 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l93 lab=xq_p}
C {lab_pin.sym} 1180 400 0 0 {name=l94 lab=ib}
C {lab_pin.sym} 1220 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MF2 model=sg13_lv_nmos w=2u l=1u ng=1 m=5 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l97 lab=xq_n}
C {lab_pin.sym} 1380 400 0 0 {name=l98 lab=ib}
C {lab_pin.sym} 1420 430 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MF3 model=sg13_lv_nmos w=2u l=1u ng=1 m=5 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l101 lab=xqb_p}
C {lab_pin.sym} 1580 400 0 0 {name=l102 lab=ib}
C {lab_pin.sym} 1620 430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MF4 model=sg13_lv_nmos w=2u l=1u ng=1 m=5 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l105 lab=xqb_n}
C {lab_pin.sym} 1780 400 0 0 {name=l106 lab=ib}
C {lab_pin.sym} 1820 430 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l108 lab=vss}
C {capa.sym} 2000 0 0 0 {name=CWQ1 m=1 value=10f footprint=1206 device="wire 100 um"}
C {lab_pin.sym} 2000 -30 0 0 {name=l109 lab=q_p}
C {lab_pin.sym} 2000 30 0 0 {name=l110 lab=vss}
C {capa.sym} 2100 0 0 0 {name=CWQ2 m=1 value=10f footprint=1206 device="wire 100 um"}
C {lab_pin.sym} 2100 -30 0 0 {name=l111 lab=q_n}
C {lab_pin.sym} 2100 30 0 0 {name=l112 lab=vss}
C {capa.sym} 2200 0 0 0 {name=CWQB1 m=1 value=10f footprint=1206 device="wire 100 um"}
C {lab_pin.sym} 2200 -30 0 0 {name=l113 lab=qb_p}
C {lab_pin.sym} 2200 30 0 0 {name=l114 lab=vss}
C {capa.sym} 2300 0 0 0 {name=CWQB2 m=1 value=10f footprint=1206 device="wire 100 um"}
C {lab_pin.sym} 2300 -30 0 0 {name=l115 lab=qb_n}
C {lab_pin.sym} 2300 30 0 0 {name=l116 lab=vss}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=RCM w=1e-6 l=0.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l117 lab=vcc}
C {lab_pin.sym} -200 30 0 0 {name=l118 lab=vm}
C {sg13g2_pr/rppd.sym} -200 800 0 0 {name=RCS w=1e-6 l=0.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 770 0 0 {name=l119 lab=vcc}
C {lab_pin.sym} -200 830 0 0 {name=l120 lab=vs}
