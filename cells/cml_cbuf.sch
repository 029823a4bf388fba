v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_cbuf: CML clock buffer for the monitors' clocks, HBT, vcc = 2.5 V.
Why: the monitors (cells/mon.sch) take their bit on demux8's first-divider phases (I for the even positions,
Q for the odd) and on ck1g25. Their clock pairs hung on the divider outputs directly (6 bases a side on I, 4 on Q)
stopped demux8's first divider from dividing at slow (docs/notes/mon-capture-corner.md). One cml_cbuf a phase
puts one HBT base a side (QI1/QI2) on the divider output instead and drives the monitors' clock pairs itself.
Input: CML-L (cml_div2's followers). Stage: one CML pair QI1/QI2 (Nx=1), tail MT 0.2 mA (8 units w=2u l=1u of
25 uA mirrored from the ib diode MD, 4 units), loads RL1/RL2 1.125 k (rppd 1 x 4.06 um: 225 mV single-ended, as
cml_div2's latches) from RCM 1 k (rppd 1 x 3.57 um, 0.2 V common): at cml_div2's 250 ohm the off device's Vce
reached 1.70 V at fast (mon_chain), over the model card's 1.6 V; now 1.59 V at most.
Outputs: emitter followers QF1/QF2 (Nx=1) at 0.2 mA (8 units) through RE1/RE2 (rppd 0.5 x 3.5 um, about 1.9 k,
0.38 V) into lv NMOS sinks MF1/MF2, so the NMOS drains stay near 1.0 V while the outputs sit at CML-L,
vcc - 0.31 - Vbe (vcc - 1.09 to 1.12 V). 0.2 mA (against cml_div2's 0.13 mA) for six clock pairs and 30 fF of
wire.
Figures (benches/blocks/cbuf_tb.sp: a 2.5 GHz CML-L input behind 130 ohm, the clock pairs of three monitors'
flip-flops, six npn13G2 pairs at 0.155 mA, as load; tt / slow / fast): output 472 / 500 / 443 mVppd, 20-80 % rise
51 / 55 / 47 ps, delay 16 / 20 / 13 ps; Vce input pair 1.08 to 1.59 V, followers 0.97 to 1.27 V; tail NMOS drain
0.70 V or more, follower sinks 0.71 V or more; 0.65 / 0.63 / 0.67 mA from vcc. In demux8 (mon_chain.sp, with the
monitors and the lane's other loads) demux8's first divider divides by 2 at slow, tt and fast (400.1 / 400.0 /
400.0 ps).
Current from vcc: 0.2 + 2 x 0.2 = 0.6 mA nominal; ib 0.1 mA from the bias block.
Wire loads: CWO1/CWO2 30 fF each = 300 um of Metal2/3 per output side to the monitors' clock pins.
Port order: in_p in_n out_p out_n ib vcc vss.} -800 -1600 0 0 0.25 0.25 {}
C {iopin.sym} -1200 -400 0 0 {name=p1 lab=in_p}
C {iopin.sym} -1200 -380 0 0 {name=p2 lab=in_n}
C {iopin.sym} -1200 -360 0 0 {name=p3 lab=out_p}
C {iopin.sym} -1200 -340 0 0 {name=p4 lab=out_n}
C {iopin.sym} -1200 -320 0 0 {name=p5 lab=ib}
C {iopin.sym} -1200 -300 0 0 {name=p6 lab=vcc}
C {iopin.sym} -1200 -280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RCM w=1e-6 l=3.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=vm}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RL1 w=1e-6 l=4.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=vm}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=o_p}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RL2 w=1e-6 l=4.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=vm}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=o_n}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QI1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=o_n}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=in_p}
C {lab_pin.sym} 820 30 0 0 {name=l13 lab=et}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QI2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l15 lab=o_p}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=in_n}
C {lab_pin.sym} 1020 30 0 0 {name=l17 lab=et}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MT l=1u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=et}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=ib}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 1380 0 0 0 {name=l24 lab=o_p}
C {lab_pin.sym} 1420 30 0 0 {name=l25 lab=out_p}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l27 lab=vcc}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=o_n}
C {lab_pin.sym} 1620 30 0 0 {name=l29 lab=out_n}
C {lab_pin.sym} 1620 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RE1 w=0.5e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l31 lab=out_p}
C {lab_pin.sym} 1800 30 0 0 {name=l32 lab=xo_p}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RE2 w=0.5e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l33 lab=out_n}
C {lab_pin.sym} 2000 30 0 0 {name=l34 lab=xo_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MF1 l=1u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l35 lab=xo_p}
C {lab_pin.sym} 2180 0 0 0 {name=l36 lab=ib}
C {lab_pin.sym} 2220 30 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MF2 l=1u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l39 lab=xo_n}
C {lab_pin.sym} -20 200 0 0 {name=l40 lab=ib}
C {lab_pin.sym} 20 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l42 lab=vss}
C {capa.sym} 200 200 0 0 {name=CWO1 m=1 value=30f}
C {lab_pin.sym} 200 170 0 0 {name=l43 lab=out_p}
C {lab_pin.sym} 200 230 0 0 {name=l44 lab=vss}
C {capa.sym} 400 200 0 0 {name=CWO2 m=1 value=30f}
C {lab_pin.sym} 400 170 0 0 {name=l45 lab=out_n}
C {lab_pin.sym} 400 230 0 0 {name=l46 lab=vss}
