v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_latch: HBT CML latch, 10 Gb/s half-rate slicer on a 5 GHz clock.
Topology: tracking pair Q1/Q2 (bases d_p/d_n, emitter degeneration RE1/RE2 = 150 ohm) and
cross-coupled hold pair Q3/Q4 (Nx=3) on rppd loads RL1/RL2 (250 ohm) to vcc; both pairs stacked on
the clock pair Q5 (ck_p, tracking side) / Q6 (ck_n, hold side): transparent while ck_p > ck_n.
Tail: lv NMOS MT (W/L 100u/1u against MD's 10.5u/1u: 9.5 x) mirrors ib (100 uA into diode MD)
to 0.95..1.0 mA over corners (budget 1.0 mA at most: latch_tail), through the hv NMOS switch MSW, gate gsw at vcc through RG (rhigh 220 kohm, static)
and pulled to vss by MPD when pd is high. L = 1 um (was 0.5 um) halves the channel-length
modulation between MD (Vds = Vgs) and MT (Vds 0.3..0.6 V); the ratio 9.5 (was 10) brings the
fast corner (1.05 mA at 10:1) under the budget.
Outputs q_p/q_n: 1.0 mA x 250 ohm = 250 mV single-ended swing, CM vcc - 0.125 V (CML-H).
Trim and level (io_p/io_n): the trim DAC's sink currents enter through the clock-steered pairs
Q9/Q10 (io_p) and Q11/Q12 (io_n): while tracking (ck_p high) Q9 sinks io_p's current from e2 and
Q11 io_n's from e1; while holding, Q10/Q12 take it from vcc through the diode Q13 (node dmp, one
Vbe below vcc, so that Q10/Q12 keep Vce 0.7..1.0 V; RB 200 kohm keeps dmp biased). A current I
sunk from e2 moves the input at which both collector currents are equal by exactly I x RE: the
threshold is linear in I with no output-side gain in it (I_RE2 may reverse), so the error
slicer's level reaches 200 mV and more (trim_lsb). The hold phase does not see the current, so
the held levels stay symmetric. Cost: while tracking, both collectors carry I/2 more (output CM
lower by I x RL / 2: 0.1 V at a 160 mV level). RP1/RP2 (rhigh 100 kohm) give io_p/io_n a DC
path when no DAC is attached (7.5 uA, the same into e1 and e2). An L2 whose io pins are tied to
its outputs leaves Q9..Q12 reverse biased and off.
Neutralisation: QN1 (C q_p, B = E = d_p) and QN2 (C q_n, B = E = d_n), Nx=2, give each input the
base-collector capacitance of the opposite output. Without them the next stage's input pair
(an L2 turning transparent at this latch's sampling instant) kicked the held decision back
through its Cbc and the latch kept its last decision for about 10 mV of input (latch_hyst).
Hold pair Nx=3: HBT self-heating (rth 11 kK/W at Nx=1, 5 ns) of the held device biased the next
decision by a few mV after a long run; Nx=3 lowers rth (Nx^-0.9) for the capacitance it adds
(latch_hyst, with L2 and tap_sel as the load: docs/notes/cml_latch-hysteresis-kickback-and-heating.md).
Tracking gain 1.05 at DC, transparent (trim_lsb, tt: latch_track_gain_dc); the hold pair regenerates.
Vce, estimated from the node levels (input CM vcc - 0.1..0.35, clock CM vcc - 1.0 +- 0.15 V);
latch_clk2q, which measures Q1/Q3/Q5/Q6, was not rerun on this version:
 Q1/Q2 about 0.7..1.0 V; Q3/Q4 on: Vbe - 0.25 = 0.5..0.7 V; Q5/Q6 0.6..0.75 V;
 Q9/Q11 e - io = 0.45..0.8 V; Q10/Q12 dmp - io = 0.75..1.0 V; Q13 Vbe (diode).
 (Vce of an HBT does not depend on vcc here: every node is referred to vcc.)
MOS: tail node at vcc - 0.9 - Vbe = 0.73 V hot .. 0.78 V cold.
No wire load in the cell: in dfe_half it is drawn (layout/dfe_half.tcl: the extraction gives its
wires); elsewhere the level above adds 5 fF on q_p/q_n (50 um of Metal2, spice/slicers.sp).
Supply: 1.0 mA tail + the DAC's current + 15 uA (RP1/RP2, RB) from vcc; 0.1 mA into ib.} -600 -1100 0 0 0.25 0.25 {}
C {iopin.sym} -800 -100 0 0 {name=p1 lab=d_p}
C {iopin.sym} -800 -80 0 0 {name=p2 lab=d_n}
C {iopin.sym} -800 -60 0 0 {name=p3 lab=ck_p}
C {iopin.sym} -800 -40 0 0 {name=p4 lab=ck_n}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MSW l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l41 lab=t}
C {lab_pin.sym} 380 0 0 0 {name=l42 lab=gsw}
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
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RG w=0.5e-6 l=39.66e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 1000 30 0 0 {name=l54 lab=gsw}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l57 lab=gsw}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 1220 30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l60 lab=vss}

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
C {sg13g2_pr/rhigh.sym} 1600 900 0 0 {name=RB w=0.5e-6 l=35.66e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1600 870 0 0 {name=lg9 lab=dmp}
C {lab_pin.sym} 1600 930 0 0 {name=lg10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 900 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 870 0 0 {name=lg11 lab=vcc}
C {lab_pin.sym} 1380 900 0 0 {name=lg12 lab=vcc}
C {lab_pin.sym} 1420 930 0 0 {name=lg13 lab=dmp}
C {lab_pin.sym} 1420 900 0 0 {name=lg14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 870 0 0 {name=lg15 lab=e2}
C {lab_pin.sym} -20 900 0 0 {name=lg16 lab=ck_p}
C {lab_pin.sym} 20 930 0 0 {name=lg17 lab=io_p}
C {lab_pin.sym} 20 900 0 0 {name=lg18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 900 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 870 0 0 {name=lg19 lab=dmp}
C {lab_pin.sym} 180 900 0 0 {name=lg20 lab=ck_n}
C {lab_pin.sym} 220 930 0 0 {name=lg21 lab=io_p}
C {lab_pin.sym} 220 900 0 0 {name=lg22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 900 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 870 0 0 {name=lg23 lab=e1}
C {lab_pin.sym} 380 900 0 0 {name=lg24 lab=ck_p}
C {lab_pin.sym} 420 930 0 0 {name=lg25 lab=io_n}
C {lab_pin.sym} 420 900 0 0 {name=lg26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 900 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 870 0 0 {name=lg27 lab=dmp}
C {lab_pin.sym} 580 900 0 0 {name=lg28 lab=ck_n}
C {lab_pin.sym} 620 930 0 0 {name=lg29 lab=io_n}
C {lab_pin.sym} 620 900 0 0 {name=lg30 lab=vss}
C {sg13g2_pr/rhigh.sym} 800 900 0 0 {name=RP1 w=0.5e-6 l=36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=lg31 lab=io_p}
C {lab_pin.sym} 800 930 0 0 {name=lg32 lab=vss}
C {sg13g2_pr/rhigh.sym} 1000 900 0 0 {name=RP2 w=0.5e-6 l=36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=lg33 lab=io_n}
C {lab_pin.sym} 1000 930 0 0 {name=lg34 lab=vss}