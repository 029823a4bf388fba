v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wordclk (lean): divide-by-4 of the 1.25 GHz CMOS clock ck, 1.2 V lv MOS, 28 MOS.
Ports: ck ckl ck312 vdd vss.
Topology: a 2-bit Johnson counter of two 9-transistor TSPC flip-flops (positive edge, inverting: QB = not D) on the
RISING edge of ck: flop A (D = b) gives a = not b, flop B (D = a) gives bb = not a, and an inverter gives b = a
delayed, so a <= not b, b <= a: states (a b) 10 -> 11 -> 01 -> 00 -> 10, all four in the one cycle, so it counts
from any start-up state without a reset. ckl = not b through a tapered chain b -> n1 -> n2 -> ckl (3 inverters,
x3 per stage); ck312 = not n1 = b, so ck312 rises one inverter before ckl falls, 1.6 ns after ckl rises, in the
middle of the 3.2 ns during which every deser4 holds q0..q3.
Timing: the deser4 shift registers update on the FALLING edge of ck (their local ckn); ckl changes on the RISING
edge of ck plus the flop and the chain (294 / 401 / 222 ps at tt / slow / fast), so ckl rises between two shift
updates: 636 / 726 / 576 ps after the shift clock edge (deser4's ckn) and 163 / 73 / 224 ps before the next one,
whose data change comes a TSPC clock-to-q later still (benches/blocks/deserlean_tb.sp).
Sizes (L = 0.13 um): TSPC flops as in deser4 (first stage P 0.6 + 0.6 series, N 0.3; second P 0.5, N 0.6 + 0.6;
third P 0.6, N 0.4 + 0.4). b inverter N 0.6 / P 1.2 (drives flop A and the chain); chain N 1 / P 2,
N 3 / P 6 (ng 2), N 8 / P 16 (ng 4): ckl drives the 32 output flops of eight deser4 (4 clock gates, 2.1 um each,
about 100 fF) plus 40 fF of wire. ck312 driver N 1.5 / P 3 (20 fF wire plus the logic's clock root).
No HBT here. Wire loads: Cwckl 40 fF (ckl along the eight deser4, about 400 um), Cwck312 20 fF (about 200 um
to the retiming logic).} -200 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=ck}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=ckl}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=ck312}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MFAP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lFAP1s lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lFAP1g lab=b}
C {lab_pin.sym} 20 30 0 0 {name=lFAP1d lab=waa}
C {lab_pin.sym} 20 0 0 0 {name=lFAP1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=MFAP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 0 {name=lFAP2s lab=waa}
C {lab_pin.sym} 100 0 0 0 {name=lFAP2g lab=ck}
C {lab_pin.sym} 140 30 0 0 {name=lFAP2d lab=wax}
C {lab_pin.sym} 140 0 0 0 {name=lFAP2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MFAN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=lFAN1d lab=wax}
C {lab_pin.sym} 220 0 0 0 {name=lFAN1g lab=b}
C {lab_pin.sym} 260 30 0 0 {name=lFAN1s lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=lFAN1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MFAP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=lFAP3s lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=lFAP3g lab=ck}
C {lab_pin.sym} 380 30 0 0 {name=lFAP3d lab=way}
C {lab_pin.sym} 380 0 0 0 {name=lFAP3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MFAN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=lFAN2d lab=way}
C {lab_pin.sym} 460 0 0 0 {name=lFAN2g lab=wax}
C {lab_pin.sym} 500 30 0 0 {name=lFAN2s lab=wam}
C {lab_pin.sym} 500 0 0 0 {name=lFAN2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MFAN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=lFAN3d lab=wam}
C {lab_pin.sym} 580 0 0 0 {name=lFAN3g lab=ck}
C {lab_pin.sym} 620 30 0 0 {name=lFAN3s lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=lFAN3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MFAP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=lFAP4s lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=lFAP4g lab=way}
C {lab_pin.sym} 740 30 0 0 {name=lFAP4d lab=a}
C {lab_pin.sym} 740 0 0 0 {name=lFAP4b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MFAN4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=lFAN4d lab=a}
C {lab_pin.sym} 820 0 0 0 {name=lFAN4g lab=ck}
C {lab_pin.sym} 860 30 0 0 {name=lFAN4s lab=wan}
C {lab_pin.sym} 860 0 0 0 {name=lFAN4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MFAN5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=lFAN5d lab=wan}
C {lab_pin.sym} 940 0 0 0 {name=lFAN5g lab=way}
C {lab_pin.sym} 980 30 0 0 {name=lFAN5s lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=lFAN5b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MFBP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=lFBP1s lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=lFBP1g lab=a}
C {lab_pin.sym} 1220 30 0 0 {name=lFBP1d lab=wba}
C {lab_pin.sym} 1220 0 0 0 {name=lFBP1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MFBP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 0 {name=lFBP2s lab=wba}
C {lab_pin.sym} 1300 0 0 0 {name=lFBP2g lab=ck}
C {lab_pin.sym} 1340 30 0 0 {name=lFBP2d lab=wbx}
C {lab_pin.sym} 1340 0 0 0 {name=lFBP2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MFBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=lFBN1d lab=wbx}
C {lab_pin.sym} 1420 0 0 0 {name=lFBN1g lab=a}
C {lab_pin.sym} 1460 30 0 0 {name=lFBN1s lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=lFBN1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MFBP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=lFBP3s lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=lFBP3g lab=ck}
C {lab_pin.sym} 1580 30 0 0 {name=lFBP3d lab=wby}
C {lab_pin.sym} 1580 0 0 0 {name=lFBP3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MFBN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=lFBN2d lab=wby}
C {lab_pin.sym} 1660 0 0 0 {name=lFBN2g lab=wbx}
C {lab_pin.sym} 1700 30 0 0 {name=lFBN2s lab=wbm}
C {lab_pin.sym} 1700 0 0 0 {name=lFBN2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MFBN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=lFBN3d lab=wbm}
C {lab_pin.sym} 1780 0 0 0 {name=lFBN3g lab=ck}
C {lab_pin.sym} 1820 30 0 0 {name=lFBN3s lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=lFBN3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MFBP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=lFBP4s lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=lFBP4g lab=wby}
C {lab_pin.sym} 1940 30 0 0 {name=lFBP4d lab=bb}
C {lab_pin.sym} 1940 0 0 0 {name=lFBP4b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 0 0 0 {name=MFBN4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 0 {name=lFBN4d lab=bb}
C {lab_pin.sym} 2020 0 0 0 {name=lFBN4g lab=ck}
C {lab_pin.sym} 2060 30 0 0 {name=lFBN4s lab=wbn}
C {lab_pin.sym} 2060 0 0 0 {name=lFBN4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=MFBN5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=lFBN5d lab=wbn}
C {lab_pin.sym} 2140 0 0 0 {name=lFBN5g lab=wby}
C {lab_pin.sym} 2180 30 0 0 {name=lFBN5s lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=lFBN5b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MIBP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=lIBPs lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=lIBPg lab=bb}
C {lab_pin.sym} 20 630 0 0 {name=lIBPd lab=b}
C {lab_pin.sym} 20 600 0 0 {name=lIBPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 600 0 0 {name=MIBN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 570 0 0 {name=lIBNd lab=b}
C {lab_pin.sym} 100 600 0 0 {name=lIBNg lab=bb}
C {lab_pin.sym} 140 630 0 0 {name=lIBNs lab=vss}
C {lab_pin.sym} 140 600 0 0 {name=lIBNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 600 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=lI1Ps lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=lI1Pg lab=b}
C {lab_pin.sym} 260 630 0 0 {name=lI1Pd lab=n1}
C {lab_pin.sym} 260 600 0 0 {name=lI1Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 0 {name=lI1Nd lab=n1}
C {lab_pin.sym} 340 600 0 0 {name=lI1Ng lab=b}
C {lab_pin.sym} 380 630 0 0 {name=lI1Ns lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=lI1Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=MI2P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=lI2Ps lab=vdd}
C {lab_pin.sym} 460 600 0 0 {name=lI2Pg lab=n1}
C {lab_pin.sym} 500 630 0 0 {name=lI2Pd lab=n2}
C {lab_pin.sym} 500 600 0 0 {name=lI2Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MI2N l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=lI2Nd lab=n2}
C {lab_pin.sym} 580 600 0 0 {name=lI2Ng lab=n1}
C {lab_pin.sym} 620 630 0 0 {name=lI2Ns lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=lI2Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MI3P l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=lI3Ps lab=vdd}
C {lab_pin.sym} 700 600 0 0 {name=lI3Pg lab=n2}
C {lab_pin.sym} 740 630 0 0 {name=lI3Pd lab=ckl}
C {lab_pin.sym} 740 600 0 0 {name=lI3Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MI3N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=lI3Nd lab=ckl}
C {lab_pin.sym} 820 600 0 0 {name=lI3Ng lab=n2}
C {lab_pin.sym} 860 630 0 0 {name=lI3Ns lab=vss}
C {lab_pin.sym} 860 600 0 0 {name=lI3Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MI4P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=lI4Ps lab=vdd}
C {lab_pin.sym} 940 600 0 0 {name=lI4Pg lab=n1}
C {lab_pin.sym} 980 630 0 0 {name=lI4Pd lab=ck312}
C {lab_pin.sym} 980 600 0 0 {name=lI4Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=MI4N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=lI4Nd lab=ck312}
C {lab_pin.sym} 1060 600 0 0 {name=lI4Ng lab=n1}
C {lab_pin.sym} 1100 630 0 0 {name=lI4Ns lab=vss}
C {lab_pin.sym} 1100 600 0 0 {name=lI4Nb lab=vss}
C {capa.sym} 0 900 0 0 {name=Cwckl m=1 value=40f footprint=1206 device="wire estimate: about 400 um of ckl along the eight deser4"}
C {lab_pin.sym} 0 870 0 0 {name=lCwlp lab=ckl}
C {lab_pin.sym} 0 930 0 0 {name=lCwlm lab=vss}
C {capa.sym} 120 900 0 0 {name=Cwck312 m=1 value=20f footprint=1206 device="wire estimate: about 200 um of ck312 to the retiming logic"}
C {lab_pin.sym} 120 870 0 0 {name=lCw3p lab=ck312}
C {lab_pin.sym} 120 930 0 0 {name=lCw3m lab=vss}
