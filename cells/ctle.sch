v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DESCRIPTION} -600 600 0 0 0.3 0.3 {}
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
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=Cp0 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l35 lab=e_p}
C {lab_pin.sym} 1000 -170 0 0 {name=l36 lab=x_p0}
C {sg13g2_pr/cap_cmim.sym} 1100 -200 0 0 {name=Cn0 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l37 lab=e_n}
C {lab_pin.sym} 1100 -170 0 0 {name=l38 lab=x_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Ms0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=Cp1 model=cap_cmim w=10e-6 l=10e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l63 lab=e_p}
C {lab_pin.sym} 1600 -170 0 0 {name=l64 lab=x_p1}
C {sg13g2_pr/cap_cmim.sym} 1700 -200 0 0 {name=Cn1 model=cap_cmim w=10e-6 l=10e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 0 {name=l65 lab=e_n}
C {lab_pin.sym} 1700 -170 0 0 {name=l66 lab=x_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Ms1 l=0.13u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 2200 -200 0 0 {name=Cp2 model=cap_cmim w=10e-6 l=10e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2200 -230 0 0 {name=l91 lab=e_p}
C {lab_pin.sym} 2200 -170 0 0 {name=l92 lab=x_p2}
C {sg13g2_pr/cap_cmim.sym} 2300 -200 0 0 {name=Cn2 model=cap_cmim w=10e-6 l=10e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2300 -230 0 0 {name=l93 lab=e_n}
C {lab_pin.sym} 2300 -170 0 0 {name=l94 lab=x_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=Ms2 l=0.13u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 2800 -200 0 0 {name=Cp3 model=cap_cmim w=10e-6 l=10e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2800 -230 0 0 {name=l119 lab=e_p}
C {lab_pin.sym} 2800 -170 0 0 {name=l120 lab=x_p3}
C {sg13g2_pr/cap_cmim.sym} 2900 -200 0 0 {name=Cn3 model=cap_cmim w=10e-6 l=10e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2900 -230 0 0 {name=l121 lab=e_n}
C {lab_pin.sym} 2900 -170 0 0 {name=l122 lab=x_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=Ms3 l=0.13u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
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
