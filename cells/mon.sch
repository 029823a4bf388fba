v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mon: one position's decision of one fixed bit of d, brought to the logic as 1.2 V CMOS that changes with d.
Input: the position's first-latch output (CML-H, q_p/q_n). The decision is taken on the edges on which demux8
takes the bit of one stream, so that mon carries a fixed bit place of d at every corner, whatever state the
dividers start in (docs/notes/mon-capture-corner.md):
 A (transparent while ck_p > ck_n: the L2's phase of ckb, so A holds the decision for a 200 ps period as the L2 does),
 B/C a master-slave flip-flop on the rising edge of c2 (demux8's mci for an even position, mcq for an odd one:
 demux8's first divider phase through a cml_cbuf; demux8's first level, branch a),
 D/E a master-slave flip-flop on the rising edge of c4 (demux8's mck, ck1g25 through a cml_cbuf: the second
 level, branch a),
 then cml2cmos's CML-to-CMOS stage, deser4's first shift flip-flop (falling edge of ck125) and deser4's output
 flip-flop (rising edge of ckl). An even monitor's path is stream s6's and an odd one's s7's, loaded on the ckl
 edge that loads d: bit 30 (even) / 31 (odd) of the same word of d.
Latches A..E: cml_demux12's latch, device for device (data pair QxD1/QxD2, hold pair QxL1/QxL2, clock pair
QxC1/QxC2, npn13G2 Nx=1; tail MTx 6 units w=2u l=1u of 25 uA from the ib diode MD, 4 units: 0.15 mA; loads Rx1/Rx2
1.56 k, rppd 1 x 5.73 um: 240 mV single-ended, CML-H), so its swing, speed and Vce are cml_demux12's. mon_tb
(tt / slow / fast, clocks at ckb's and cml_cbuf's levels): data and hold pair Vce minimum 0.38 / 0.28 / 0.42 V
(0.51 / 0.38 / 0.54 V while the latch conducts), under the contract's 0.4 V at slow as in cml_demux12 (0.31 V
slow there, OPEN, see its notes); clock pairs 0.75 V or more, tail NMOS drains 0.54 V or more.
CML-to-CMOS stage: cml2cmos's (RB 60 um rppd into MB sets about 40 uA; two stacked npn13G2 followers a side, R1
and RC as in cml2cmos; a 5-transistor NMOS-input stage M1-M4; inverters MI1 P 3u / N 1u and MI2 P 2u / N 1u,
which drive one flip-flop input): E's output to cmo 166 / 220 / 123 ps (mon_tb).
Flip-flops: deser4's latch (transmission gates N 0.5 / P 0.8 um, forward inverters N 0.4 / P 0.8 um, weak feedback
N 0.15/2 um, P 0.15/1 um; the output flip-flop's slave inverter N 0.8 / P 1.6 um drives mon), on the 1.25 GHz
clock and ckl directly as deser4 is, so that the shift flip-flop samples cmo on that clock's own edge and the output
flip-flop loads on the ckl edge that loads d. In the lane the ck125 pin takes ck125m, the 1.25 GHz clock through a
cml2cmos_l of the five monitors' own: on deser4's ck125 their load (about 3.5 um of gate a monitor) slowed its
edges at slow until deser4's shift registers raced through (mon_chain: 40 of 256 bits of d wrong, 0 with ck125m;
docs/notes/wordclk-ckl-shift-race.md). Local clock inverters ckn = not ck125, cklb = not ckl at N 0.3 / P 0.6 um (each drives
two transmission-gate gates, against deser4's four: half deser4's N 0.6 / P 1.2 um). With the two clocks through two
local inverters each (a first version), the shift flip-flop sampled cmo some 200 ps late at slow, near its next
change (docs/notes/mon-ckl-load.md). ckl to mon 163 / 274 / 121 ps (mon_tb, mon into a kit inverter; ckl about
400 ps after ck125's fall, as wordclk gives it at tt: at slow that leaves the output flip-flop about 200 ps of
setup after the shift flip-flop's change, and its clock-to-output grows; on the lane's clocks at slow ckl comes
about 500 ps after the shift clock, mon_chain).
Every node has a DC path and one defined state for static clocks: the cell has a DC operating point.
Switching events (python3 benches/blocks/switch_stress.py BENCH C --top ... --node xdut.os, 2026-12-20, schematic):
the output flip-flop's slave node os, held by the weak keeper (MOSKN 0.15/2, MOSKP 0.15/1 um) while ckl couples
through its transmission gate, rises above vdd until the keeper pulls it back: mon_tb (from 3 ns) os peaks at
1.329 / 1.266 / 1.397 V (tt / slow / fast), min -0.05 V, over 1.32 V for at most 64 / 0 / 288 ps at a time (MOSIN
Vgs, MOSKN Vds, MOSTN Vdb; the shift master's node fm 1.384 V for 126 ps at fast); mon_chain (the lane's clocks,
from 6 ns, five monitors) mon's worst 1.330 / 1.265 / 1.396 V (xmon1's os; at slow xmon0's master node om), 66 / 0 / 288 ps. Under the kit's
1.5 V at every corner (the DC rule's 1.32 V is not a rating for these events): the keeper is unchanged.
While a position is shorted (cal high), its decision is the auto-zero sign, steady or toggling at the flip:
mon gives the decision on one ckb edge a word.
Load: one standard-cell input and Cwmon 20 fF (200 um of Metal2/3) at mon; at the input, one data pair's bases
and Cwin1/Cwin2 5 fF (50 um) on the latch output; on each clock pin one clock pair's base a side per latch
(ck: A; c2: B, C; c4: D, E), on ck125 and ckl one local inverter and two transmission gates; Cwck/Cwcl 3 fF
(30 um) on the local clock nets. Supply (mon_tb, tt / slow / fast): vcc 1.02 / 0.94 / 1.12 mA (five tails and
the followers), vdd 0.16 / 0.13 / 0.22 mA, ib 0.1 mA; 2.87 / 2.50 / 3.34 mW.
Port order: in_p in_n ck_p ck_n c2_p c2_n c4_p c4_n ck125 ckl mon ib vcc vdd vss.} -800 -1600 0 0 0.25 0.25 {}
C {iopin.sym} -1200 -400 0 0 {name=p1 lab=in_p}
C {iopin.sym} -1200 -380 0 0 {name=p2 lab=in_n}
C {iopin.sym} -1200 -360 0 0 {name=p3 lab=ck_p}
C {iopin.sym} -1200 -340 0 0 {name=p4 lab=ck_n}
C {iopin.sym} -1200 -320 0 0 {name=p5 lab=c2_p}
C {iopin.sym} -1200 -300 0 0 {name=p6 lab=c2_n}
C {iopin.sym} -1200 -280 0 0 {name=p7 lab=c4_p}
C {iopin.sym} -1200 -260 0 0 {name=p8 lab=c4_n}
C {iopin.sym} -1200 -240 0 0 {name=p9 lab=ck125}
C {iopin.sym} -1200 -220 0 0 {name=p10 lab=ckl}
C {iopin.sym} -1200 -200 0 0 {name=p11 lab=mon}
C {iopin.sym} -1200 -180 0 0 {name=p12 lab=ib}
C {iopin.sym} -1200 -160 0 0 {name=p13 lab=vcc}
C {iopin.sym} -1200 -140 0 0 {name=p14 lab=vdd}
C {iopin.sym} -1200 -120 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RA1 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=n1_p}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RA2 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=vcc}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=n1_n}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QAD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=n1_n}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=in_p}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=ae}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QAD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=n1_p}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=in_n}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=ae}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QAL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=n1_n}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=n1_p}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=ah}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QAL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=n1_p}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=n1_n}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=ah}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QAC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l25 lab=ae}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=ck_p}
C {lab_pin.sym} 1420 30 0 0 {name=l27 lab=at}
C {lab_pin.sym} 1420 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QAC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l29 lab=ah}
C {lab_pin.sym} 1580 0 0 0 {name=l30 lab=ck_n}
C {lab_pin.sym} 1620 30 0 0 {name=l31 lab=at}
C {lab_pin.sym} 1620 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MTA l=1u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l33 lab=at}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 1820 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RB1 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 2000 30 0 0 {name=l38 lab=n2_p}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=RB2 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l39 lab=vcc}
C {lab_pin.sym} 2200 30 0 0 {name=l40 lab=n2_n}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QBD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=n2_n}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=n1_p}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=be}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QBD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=l45 lab=n2_p}
C {lab_pin.sym} 180 200 0 0 {name=l46 lab=n1_n}
C {lab_pin.sym} 220 230 0 0 {name=l47 lab=be}
C {lab_pin.sym} 220 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QBL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 0 {name=l49 lab=n2_n}
C {lab_pin.sym} 380 200 0 0 {name=l50 lab=n2_p}
C {lab_pin.sym} 420 230 0 0 {name=l51 lab=bh}
C {lab_pin.sym} 420 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QBL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 0 {name=l53 lab=n2_p}
C {lab_pin.sym} 580 200 0 0 {name=l54 lab=n2_n}
C {lab_pin.sym} 620 230 0 0 {name=l55 lab=bh}
C {lab_pin.sym} 620 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=QBC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 170 0 0 {name=l57 lab=be}
C {lab_pin.sym} 780 200 0 0 {name=l58 lab=c2_n}
C {lab_pin.sym} 820 230 0 0 {name=l59 lab=bt}
C {lab_pin.sym} 820 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=QBC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 170 0 0 {name=l61 lab=bh}
C {lab_pin.sym} 980 200 0 0 {name=l62 lab=c2_p}
C {lab_pin.sym} 1020 230 0 0 {name=l63 lab=bt}
C {lab_pin.sym} 1020 200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MTB l=1u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l65 lab=bt}
C {lab_pin.sym} 1180 200 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 1220 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RC1 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l69 lab=vcc}
C {lab_pin.sym} 1400 230 0 0 {name=l70 lab=n3_p}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RC2 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l71 lab=vcc}
C {lab_pin.sym} 1600 230 0 0 {name=l72 lab=n3_n}
C {sg13g2_pr/npn13G2.sym} 1800 200 0 0 {name=QCD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 170 0 0 {name=l73 lab=n3_n}
C {lab_pin.sym} 1780 200 0 0 {name=l74 lab=n2_p}
C {lab_pin.sym} 1820 230 0 0 {name=l75 lab=ce}
C {lab_pin.sym} 1820 200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 200 0 0 {name=QCD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 170 0 0 {name=l77 lab=n3_p}
C {lab_pin.sym} 1980 200 0 0 {name=l78 lab=n2_n}
C {lab_pin.sym} 2020 230 0 0 {name=l79 lab=ce}
C {lab_pin.sym} 2020 200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 200 0 0 {name=QCL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 170 0 0 {name=l81 lab=n3_n}
C {lab_pin.sym} 2180 200 0 0 {name=l82 lab=n3_p}
C {lab_pin.sym} 2220 230 0 0 {name=l83 lab=ch}
C {lab_pin.sym} 2220 200 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QCL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=l85 lab=n3_p}
C {lab_pin.sym} -20 400 0 0 {name=l86 lab=n3_n}
C {lab_pin.sym} 20 430 0 0 {name=l87 lab=ch}
C {lab_pin.sym} 20 400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=QCC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 370 0 0 {name=l89 lab=ce}
C {lab_pin.sym} 180 400 0 0 {name=l90 lab=c2_p}
C {lab_pin.sym} 220 430 0 0 {name=l91 lab=ct}
C {lab_pin.sym} 220 400 0 0 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=QCC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 0 0 {name=l93 lab=ch}
C {lab_pin.sym} 380 400 0 0 {name=l94 lab=c2_n}
C {lab_pin.sym} 420 430 0 0 {name=l95 lab=ct}
C {lab_pin.sym} 420 400 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MTC l=1u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l97 lab=ct}
C {lab_pin.sym} 580 400 0 0 {name=l98 lab=ib}
C {lab_pin.sym} 620 430 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l100 lab=vss}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RD1 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l101 lab=vcc}
C {lab_pin.sym} 800 430 0 0 {name=l102 lab=n4_p}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RD2 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l103 lab=vcc}
C {lab_pin.sym} 1000 430 0 0 {name=l104 lab=n4_n}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=QDD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 370 0 0 {name=l105 lab=n4_n}
C {lab_pin.sym} 1180 400 0 0 {name=l106 lab=n3_p}
C {lab_pin.sym} 1220 430 0 0 {name=l107 lab=de}
C {lab_pin.sym} 1220 400 0 0 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 400 0 0 {name=QDD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 370 0 0 {name=l109 lab=n4_p}
C {lab_pin.sym} 1380 400 0 0 {name=l110 lab=n3_n}
C {lab_pin.sym} 1420 430 0 0 {name=l111 lab=de}
C {lab_pin.sym} 1420 400 0 0 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 400 0 0 {name=QDL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 370 0 0 {name=l113 lab=n4_n}
C {lab_pin.sym} 1580 400 0 0 {name=l114 lab=n4_p}
C {lab_pin.sym} 1620 430 0 0 {name=l115 lab=dh}
C {lab_pin.sym} 1620 400 0 0 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=QDL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 370 0 0 {name=l117 lab=n4_p}
C {lab_pin.sym} 1780 400 0 0 {name=l118 lab=n4_n}
C {lab_pin.sym} 1820 430 0 0 {name=l119 lab=dh}
C {lab_pin.sym} 1820 400 0 0 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 400 0 0 {name=QDC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 370 0 0 {name=l121 lab=de}
C {lab_pin.sym} 1980 400 0 0 {name=l122 lab=c4_n}
C {lab_pin.sym} 2020 430 0 0 {name=l123 lab=dt}
C {lab_pin.sym} 2020 400 0 0 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 400 0 0 {name=QDC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 370 0 0 {name=l125 lab=dh}
C {lab_pin.sym} 2180 400 0 0 {name=l126 lab=c4_p}
C {lab_pin.sym} 2220 430 0 0 {name=l127 lab=dt}
C {lab_pin.sym} 2220 400 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MTD l=1u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l129 lab=dt}
C {lab_pin.sym} -20 600 0 0 {name=l130 lab=ib}
C {lab_pin.sym} 20 630 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l132 lab=vss}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=RE1 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l133 lab=vcc}
C {lab_pin.sym} 200 630 0 0 {name=l134 lab=n5_p}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RE2 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l135 lab=vcc}
C {lab_pin.sym} 400 630 0 0 {name=l136 lab=n5_n}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=QED1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 570 0 0 {name=l137 lab=n5_n}
C {lab_pin.sym} 580 600 0 0 {name=l138 lab=n4_p}
C {lab_pin.sym} 620 630 0 0 {name=l139 lab=ee}
C {lab_pin.sym} 620 600 0 0 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QED2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 570 0 0 {name=l141 lab=n5_p}
C {lab_pin.sym} 780 600 0 0 {name=l142 lab=n4_n}
C {lab_pin.sym} 820 630 0 0 {name=l143 lab=ee}
C {lab_pin.sym} 820 600 0 0 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 600 0 0 {name=QEL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 570 0 0 {name=l145 lab=n5_n}
C {lab_pin.sym} 980 600 0 0 {name=l146 lab=n5_p}
C {lab_pin.sym} 1020 630 0 0 {name=l147 lab=eh}
C {lab_pin.sym} 1020 600 0 0 {name=l148 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=QEL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 570 0 0 {name=l149 lab=n5_p}
C {lab_pin.sym} 1180 600 0 0 {name=l150 lab=n5_n}
C {lab_pin.sym} 1220 630 0 0 {name=l151 lab=eh}
C {lab_pin.sym} 1220 600 0 0 {name=l152 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 600 0 0 {name=QEC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 570 0 0 {name=l153 lab=ee}
C {lab_pin.sym} 1380 600 0 0 {name=l154 lab=c4_p}
C {lab_pin.sym} 1420 630 0 0 {name=l155 lab=et}
C {lab_pin.sym} 1420 600 0 0 {name=l156 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=QEC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 570 0 0 {name=l157 lab=eh}
C {lab_pin.sym} 1580 600 0 0 {name=l158 lab=c4_n}
C {lab_pin.sym} 1620 630 0 0 {name=l159 lab=et}
C {lab_pin.sym} 1620 600 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MTE l=1u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l161 lab=et}
C {lab_pin.sym} 1780 600 0 0 {name=l162 lab=ib}
C {lab_pin.sym} 1820 630 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l164 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=RB w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 2000 630 0 0 {name=l166 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l167 lab=nb}
C {lab_pin.sym} 2180 600 0 0 {name=l168 lab=nb}
C {lab_pin.sym} 2220 630 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l170 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Q1P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 770 0 0 {name=l171 lab=vcc}
C {lab_pin.sym} -20 800 0 0 {name=l172 lab=n5_p}
C {lab_pin.sym} 20 830 0 0 {name=l173 lab=e1p}
C {lab_pin.sym} 20 800 0 0 {name=l174 lab=vss}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=R1P w=1e-6 l=64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l175 lab=e1p}
C {lab_pin.sym} 200 830 0 0 {name=l176 lab=e2p}
C {sg13g2_pr/npn13G2.sym} 400 800 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 770 0 0 {name=l177 lab=c2p}
C {lab_pin.sym} 380 800 0 0 {name=l178 lab=e1p}
C {lab_pin.sym} 420 830 0 0 {name=l179 lab=e2p}
C {lab_pin.sym} 420 800 0 0 {name=l180 lab=vss}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=RCP w=1e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 770 0 0 {name=l181 lab=vcc}
C {lab_pin.sym} 600 830 0 0 {name=l182 lab=c2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MSP l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l183 lab=e2p}
C {lab_pin.sym} 780 800 0 0 {name=l184 lab=nb}
C {lab_pin.sym} 820 830 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l186 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 800 0 0 {name=Q1N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 770 0 0 {name=l187 lab=vcc}
C {lab_pin.sym} 980 800 0 0 {name=l188 lab=n5_n}
C {lab_pin.sym} 1020 830 0 0 {name=l189 lab=e1n}
C {lab_pin.sym} 1020 800 0 0 {name=l190 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R1N w=1e-6 l=64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l191 lab=e1n}
C {lab_pin.sym} 1200 830 0 0 {name=l192 lab=e2n}
C {sg13g2_pr/npn13G2.sym} 1400 800 0 0 {name=Q2N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 770 0 0 {name=l193 lab=c2n}
C {lab_pin.sym} 1380 800 0 0 {name=l194 lab=e1n}
C {lab_pin.sym} 1420 830 0 0 {name=l195 lab=e2n}
C {lab_pin.sym} 1420 800 0 0 {name=l196 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RCN w=1e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l197 lab=vcc}
C {lab_pin.sym} 1600 830 0 0 {name=l198 lab=c2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MSN l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l199 lab=e2n}
C {lab_pin.sym} 1780 800 0 0 {name=l200 lab=nb}
C {lab_pin.sym} 1820 830 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l203 lab=d1}
C {lab_pin.sym} 1980 800 0 0 {name=l204 lab=e2p}
C {lab_pin.sym} 2020 830 0 0 {name=l205 lab=tail}
C {lab_pin.sym} 2020 800 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l207 lab=x}
C {lab_pin.sym} 2180 800 0 0 {name=l208 lab=e2n}
C {lab_pin.sym} 2220 830 0 0 {name=l209 lab=tail}
C {lab_pin.sym} 2220 800 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MT l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l211 lab=tail}
C {lab_pin.sym} -20 1000 0 0 {name=l212 lab=nb}
C {lab_pin.sym} 20 1030 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l215 lab=d1}
C {lab_pin.sym} 180 1000 0 0 {name=l216 lab=d1}
C {lab_pin.sym} 220 970 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l219 lab=x}
C {lab_pin.sym} 380 1000 0 0 {name=l220 lab=d1}
C {lab_pin.sym} 420 970 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 420 1000 0 0 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MI1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l223 lab=y}
C {lab_pin.sym} 580 1000 0 0 {name=l224 lab=x}
C {lab_pin.sym} 620 970 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 620 1000 0 0 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l227 lab=y}
C {lab_pin.sym} 780 1000 0 0 {name=l228 lab=x}
C {lab_pin.sym} 820 1030 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 820 1000 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=l231 lab=cmo}
C {lab_pin.sym} 980 1000 0 0 {name=l232 lab=y}
C {lab_pin.sym} 1020 970 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1020 1000 0 0 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l235 lab=cmo}
C {lab_pin.sym} 1180 1000 0 0 {name=l236 lab=y}
C {lab_pin.sym} 1220 1030 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MCKP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 0 {name=l239 lab=ckn}
C {lab_pin.sym} 1380 1000 0 0 {name=l240 lab=ck125}
C {lab_pin.sym} 1420 970 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1420 1000 0 0 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MCKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l243 lab=ckn}
C {lab_pin.sym} 1580 1000 0 0 {name=l244 lab=ck125}
C {lab_pin.sym} 1620 1030 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MCLP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l247 lab=cklb}
C {lab_pin.sym} 1780 1000 0 0 {name=l248 lab=ckl}
C {lab_pin.sym} 1820 970 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1820 1000 0 0 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MCLN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l251 lab=cklb}
C {lab_pin.sym} 1980 1000 0 0 {name=l252 lab=ckl}
C {lab_pin.sym} 2020 1030 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=MFMTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 970 0 0 {name=l255 lab=fm}
C {lab_pin.sym} 2180 1000 0 0 {name=l256 lab=ck125}
C {lab_pin.sym} 2220 1030 0 0 {name=l257 lab=cmo}
C {lab_pin.sym} 2220 1000 0 0 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MFMTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l259 lab=fm}
C {lab_pin.sym} -20 1200 0 0 {name=l260 lab=ckn}
C {lab_pin.sym} 20 1170 0 0 {name=l261 lab=cmo}
C {lab_pin.sym} 20 1200 0 0 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MFMIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l263 lab=fmb}
C {lab_pin.sym} 180 1200 0 0 {name=l264 lab=fm}
C {lab_pin.sym} 220 1170 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MFMIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l267 lab=fmb}
C {lab_pin.sym} 380 1200 0 0 {name=l268 lab=fm}
C {lab_pin.sym} 420 1230 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MFMKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l271 lab=fm}
C {lab_pin.sym} 580 1200 0 0 {name=l272 lab=fmb}
C {lab_pin.sym} 620 1170 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 620 1200 0 0 {name=l274 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MFMKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l275 lab=fm}
C {lab_pin.sym} 780 1200 0 0 {name=l276 lab=fmb}
C {lab_pin.sym} 820 1230 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l278 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MFSTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l279 lab=fs}
C {lab_pin.sym} 980 1200 0 0 {name=l280 lab=ckn}
C {lab_pin.sym} 1020 1230 0 0 {name=l281 lab=fmb}
C {lab_pin.sym} 1020 1200 0 0 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MFSTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l283 lab=fs}
C {lab_pin.sym} 1180 1200 0 0 {name=l284 lab=ck125}
C {lab_pin.sym} 1220 1170 0 0 {name=l285 lab=fmb}
C {lab_pin.sym} 1220 1200 0 0 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MFSIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 0 {name=l287 lab=s0}
C {lab_pin.sym} 1380 1200 0 0 {name=l288 lab=fs}
C {lab_pin.sym} 1420 1170 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} 1420 1200 0 0 {name=l290 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MFSIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l291 lab=s0}
C {lab_pin.sym} 1580 1200 0 0 {name=l292 lab=fs}
C {lab_pin.sym} 1620 1230 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MFSKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l295 lab=fs}
C {lab_pin.sym} 1780 1200 0 0 {name=l296 lab=s0}
C {lab_pin.sym} 1820 1170 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 1820 1200 0 0 {name=l298 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MFSKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l299 lab=fs}
C {lab_pin.sym} 1980 1200 0 0 {name=l300 lab=s0}
C {lab_pin.sym} 2020 1230 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=MOMTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l303 lab=om}
C {lab_pin.sym} 2180 1200 0 0 {name=l304 lab=cklb}
C {lab_pin.sym} 2220 1230 0 0 {name=l305 lab=s0}
C {lab_pin.sym} 2220 1200 0 0 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MOMTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l307 lab=om}
C {lab_pin.sym} -20 1400 0 0 {name=l308 lab=ckl}
C {lab_pin.sym} 20 1370 0 0 {name=l309 lab=s0}
C {lab_pin.sym} 20 1400 0 0 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MOMIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l311 lab=omb}
C {lab_pin.sym} 180 1400 0 0 {name=l312 lab=om}
C {lab_pin.sym} 220 1370 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 220 1400 0 0 {name=l314 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MOMIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l315 lab=omb}
C {lab_pin.sym} 380 1400 0 0 {name=l316 lab=om}
C {lab_pin.sym} 420 1430 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 420 1400 0 0 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MOMKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1430 0 0 {name=l319 lab=om}
C {lab_pin.sym} 580 1400 0 0 {name=l320 lab=omb}
C {lab_pin.sym} 620 1370 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 620 1400 0 0 {name=l322 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MOMKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l323 lab=om}
C {lab_pin.sym} 780 1400 0 0 {name=l324 lab=omb}
C {lab_pin.sym} 820 1430 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 820 1400 0 0 {name=l326 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MOSTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l327 lab=os}
C {lab_pin.sym} 980 1400 0 0 {name=l328 lab=ckl}
C {lab_pin.sym} 1020 1430 0 0 {name=l329 lab=omb}
C {lab_pin.sym} 1020 1400 0 0 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MOSTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 0 {name=l331 lab=os}
C {lab_pin.sym} 1180 1400 0 0 {name=l332 lab=cklb}
C {lab_pin.sym} 1220 1370 0 0 {name=l333 lab=omb}
C {lab_pin.sym} 1220 1400 0 0 {name=l334 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MOSIP l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1430 0 0 {name=l335 lab=mon}
C {lab_pin.sym} 1380 1400 0 0 {name=l336 lab=os}
C {lab_pin.sym} 1420 1370 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 1420 1400 0 0 {name=l338 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MOSIN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l339 lab=mon}
C {lab_pin.sym} 1580 1400 0 0 {name=l340 lab=os}
C {lab_pin.sym} 1620 1430 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 1620 1400 0 0 {name=l342 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MOSKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1430 0 0 {name=l343 lab=os}
C {lab_pin.sym} 1780 1400 0 0 {name=l344 lab=mon}
C {lab_pin.sym} 1820 1370 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 1820 1400 0 0 {name=l346 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MOSKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l347 lab=os}
C {lab_pin.sym} 1980 1400 0 0 {name=l348 lab=mon}
C {lab_pin.sym} 2020 1430 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 2020 1400 0 0 {name=l350 lab=vss}
C {capa.sym} 2200 1400 0 0 {name=Cwmon m=1 value=20f}
C {lab_pin.sym} 2200 1370 0 0 {name=l351 lab=mon}
C {lab_pin.sym} 2200 1430 0 0 {name=l352 lab=vss}
C {capa.sym} 0 1600 0 0 {name=Cwin1 m=1 value=5f}
C {lab_pin.sym} 0 1570 0 0 {name=l353 lab=in_p}
C {lab_pin.sym} 0 1630 0 0 {name=l354 lab=vss}
C {capa.sym} 200 1600 0 0 {name=Cwin2 m=1 value=5f}
C {lab_pin.sym} 200 1570 0 0 {name=l355 lab=in_n}
C {lab_pin.sym} 200 1630 0 0 {name=l356 lab=vss}
C {capa.sym} 400 1600 0 0 {name=Cwck m=1 value=3f}
C {lab_pin.sym} 400 1570 0 0 {name=l357 lab=ckn}
C {lab_pin.sym} 400 1630 0 0 {name=l358 lab=vss}
C {capa.sym} 600 1600 0 0 {name=Cwcl m=1 value=3f}
C {lab_pin.sym} 600 1570 0 0 {name=l359 lab=cklb}
C {lab_pin.sym} 600 1630 0 0 {name=l360 lab=vss}
