v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: CML-H (vcc - 0.13 V common mode, 250 mV single-ended) to 1.2 V CMOS, up to 1.25 Gb/s / 1.25 GHz clock.

Topology: two stacked HBT emitter followers per side shift the input down by 2 Vbe (to about 0.82-0.89 V
common mode over the corners, c2c_shifted_cm_v), then a 5-transistor NMOS-input CMOS differential stage
at vdd and two CMOS inverters. out follows in_p (in_p > in_n gives out high).
Self-biased: RB (rppd 1 x 60 um, 15.7 kohm) from vdd into the NMOS diode MB (2/1 um) sets
Iref = (vdd - Vgs)/RB, about 40 uA; MSP/MSN (m=3) mirror it as the emitter-follower sinks, MT (m=3) as
the CMOS stage tail. No ib pin.

Level shift: Q1 (EF1) emitter feeds Q2's base; R1 (rppd 1 x 64 um, 16.7 kohm) between the EF1 and EF2
emitters carries Vbe2/R1 (about 48 uA), which is EF1's bias, and ends in the same sink MS, so one lv NMOS
sink per side (drain at 2 Vbe below the input, 0.7-1.0 V) serves both followers; no AC current in R1.
Sink current about 120 uA per side at tt: vcc current 0.24 mA tt, 0.19 slow, 0.31 fast (limit 0.4 mA).
HBT sizes: Nx=1 at 48-75 uA (fT well above 50 GHz): the followers' poles are far beyond 1.25 GHz.

Vce (c2c_tb prints both, transients included): Q1 = vcc - Vin + Vbe1: 0.69-1.05 V over the corners.
Q2's collector is fed through RC (rppd 1 x 32 um, 8.4 kohm, 0.6 V drop at 72 uA) so that
Vce2 = vcc - Vin + Vbe1 + Vbe2 - Ic2 RC stays under 1.6 V: 0.54-1.39 V fast (vcc 2.625 V, 0 C),
0.64-1.33 V slow (vcc 2.375 V, 100 C), 0.65-1.42 V tt.

CMOS stage: M1/M2 lv NMOS 2 um/0.13 um (ng 2), M3/M4 PMOS mirror 2 um/0.13 um (ng 2); output x at M2's
drain. MI1 (P 3 um / N 1 um: threshold raised to balance the stage's slower falling edge, which set the
duty-cycle distortion) and MI2 (P 4 um / N 2 um) restore rail-to-rail edges and drive the load.
MOS |Vgs|, |Vds| <= vdd (1.26 V): all lv. Only the HBTs and rppd see vcc-domain voltages.

Measured (c2c_tb, delay from the input's zero crossing to out at vdd/2, load one sg13g2_dfrbpq_1 pin):
tt 211 ps, slow 282 ps, fast 159 ps (mean data delay); clock duty-cycle distortion -3.8 / -8.8 / +4.8 ps.

Wire loads: Cwout 50 fF = about 500 um of Metal2/Metal3 (0.1 fF/um) from the cell to the deserialiser
flip-flop. Internal nets are short (under 20 um, under 2 fF) and are not given their own Cw.} -600 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=in_p}
C {iopin.sym} -600 -680 0 0 {name=p2 lab=in_n}
C {iopin.sym} -600 -660 0 0 {name=p3 lab=out}
C {iopin.sym} -600 -640 0 0 {name=p4 lab=vcc}
C {iopin.sym} -600 -620 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RB w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=nb}
C {lab_pin.sym} -20 -200 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 20 -170 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=Q1P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -430 0 0 {name=l7 lab=vcc}
C {lab_pin.sym} 180 -400 0 0 {name=l8 lab=in_p}
C {lab_pin.sym} 220 -370 0 0 {name=l9 lab=e1p}
C {lab_pin.sym} 220 -400 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=R1P w=1e-6 l=64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 0 {name=l11 lab=e1p}
C {lab_pin.sym} 400 -370 0 0 {name=l12 lab=e2p}
C {sg13g2_pr/npn13G2.sym} 600 -400 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -430 0 0 {name=l13 lab=c2p}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=e1p}
C {lab_pin.sym} 620 -370 0 0 {name=l15 lab=e2p}
C {lab_pin.sym} 620 -400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 800 -400 0 0 {name=RCP w=1e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -430 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 800 -370 0 0 {name=l18 lab=c2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=MSP l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l19 lab=e2p}
C {lab_pin.sym} 980 -400 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 1020 -370 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1020 -400 0 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Q1N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -230 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 180 -200 0 0 {name=l24 lab=in_n}
C {lab_pin.sym} 220 -170 0 0 {name=l25 lab=e1n}
C {lab_pin.sym} 220 -200 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R1N w=1e-6 l=64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l27 lab=e1n}
C {lab_pin.sym} 400 -170 0 0 {name=l28 lab=e2n}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=Q2N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 0 0 {name=l29 lab=c2n}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=e1n}
C {lab_pin.sym} 620 -170 0 0 {name=l31 lab=e2n}
C {lab_pin.sym} 620 -200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=RCN w=1e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 800 -170 0 0 {name=l34 lab=c2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MSN l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l35 lab=e2n}
C {lab_pin.sym} 980 -200 0 0 {name=l36 lab=nb}
C {lab_pin.sym} 1020 -170 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1020 -200 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l39 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l40 lab=e2p}
C {lab_pin.sym} 20 30 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l43 lab=x}
C {lab_pin.sym} 180 0 0 0 {name=l44 lab=e2n}
C {lab_pin.sym} 220 30 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MT l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 420 30 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l52 lab=d1}
C {lab_pin.sym} 20 230 0 0 {name=l53 lab=d1}
C {lab_pin.sym} 20 200 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l56 lab=d1}
C {lab_pin.sym} 220 230 0 0 {name=l57 lab=x}
C {lab_pin.sym} 220 200 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MI1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 380 200 0 0 {name=l60 lab=x}
C {lab_pin.sym} 420 230 0 0 {name=l61 lab=y}
C {lab_pin.sym} 420 200 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l63 lab=y}
C {lab_pin.sym} 380 400 0 0 {name=l64 lab=x}
C {lab_pin.sym} 420 430 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MI2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l68 lab=y}
C {lab_pin.sym} 620 230 0 0 {name=l69 lab=out}
C {lab_pin.sym} 620 200 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MI2N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l71 lab=out}
C {lab_pin.sym} 580 400 0 0 {name=l72 lab=y}
C {lab_pin.sym} 620 430 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l74 lab=vss}
C {capa.sym} 800 400 0 0 {name=Cwout m=1 value=50f footprint=1206 device="wire estimate: about 500 um Metal2/Metal3 to the deserialiser flip-flop"}
C {lab_pin.sym} 800 370 0 0 {name=l75 lab=out}
C {lab_pin.sym} 800 430 0 0 {name=l76 lab=vss}
