v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle: one degenerated HBT CML stage with a switched emitter capacitance (linear CML-H output).
Ports (contract order): in_p in_n out_p out_n ctle0 ctle1 ctle2 ctle3 ib vcc vdd vss.
Topology: Q1/Q2 npn13G2 pair (in_p drives Q1, whose collector is out_n), rppd loads RL1/RL2 to
vcc, rppd Re between the emitters, split tails (each emitter -> Rt -> lv NMOS mirrored from ib),
and a 4-bit binary switched cap_cmim array between the emitters. Boost(5 GHz) rises with the code.
Sizes and reasons:
- Q1/Q2 Nx=2 at 2.6 mA each (1.3 mA per Nx, near the 320 GHz fT point); at full swing one
  device carries up to 5 mA (2.5 mA per Nx, under the 3 mA per Nx of the card).
- Tails Mt1/Mt2: 25 x (2/0.3 um) lv NMOS, mirrored 25:1 from Mb (2/0.3 um, diode at ib; 100 uA in).
  Measured 2.62 mA per side tt, ib pin at 0.64 V tt, 0.70 V slow, 0.59 V fast (contract: at most
  0.75 V). Small devices on purpose: their drain capacitance hangs on the emitters and boosts
  even at code 0 (see docs/notes/ctle-tail-capacitance-boost.md).
- Rt1/Rt2: rppd 6 x 2.03 um, 99.5 ohm (2 heads x 35/6 + 260 x 2.03/6.006): drop the tail drains
  0.26 V below the emitters, so the lv tails see at most 1.15 V at fast with 800 mVppd in
  (contract: lv at most 1.32 V) and at least 0.61 V at slow.
- RL1/RL2: rppd 6 x 2.32 um, 112 ohm: output common mode vcc - 0.29 V tt (vcc - 0.31 slow,
  vcc - 0.28 fast), inside CML-H's vcc - 0.1 to - 0.35.
- Re: rppd 4 x 2.0 um, 147 ohm (2 heads x 35/4 + 260 x 2.0/4.006), carries no DC. DC gain
  RL / (Re/2 + re) = +1.3 dB tt (+0.9 slow, +1.6 fast); 800 mVppd in gives 0.90 Vppd out at DC
  with 3 % compression (4 % fast); the stage limits at 1.2 Vppd out.
- Array: bit k = cap_cmim 12 x 12 um x 2^k on each emitter (218 fF per unit per side tt), the two
  bottom plates joined by a floating lv NMOS switch 5 um / 0.13 um x 2^k, each bottom plate held at
  0 V DC by an rhigh 0.5 x 7 um pull-down (about 21 kohm; corner with the largest bit about 4 MHz,
  a 42 kohm shunt on Re above it: under 0.03 dB). Code 15: 3.27 pF per side, 1.63 pF across Re.
  R_on of the largest switch (40 um, gate at vdd): 15.6 ohm tt, 20.4 slow, 14.1 fast; its pole
  with C/2 of that bit: 11.7 / 8.1 / 14.4 GHz; every bit has the same R_on C, since both scale
  with 2^k. Off, each switch leaves about 1 fF/um of junction in series with its capacitors.
- Switch gates: two minimum inverters per bit from vdd (nmos 0.5 um, pmos 1 um), so the switch
  sees vdd or 0 whatever drives the code pin; code bit high = switch on = more boost.
