v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos_l: CML-L (emitter-follower level, vcc - 1.0 V common mode) to 1.2 V CMOS, for the 1.25 GHz
clock that demux8 gives at CML-L. It is cml2cmos with its first emitter follower (Q1P/Q1N and R1P/R1N) left
out: the CML-L input is already one Vbe down, so one follower (Q2P/Q2N) puts the NMOS pair's gates at about
0.7 V (cml2cmos: 0.82 V). Q2's Vce: collector vcc - 120 uA x 8.4 kohm = vcc - 1.0 V, emitter vcc - 1.0 - Vbe,
so Vce is about Vbe (0.75 to 0.95 V) at every corner. Everything else, sizes and reasons, as in cml2cmos.} -600 -1100 0 0 0.3 0.3 {}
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
C {sg13g2_pr/npn13G2.sym} 600 -400 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -430 0 0 {name=l13 lab=c2p}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=in_p}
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
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=Q2N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -230 0 0 {name=l29 lab=c2n}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=in_n}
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
