v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_latch: HBT CML latch, 10 Gb/s half-rate slicer on a 5 GHz clock.
Topology: tracking pair Q1/Q2 (bases d_p/d_n, emitter degeneration RE1/RE2 = 100 ohm) and
cross-coupled hold pair Q3/Q4 on rppd loads RL1/RL2 (250 ohm) to vcc; both pairs stacked on the
clock pair Q5 (ck_p, tracking side) / Q6 (ck_n, hold side): transparent while ck_p > ck_n.
Tail: lv NMOS MT (10 x MD) mirrors ib (100 uA into diode MD) to 1.0 mA, through the hv NMOS switch
MSW, whose gate gsw sits at vcc through RG (rhigh, 220 kohm; no DC current while on) and is
pulled to vss by the hv NMOS MPD when pd is high: pd parks the tail while MD stays biased, and
the hv switch, not the lv tail, takes the voltage of the floating emitter node. At Vgs = vcc - 0.7
the 10 um switch drops about 50 mV at 1 mA. vdd is not used inside (pd drives a gate only).
Outputs q_p/q_n: 1.0 mA x 250 ohm = 250 mV single-ended swing, CM vcc - 0.125 V (CML-H).
io_p/io_n join q_p/q_n through 6 ohm rsil links (one net can carry only one name): the trim DAC
sinks its currents at the outputs; input-referred threshold = I x (re + RE), about 150 ohm.
Degeneration RE: sets the trim gain (about 6.7 uA per mV) and keeps +-31 mV of trim linear;
tracking gain RL/(re+RE) = 1.6, the hold pair (undegenerated, gm x RL = 4.8) regenerates.
Devices Nx=1: 1 mA peak per device, fT about 320 GHz.
Vce at the sampling instant (CML-H input CM vcc - 0.13, clock CM vcc - 1.0 +- 0.1 V):
 Q1/Q2 Vbe - 0.25 + 0.13 + I.RE/2 = 0.68..0.88 V on side, about 0.9..1.1 V off side
 Q3/Q4 on: Vbe - 0.25 = 0.50 V (2.375 V hot, Vbe 0.75) .. 0.70 V (2.625 V cold, Vbe 0.95)
 Q5/Q6: collector vcc - 0.13 - Vbe - 0.05, emitter vcc - 0.9 - Vbe: 0.62..0.72 V
 (Vce of an HBT does not depend on vcc here: every node is referred to vcc.)
 Measured in latch_clk2q over a 1.2 ns window with full-swing data: min 0.47 V tt, 0.41 V slow
 (2.375 V, 100 C), 0.49 V fast (2.625 V, 0 C); max 1.11 V at every corner.
Self-heating: Nx=1 has rth 11 kK/W, cth 0.43 pJ/K (5 ns): a hold device left on for several ns
 runs several kelvin hotter, a memory of a few mV in favour of the held state.
MOS: tail node (Q5/Q6 emitters) at vcc - 0.9 - Vbe = 0.73 V hot .. 0.78 V cold.
Wire loads: Cwp/Cwn 5 fF on q_p/q_n, 50 um of Metal2 to the cell edge; the routes to the
next stages are the bench's load (30 fF per side).
Supply: 1.0 mA tail from vcc, 0.1 mA into ib (from the bias block).} -600 -1100 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MSW l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l41 lab=t}
C {lab_pin.sym} 380 0 0 0 {name=l42 lab=gsw}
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
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=RG w=0.5e-6 l=80e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 1000 30 0 0 {name=l54 lab=gsw}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l57 lab=gsw}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 1220 30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l60 lab=vss}
