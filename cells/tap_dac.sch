v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_dac: 6-bit signed (two's complement, code5 = sign s) tap current DAC, 1.2 V CMOS with hv NMOS output cascodes.
I_lsb = 15 uA (100 uA x 3 / 20: M0 has 20 fingers of W 2u L 1u at 5 uA, each weight-k cell 3k of them): code >= 0
sinks code x I_lsb at it_p, code < 0 sinks |code| x I_lsb at it_n (tapdac_codes: code +1 15.3 / 15.7 / 16.6 uA
slow / tt / fast, +31 475 / 486 / 514 uA, -32 490 / 502 / 531 uA). In dfe_sum (tap gain 0.079 -
0.092 mV/uA) the tap LSB at the data latch's input is 1.32 mV fast, 1.36 mV tt, 1.42 mV slow (dfe_loop's tap-1
step over 62 codes), a range of +-41 .. 44 mV. Why this LSB: the channel's linear h1 at the summer output was
18.5 / 23.6 / 34.6 mV (fast / tt / slow) with the earlier summer's gain of about 0.78; the summer's gain is now
0.48 / 0.46 / 0.43 (sum_main), so h1 is about 11 / 14 / 19 mV: 8 / 10 / 13 codes, inside a third to a half of
the +31 range at every corner (room for the CTLE codes with more h1), with 1.3 - 1.4 mV steps.
Topology: lv NMOS mirror from the iref_in diode M0 (20 fingers of W 2u L 1u, 5 uA each); weight-k cell MSk
(3k fingers = k x 15 uA) feeds two hv NMOS cascodes HPk (to it_p) and HNk (to it_n), which are also the
steering switches: gp_k = code_k AND NOT s, gn_k = NOT code_k AND s (kit standard-cell inverters and NOR2s on
vdd). One more unit cell MSX with its cascode HNX is on when s = 1. For s = 1 the inverted bits give
|code| - 1 and MSX adds the 1, so |code| comes out without an adder.
Cascode gates are at vdd (1.14 V slow): hv devices W 3u L 0.45u ng=2 (two 1.5 um fingers on one shared drain,
half the drain junction on the outputs), 1 per 15 uA (5 uA/um: half the output capacitance of the
30 uA DAC), so the cell drains (x_k) sit well above the lv cells' Vdsat (tapdac_codes prints them).
The outputs sit on the summer's tap emitters (1.5 - 1.75 V); only the hv cascodes see them; every lv MOS
stays below 1.32 V.
The reference is a low-voltage cascode diode: hv HC (gate pdb = vdd, 5 uA/um) over M0, whose gate is tied to
iref_in through Mpass, so M0's drain xr sits at the cells' drain level and the mirror ratio holds at every corner.
pd high: HC and the pass switch Mpass open the diode and Mpd grounds the mirror gate line g: no cell current, and
iref_in floats up so the bias block's 100 uA stops. pd low: iref_in sits at about 0.45 V.
Parked or at code 0, the outputs keep a DC path through dfe_sum's emitter bleeds.
No wire load here: the cell is drawn in dfe_half (layout/dfe_half.tcl), whose extraction gives its wires.} -900 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -200 0 0 {name=p1 lab=code0}
C {iopin.sym} -1200 -180 0 0 {name=p2 lab=code1}
C {iopin.sym} -1200 -160 0 0 {name=p3 lab=code2}
C {iopin.sym} -1200 -140 0 0 {name=p4 lab=code3}
C {iopin.sym} -1200 -120 0 0 {name=p5 lab=code4}
C {iopin.sym} -1200 -100 0 0 {name=p6 lab=code5}
C {iopin.sym} -1200 -80 0 0 {name=p7 lab=pd}
C {iopin.sym} -1200 -60 0 0 {name=p8 lab=iref_in}
C {iopin.sym} -1200 -40 0 0 {name=p9 lab=it_p}
C {iopin.sym} -1200 -20 0 0 {name=p10 lab=it_n}
C {iopin.sym} -1200 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -1200 20 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 400 0 0 {name=M0 l=1u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 370 0 0 {name=l1 lab=xr}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 200 0 0 {name=HC l=0.45u w=5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -780 170 0 0 {name=l131 lab=iref_in}
C {lab_pin.sym} -820 200 0 0 {name=l132 lab=pdb}
C {lab_pin.sym} -780 230 0 0 {name=l133 lab=xr}
C {lab_pin.sym} -780 200 0 0 {name=l134 lab=vss}
C {lab_pin.sym} -820 400 0 0 {name=l2 lab=g}
C {lab_pin.sym} -780 430 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -780 400 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 400 0 0 {name=Mpass l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 370 0 0 {name=l5 lab=iref_in}
C {lab_pin.sym} -620 400 0 0 {name=l6 lab=pdb}
C {lab_pin.sym} -580 430 0 0 {name=l7 lab=g}
C {lab_pin.sym} -580 400 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 400 0 0 {name=Mpd l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 370 0 0 {name=l9 lab=g}
C {lab_pin.sym} -420 400 0 0 {name=l10 lab=pd}
C {lab_pin.sym} -380 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} -380 400 0 0 {name=l12 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -800 -400 0 0 {name=xipd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -840 -400 0 0 {name=l13 lab=pd}
C {lab_pin.sym} -760 -400 0 0 {name=l14 lab=pdb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -800 -300 0 0 {name=xis VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -840 -300 0 0 {name=l15 lab=code5}
C {lab_pin.sym} -760 -300 0 0 {name=l16 lab=sb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -800 -200 0 0 {name=xis2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -840 -200 0 0 {name=l17 lab=sb}
C {lab_pin.sym} -760 -200 0 0 {name=l18 lab=sgn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -600 0 0 {name=xi0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -600 0 0 {name=l19 lab=code0}
C {lab_pin.sym} 40 -600 0 0 {name=l20 lab=cb0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 -450 0 0 {name=xp0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 -470 0 0 {name=l21 lab=cb0}
C {lab_pin.sym} -60 -430 0 0 {name=l22 lab=sgn}
C {lab_pin.sym} 60 -450 0 0 {name=l23 lab=gp0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 -300 0 0 {name=xn0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 -320 0 0 {name=l24 lab=code0}
C {lab_pin.sym} -60 -280 0 0 {name=l25 lab=sb}
C {lab_pin.sym} 60 -300 0 0 {name=l26 lab=gn0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -600 0 0 {name=xi1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 -600 0 0 {name=l27 lab=code1}
C {lab_pin.sym} 440 -600 0 0 {name=l28 lab=cb1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 -450 0 0 {name=xp1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 -470 0 0 {name=l29 lab=cb1}
C {lab_pin.sym} 340 -430 0 0 {name=l30 lab=sgn}
C {lab_pin.sym} 460 -450 0 0 {name=l31 lab=gp1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 -300 0 0 {name=xn1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 -320 0 0 {name=l32 lab=code1}
C {lab_pin.sym} 340 -280 0 0 {name=l33 lab=sb}
C {lab_pin.sym} 460 -300 0 0 {name=l34 lab=gn1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 -600 0 0 {name=xi2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 -600 0 0 {name=l35 lab=code2}
C {lab_pin.sym} 840 -600 0 0 {name=l36 lab=cb2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 -450 0 0 {name=xp2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 -470 0 0 {name=l37 lab=cb2}
C {lab_pin.sym} 740 -430 0 0 {name=l38 lab=sgn}
C {lab_pin.sym} 860 -450 0 0 {name=l39 lab=gp2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 -300 0 0 {name=xn2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 -320 0 0 {name=l40 lab=code2}
C {lab_pin.sym} 740 -280 0 0 {name=l41 lab=sb}
C {lab_pin.sym} 860 -300 0 0 {name=l42 lab=gn2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 -600 0 0 {name=xi3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 -600 0 0 {name=l43 lab=code3}
C {lab_pin.sym} 1240 -600 0 0 {name=l44 lab=cb3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 -450 0 0 {name=xp3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 -470 0 0 {name=l45 lab=cb3}
C {lab_pin.sym} 1140 -430 0 0 {name=l46 lab=sgn}
C {lab_pin.sym} 1260 -450 0 0 {name=l47 lab=gp3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 -300 0 0 {name=xn3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 -320 0 0 {name=l48 lab=code3}
C {lab_pin.sym} 1140 -280 0 0 {name=l49 lab=sb}
C {lab_pin.sym} 1260 -300 0 0 {name=l50 lab=gn3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 -600 0 0 {name=xi4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 -600 0 0 {name=l51 lab=code4}
C {lab_pin.sym} 1640 -600 0 0 {name=l52 lab=cb4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 -450 0 0 {name=xp4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 -470 0 0 {name=l53 lab=cb4}
C {lab_pin.sym} 1540 -430 0 0 {name=l54 lab=sgn}
C {lab_pin.sym} 1660 -450 0 0 {name=l55 lab=gp4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 -300 0 0 {name=xn4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 -320 0 0 {name=l56 lab=code4}
C {lab_pin.sym} 1540 -280 0 0 {name=l57 lab=sb}
C {lab_pin.sym} 1660 -300 0 0 {name=l58 lab=gn4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=HP0 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l59 lab=it_p}
C {lab_pin.sym} -20 0 0 0 {name=l60 lab=gp0}
C {lab_pin.sym} 20 30 0 0 {name=l61 lab=x0}
C {lab_pin.sym} 20 0 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=HN0 l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l63 lab=it_n}
C {lab_pin.sym} 180 0 0 0 {name=l64 lab=gn0}
C {lab_pin.sym} 220 30 0 0 {name=l65 lab=x0}
C {lab_pin.sym} 220 0 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MS0 l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l67 lab=x0}
C {lab_pin.sym} 80 200 0 0 {name=l68 lab=g}
C {lab_pin.sym} 120 230 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=HP1 l=0.45u w=3u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l71 lab=it_p}
C {lab_pin.sym} 380 0 0 0 {name=l72 lab=gp1}
C {lab_pin.sym} 420 30 0 0 {name=l73 lab=x1}
C {lab_pin.sym} 420 0 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=HN1 l=0.45u w=3u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l75 lab=it_n}
C {lab_pin.sym} 580 0 0 0 {name=l76 lab=gn1}
C {lab_pin.sym} 620 30 0 0 {name=l77 lab=x1}
C {lab_pin.sym} 620 0 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MS1 l=1u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l79 lab=x1}
C {lab_pin.sym} 480 200 0 0 {name=l80 lab=g}
C {lab_pin.sym} 520 230 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=HP2 l=0.45u w=3u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l83 lab=it_p}
C {lab_pin.sym} 780 0 0 0 {name=l84 lab=gp2}
C {lab_pin.sym} 820 30 0 0 {name=l85 lab=x2}
C {lab_pin.sym} 820 0 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=HN2 l=0.45u w=3u ng=2 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l87 lab=it_n}
C {lab_pin.sym} 980 0 0 0 {name=l88 lab=gn2}
C {lab_pin.sym} 1020 30 0 0 {name=l89 lab=x2}
C {lab_pin.sym} 1020 0 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MS2 l=1u w=2u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l91 lab=x2}
C {lab_pin.sym} 880 200 0 0 {name=l92 lab=g}
C {lab_pin.sym} 920 230 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=HP3 l=0.45u w=3u ng=2 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l95 lab=it_p}
C {lab_pin.sym} 1180 0 0 0 {name=l96 lab=gp3}
C {lab_pin.sym} 1220 30 0 0 {name=l97 lab=x3}
C {lab_pin.sym} 1220 0 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=HN3 l=0.45u w=3u ng=2 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l99 lab=it_n}
C {lab_pin.sym} 1380 0 0 0 {name=l100 lab=gn3}
C {lab_pin.sym} 1420 30 0 0 {name=l101 lab=x3}
C {lab_pin.sym} 1420 0 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MS3 l=1u w=2u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l103 lab=x3}
C {lab_pin.sym} 1280 200 0 0 {name=l104 lab=g}
C {lab_pin.sym} 1320 230 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=HP4 l=0.45u w=3u ng=2 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l107 lab=it_p}
C {lab_pin.sym} 1580 0 0 0 {name=l108 lab=gp4}
C {lab_pin.sym} 1620 30 0 0 {name=l109 lab=x4}
C {lab_pin.sym} 1620 0 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=HN4 l=0.45u w=3u ng=2 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l111 lab=it_n}
C {lab_pin.sym} 1780 0 0 0 {name=l112 lab=gn4}
C {lab_pin.sym} 1820 30 0 0 {name=l113 lab=x4}
C {lab_pin.sym} 1820 0 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MS4 l=1u w=2u ng=1 m=48 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l115 lab=x4}
C {lab_pin.sym} 1680 200 0 0 {name=l116 lab=g}
C {lab_pin.sym} 1720 230 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1720 200 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=HNX l=0.45u w=3u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l119 lab=it_n}
C {lab_pin.sym} 1980 0 0 0 {name=l120 lab=sgn}
C {lab_pin.sym} 2020 30 0 0 {name=l121 lab=xx}
C {lab_pin.sym} 2020 0 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MSX l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l123 lab=xx}
C {lab_pin.sym} 1980 200 0 0 {name=l124 lab=g}
C {lab_pin.sym} 2020 230 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l126 lab=vss}
