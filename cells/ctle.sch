v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle: one degenerated HBT CML stage with a switched emitter capacitance (linear CML-H output).
Ports (contract order): in_p in_n out_p out_n ctle0 ctle1 ctle2 ctle3 ib vcc vdd vss.
Topology: Q1/Q2 npn13G2 pair (in_p drives Q1, whose collector is out_n), rppd loads RL1/RL2 from a
common node lc that the common-mode resistor Rcm ties to vcc, rppd Re between the emitters, split
tails (each emitter -> Rt -> lv NMOS mirrored from ib), and a 4-bit binary switched cap_cmim array
between the emitters. Boost(5 GHz) rises with the code.
Figures are schematic runs of 2026-12-19; each names its bench.
Sizes and reasons:
- Gain plan: the lane gives the CTLE at most +-0.25 V peak differential out, at any code, through
  the channel and for the full 800 mVppd at low frequency, since the summer after it is linear only
  that far (docs/architecture.md; docs/notes/ctle-overdrives-summer.md). The largest output, with
  two real dfe_sum cells (and their tap DACs and slicer switches) as the load:
  at DC, 800 mVppd (gain_ctle_dc.sp, lf_out_max_v): 0.222 V tt, 0.213 V slow, 0.231 V fast;
  through the channel, bench transmitter, codes 0/5/10/15 (gain_ctle.sp, chan_out_max_v):
  0.191 V tt, 0.195 V slow, 0.180 V fast (at code 15). So the low-frequency case sets it.
- RL1/RL2: rppd 6 x 1.0 um, 55 ohm (2 heads x 35/6 + 260 x 1.0/6.006), sized for that figure:
  the differential gain is RL / (Re/2 + re), and at 112 ohm the stage gave +-0.45 V.
- Rcm: rppd 12 x 1.02 um, 28 ohm (2 x 35/12 + 260 x 1.02/12.006); it carries both tails (5.2 mA)
  and no differential current, so it sets the output common mode without gain: vcc - 0.290 V tt
  (- 0.299 slow, - 0.279 fast; frontend_ac.sp), inside CML-H's vcc - 0.1 to - 0.35 V and where
  the summers' inputs were designed (the first cut's common mode). 12 um wide for 5.2 mA.
- Q1/Q2 Nx=2 at 2.6 mA each (1.3 mA per Nx, near the 320 GHz fT point); at full swing one
  device carries up to 5 mA (2.5 mA per Nx, under the 3 mA per Nx of the card).
- Tails Mt1/Mt2: 25 x (2/0.3 um) lv NMOS, mirrored 25:1 from Mb (2/0.3 um, diode at ib; 100 uA in).
  ib pin at 0.64 V tt, 0.70 V slow, 0.59 V fast (frontend_ac.sp; contract: at most 0.75 V). Small
  devices on purpose: their drain capacitance hangs on the emitters and boosts even at code 0
  (see docs/notes/ctle-tail-capacitance-boost.md).
- Rt1/Rt2: rppd 6 x 2.03 um, 99.5 ohm (2 heads x 35/6 + 260 x 2.03/6.006): drop the tail drains
  0.26 V below the emitters, so with 800 mVppd in the lv tails see 0.71 - 0.98 V tt, 0.63 - 0.89 V
  slow, 0.82 - 1.10 V fast (gain_ctle_dc.sp; contract: lv at most 1.32 V).