Vce (DC, no signal): 1.12 V tt; 1.15 V at vcc = 2.625 V cold (fast); 1.07 V at vcc = 2.375 V hot
(slow). With 800 mVppd at DC (frontend_dc.sp) Vce stays within 0.76 - 1.51 V (fast) and
0.68 - 1.38 V (slow); with a 10 Gb/s PRBS7 (frontend_tran.sp) 0.70 - 1.49 V at code 0 and
0.54 - 1.50 V at code 15 with no channel (overdriven, the outputs clip at vcc).
vtt window this cell needs: vcc - 0.40 to vcc - 0.60 V, sag from the base current included
(checked with frontend_dc.sp's circuit at vcc - 0.60 V fast: Vce up to 1.59 V; at vcc - 0.40 V
fast: tail drain up to 1.22 V; at vcc - 0.70 V slow Vce reaches 1.62 V, outside).
Input common mode: the bases sit on vtt (about vcc - 0.5 V, from the bias block through rx_term);
the base current, 4.7 uA per side tt, 12 uA slow, 2.2 uA fast, flows from vtt.
Supply: 5.23 mA from vcc tt (5.02 slow, 5.46 fast); vdd only leakage.
Through the project's channel (frontend_chan.sp, 800 mVppd PRBS7): eye at the CTLE output 20 mV
at code 0, 0.25 V / 80 ps at code 15 (tt); output swing up to 1.0 Vppd, common mode unchanged.
Output pole with two dfe_sum main pairs and the wire: 37 GHz tt (31 slow, 43 fast), Rout 113 ohm,
Cout 38 fF.
Wire loads: Cw1/Cw2 15 fF each on out_p/out_n, about 150 um of Metal2/Metal3 to the two summers
(e and o) at 0.1 fF/um. The input wire is rx_pad's (Cw1 on core).} -600 600 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=in_p}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=in_n}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=out_p}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=out_n}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=ctle0}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=ctle1}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=ctle2}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=ctle3}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=ib}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=vcc}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RL1 w=6e-6 l=2.32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=out_n}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=RL2 w=6e-6 l=2.32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 200 -370 0 0 {name=l4 lab=out_p}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=out_n}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=e_p}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=out_p}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=e_n}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=Re w=4e-6 l=2.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l13 lab=e_p}
C {lab_pin.sym} 400 -170 0 0 {name=l14 lab=e_n}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rt1 w=6e-6 l=2.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l15 lab=e_p}
C {lab_pin.sym} 0 30 0 0 {name=l16 lab=t_p}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rt2 w=6e-6 l=2.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l17 lab=e_n}
C {lab_pin.sym} 200 30 0 0 {name=l18 lab=t_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mt1 l=0.3u w=2u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=t_p}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=ib}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Mt2 l=0.3u w=2u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l23 lab=t_n}
C {lab_pin.sym} 180 200 0 0 {name=l24 lab=ib}
C {lab_pin.sym} 220 230 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mb l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 380 200 0 0 {name=l28 lab=ib}
C {lab_pin.sym} 420 230 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l30 lab=vss}
C {capa.sym} 600 -400 0 0 {name=Cw1 m=1 value=15f}
C {lab_pin.sym} 600 -430 0 0 {name=l31 lab=out_p}
C {lab_pin.sym} 600 -370 0 0 {name=l32 lab=vss}
C {capa.sym} 700 -400 0 0 {name=Cw2 m=1 value=15f}
C {lab_pin.sym} 700 -430 0 0 {name=l33 lab=out_n}
C {lab_pin.sym} 700 -370 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=Cp0 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l35 lab=e_p}
C {lab_pin.sym} 1000 -170 0 0 {name=l36 lab=x_p0}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 0 0 {name=Cn0 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l37 lab=e_n}
C {lab_pin.sym} 1100 -170 0 0 {name=l38 lab=x_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Ms0 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l39 lab=x_p0}
C {lab_pin.sym} 980 0 0 0 {name=l40 lab=g0}
C {lab_pin.sym} 1020 30 0 0 {name=l41 lab=x_n0}
C {lab_pin.sym} 1020 0 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=Rp0 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l43 lab=x_p0}
C {lab_pin.sym} 1200 30 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=Rn0 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l45 lab=x_n0}
C {lab_pin.sym} 1300 30 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=Mia0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l47 lab=gb0}
C {lab_pin.sym} 980 200 0 0 {name=l48 lab=ctle0}
C {lab_pin.sym} 1020 230 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=Mpa0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l51 lab=gb0}
C {lab_pin.sym} 980 400 0 0 {name=l52 lab=ctle0}
C {lab_pin.sym} 1020 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mib0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l55 lab=g0}
C {lab_pin.sym} 1180 200 0 0 {name=l56 lab=gb0}
C {lab_pin.sym} 1220 230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=Mpb0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l59 lab=g0}
C {lab_pin.sym} 1180 400 0 0 {name=l60 lab=gb0}
C {lab_pin.sym} 1220 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=Cp1 model=cap_cmim w=12e-6 l=12e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l63 lab=e_p}
C {lab_pin.sym} 1600 -170 0 0 {name=l64 lab=x_p1}
C {sg13g2_pr/cap_cmim.sym} 1700 -200 0 0 {name=Cn1 model=cap_cmim w=12e-6 l=12e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 0 {name=l65 lab=e_n}
C {lab_pin.sym} 1700 -170 0 0 {name=l66 lab=x_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Ms1 l=0.13u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l67 lab=x_p1}
C {lab_pin.sym} 1580 0 0 0 {name=l68 lab=g1}
C {lab_pin.sym} 1620 30 0 0 {name=l69 lab=x_n1}
C {lab_pin.sym} 1620 0 0 0 {name=l70 lab=vss}
C {sg13g2_pr/rhigh.sym} 1800 0 0 0 {name=Rp1 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l71 lab=x_p1}
C {lab_pin.sym} 1800 30 0 0 {name=l72 lab=vss}
C {sg13g2_pr/rhigh.sym} 1900 0 0 0 {name=Rn1 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l73 lab=x_n1}
C {lab_pin.sym} 1900 30 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=Mia1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l75 lab=gb1}
C {lab_pin.sym} 1580 200 0 0 {name=l76 lab=ctle1}
C {lab_pin.sym} 1620 230 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=Mpa1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l79 lab=gb1}
C {lab_pin.sym} 1580 400 0 0 {name=l80 lab=ctle1}
C {lab_pin.sym} 1620 370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=Mib1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l83 lab=g1}
C {lab_pin.sym} 1780 200 0 0 {name=l84 lab=gb1}
C {lab_pin.sym} 1820 230 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=Mpb1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l87 lab=g1}
C {lab_pin.sym} 1780 400 0 0 {name=l88 lab=gb1}
C {lab_pin.sym} 1820 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2200 -200 0 0 {name=Cp2 model=cap_cmim w=12e-6 l=12e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2200 -230 0 0 {name=l91 lab=e_p}
C {lab_pin.sym} 2200 -170 0 0 {name=l92 lab=x_p2}
C {sg13g2_pr/cap_cmim.sym} 2300 -200 0 0 {name=Cn2 model=cap_cmim w=12e-6 l=12e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2300 -230 0 0 {name=l93 lab=e_n}
C {lab_pin.sym} 2300 -170 0 0 {name=l94 lab=x_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=Ms2 l=0.13u w=5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l95 lab=x_p2}
C {lab_pin.sym} 2180 0 0 0 {name=l96 lab=g2}
C {lab_pin.sym} 2220 30 0 0 {name=l97 lab=x_n2}
C {lab_pin.sym} 2220 0 0 0 {name=l98 lab=vss}
C {sg13g2_pr/rhigh.sym} 2400 0 0 0 {name=Rp2 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l99 lab=x_p2}
C {lab_pin.sym} 2400 30 0 0 {name=l100 lab=vss}
C {sg13g2_pr/rhigh.sym} 2500 0 0 0 {name=Rn2 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l101 lab=x_n2}
C {lab_pin.sym} 2500 30 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=Mia2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l103 lab=gb2}
C {lab_pin.sym} 2180 200 0 0 {name=l104 lab=ctle2}
C {lab_pin.sym} 2220 230 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 2220 200 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=Mpa2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 430 0 0 {name=l107 lab=gb2}
C {lab_pin.sym} 2180 400 0 0 {name=l108 lab=ctle2}
C {lab_pin.sym} 2220 370 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 2220 400 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=Mib2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l111 lab=g2}
C {lab_pin.sym} 2380 200 0 0 {name=l112 lab=gb2}
C {lab_pin.sym} 2420 230 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 2420 200 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=Mpb2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 0 {name=l115 lab=g2}
C {lab_pin.sym} 2380 400 0 0 {name=l116 lab=gb2}
C {lab_pin.sym} 2420 370 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2420 400 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2800 -200 0 0 {name=Cp3 model=cap_cmim w=12e-6 l=12e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2800 -230 0 0 {name=l119 lab=e_p}
C {lab_pin.sym} 2800 -170 0 0 {name=l120 lab=x_p3}
C {sg13g2_pr/cap_cmim.sym} 2900 -200 0 0 {name=Cn3 model=cap_cmim w=12e-6 l=12e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2900 -230 0 0 {name=l121 lab=e_n}
C {lab_pin.sym} 2900 -170 0 0 {name=l122 lab=x_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=Ms3 l=0.13u w=5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l123 lab=x_p3}
C {lab_pin.sym} 2780 0 0 0 {name=l124 lab=g3}
C {lab_pin.sym} 2820 30 0 0 {name=l125 lab=x_n3}
C {lab_pin.sym} 2820 0 0 0 {name=l126 lab=vss}
C {sg13g2_pr/rhigh.sym} 3000 0 0 0 {name=Rp3 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l127 lab=x_p3}
C {lab_pin.sym} 3000 30 0 0 {name=l128 lab=vss}
C {sg13g2_pr/rhigh.sym} 3100 0 0 0 {name=Rn3 w=0.5e-6 l=7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 -30 0 0 {name=l129 lab=x_n3}
C {lab_pin.sym} 3100 30 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=Mia3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l131 lab=gb3}
C {lab_pin.sym} 2780 200 0 0 {name=l132 lab=ctle3}
C {lab_pin.sym} 2820 230 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 2820 200 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=Mpa3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 430 0 0 {name=l135 lab=gb3}
C {lab_pin.sym} 2780 400 0 0 {name=l136 lab=ctle3}
C {lab_pin.sym} 2820 370 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 2820 400 0 0 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=Mib3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l139 lab=g3}
C {lab_pin.sym} 2980 200 0 0 {name=l140 lab=gb3}
C {lab_pin.sym} 3020 230 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 3020 200 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=Mpb3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 430 0 0 {name=l143 lab=g3}
C {lab_pin.sym} 2980 400 0 0 {name=l144 lab=gb3}
C {lab_pin.sym} 3020 370 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 3020 400 0 0 {name=l146 lab=vdd}
