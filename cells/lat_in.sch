v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lat_in: input switch network in front of a slicer latch (the auto-zero switches).
Series switches: hv PMOS (body vcc) a_p/a_n -> out_p/out_n (MSAP/MSAN, gate ga) and b_p/b_n ->
out_p/out_n (MSBP/MSBN, gate gb). Cal: MCP/MCN connect out_p/out_n to cm and MCS shorts out_p to
out_n (gate gc). The signal sits at 2.2..2.45 V: an NMOS with a 1.2 V gate cannot pass it, a PMOS
with its gate at 0 V has Vgs = -2.2..-2.45 V (hv device, 3.3 V rated) and passes it well.
Control logic (lv, vdd): ena = NOR(selb, cal), enb = NOR(NOT selb, cal), and cal; each with its
complement drives a cross-coupled hv level shifter (hv NMOS pull-downs w=2u with vdd gates,
hv PMOS 0.5u loads to vcc) whose low-active output is the switch gate: 0 V = on, vcc = off.
No static current once switched.
Series switch size 30u/0.4u (ng=6): R_on about 200 ohm against the added capacitance (summer
R about 250 ohm, latch input about 15 fF): see latin_sw for R_on, capacitance, delay.
Cal switches 4u/0.4u: they only have to settle the outputs in the (microsecond) cal slot.
Wire loads: Cwp/Cwn 2 fF on out_p/out_n (20 um to the latch input next to it).
Supply: none static (leakage only); the hv devices see at most vcc.} -600 -1500 0 0 0.25 0.25 {}
C {iopin.sym} -800 -300 0 0 {name=p1 lab=a_p}
C {iopin.sym} -800 -280 0 0 {name=p2 lab=a_n}
C {iopin.sym} -800 -260 0 0 {name=p3 lab=b_p}
C {iopin.sym} -800 -240 0 0 {name=p4 lab=b_n}
C {iopin.sym} -800 -220 0 0 {name=p5 lab=cm}
C {iopin.sym} -800 -200 0 0 {name=p6 lab=selb}
C {iopin.sym} -800 -180 0 0 {name=p7 lab=cal}
C {iopin.sym} -800 -160 0 0 {name=p8 lab=out_p}
C {iopin.sym} -800 -140 0 0 {name=p9 lab=out_n}
C {iopin.sym} -800 -120 0 0 {name=p10 lab=vcc}
C {iopin.sym} -800 -100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -800 -80 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MSAP l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ga}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=a_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MSAN l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=out_n}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ga}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=a_n}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MSBP l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=out_p}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=gb}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=b_p}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MSBN l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=out_n}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=gb}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=b_n}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MCP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=out_p}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=gc}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=cm}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MCN l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=out_n}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=gc}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=cm}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MCS l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=out_n}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=gc}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 lab=out_p}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vcc}
C {capa.sym} 1400 0 0 0 {name=Cwp value=2f m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 lab=out_p}
C {lab_pin.sym} 1400 30 0 0 {name=l30 lab=vss}
C {capa.sym} 1600 0 0 0 {name=Cwn value=2f m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l31 lab=out_n}
C {lab_pin.sym} 1600 30 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=calb}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=cal}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l37 lab=calb}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=cal}
C {lab_pin.sym} 20 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l41 lab=selbb}
C {lab_pin.sym} 180 400 0 0 {name=l42 lab=selb}
C {lab_pin.sym} 220 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 220 400 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l45 lab=selbb}
C {lab_pin.sym} 180 600 0 0 {name=l46 lab=selb}
C {lab_pin.sym} 220 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l49 lab=na_m}
C {lab_pin.sym} 380 400 0 0 {name=l50 lab=selb}
C {lab_pin.sym} 420 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 400 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l53 lab=ena}
C {lab_pin.sym} 380 500 0 0 {name=l54 lab=cal}
C {lab_pin.sym} 420 470 0 0 {name=l55 lab=na_m}
C {lab_pin.sym} 420 500 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l57 lab=ena}
C {lab_pin.sym} 380 700 0 0 {name=l58 lab=selb}
C {lab_pin.sym} 420 730 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l61 lab=ena}
C {lab_pin.sym} 380 900 0 0 {name=l62 lab=cal}
C {lab_pin.sym} 420 930 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l65 lab=nb_m}
C {lab_pin.sym} 580 400 0 0 {name=l66 lab=selbb}
C {lab_pin.sym} 620 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l69 lab=enb}
C {lab_pin.sym} 580 500 0 0 {name=l70 lab=cal}
C {lab_pin.sym} 620 470 0 0 {name=l71 lab=nb_m}
C {lab_pin.sym} 620 500 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MNB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l73 lab=enb}
C {lab_pin.sym} 580 700 0 0 {name=l74 lab=selbb}
C {lab_pin.sym} 620 730 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 620 700 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MNB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l77 lab=enb}
C {lab_pin.sym} 580 900 0 0 {name=l78 lab=cal}
C {lab_pin.sym} 620 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l81 lab=enab}
C {lab_pin.sym} 780 400 0 0 {name=l82 lab=ena}
C {lab_pin.sym} 820 370 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l85 lab=enab}
C {lab_pin.sym} 780 600 0 0 {name=l86 lab=ena}
C {lab_pin.sym} 820 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l89 lab=enbb}
C {lab_pin.sym} 980 400 0 0 {name=l90 lab=enb}
C {lab_pin.sym} 1020 370 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l93 lab=enbb}
C {lab_pin.sym} 980 600 0 0 {name=l94 lab=enb}
C {lab_pin.sym} 1020 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MLA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=ga}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=ena}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MLA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l101 lab=gab}
C {lab_pin.sym} 180 1200 0 0 {name=l102 lab=enab}
C {lab_pin.sym} 220 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MLA3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l105 lab=ga}
C {lab_pin.sym} -20 1000 0 0 {name=l106 lab=gab}
C {lab_pin.sym} 20 970 0 0 {name=l107 lab=vcc}
C {lab_pin.sym} 20 1000 0 0 {name=l108 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MLA4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l109 lab=gab}
C {lab_pin.sym} 180 1000 0 0 {name=l110 lab=ga}
C {lab_pin.sym} 220 970 0 0 {name=l111 lab=vcc}
C {lab_pin.sym} 220 1000 0 0 {name=l112 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MLB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l113 lab=gb}
C {lab_pin.sym} 380 1200 0 0 {name=l114 lab=enb}
C {lab_pin.sym} 420 1230 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=MLB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l117 lab=gbb}
C {lab_pin.sym} 580 1200 0 0 {name=l118 lab=enbb}
C {lab_pin.sym} 620 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=MLB3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l121 lab=gb}
C {lab_pin.sym} 380 1000 0 0 {name=l122 lab=gbb}
C {lab_pin.sym} 420 970 0 0 {name=l123 lab=vcc}
C {lab_pin.sym} 420 1000 0 0 {name=l124 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MLB4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l125 lab=gbb}
C {lab_pin.sym} 580 1000 0 0 {name=l126 lab=gb}
C {lab_pin.sym} 620 970 0 0 {name=l127 lab=vcc}
C {lab_pin.sym} 620 1000 0 0 {name=l128 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MLC1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l129 lab=gc}
C {lab_pin.sym} 780 1200 0 0 {name=l130 lab=cal}
C {lab_pin.sym} 820 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1200 0 0 {name=MLC2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l133 lab=gcb}
C {lab_pin.sym} 980 1200 0 0 {name=l134 lab=calb}
C {lab_pin.sym} 1020 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1000 0 0 {name=MLC3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l137 lab=gc}
C {lab_pin.sym} 780 1000 0 0 {name=l138 lab=gcb}
C {lab_pin.sym} 820 970 0 0 {name=l139 lab=vcc}
C {lab_pin.sym} 820 1000 0 0 {name=l140 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1000 0 0 {name=MLC4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=l141 lab=gcb}
C {lab_pin.sym} 980 1000 0 0 {name=l142 lab=gc}
C {lab_pin.sym} 1020 970 0 0 {name=l143 lab=vcc}
C {lab_pin.sym} 1020 1000 0 0 {name=l144 lab=vcc}
