v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mon: one position's decision brought to the logic as 1.2 V CMOS, once per 312.5 MHz word clock.
Input: the position's first-latch output (CML-H, q_p/q_n). Output mon: high when in_p > in_n at the last
rising edge of ck312 (the word clock); it changes just after that edge and holds for the whole word.
Topology: the CML-to-CMOS stage of cml2cmos, device for device (RB 60 um rppd into MB sets about 40 uA;
two stacked npn13G2 emitter followers a side, R1 and RC as in cml2cmos; a 5-transistor NMOS-input stage
M1-M4 and two inverters MI1/MI2), so its levels, Vce and delay are cml2cmos's (c2c_tb): Vce 0.54-1.42 V,
159-282 ps over the corners; then a static master-slave flip-flop of transmission gates (lv NMOS 0.5u,
PMOS 1u) and inverters (1u/0.5u; keepers 0.5u/0.3u behind clocked gates, so no gate fights a keeper),
master transparent while ck312 is low, slave while it is high, clock inverted twice locally (MC1, MC2).
Every node has a DC path and one defined state for a static clock: the cell has a DC operating point.
What it brings: while a position is shorted (cal high), its decision is the auto-zero sign, steady or
toggling at the flip, which the stage follows; the flip-flop takes one sample a word. A data-mode
decision (5 Gb/s) is faster than the CML-to-CMOS stage (up to 1.25 Gb/s): mon then does not give the
decision of one fixed bit (see docs/calibration.md, the monitor's bit index).
Load: the logic's input (one standard-cell input) and Cwmon 20 fF (200 um of Metal2/3) at mon; at the
input, two follower bases and Cwin1/Cwin2 5 fF (50 um) on the latch output. Supply: vcc about 0.24 mA
(the followers), vdd about 0.2 mA static (stage and bias) plus the flip-flop's switching (mon_tb).} -800 -1600 0 0 0.25 0.25 {}
C {iopin.sym} -1200 -400 0 0 {name=p1 lab=in_p}
C {iopin.sym} -1200 -380 0 0 {name=p2 lab=in_n}
C {iopin.sym} -1200 -360 0 0 {name=p3 lab=ck312}
C {iopin.sym} -1200 -340 0 0 {name=p4 lab=mon}
C {iopin.sym} -1200 -320 0 0 {name=p5 lab=vcc}
C {iopin.sym} -1200 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1200 -280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RB w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 180 -400 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 220 -370 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 220 -400 0 0 {name=l6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -400 0 0 {name=Q1P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -430 0 0 {name=l7 lab=vcc}
C {lab_pin.sym} 380 -400 0 0 {name=l8 lab=in_p}
C {lab_pin.sym} 420 -370 0 0 {name=l9 lab=e1p}
C {lab_pin.sym} 420 -400 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=R1P w=1e-6 l=64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l11 lab=e1p}
C {lab_pin.sym} 600 -370 0 0 {name=l12 lab=e2p}
C {sg13g2_pr/npn13G2.sym} 800 -400 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -430 0 0 {name=l13 lab=c2p}
C {lab_pin.sym} 780 -400 0 0 {name=l14 lab=e1p}
C {lab_pin.sym} 820 -370 0 0 {name=l15 lab=e2p}
C {lab_pin.sym} 820 -400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 -400 0 0 {name=RCP w=1e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -430 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1000 -370 0 0 {name=l18 lab=c2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MSP l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l19 lab=e2p}
C {lab_pin.sym} 1180 -400 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 1220 -370 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1220 -400 0 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 -400 0 0 {name=Q1N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -430 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 1380 -400 0 0 {name=l24 lab=in_n}
C {lab_pin.sym} 1420 -370 0 0 {name=l25 lab=e1n}
C {lab_pin.sym} 1420 -400 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 -400 0 0 {name=R1N w=1e-6 l=64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -430 0 0 {name=l27 lab=e1n}
C {lab_pin.sym} 1600 -370 0 0 {name=l28 lab=e2n}
C {sg13g2_pr/npn13G2.sym} 1800 -400 0 0 {name=Q2N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -430 0 0 {name=l29 lab=c2n}
C {lab_pin.sym} 1780 -400 0 0 {name=l30 lab=e1n}
C {lab_pin.sym} 1820 -370 0 0 {name=l31 lab=e2n}
C {lab_pin.sym} 1820 -400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 -400 0 0 {name=RCN w=1e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -430 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 2000 -370 0 0 {name=l34 lab=c2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -400 0 0 {name=MSN l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 0 {name=l35 lab=e2n}
C {lab_pin.sym} 2180 -400 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 2220 -370 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 2220 -400 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l39 lab=d1}
C {lab_pin.sym} -20 -200 0 0 {name=l40 lab=e2p}
C {lab_pin.sym} 20 -170 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 20 -200 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l43 lab=x}
C {lab_pin.sym} 180 -200 0 0 {name=l44 lab=e2n}
C {lab_pin.sym} 220 -170 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 220 -200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MT l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 380 -200 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 420 -170 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 420 -200 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l51 lab=d1}
C {lab_pin.sym} 580 -200 0 0 {name=l52 lab=d1}
C {lab_pin.sym} 620 -230 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 620 -200 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l55 lab=x}
C {lab_pin.sym} 780 -200 0 0 {name=l56 lab=d1}
C {lab_pin.sym} 820 -230 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MI1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 0 {name=l59 lab=y}
C {lab_pin.sym} 980 -200 0 0 {name=l60 lab=x}
C {lab_pin.sym} 1020 -230 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1020 -200 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l63 lab=y}
C {lab_pin.sym} 1180 -200 0 0 {name=l64 lab=x}
C {lab_pin.sym} 1220 -170 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1220 -200 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 0 {name=l67 lab=dd}
C {lab_pin.sym} 1380 -200 0 0 {name=l68 lab=y}
C {lab_pin.sym} 1420 -230 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1420 -200 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l71 lab=dd}
C {lab_pin.sym} 1580 -200 0 0 {name=l72 lab=y}
C {lab_pin.sym} 1620 -170 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1620 -200 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 0 {name=l75 lab=ckb}
C {lab_pin.sym} 1780 -200 0 0 {name=l76 lab=ck312}
C {lab_pin.sym} 1820 -230 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1820 -200 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MC1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l79 lab=ckb}
C {lab_pin.sym} 1980 -200 0 0 {name=l80 lab=ck312}
C {lab_pin.sym} 2020 -170 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 2020 -200 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MC2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -170 0 0 {name=l83 lab=ckd}
C {lab_pin.sym} 2180 -200 0 0 {name=l84 lab=ckb}
C {lab_pin.sym} 2220 -230 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2220 -200 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l87 lab=ckd}
C {lab_pin.sym} -20 0 0 0 {name=l88 lab=ckb}
C {lab_pin.sym} 20 30 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MG1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l91 lab=dd}
C {lab_pin.sym} 180 0 0 0 {name=l92 lab=ckb}
C {lab_pin.sym} 220 30 0 0 {name=l93 lab=m1}
C {lab_pin.sym} 220 0 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MG1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l95 lab=dd}
C {lab_pin.sym} 380 0 0 0 {name=l96 lab=ckd}
C {lab_pin.sym} 420 -30 0 0 {name=l97 lab=m1}
C {lab_pin.sym} 420 0 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MM1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l99 lab=m2}
C {lab_pin.sym} 580 0 0 0 {name=l100 lab=m1}
C {lab_pin.sym} 620 -30 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MM1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l103 lab=m2}
C {lab_pin.sym} 780 0 0 0 {name=l104 lab=m1}
C {lab_pin.sym} 820 30 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MM2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l107 lab=m3}
C {lab_pin.sym} 980 0 0 0 {name=l108 lab=m2}
C {lab_pin.sym} 1020 -30 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MM2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l111 lab=m3}
C {lab_pin.sym} 1180 0 0 0 {name=l112 lab=m2}
C {lab_pin.sym} 1220 30 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MG2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l115 lab=m3}
C {lab_pin.sym} 1380 0 0 0 {name=l116 lab=ckd}
C {lab_pin.sym} 1420 30 0 0 {name=l117 lab=m1}
C {lab_pin.sym} 1420 0 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MG2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l119 lab=m3}
C {lab_pin.sym} 1580 0 0 0 {name=l120 lab=ckb}
C {lab_pin.sym} 1620 -30 0 0 {name=l121 lab=m1}
C {lab_pin.sym} 1620 0 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MG3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l123 lab=m2}
C {lab_pin.sym} 1780 0 0 0 {name=l124 lab=ckd}
C {lab_pin.sym} 1820 30 0 0 {name=l125 lab=s1}
C {lab_pin.sym} 1820 0 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MG3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l127 lab=m2}
C {lab_pin.sym} 1980 0 0 0 {name=l128 lab=ckb}
C {lab_pin.sym} 2020 -30 0 0 {name=l129 lab=s1}
C {lab_pin.sym} 2020 0 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MS1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 0 {name=l131 lab=s2}
C {lab_pin.sym} 2180 0 0 0 {name=l132 lab=s1}
C {lab_pin.sym} 2220 -30 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l135 lab=s2}
C {lab_pin.sym} -20 200 0 0 {name=l136 lab=s1}
C {lab_pin.sym} 20 230 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MS2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l139 lab=s3}
C {lab_pin.sym} 180 200 0 0 {name=l140 lab=s2}
C {lab_pin.sym} 220 170 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MS2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l143 lab=s3}
C {lab_pin.sym} 380 200 0 0 {name=l144 lab=s2}
C {lab_pin.sym} 420 230 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MG4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l147 lab=s3}
C {lab_pin.sym} 580 200 0 0 {name=l148 lab=ckb}
C {lab_pin.sym} 620 230 0 0 {name=l149 lab=s1}
C {lab_pin.sym} 620 200 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MG4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l151 lab=s3}
C {lab_pin.sym} 780 200 0 0 {name=l152 lab=ckd}
C {lab_pin.sym} 820 170 0 0 {name=l153 lab=s1}
C {lab_pin.sym} 820 200 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MO1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l155 lab=mon}
C {lab_pin.sym} 980 200 0 0 {name=l156 lab=s1}
C {lab_pin.sym} 1020 170 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MO1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l159 lab=mon}
C {lab_pin.sym} 1180 200 0 0 {name=l160 lab=s1}
C {lab_pin.sym} 1220 230 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l162 lab=vss}
C {capa.sym} 1400 200 0 0 {name=Cwmon m=1 value=20f}
C {lab_pin.sym} 1400 170 0 0 {name=l163 lab=mon}
C {lab_pin.sym} 1400 230 0 0 {name=l164 lab=vss}
C {capa.sym} 1600 200 0 0 {name=Cwin1 m=1 value=5f}
C {lab_pin.sym} 1600 170 0 0 {name=l165 lab=in_p}
C {lab_pin.sym} 1600 230 0 0 {name=l166 lab=vss}
C {capa.sym} 1800 200 0 0 {name=Cwin2 m=1 value=5f}
C {lab_pin.sym} 1800 170 0 0 {name=l167 lab=in_n}
C {lab_pin.sym} 1800 230 0 0 {name=l168 lab=vss}
