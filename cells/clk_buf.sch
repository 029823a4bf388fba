v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clk_buf: 5 GHz half-rate clock buffer, HBT CML, vcc = 2.5 V.
Input: 2 x 50 ohm rppd (RT1, RT2) from ck_p / ck_n to the centre tap vtc; vtc = 0.8 vcc (2.0 V at tt)
from the divider RB1 6 k / RB2 24 k (83 uA), decoupled by CD1 (cap_cmim 20 x 20 um, 0.6 pF). The bench
AC-couples its 50 ohm source; nominal input 500 mVppd at the pins (1 Vppd open circuit).
Stage: one CML pair QI1/QI2 (Nx=1), tail MT 1.6 mA (30 units w=2u l=1u of 50 uA, +7 % from the drain voltage, mirrored from the ib
diode MD, 2 units), loads RL1/RL2 160 ohm: 256 mV single-ended swing (CML-H, 510 mVppd). Nx=1 at 0.8 to 1.6 mA
keeps fT near 300 GHz; the load pole is 160 ohm x about 30 fF (pair collectors + 2 follower bases) = 5 ps.
Outputs: four emitter followers QA1/QA2 (cka) and QB1/QB2 (ckb), Nx=1, 1.3 mA each (24 units) so one
follower slews its load (six latch clock bases, about 100 fF, plus 10 fF of wire) at 13 V/ns on the fall.
Each follower's current sink is an lv NMOS behind a 350 ohm rppd (RS*), which drops 0.45 V so the NMOS
drain stays near 1.0 V (lv limit 1.32 V) while the output sits at vcc - 1.0 V.
Output: CML-L, common mode vcc - 0.13 - Vbe (about 1.5 V at tt), same swing as the stage.
Vce, simulated (benches/blocks/clk_buf_drive.sp): QI1/2 0.92 to 1.38 V, followers 0.85 to 1.18 V over
slow/tt/fast. The lv NMOS drains peak at 1.31 V (tail) and 1.30 V (follower sinks) at fast (vcc 2.625 V,
0 C), just inside the 1.32 V lv limit; 1.13 / 1.05 V at slow.
Current from vcc: 1.6 + 4 x 1.3 + 0.08 = 6.9 mA (budget 8 mA); ib 100 uA from the bias block.
Wire loads: CWA1/CWA2/CWB1/CWB2 10 fF each = 100 um of Metal2/3 per output side to the latch clocks.
Port order: ck_p ck_n cka_p cka_n ckb_p ckb_n ib vcc vss.} -900 -1300 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -100 0 0 {name=p1 lab=ck_p}
C {iopin.sym} -1000 -80 0 0 {name=p2 lab=ck_n}
C {iopin.sym} -1000 -60 0 0 {name=p3 lab=cka_p}
C {iopin.sym} -1000 -40 0 0 {name=p4 lab=cka_n}
C {iopin.sym} -1000 -20 0 0 {name=p5 lab=ckb_p}
C {iopin.sym} -1000 0 0 0 {name=p6 lab=ckb_n}
C {iopin.sym} -1000 20 0 0 {name=p7 lab=ib}
C {iopin.sym} -1000 40 0 0 {name=p8 lab=vcc}
C {iopin.sym} -1000 60 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} -600 0 0 0 {name=RT1 w=6e-6 l=0.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -30 0 0 {name=l1 lab=ck_p}
C {lab_pin.sym} -600 30 0 0 {name=l2 lab=vtc}
C {sg13g2_pr/rppd.sym} -500 0 0 0 {name=RT2 w=6e-6 l=0.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 -30 0 0 {name=l3 lab=ck_n}
C {lab_pin.sym} -500 30 0 0 {name=l4 lab=vtc}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=RB1 w=0.5e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} -400 30 0 0 {name=l6 lab=vtc}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=RB2 w=0.5e-6 l=45.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -30 0 0 {name=l7 lab=vtc}
C {lab_pin.sym} -300 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=CD1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l9 lab=vtc}
C {lab_pin.sym} -200 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QI1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=o_n}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=ck_p}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=ei}
C {lab_pin.sym} 20 200 0 0 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QI2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=l15 lab=o_p}
C {lab_pin.sym} 180 200 0 0 {name=l16 lab=ck_n}
C {lab_pin.sym} 220 230 0 0 {name=l17 lab=ei}
C {lab_pin.sym} 220 200 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RL1 w=2e-6 l=0.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 0 30 0 0 {name=l20 lab=o_p}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RL2 w=2e-6 l=0.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 100 30 0 0 {name=l22 lab=o_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MT model=sg13_lv_nmos w=2u l=1u ng=1 m=30 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l23 lab=ei}
C {lab_pin.sym} -20 400 0 0 {name=l24 lab=ib}
C {lab_pin.sym} 20 430 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MD model=sg13_lv_nmos w=2u l=1u ng=1 m=2 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 180 400 0 0 {name=l28 lab=ib}
C {lab_pin.sym} 220 430 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l31 lab=vcc}
C {lab_pin.sym} 380 0 0 0 {name=l32 lab=o_p}
C {lab_pin.sym} 420 30 0 0 {name=l33 lab=cka_p}
C {lab_pin.sym} 420 0 0 0 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l35 lab=vcc}
C {lab_pin.sym} 580 0 0 0 {name=l36 lab=o_n}
C {lab_pin.sym} 620 30 0 0 {name=l37 lab=cka_n}
C {lab_pin.sym} 620 0 0 0 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l39 lab=vcc}
C {lab_pin.sym} 780 0 0 0 {name=l40 lab=o_p}
C {lab_pin.sym} 820 30 0 0 {name=l41 lab=ckb_p}
C {lab_pin.sym} 820 0 0 0 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l43 lab=vcc}
C {lab_pin.sym} 980 0 0 0 {name=l44 lab=o_n}
C {lab_pin.sym} 1020 30 0 0 {name=l45 lab=ckb_n}
C {lab_pin.sym} 1020 0 0 0 {name=l46 lab=vss}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RSA1 w=1e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l47 lab=cka_p}
C {lab_pin.sym} 400 230 0 0 {name=l48 lab=sa_p}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RSA2 w=1e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l49 lab=cka_n}
C {lab_pin.sym} 600 230 0 0 {name=l50 lab=sa_n}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RSB1 w=1e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l51 lab=ckb_p}
C {lab_pin.sym} 800 230 0 0 {name=l52 lab=sb_p}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RSB2 w=1e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l53 lab=ckb_n}
C {lab_pin.sym} 1000 230 0 0 {name=l54 lab=sb_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MSA1 model=sg13_lv_nmos w=2u l=1u ng=1 m=24 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l55 lab=sa_p}
C {lab_pin.sym} 380 400 0 0 {name=l56 lab=ib}
C {lab_pin.sym} 420 430 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MSA2 model=sg13_lv_nmos w=2u l=1u ng=1 m=24 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l59 lab=sa_n}
C {lab_pin.sym} 580 400 0 0 {name=l60 lab=ib}
C {lab_pin.sym} 620 430 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MSB1 model=sg13_lv_nmos w=2u l=1u ng=1 m=24 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l63 lab=sb_p}
C {lab_pin.sym} 780 400 0 0 {name=l64 lab=ib}
C {lab_pin.sym} 820 430 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MSB2 model=sg13_lv_nmos w=2u l=1u ng=1 m=24 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l67 lab=sb_n}
C {lab_pin.sym} 980 400 0 0 {name=l68 lab=ib}
C {lab_pin.sym} 1020 430 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l70 lab=vss}
C {capa.sym} 1200 0 0 0 {name=CWA1 m=1 value=10f footprint=1206 device="wire 100 um"}
C {lab_pin.sym} 1200 -30 0 0 {name=l71 lab=cka_p}
C {lab_pin.sym} 1200 30 0 0 {name=l72 lab=vss}
C {capa.sym} 1300 0 0 0 {name=CWA2 m=1 value=10f footprint=1206 device="wire 100 um"}
C {lab_pin.sym} 1300 -30 0 0 {name=l73 lab=cka_n}
C {lab_pin.sym} 1300 30 0 0 {name=l74 lab=vss}
C {capa.sym} 1400 0 0 0 {name=CWB1 m=1 value=10f footprint=1206 device="wire 100 um"}
C {lab_pin.sym} 1400 -30 0 0 {name=l75 lab=ckb_p}
C {lab_pin.sym} 1400 30 0 0 {name=l76 lab=vss}
C {capa.sym} 1500 0 0 0 {name=CWB2 m=1 value=10f footprint=1206 device="wire 100 um"}
C {lab_pin.sym} 1500 -30 0 0 {name=l77 lab=ckb_n}
C {lab_pin.sym} 1500 30 0 0 {name=l78 lab=vss}
