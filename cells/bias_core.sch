v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_core: the lane's reference mirror and the termination centre-tap voltage.

Topology: the bench's 100 uA flows into iref, into the diode-connected NMOS MN1 (20 um / 4 um). MN2 (same size) copies 100 uA into the PMOS reference MP1 + MPC1
(each 40 um / 0.5 um, ng 8) in a low-voltage cascode: MP1's gate (vbp) is MPC1's drain, so MP1 runs at
the same Vsd as every output MPk of bias_out8, and the copy stays within about 2 % down to an output at
0.75 V with vdd at 1.14 V. The cascode gate vbpc comes from MN3 (5 um / 4 um, 25 uA) into the diode MP3
(3 um / 2 um): vbpc about vdd - 0.9 V, which leaves MP1 about 0.25-0.3 V of Vsd (saturated) and leaves
the output pair about 0.4 V of total headroom. Long NMOS L (4 um) keeps MN2's copy error small although
its Vds (vbp, 0.59-0.76 V) differs from MN1's (its Vgs, 0.5-0.6 V); with L = 2 um the outputs
ran 2 % (tt) to 5 % (fast) high.
vdd current: 100 uA (MN2 branch) + 25 uA (MN3 branch); vcc current 245 uA (vtt divider).

vtt: five equal rppd units (1 um x 7.6 um, about 2.05 kohm each, heads included) from vcc to vss, vtt at
the 4/5 tap: vtt = 0.8 vcc = 2.0 V at vcc 2.5 V (1.90 V at 2.375 V, 2.10 V at 2.625 V), set by the ratio
of equal units only. Thevenin resistance 1.6 kohm (the CTLE draws up to 24 uA of base current at the slow corner: 40 mV of sag; 8 kohm sagged 190 mV and pushed the CTLE input pair past 1.6 V of Vce), decoupled by Cvtt (cap_cmim 4 x 25 um x 25 um, about
3.8 pF): pole about 25 MHz, so the termination's centre tap is an AC ground at the data rates.
Cvbp and Cvbpc (cap_cmim 10 um x 10 um each, about 150 fF) hold the gate voltages to vdd.

MOS: all lv; every MOS node is between vss and vdd. The resistors and Cvtt see vcc (rppd and cap_cmim).
No HBT in this cell.

Wire loads: Cwvbp and Cwvbpc 80 fF each (about 800 um: the gate lines to six bias_out8 spread along
the lane), Cwvtt 30 fF (about 300 um to rx_term). iref is an input (the bench's or pad's wire).} -700 -1200 0 0 0.3 0.3 {}
C {iopin.sym} -700 -700 0 0 {name=p1 lab=iref}
C {iopin.sym} -700 -680 0 0 {name=p2 lab=vbp}
C {iopin.sym} -700 -660 0 0 {name=p3 lab=vbpc}
C {iopin.sym} -700 -640 0 0 {name=p4 lab=vtt}
C {iopin.sym} -700 -620 0 0 {name=p5 lab=vcc}
C {iopin.sym} -700 -600 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -580 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN3 l=4u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vbpc}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 20 -270 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 20 -300 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPC1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 180 -300 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 220 -270 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 220 -300 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP3 l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 420 -270 0 0 {name=l23 lab=vbpc}
C {lab_pin.sym} 420 -300 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=RT1 w=1e-6 l=7.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 600 -270 0 0 {name=l26 lab=vtt}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RT2 w=1e-6 l=7.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 0 {name=l27 lab=vtt}
C {lab_pin.sym} 700 -270 0 0 {name=l28 lab=t1}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=RT3 w=1e-6 l=7.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -330 0 0 {name=l29 lab=t1}
C {lab_pin.sym} 800 -270 0 0 {name=l30 lab=t2}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=RT4 w=1e-6 l=7.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -330 0 0 {name=l31 lab=t2}
C {lab_pin.sym} 900 -270 0 0 {name=l32 lab=t3}
C {sg13g2_pr/rppd.sym} 1000 -300 0 0 {name=RT5 w=1e-6 l=7.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -330 0 0 {name=l33 lab=t3}
C {lab_pin.sym} 1000 -270 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cvtt model=cap_cmim w=25.0e-6 l=25.0e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l35 lab=vtt}
C {lab_pin.sym} 600 30 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=Cvbp model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 700 30 0 0 {name=l38 lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Cvbpc model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l40 lab=vbpc}
C {capa.sym} 900 0 0 0 {name=Cwvbp m=1 value=80f footprint=1206 device="wire estimate: about 800 um of gate line to six bias_out8"}
C {lab_pin.sym} 900 -30 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 900 30 0 0 {name=l42 lab=vss}
C {capa.sym} 1000 0 0 0 {name=Cwvbpc m=1 value=80f footprint=1206 device="wire estimate: about 800 um of gate line to six bias_out8"}
C {lab_pin.sym} 1000 -30 0 0 {name=l43 lab=vbpc}
C {lab_pin.sym} 1000 30 0 0 {name=l44 lab=vss}
C {capa.sym} 1100 0 0 0 {name=Cwvtt m=1 value=30f footprint=1206 device="wire estimate: about 300 um to rx_term"}
C {lab_pin.sym} 1100 -30 0 0 {name=l45 lab=vtt}
C {lab_pin.sym} 1100 30 0 0 {name=l46 lab=vss}
