v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_replica: the common mode that a dfe_sum's slicers see for the present tap codes (one a summer).
The summer's output common mode is vcc - R_L (I_main + |I_t1| + |I_t2| + I_bleed) / 2 with R_L the load a
side: every tap current reaches the loads whatever the tap data, and the main pair's too. The replica
carries one third of each current through one load of 3 R_L / 2, so its drop is the summer's.
Sizes follow dfe_sum and tap_dac unit for unit (at this cut: load unit rppd 2u x 1.08u, about 175 ohm,
R_L = 88 ohm; main tail 21 units; tap LSB 15 uA), so the copies track them over corners and temperature:
load RL1 (the load unit, m=2) + RL2 (m=4) = 132 ohm from vcc to cm; QR, a diode-connected npn13G2 (Nx=1,
Vce = Vbe, 0.8-0.95 V), from cm to er, so the copies' cascodes and resistors sit near the summer's
emitter levels; main tail copy: er - RE1 + RE2 (1.5 x dfe_sum's Re unit) - RT1..RT3 (3 x its Rt unit)
- RXE (one more Re unit: it brings MT's drain to the summer's tail-drain level, within 11 mV at codes 0,
replica_cm) - MT, 7 of dfe_sum's 21 tail units (10u/1u ng=2) on its own diode MD at ib1 (dfe_sum's
density); RB, rhigh 0.5u x 30u from er: 4/3 of one of dfe_sum's four 40 um tap-emitter bleeds; tap
copies: tap_dac's reference (M0, 20 units of 2u/1u at 5 uA behind the hv cascode MHC, MPS) at ib2, one
unit (5 uA) an LSB where tap_dac has three (15 uA), 1u hv cascode switches an LSB where tap_dac has
3u ng=2 (the same current density), the same signed switching (kit inverters and NOR2s: a code of either
sign sinks |code| LSB, it_p and it_n both into er); tap 1's units on the reference gate g, tap 2's on g2,
which MPSb passes from g and MPDb grounds while pd2 (= pd_tap2) is high, as tap_dac parks.
Copies rather than mirrors: a tap DAC's output is a current sunk from the summer's emitters, which has no
node to mirror without a device in the 100 ps DFE loop; copies fed the same codes follow the codes at once
and add nothing to the data path.
Measured (benches/blocks/replica_cm.sp, schematic, the summer loaded by three lat_in and latches, codes
-32..31 on each tap and both together): worst |cm_replica - summer cm| 1.80 mV tt, 2.40 mV slow, 1.36 mV
fast, over a summer common-mode drop of 105 to 154 mV (tt). Error sources: QR's base current (one part in
beta), the main copy on ib1 where the summer's tail has its own ib, mismatch between copies and summer.
Load: the cm pins of that half's lat_in1 (D and E) and, for the summer S listens to, the spare's lat_in:
1-2 uA of latch base current each while shorted; CD (cap_cmim 20 x 20 um, about 0.6 pF) holds cm when a
lat_in switches into cal. Wire load: Cw1 15 fF, 150 um of Metal2/3 to the lat_in cm pins.
Supply: vcc 0.8 mA at codes 0 + |t1| x 5 uA + |t2| x 5 uA (up to 1.12 mA); vdd 0.2 mA (ib1, ib2: ib33/ib34
for summer e, ib35/ib36 for summer o).} -800 -1600 0 0 0.25 0.25 {}
C {iopin.sym} -1200 -400 0 0 {name=p1 lab=t1_0}
C {iopin.sym} -1200 -380 0 0 {name=p2 lab=t1_1}
C {iopin.sym} -1200 -360 0 0 {name=p3 lab=t1_2}
C {iopin.sym} -1200 -340 0 0 {name=p4 lab=t1_3}
C {iopin.sym} -1200 -320 0 0 {name=p5 lab=t1_4}
C {iopin.sym} -1200 -300 0 0 {name=p6 lab=t1_5}
C {iopin.sym} -1200 -280 0 0 {name=p7 lab=t2_0}
C {iopin.sym} -1200 -260 0 0 {name=p8 lab=t2_1}
C {iopin.sym} -1200 -240 0 0 {name=p9 lab=t2_2}
C {iopin.sym} -1200 -220 0 0 {name=p10 lab=t2_3}
C {iopin.sym} -1200 -200 0 0 {name=p11 lab=t2_4}
C {iopin.sym} -1200 -180 0 0 {name=p12 lab=t2_5}
C {iopin.sym} -1200 -160 0 0 {name=p13 lab=pd2}
C {iopin.sym} -1200 -140 0 0 {name=p14 lab=cm}
C {iopin.sym} -1200 -120 0 0 {name=p15 lab=ib1}
C {iopin.sym} -1200 -100 0 0 {name=p16 lab=ib2}
C {iopin.sym} -1200 -80 0 0 {name=p17 lab=vcc}
C {iopin.sym} -1200 -60 0 0 {name=p18 lab=vdd}
C {iopin.sym} -1200 -40 0 0 {name=p19 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RL1 w=2e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=nl}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=RL2 w=2e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 200 -430 0 0 {name=l3 lab=nl}
C {lab_pin.sym} 200 -370 0 0 {name=l4 lab=cm}
C {sg13g2_pr/npn13G2.sym} 400 -400 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -430 0 0 {name=l5 lab=cm}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=cm}
C {lab_pin.sym} 420 -370 0 0 {name=l7 lab=er}
C {lab_pin.sym} 420 -400 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=RE1 w=4e-6 l=1.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l9 lab=er}
C {lab_pin.sym} 600 -370 0 0 {name=l10 lab=ne1}
C {sg13g2_pr/rppd.sym} 800 -400 0 0 {name=RE2 w=4e-6 l=1.85e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 800 -430 0 0 {name=l11 lab=ne1}
C {lab_pin.sym} 800 -370 0 0 {name=l12 lab=ne2}
C {sg13g2_pr/rppd.sym} 1000 -400 0 0 {name=RT1 w=4e-6 l=1.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -430 0 0 {name=l13 lab=ne2}
C {lab_pin.sym} 1000 -370 0 0 {name=l14 lab=nt1}
C {sg13g2_pr/rppd.sym} 1200 -400 0 0 {name=RT2 w=4e-6 l=1.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -430 0 0 {name=l15 lab=nt1}
C {lab_pin.sym} 1200 -370 0 0 {name=l16 lab=nt2}
C {sg13g2_pr/rppd.sym} 1400 -400 0 0 {name=RT3 w=4e-6 l=1.26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -430 0 0 {name=l17 lab=nt2}
C {lab_pin.sym} 1400 -370 0 0 {name=l18 lab=nt3}
C {sg13g2_pr/rppd.sym} 1600 -400 0 0 {name=RXE w=4e-6 l=1.85e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -430 0 0 {name=l19 lab=nt3}
C {lab_pin.sym} 1600 -370 0 0 {name=l20 lab=dt}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MT l=1u w=10u ng=2 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l21 lab=dt}
C {lab_pin.sym} 1780 -400 0 0 {name=l22 lab=ib1}
C {lab_pin.sym} 1820 -370 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1820 -400 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=MD l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l25 lab=ib1}
C {lab_pin.sym} 1980 -400 0 0 {name=l26 lab=ib1}
C {lab_pin.sym} 2020 -370 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2020 -400 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rhigh.sym} 2200 -400 0 0 {name=RB w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -430 0 0 {name=l29 lab=er}
C {lab_pin.sym} 2200 -370 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M0 l=1u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l31 lab=xr}
C {lab_pin.sym} -20 -200 0 0 {name=l32 lab=g}
C {lab_pin.sym} 20 -170 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MHC l=0.45u w=5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l35 lab=ib2}
C {lab_pin.sym} 180 -200 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 220 -170 0 0 {name=l37 lab=xr}
C {lab_pin.sym} 220 -200 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l39 lab=ib2}
C {lab_pin.sym} 380 -200 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 420 -170 0 0 {name=l41 lab=g}
C {lab_pin.sym} 420 -200 0 0 {name=l42 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -200 0 0 {name=xisa VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 -200 0 0 {name=l43 lab=t1_5}
C {lab_pin.sym} 640 -200 0 0 {name=l44 lab=sba}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 -200 0 0 {name=xiga VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 -200 0 0 {name=l45 lab=sba}
C {lab_pin.sym} 840 -200 0 0 {name=l46 lab=sga}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -200 0 0 {name=xia_0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 -200 0 0 {name=l47 lab=t1_0}
C {lab_pin.sym} 1040 -200 0 0 {name=l48 lab=cba_0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 -200 0 0 {name=xpa_0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 -220 0 0 {name=l49 lab=cba_0}
C {lab_pin.sym} 1140 -180 0 0 {name=l50 lab=sga}
C {lab_pin.sym} 1260 -200 0 0 {name=l51 lab=gpa_0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1400 -200 0 0 {name=xna_0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1340 -220 0 0 {name=l52 lab=t1_0}
C {lab_pin.sym} 1340 -180 0 0 {name=l53 lab=sba}
C {lab_pin.sym} 1460 -200 0 0 {name=l54 lab=gna_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 0 {name=MHPa_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l55 lab=er}
C {lab_pin.sym} 1580 -200 0 0 {name=l56 lab=gpa_0}
C {lab_pin.sym} 1620 -170 0 0 {name=l57 lab=xa_0}
C {lab_pin.sym} 1620 -200 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -200 0 0 {name=MHNa_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l59 lab=er}
C {lab_pin.sym} 1780 -200 0 0 {name=l60 lab=gna_0}
C {lab_pin.sym} 1820 -170 0 0 {name=l61 lab=xa_0}
C {lab_pin.sym} 1820 -200 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MSa_0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l63 lab=xa_0}
C {lab_pin.sym} 1980 -200 0 0 {name=l64 lab=g}
C {lab_pin.sym} 2020 -170 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2020 -200 0 0 {name=l66 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 -200 0 0 {name=xia_1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2160 -200 0 0 {name=l67 lab=t1_1}
C {lab_pin.sym} 2240 -200 0 0 {name=l68 lab=cba_1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 0 0 0 {name=xpa_1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 -20 0 0 {name=l69 lab=cba_1}
C {lab_pin.sym} -60 20 0 0 {name=l70 lab=sga}
C {lab_pin.sym} 60 0 0 0 {name=l71 lab=gpa_1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 0 0 0 {name=xna_1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 140 -20 0 0 {name=l72 lab=t1_1}
C {lab_pin.sym} 140 20 0 0 {name=l73 lab=sba}
C {lab_pin.sym} 260 0 0 0 {name=l74 lab=gna_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MHPa_1 l=0.45u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l75 lab=er}
C {lab_pin.sym} 380 0 0 0 {name=l76 lab=gpa_1}
C {lab_pin.sym} 420 30 0 0 {name=l77 lab=xa_1}
C {lab_pin.sym} 420 0 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MHNa_1 l=0.45u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l79 lab=er}
C {lab_pin.sym} 580 0 0 0 {name=l80 lab=gna_1}
C {lab_pin.sym} 620 30 0 0 {name=l81 lab=xa_1}
C {lab_pin.sym} 620 0 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MSa_1 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l83 lab=xa_1}
C {lab_pin.sym} 780 0 0 0 {name=l84 lab=g}
C {lab_pin.sym} 820 30 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l86 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 0 0 0 {name=xia_2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 0 0 0 {name=l87 lab=t1_2}
C {lab_pin.sym} 1040 0 0 0 {name=l88 lab=cba_2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 0 0 0 {name=xpa_2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 -20 0 0 {name=l89 lab=cba_2}
C {lab_pin.sym} 1140 20 0 0 {name=l90 lab=sga}
C {lab_pin.sym} 1260 0 0 0 {name=l91 lab=gpa_2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1400 0 0 0 {name=xna_2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1340 -20 0 0 {name=l92 lab=t1_2}
C {lab_pin.sym} 1340 20 0 0 {name=l93 lab=sba}
C {lab_pin.sym} 1460 0 0 0 {name=l94 lab=gna_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MHPa_2 l=0.45u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l95 lab=er}
C {lab_pin.sym} 1580 0 0 0 {name=l96 lab=gpa_2}
C {lab_pin.sym} 1620 30 0 0 {name=l97 lab=xa_2}
C {lab_pin.sym} 1620 0 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MHNa_2 l=0.45u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l99 lab=er}
C {lab_pin.sym} 1780 0 0 0 {name=l100 lab=gna_2}
C {lab_pin.sym} 1820 30 0 0 {name=l101 lab=xa_2}
C {lab_pin.sym} 1820 0 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MSa_2 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l103 lab=xa_2}
C {lab_pin.sym} 1980 0 0 0 {name=l104 lab=g}
C {lab_pin.sym} 2020 30 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l106 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 0 0 0 {name=xia_3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2160 0 0 0 {name=l107 lab=t1_3}
C {lab_pin.sym} 2240 0 0 0 {name=l108 lab=cba_3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 200 0 0 {name=xpa_3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 180 0 0 {name=l109 lab=cba_3}
C {lab_pin.sym} -60 220 0 0 {name=l110 lab=sga}
C {lab_pin.sym} 60 200 0 0 {name=l111 lab=gpa_3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 200 0 0 {name=xna_3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 140 180 0 0 {name=l112 lab=t1_3}
C {lab_pin.sym} 140 220 0 0 {name=l113 lab=sba}
C {lab_pin.sym} 260 200 0 0 {name=l114 lab=gna_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MHPa_3 l=0.45u w=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l115 lab=er}
C {lab_pin.sym} 380 200 0 0 {name=l116 lab=gpa_3}
C {lab_pin.sym} 420 230 0 0 {name=l117 lab=xa_3}
C {lab_pin.sym} 420 200 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MHNa_3 l=0.45u w=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l119 lab=er}
C {lab_pin.sym} 580 200 0 0 {name=l120 lab=gna_3}
C {lab_pin.sym} 620 230 0 0 {name=l121 lab=xa_3}
C {lab_pin.sym} 620 200 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MSa_3 l=1u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l123 lab=xa_3}
C {lab_pin.sym} 780 200 0 0 {name=l124 lab=g}
C {lab_pin.sym} 820 230 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l126 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 200 0 0 {name=xia_4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 200 0 0 {name=l127 lab=t1_4}
C {lab_pin.sym} 1040 200 0 0 {name=l128 lab=cba_4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 200 0 0 {name=xpa_4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 180 0 0 {name=l129 lab=cba_4}
C {lab_pin.sym} 1140 220 0 0 {name=l130 lab=sga}
C {lab_pin.sym} 1260 200 0 0 {name=l131 lab=gpa_4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1400 200 0 0 {name=xna_4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1340 180 0 0 {name=l132 lab=t1_4}
C {lab_pin.sym} 1340 220 0 0 {name=l133 lab=sba}
C {lab_pin.sym} 1460 200 0 0 {name=l134 lab=gna_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MHPa_4 l=0.45u w=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l135 lab=er}
C {lab_pin.sym} 1580 200 0 0 {name=l136 lab=gpa_4}
C {lab_pin.sym} 1620 230 0 0 {name=l137 lab=xa_4}
C {lab_pin.sym} 1620 200 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MHNa_4 l=0.45u w=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l139 lab=er}
C {lab_pin.sym} 1780 200 0 0 {name=l140 lab=gna_4}
C {lab_pin.sym} 1820 230 0 0 {name=l141 lab=xa_4}
C {lab_pin.sym} 1820 200 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MSa_4 l=1u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l143 lab=xa_4}
C {lab_pin.sym} 1980 200 0 0 {name=l144 lab=g}
C {lab_pin.sym} 2020 230 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=MHXa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l147 lab=er}
C {lab_pin.sym} 2180 200 0 0 {name=l148 lab=sga}
C {lab_pin.sym} 2220 230 0 0 {name=l149 lab=xxa}
C {lab_pin.sym} 2220 200 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MSXa l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l151 lab=xxa}
C {lab_pin.sym} -20 400 0 0 {name=l152 lab=g}
C {lab_pin.sym} 20 430 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l154 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 400 0 0 {name=xipdb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 400 0 0 {name=l155 lab=pd2}
C {lab_pin.sym} 240 400 0 0 {name=l156 lab=pdbb}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MPDb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l157 lab=g2}
C {lab_pin.sym} 380 400 0 0 {name=l158 lab=pd2}
C {lab_pin.sym} 420 430 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MPSb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l161 lab=g}
C {lab_pin.sym} 580 400 0 0 {name=l162 lab=pdbb}
C {lab_pin.sym} 620 430 0 0 {name=l163 lab=g2}
C {lab_pin.sym} 620 400 0 0 {name=l164 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 400 0 0 {name=xisb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 400 0 0 {name=l165 lab=t2_5}
C {lab_pin.sym} 840 400 0 0 {name=l166 lab=sbb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 400 0 0 {name=xigb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 960 400 0 0 {name=l167 lab=sbb}
C {lab_pin.sym} 1040 400 0 0 {name=l168 lab=sgb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 400 0 0 {name=xib_0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 400 0 0 {name=l169 lab=t2_0}
C {lab_pin.sym} 1240 400 0 0 {name=l170 lab=cbb_0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1400 400 0 0 {name=xpb_0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1340 380 0 0 {name=l171 lab=cbb_0}
C {lab_pin.sym} 1340 420 0 0 {name=l172 lab=sgb}
C {lab_pin.sym} 1460 400 0 0 {name=l173 lab=gpb_0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 400 0 0 {name=xnb_0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 380 0 0 {name=l174 lab=t2_0}
C {lab_pin.sym} 1540 420 0 0 {name=l175 lab=sbb}
C {lab_pin.sym} 1660 400 0 0 {name=l176 lab=gnb_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=MHPb_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l177 lab=er}
C {lab_pin.sym} 1780 400 0 0 {name=l178 lab=gpb_0}
C {lab_pin.sym} 1820 430 0 0 {name=l179 lab=xb_0}
C {lab_pin.sym} 1820 400 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MHNb_0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l181 lab=er}
C {lab_pin.sym} 1980 400 0 0 {name=l182 lab=gnb_0}
C {lab_pin.sym} 2020 430 0 0 {name=l183 lab=xb_0}
C {lab_pin.sym} 2020 400 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MSb_0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l185 lab=xb_0}
C {lab_pin.sym} 2180 400 0 0 {name=l186 lab=g2}
C {lab_pin.sym} 2220 430 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 2220 400 0 0 {name=l188 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 600 0 0 {name=xib_1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 600 0 0 {name=l189 lab=t2_1}
C {lab_pin.sym} 40 600 0 0 {name=l190 lab=cbb_1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 600 0 0 {name=xpb_1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 140 580 0 0 {name=l191 lab=cbb_1}
C {lab_pin.sym} 140 620 0 0 {name=l192 lab=sgb}
C {lab_pin.sym} 260 600 0 0 {name=l193 lab=gpb_1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 600 0 0 {name=xnb_1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 580 0 0 {name=l194 lab=t2_1}
C {lab_pin.sym} 340 620 0 0 {name=l195 lab=sbb}
C {lab_pin.sym} 460 600 0 0 {name=l196 lab=gnb_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MHPb_1 l=0.45u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l197 lab=er}
C {lab_pin.sym} 580 600 0 0 {name=l198 lab=gpb_1}
C {lab_pin.sym} 620 630 0 0 {name=l199 lab=xb_1}
C {lab_pin.sym} 620 600 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MHNb_1 l=0.45u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l201 lab=er}
C {lab_pin.sym} 780 600 0 0 {name=l202 lab=gnb_1}
C {lab_pin.sym} 820 630 0 0 {name=l203 lab=xb_1}
C {lab_pin.sym} 820 600 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MSb_1 l=1u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l205 lab=xb_1}
C {lab_pin.sym} 980 600 0 0 {name=l206 lab=g2}
C {lab_pin.sym} 1020 630 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l208 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 600 0 0 {name=xib_2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 600 0 0 {name=l209 lab=t2_2}
C {lab_pin.sym} 1240 600 0 0 {name=l210 lab=cbb_2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1400 600 0 0 {name=xpb_2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1340 580 0 0 {name=l211 lab=cbb_2}
C {lab_pin.sym} 1340 620 0 0 {name=l212 lab=sgb}
C {lab_pin.sym} 1460 600 0 0 {name=l213 lab=gpb_2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 600 0 0 {name=xnb_2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 580 0 0 {name=l214 lab=t2_2}
C {lab_pin.sym} 1540 620 0 0 {name=l215 lab=sbb}
C {lab_pin.sym} 1660 600 0 0 {name=l216 lab=gnb_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MHPb_2 l=0.45u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l217 lab=er}
C {lab_pin.sym} 1780 600 0 0 {name=l218 lab=gpb_2}
C {lab_pin.sym} 1820 630 0 0 {name=l219 lab=xb_2}
C {lab_pin.sym} 1820 600 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MHNb_2 l=0.45u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l221 lab=er}
C {lab_pin.sym} 1980 600 0 0 {name=l222 lab=gnb_2}
C {lab_pin.sym} 2020 630 0 0 {name=l223 lab=xb_2}
C {lab_pin.sym} 2020 600 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MSb_2 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l225 lab=xb_2}
C {lab_pin.sym} 2180 600 0 0 {name=l226 lab=g2}
C {lab_pin.sym} 2220 630 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l228 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 800 0 0 {name=xib_3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 800 0 0 {name=l229 lab=t2_3}
C {lab_pin.sym} 40 800 0 0 {name=l230 lab=cbb_3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 800 0 0 {name=xpb_3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 140 780 0 0 {name=l231 lab=cbb_3}
C {lab_pin.sym} 140 820 0 0 {name=l232 lab=sgb}
C {lab_pin.sym} 260 800 0 0 {name=l233 lab=gpb_3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 800 0 0 {name=xnb_3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 780 0 0 {name=l234 lab=t2_3}
C {lab_pin.sym} 340 820 0 0 {name=l235 lab=sbb}
C {lab_pin.sym} 460 800 0 0 {name=l236 lab=gnb_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MHPb_3 l=0.45u w=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l237 lab=er}
C {lab_pin.sym} 580 800 0 0 {name=l238 lab=gpb_3}
C {lab_pin.sym} 620 830 0 0 {name=l239 lab=xb_3}
C {lab_pin.sym} 620 800 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MHNb_3 l=0.45u w=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l241 lab=er}
C {lab_pin.sym} 780 800 0 0 {name=l242 lab=gnb_3}
C {lab_pin.sym} 820 830 0 0 {name=l243 lab=xb_3}
C {lab_pin.sym} 820 800 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MSb_3 l=1u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l245 lab=xb_3}
C {lab_pin.sym} 980 800 0 0 {name=l246 lab=g2}
C {lab_pin.sym} 1020 830 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l248 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 800 0 0 {name=xib_4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 800 0 0 {name=l249 lab=t2_4}
C {lab_pin.sym} 1240 800 0 0 {name=l250 lab=cbb_4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1400 800 0 0 {name=xpb_4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1340 780 0 0 {name=l251 lab=cbb_4}
C {lab_pin.sym} 1340 820 0 0 {name=l252 lab=sgb}
C {lab_pin.sym} 1460 800 0 0 {name=l253 lab=gpb_4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 800 0 0 {name=xnb_4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 780 0 0 {name=l254 lab=t2_4}
C {lab_pin.sym} 1540 820 0 0 {name=l255 lab=sbb}
C {lab_pin.sym} 1660 800 0 0 {name=l256 lab=gnb_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=MHPb_4 l=0.45u w=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l257 lab=er}
C {lab_pin.sym} 1780 800 0 0 {name=l258 lab=gpb_4}
C {lab_pin.sym} 1820 830 0 0 {name=l259 lab=xb_4}
C {lab_pin.sym} 1820 800 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=MHNb_4 l=0.45u w=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l261 lab=er}
C {lab_pin.sym} 1980 800 0 0 {name=l262 lab=gnb_4}
C {lab_pin.sym} 2020 830 0 0 {name=l263 lab=xb_4}
C {lab_pin.sym} 2020 800 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=MSb_4 l=1u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l265 lab=xb_4}
C {lab_pin.sym} 2180 800 0 0 {name=l266 lab=g2}
C {lab_pin.sym} 2220 830 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 2220 800 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MHXb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l269 lab=er}
C {lab_pin.sym} -20 1000 0 0 {name=l270 lab=sgb}
C {lab_pin.sym} 20 1030 0 0 {name=l271 lab=xxb}
C {lab_pin.sym} 20 1000 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MSXb l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l273 lab=xxb}
C {lab_pin.sym} 180 1000 0 0 {name=l274 lab=g2}
C {lab_pin.sym} 220 1030 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l276 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CD model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l277 lab=cm}
C {lab_pin.sym} 400 1030 0 0 {name=l278 lab=vss}
C {capa.sym} 600 1000 0 0 {name=Cw1 m=1 value=15f}
C {lab_pin.sym} 600 970 0 0 {name=l279 lab=cm}
C {lab_pin.sym} 600 1030 0 0 {name=l280 lab=vss}
