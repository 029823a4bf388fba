v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dfe_sum: HBT CML summer of the half-rate two-tap direct-feedback DFE (inside dfe_half, spice/dfe_half.sp).
Topology: emitter-degenerated main pair QM1 (in_p -> out_n) / QM2 (in_n -> out_p), Re per emitter, on one lv
NMOS tail MT (21 x the ib diode MD) behind a series rppd Rt; four tap pairs on the same loads: tap k pair A
(QkA1 tk_p -> out_p, QkA2 tk_n -> out_n, tail itkp) and pair B, crossed (QkB1 tk_p -> out_n, QkB2 tk_n -> out_p,
tail itkn). Current in itkp with tk_p > tk_n pulls out_p down.
Gain plan (the CTLE gives at most +-0.25 V peak differential): Re 138 ohm (rppd w=4u l=1.85u: 120 ohm + 17.5 of
heads) and a 2.3 - 2.5 mA tail keep the main path within 1.1 - 1.6 % of linear at +-0.25 V (contract: 6 %);
DC gain 0.43 slow, 0.46 tt, 0.48 fast; 225 mVppd out for 500 mVppd in at tt (sum_main).
Loads RL 88 ohm (rppd w=2u l=1.08u m=2: two 175 ohm) for speed: the tap-1 loop settles to 5 % at the next
data latch's input 37.5 / 45.7 / 48.8 ps (fast / tt / slow) after the deciding latch's clock edge
(dfe_loop, the lane's loads: two halves, the error and spare slicers, clk_buf; limit 80 ps). Main path
-3 dB 17.8 - 22.3 GHz at the pins with the stand-in load of sum_main (three latch input pairs and 30 fF a
side); the lane-loaded AC bench did not reach an operating point (docs/notes/sum_main-lane-load-op.md).
Tap gain 0.079 - 0.092 mV/uA (= RL): with tap_dac's 15 uA the tap LSB at the latch input is 1.32 - 1.42 mV
(dfe_loop: tap-1 step over 62 codes), so the code range is +-41 .. 44 mV.
Rt 100 ohm (w=4u l=1.26u) drops 0.24 V so the lv tail drain sits at 0.92 V slow .. 1.15 V fast (lv limit 1.32 V).
Output CM = vcc - 105 mV at code 0 (tt), 41 - 47 mV lower per mA of tap current; all HBTs Nx=1 (main 1.2 mA
each, taps up to 0.5 mA).
Vce (sum_main; worst instant: both taps at full current on one side, +250 mV in): main on side min 0.71 V
slow .. 0.76 V fast; tap on side min 0.55 V slow .. 0.62 V fast; largest 1.07 V slow .. 1.14 V fast.
Bleeds RB1..RB4 (rhigh w=0.5u l=40u, about 110 kohm: 14 - 16 uA) give each tap emitter a DC path when its
pair's current is off (code 0, or tap 2 parked); A and B bleeds are equal on crossed pairs, so they cancel
differentially (docs/notes/dfe_sum-floating-tap-emitters.md).
ib: 100 uA into the diode MD (W 10u L 1u), pin at 0.44 - 0.53 V. Supply: 2.31 - 2.52 mA at code 0 plus the
tap currents sunk by the tap DACs at it1p/it1n/it2p/it2n.
No wire load here: the cell is drawn in dfe_half (layout/dfe_half.tcl), whose extraction gives its
wires; the route to the spare's lat_in at the half's edge is the level above's (spice/crestrx_lane.sp).} -800 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -160 0 0 {name=p1 lab=in_p}
C {iopin.sym} -1000 -140 0 0 {name=p2 lab=in_n}
C {iopin.sym} -1000 -120 0 0 {name=p3 lab=t1_p}
C {iopin.sym} -1000 -100 0 0 {name=p4 lab=t1_n}
C {iopin.sym} -1000 -80 0 0 {name=p5 lab=t2_p}
C {iopin.sym} -1000 -60 0 0 {name=p6 lab=t2_n}
C {iopin.sym} -1000 -40 0 0 {name=p7 lab=out_p}
C {iopin.sym} -1000 -20 0 0 {name=p8 lab=out_n}
C {iopin.sym} -1000 0 0 0 {name=p9 lab=it1p}
C {iopin.sym} -1000 20 0 0 {name=p10 lab=it1n}
C {iopin.sym} -1000 40 0 0 {name=p11 lab=it2p}
C {iopin.sym} -1000 60 0 0 {name=p12 lab=it2n}
C {iopin.sym} -1000 80 0 0 {name=p13 lab=ib}
C {iopin.sym} -1000 100 0 0 {name=p14 lab=vcc}
C {iopin.sym} -1000 120 0 0 {name=p15 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=RLp w=2e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 0 -530 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -470 0 0 {name=l2 lab=out_p}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=RLn w=2e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 200 -530 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 200 -470 0 0 {name=l4 lab=out_n}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -330 0 0 {name=l9 lab=out_n}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=in_p}
C {lab_pin.sym} 20 -270 0 0 {name=l11 lab=em1}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -300 0 0 {name=QM2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -330 0 0 {name=l13 lab=out_p}
C {lab_pin.sym} 180 -300 0 0 {name=l14 lab=in_n}
C {lab_pin.sym} 220 -270 0 0 {name=l15 lab=em2}
C {lab_pin.sym} 220 -300 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=Re1 w=4e-6 l=1.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l17 lab=em1}
C {lab_pin.sym} 0 -120 0 0 {name=l18 lab=et}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=Re2 w=4e-6 l=1.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -180 0 0 {name=l19 lab=em2}
C {lab_pin.sym} 200 -120 0 0 {name=l20 lab=et}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=Rt w=4e-6 l=1.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l21 lab=et}
C {lab_pin.sym} 100 30 0 0 {name=l22 lab=dt}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MT l=1u w=10u ng=2 m=21 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l23 lab=dt}
C {lab_pin.sym} 80 200 0 0 {name=l24 lab=ib}
C {lab_pin.sym} 120 230 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MD l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l27 lab=ib}
C {lab_pin.sym} -220 200 0 0 {name=l28 lab=ib}
C {lab_pin.sym} -180 230 0 0 {name=l29 lab=vss}
C {lab_pin.sym} -180 200 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -300 0 0 {name=Q1A1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -330 0 0 {name=l31 lab=out_p}
C {lab_pin.sym} 580 -300 0 0 {name=l32 lab=t1_p}
C {lab_pin.sym} 620 -270 0 0 {name=l33 lab=it1p}
C {lab_pin.sym} 620 -300 0 0 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -300 0 0 {name=Q1A2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -330 0 0 {name=l35 lab=out_n}
C {lab_pin.sym} 780 -300 0 0 {name=l36 lab=t1_n}
C {lab_pin.sym} 820 -270 0 0 {name=l37 lab=it1p}
C {lab_pin.sym} 820 -300 0 0 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -300 0 0 {name=Q1B1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -330 0 0 {name=l39 lab=out_n}
C {lab_pin.sym} 980 -300 0 0 {name=l40 lab=t1_p}
C {lab_pin.sym} 1020 -270 0 0 {name=l41 lab=it1n}
C {lab_pin.sym} 1020 -300 0 0 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -300 0 0 {name=Q1B2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -330 0 0 {name=l43 lab=out_p}
C {lab_pin.sym} 1180 -300 0 0 {name=l44 lab=t1_n}
C {lab_pin.sym} 1220 -270 0 0 {name=l45 lab=it1n}
C {lab_pin.sym} 1220 -300 0 0 {name=l46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2A1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l47 lab=out_p}
C {lab_pin.sym} 580 0 0 0 {name=l48 lab=t2_p}
C {lab_pin.sym} 620 30 0 0 {name=l49 lab=it2p}
C {lab_pin.sym} 620 0 0 0 {name=l50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q2A2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l51 lab=out_n}
C {lab_pin.sym} 780 0 0 0 {name=l52 lab=t2_n}
C {lab_pin.sym} 820 30 0 0 {name=l53 lab=it2p}
C {lab_pin.sym} 820 0 0 0 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q2B1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l55 lab=out_n}
C {lab_pin.sym} 980 0 0 0 {name=l56 lab=t2_p}
C {lab_pin.sym} 1020 30 0 0 {name=l57 lab=it2n}
C {lab_pin.sym} 1020 0 0 0 {name=l58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q2B2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l59 lab=out_p}
C {lab_pin.sym} 1180 0 0 0 {name=l60 lab=t2_n}
C {lab_pin.sym} 1220 30 0 0 {name=l61 lab=it2n}
C {lab_pin.sym} 1220 0 0 0 {name=l62 lab=vss}
C {sg13g2_pr/rhigh.sym} 1400 -600 0 0 {name=RB1 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -630 0 0 {name=lb1 lab=it1p}
C {lab_pin.sym} 1400 -570 0 0 {name=lb2 lab=vss}
C {sg13g2_pr/rhigh.sym} 1600 -600 0 0 {name=RB2 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -630 0 0 {name=lb3 lab=it1n}
C {lab_pin.sym} 1600 -570 0 0 {name=lb4 lab=vss}
C {sg13g2_pr/rhigh.sym} 1800 -600 0 0 {name=RB3 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -630 0 0 {name=lb5 lab=it2p}
C {lab_pin.sym} 1800 -570 0 0 {name=lb6 lab=vss}
C {sg13g2_pr/rhigh.sym} 2000 -600 0 0 {name=RB4 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -630 0 0 {name=lb7 lab=it2n}
C {lab_pin.sym} 2000 -570 0 0 {name=lb8 lab=vss}