- Re: rppd 4 x 2.0 um, 147 ohm (2 heads x 35/4 + 260 x 2.0/4.006), carries no DC. DC gain -4.8 dB
  tt (-5.4 slow, -4.4 fast; frontend_ac.sp's DC transfer; gain_ctle_dc.sp agrees within 0.01 dB);
  compression at +-0.4 V in against the small-signal gain: 3.4 % tt, 2.9 % slow, 4.3 % fast
  (gain_ctle_dc.sp), since +-0.4 V steers +-2.4 mA of each 2.6 mA tail through Re.
- Array: bit k = cap_cmim 9 x 9 um x 2^k on each emitter (about 123 fF per unit per side tt), the
  two bottom plates joined by a floating lv NMOS switch 2.8 um / 0.13 um x 2^k, each bottom plate
  held at 0 V DC by an rhigh 0.5 x 7 um pull-down (about 21 kohm; corner with the largest bit about
  8 MHz, a 42 kohm shunt on Re above it: under 0.03 dB). Code 15: 1.84 pF per side, 0.92 pF across
  Re. The unit (0.56 of the first cut's 12 x 12 um) puts code 15 at omega Re C/2 of about 4 at
  5 GHz, where the boost still rises with C, so the steps spread more evenly while code 15 keeps
  over 1.2 dB above the 6 dB row at slow (docs/notes/ctle-boost-steps-uneven.md).
  R_on of the largest switch (22.4 um, gate at vdd): 29.0 ohm tt, 38.0 slow, 26.0 fast; its pole
  with C/2 of that bit: 11.2 / 7.8 / 13.8 GHz (frontend_ac.sp); every bit has the same
  R_on C, since both scale with 2^k. Off, each switch leaves about 1 fF/um of junction in series
  with its capacitors.
- Switch gates: two minimum inverters per bit from vdd (nmos 0.5 um, pmos 1 um), so the switch
  sees vdd or 0 whatever drives the code pin; code bit high = switch on = more boost.
Boost at 5 GHz over DC per code 0..15 (frontend_ac.sp, signed-off rows at codes 0 and 15), dB:
  tt   -0.07 0.84 1.76 2.60 3.36 4.02 4.60 5.11 5.56 5.94 6.29 6.59 6.86 7.10 7.31 7.51
  slow 0.03 1.12 2.10 2.94 3.67 4.27 4.79 5.23 5.62 5.94 6.23 6.48 6.71 6.90 7.08 7.24
  fast -0.15 0.56 1.34 2.09 2.83 3.48 4.08 4.61 5.10 5.53 5.92 6.26 6.58 6.86 7.12 7.35
Output per code through the channel (gain_ctle.sp; 800 mVppd PRBS7 from the bench transmitter,
real loads): largest |out_p - out_n| / eye height / eye width at the CTLE output:
  tt (all 16 codes; 0, 5, 10, 15 from the bench, the others from the same deck run by hand
  with its code list set to them):
    c0 0.176 V / 8 mV / 35 ps; c1 0.176 V / 15 mV / 50 ps; c2 0.176 V / 23 mV / 55 ps;
    c3 0.176 V / 31 mV / 60 ps; c4 0.176 V / 40 mV / 70 ps; c5 0.176 V / 49 mV / 75 ps;
    c6 0.176 V / 58 mV / 80 ps; c7 0.176 V / 67 mV / 80 ps; c8 0.177 V / 75 mV / 85 ps;
    c9 0.177 V / 83 mV / 90 ps; c10 0.178 V / 90 mV / 90 ps; c11 0.178 V / 98 mV / 90 ps;
    c12 0.179 V / 104 mV / 95 ps; c13 0.182 V / 108 mV / 95 ps; c14 0.186 V / 110 mV / 90 ps;
    c15 0.191 V / 111 mV / 90 ps
  slow:
    c0 0.173 V / 7 mV / 30 ps; c5 0.174 V / 53 mV / 80 ps; c10 0.176 V / 92 mV / 90 ps;
    c15 0.195 V / 100 mV / 90 ps
  fast:
    c0 0.174 V / 9 mV / 35 ps; c5 0.175 V / 43 mV / 70 ps; c10 0.176 V / 81 mV / 85 ps;
    c15 0.180 V / 113 mV / 95 ps
At DC every code gives the same output (the array is open): +-0.22 V for 800 mVppd (above).
Vce (DC, no signal): 1.12 V tt, 1.07 V slow (vcc 2.375 V hot), 1.15 V fast (vcc 2.625 V cold)
(frontend_ac.sp). With 800 mVppd at DC (gain_ctle_dc.sp) 0.85 - 1.35 V tt, 0.80 - 1.28 V slow,
0.87 - 1.40 V fast; through the channel (gain_ctle.sp, codes 0, 5, 10, 15) 0.91 - 1.31 V tt,
0.87 - 1.27 V slow, 0.95 - 1.34 V fast. Without a channel, code 15 overdriven by a lossless 10 Gb/s
PRBS7 (frontend_tran.sp, not a use case: 0.68 - 0.71 Vppd out): 0.76 - 1.31 V slow, 0.83 - 1.38 V
fast (tt not rerun); its tail drains 0.62 - 1.10 V.
vtt window this cell needs: vcc - 0.40 to vcc - 0.60 V, sag from the base current included
(checked with the first cut's load, 112 ohm from vcc; not rerun after the resize, which kept
the collector common mode and halved the collector swing).
Input common mode: the bases sit on vtt (about vcc - 0.5 V, from the bias block through rx_term);
the base current, 4.7 uA per side tt, 12 uA slow, 2.2 uA fast (first cut; the pair and tails
are unchanged), flows from vtt.
Supply: 5.23 mA from vcc tt (5.02 slow, 5.46 fast; frontend_ac.sp); vdd only leakage.
Output pole with two dfe_sum main-pair equivalents and the wire (frontend_ac.sp): 76 GHz tt
(64 slow, 88 fast), Rout 55 ohm tt (59 slow, 51 fast), Cout 38 fF tt.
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
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RL1 w=6e-6 l=1.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=lc}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=out_n}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=RL2 w=6e-6 l=1.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l3 lab=lc}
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
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=Cp0 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l35 lab=e_p}
C {lab_pin.sym} 1000 -170 0 0 {name=l36 lab=x_p0}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 0 0 {name=Cn0 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l37 lab=e_n}
C {lab_pin.sym} 1100 -170 0 0 {name=l38 lab=x_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Ms0 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=Cp1 model=cap_cmim w=9e-6 l=9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l63 lab=e_p}
C {lab_pin.sym} 1600 -170 0 0 {name=l64 lab=x_p1}
C {sg13g2_pr/cap_cmim.sym} 1700 -200 0 0 {name=Cn1 model=cap_cmim w=9e-6 l=9e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 0 {name=l65 lab=e_n}
C {lab_pin.sym} 1700 -170 0 0 {name=l66 lab=x_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Ms1 l=0.13u w=2.8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 2200 -200 0 0 {name=Cp2 model=cap_cmim w=9e-6 l=9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2200 -230 0 0 {name=l91 lab=e_p}
C {lab_pin.sym} 2200 -170 0 0 {name=l92 lab=x_p2}
C {sg13g2_pr/cap_cmim.sym} 2300 -200 0 0 {name=Cn2 model=cap_cmim w=9e-6 l=9e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2300 -230 0 0 {name=l93 lab=e_n}
C {lab_pin.sym} 2300 -170 0 0 {name=l94 lab=x_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=Ms2 l=0.13u w=2.8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 2800 -200 0 0 {name=Cp3 model=cap_cmim w=9e-6 l=9e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2800 -230 0 0 {name=l119 lab=e_p}
C {lab_pin.sym} 2800 -170 0 0 {name=l120 lab=x_p3}
C {sg13g2_pr/cap_cmim.sym} 2900 -200 0 0 {name=Cn3 model=cap_cmim w=9e-6 l=9e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2900 -230 0 0 {name=l121 lab=e_n}
C {lab_pin.sym} 2900 -170 0 0 {name=l122 lab=x_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=Ms3 l=0.13u w=2.8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/rppd.sym} 100 -600 0 0 {name=Rcm w=12e-6 l=1.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -630 0 0 {name=l147 lab=vcc}
C {lab_pin.sym} 100 -570 0 0 {name=l148 lab=lc}
