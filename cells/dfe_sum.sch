v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dfe_sum: HBT CML summer of the half-rate two-tap direct-feedback DFE.
Topology: emitter-degenerated main pair QM1 (in_p -> out_n) / QM2 (in_n -> out_p), Re 100 ohm per
emitter, on one lv NMOS tail MT (18 x the ib diode MD) behind a series rppd Rt; four tap pairs on
the same loads: tap k pair A (QkA1 tk_p -> out_p, QkA2 tk_n -> out_n, tail itkp) and pair B, crossed
(QkB1 tk_p -> out_n, QkB2 tk_n -> out_p, tail itkn). Current in itkp with tk_p > tk_n pulls out_p down.
Sizes: main tail 2 mA (MT m=18: 1.95 - 2.11 mA over corners); loads 110 ohm (rppd w=2u l=1.423u m=2: two
220 ohm, 35 ohm of heads each): 110 ohm x about 120 fF gives the output pole that settles a tap step to 5 %
in 29 ps at the slow corner (sum_step); Re 75 ohm per emitter (w=4u l=0.885u) keeps the main path within
6 % of linear for 400 mVppd in, gain 0.74 - 0.82, 13.5 - 17 GHz; all HBTs Nx=1 (main 1 mA each, taps up to
1 mA: fT about 300 GHz). Rt 150 ohm (w=4u l=2.04u) drops 0.3 V so the lv tail drain sits at or below
1.18 V (emitters at vcc - 0.2 - Vbe - Re x 1 mA, about 1.45 V at vcc 2.625 V cold); lv |Vds| <= 1.32 V.
Tap gain 0.11 mV/uA (out_p - out_n, +-); output CM = vcc - 110 ohm x (Imain + Itaps)/2: vcc - 0.11 V at
code 0, 50 - 59 mV lower per mA of total tap current.
Vce (worst instant: taps at 0.96 mA each both pulling out_n down, +200 mV in so QM1's base is at its top
and out_n at vcc - 0.42 V): main on side min 0.56 V hot (vcc 2.375 V) .. 0.64 V cold (2.625 V);
tap on side min 0.42 V hot .. 0.51 V cold; largest Vce (off sides) 1.03 V hot .. 1.11 V cold (sum_main).
ib: 100 uA into the diode MD (W 10u L 1u), pin at about 0.45 - 0.55 V. Supply: main about 2 mA plus
the tap currents sunk by the tap DACs at it1p/it1n/it2p/it2n.
Wire load: Cw1/Cw2 10 fF each stand for 100 um of Metal2/3 to the three lat_in switch networks, 0.1 fF/um.} -800 -1000 0 0 0.3 0.3 {}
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
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=RLp w=2e-6 l=1.423e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 0 -530 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -470 0 0 {name=l2 lab=out_p}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=RLn w=2e-6 l=1.423e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 200 -530 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 200 -470 0 0 {name=l4 lab=out_n}
C {capa.sym} 400 -500 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 400 -530 0 0 {name=l5 lab=out_p}
C {lab_pin.sym} 400 -470 0 0 {name=l6 lab=vss}
C {capa.sym} 500 -500 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} 500 -530 0 0 {name=l7 lab=out_n}
C {lab_pin.sym} 500 -470 0 0 {name=l8 lab=vss}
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
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=Re1 w=4e-6 l=0.885e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l17 lab=em1}
C {lab_pin.sym} 0 -120 0 0 {name=l18 lab=et}
C {sg13g2_pr/rppd.sym} 200 -150 0 0 {name=Re2 w=4e-6 l=0.885e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -180 0 0 {name=l19 lab=em2}
C {lab_pin.sym} 200 -120 0 0 {name=l20 lab=et}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=Rt w=4e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l21 lab=et}
C {lab_pin.sym} 100 30 0 0 {name=l22 lab=dt}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MT l=1u w=10u ng=2 m=18 model=sg13_lv_nmos spiceprefix=X}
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
