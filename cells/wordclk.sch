v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wordclk: divide-by-4 of the 1.25 GHz CMOS clock ck, 1.2 V lv MOS, static flip-flops, 38 MOS.
Ports: ck ckl ck312 vdd vss.
Topology: a 2-bit Johnson counter of two static master-slave flip-flops (the latch of deser4: transmission gate,
forward inverter, weak feedback inverter) on the FALLING edge of ck, the edge on which deser4's shift registers
update (master transparent while ck is high, local ckn = not ck, N 0.6 / P 1.2 um). Flop A takes n1 = not bd2 and
gives a; flop B takes a and gives b, so a <= not b, b <= a: states (a b) 00 -> 10 -> 11 -> 01 -> 00, all four in
the one cycle, so it counts from any start-up state without a reset, and every node is driven at DC (the lane's
operating point needs no start-up help).
ckl = not b through a delay pair b -> bd1 -> bd2 and a tapered chain bd2 -> n1 -> n2 -> ckl (5 inverters);
ck312 = not ckl, so ck312 rises one inverter after ckl falls, about 1.61 ns after ckl rises, in the middle of the
3.2 ns during which every deser4 holds q0..q3.
Timing: ckl rises a flop, the delay pair and the chain after a shift update, so deser4's output register (loads
on ckl rising) takes the shift register's state between two updates: ckl rises 395 / 548 / 299 ps after ck falls,
347 / 485 / 261 ps after deser4's shift clock and 455 / 316 / 540 ps before the next (tt / slow / fast); the shift
register's data change a clock-to-q (about 125 ps at tt) after its clock. ck312 1612 / 1621 / 1610 ps after ckl,
ckl 20-80 % rise 49 / 68 / 40 ps (benches/blocks/deserlean_tb.sp, schematic). On the lane's own clocks (mon_chain,
ck125 from cml2cmos_l) ckl comes later after the shift clock: 354 to 365 / 508 to 521 / 263 to 274 ps, and the
output registers' setup and hold are at least 304 and 450 / 445 and 314 / 226 and 539 ps (docs/notes/
wordclk-ckl-shift-race.md). With the counter on ck's rising edge and no delay pair (the first version), ckl rose
39 ps before the next shift clock at slow (deserlean_tb) and the slow lane lost bits in deser4's output register.
Sizes (L = 0.13 um unless stated): flops as in deser4; flop B's slave inverter N 0.6 / P 1.2 um gives b; the
delay pair MD1 N 0.3 / P 0.6 um at L = 0.25 um (a long-channel inverter into MD2's gate) and MD2 N 0.5 / P 1 um
(drives the chain's first stage), together 100 / 148 / 79 ps (tt / slow / fast, ckl's delay after ck in
deserlean_tb with and without the pair), which moves ckl from 246 / 337 / 182 ps after the shift clock towards
the middle of its 800 ps; at L = 0.5 um (185 / 267 / 144 ps) ckl rose 115 to 137 ps before the next shift clock at slow on the
lane's clocks (hold 208 ps at the least); chain N 1 / P 2, N 3 / P 6 (ng 2),
N 8 / P 16 (ng 4): ckl drives the eight deser4 (per deser4 four transmission-gate gates and the cklb inverter,
about 4 um of gate) and the five monitors (one local inverter N 0.3 / P 0.6 um and two transmission gates each)
plus 40 fF of wire. ck312 driver N 1.5 / P 3 (20 fF wire plus the logic's clock root), fed from ckl.
No HBT here. Wire loads: Cwckl 40 fF (ckl along the eight deser4, about 400 um), Cwck312 20 fF (about 200 um
to the retiming logic).} -200 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=ck}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=ckl}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=ck312}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MCKP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMCKPs lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lMCKPg lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=lMCKPd lab=ckn}
C {lab_pin.sym} 20 0 0 0 {name=lMCKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=MCKN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 0 {name=lMCKNd lab=ckn}
C {lab_pin.sym} 100 0 0 0 {name=lMCKNg lab=ck}
C {lab_pin.sym} 140 30 0 0 {name=lMCKNs lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=lMCKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MFAMTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=lMFAMTNd lab=fam}
C {lab_pin.sym} 220 0 0 0 {name=lMFAMTNg lab=ck}
C {lab_pin.sym} 260 30 0 0 {name=lMFAMTNs lab=n1}
C {lab_pin.sym} 260 0 0 0 {name=lMFAMTNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MFAMTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=lMFAMTPs lab=n1}
C {lab_pin.sym} 340 0 0 0 {name=lMFAMTPg lab=ckn}
C {lab_pin.sym} 380 30 0 0 {name=lMFAMTPd lab=fam}
C {lab_pin.sym} 380 0 0 0 {name=lMFAMTPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MFAMIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=lMFAMIPs lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=lMFAMIPg lab=fam}
C {lab_pin.sym} 500 30 0 0 {name=lMFAMIPd lab=famb}
C {lab_pin.sym} 500 0 0 0 {name=lMFAMIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MFAMIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=lMFAMINd lab=famb}
C {lab_pin.sym} 580 0 0 0 {name=lMFAMINg lab=fam}
C {lab_pin.sym} 620 30 0 0 {name=lMFAMINs lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=lMFAMINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MFAMKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=lMFAMKPs lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=lMFAMKPg lab=famb}
C {lab_pin.sym} 740 30 0 0 {name=lMFAMKPd lab=fam}
C {lab_pin.sym} 740 0 0 0 {name=lMFAMKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MFAMKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=lMFAMKNd lab=fam}
C {lab_pin.sym} 820 0 0 0 {name=lMFAMKNg lab=famb}
C {lab_pin.sym} 860 30 0 0 {name=lMFAMKNs lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=lMFAMKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MFASTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=lMFASTNd lab=fas}
C {lab_pin.sym} 940 0 0 0 {name=lMFASTNg lab=ckn}
C {lab_pin.sym} 980 30 0 0 {name=lMFASTNs lab=famb}
C {lab_pin.sym} 980 0 0 0 {name=lMFASTNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MFASTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=lMFASTPs lab=famb}
C {lab_pin.sym} 1060 0 0 0 {name=lMFASTPg lab=ck}
C {lab_pin.sym} 1100 30 0 0 {name=lMFASTPd lab=fas}
C {lab_pin.sym} 1100 0 0 0 {name=lMFASTPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MFASIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=lMFASIPs lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=lMFASIPg lab=fas}
C {lab_pin.sym} 1220 30 0 0 {name=lMFASIPd lab=a}
C {lab_pin.sym} 1220 0 0 0 {name=lMFASIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=MFASIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 0 {name=lMFASINd lab=a}
C {lab_pin.sym} 1300 0 0 0 {name=lMFASINg lab=fas}
C {lab_pin.sym} 1340 30 0 0 {name=lMFASINs lab=vss}
C {lab_pin.sym} 1340 0 0 0 {name=lMFASINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MFASKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=lMFASKPs lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=lMFASKPg lab=a}
C {lab_pin.sym} 1460 30 0 0 {name=lMFASKPd lab=fas}
C {lab_pin.sym} 1460 0 0 0 {name=lMFASKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MFASKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=lMFASKNd lab=fas}
C {lab_pin.sym} 1540 0 0 0 {name=lMFASKNg lab=a}
C {lab_pin.sym} 1580 30 0 0 {name=lMFASKNs lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=lMFASKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MFBMTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=lMFBMTNd lab=fbm}
C {lab_pin.sym} 1660 0 0 0 {name=lMFBMTNg lab=ck}
C {lab_pin.sym} 1700 30 0 0 {name=lMFBMTNs lab=a}
C {lab_pin.sym} 1700 0 0 0 {name=lMFBMTNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MFBMTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=lMFBMTPs lab=a}
C {lab_pin.sym} 1780 0 0 0 {name=lMFBMTPg lab=ckn}
C {lab_pin.sym} 1820 30 0 0 {name=lMFBMTPd lab=fbm}
C {lab_pin.sym} 1820 0 0 0 {name=lMFBMTPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MFBMIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=lMFBMIPs lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=lMFBMIPg lab=fbm}
C {lab_pin.sym} 1940 30 0 0 {name=lMFBMIPd lab=fbmb}
C {lab_pin.sym} 1940 0 0 0 {name=lMFBMIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 0 0 0 {name=MFBMIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 0 {name=lMFBMINd lab=fbmb}
C {lab_pin.sym} 2020 0 0 0 {name=lMFBMINg lab=fbm}
C {lab_pin.sym} 2060 30 0 0 {name=lMFBMINs lab=vss}
C {lab_pin.sym} 2060 0 0 0 {name=lMFBMINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MFBMKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=lMFBMKPs lab=vdd}
C {lab_pin.sym} 2140 0 0 0 {name=lMFBMKPg lab=fbmb}
C {lab_pin.sym} 2180 30 0 0 {name=lMFBMKPd lab=fbm}
C {lab_pin.sym} 2180 0 0 0 {name=lMFBMKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 0 0 0 {name=MFBMKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=lMFBMKNd lab=fbm}
C {lab_pin.sym} 2260 0 0 0 {name=lMFBMKNg lab=fbmb}
C {lab_pin.sym} 2300 30 0 0 {name=lMFBMKNs lab=vss}
C {lab_pin.sym} 2300 0 0 0 {name=lMFBMKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MFBSTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=lMFBSTNd lab=fbs}
C {lab_pin.sym} 2380 0 0 0 {name=lMFBSTNg lab=ckn}
C {lab_pin.sym} 2420 30 0 0 {name=lMFBSTNs lab=fbmb}
C {lab_pin.sym} 2420 0 0 0 {name=lMFBSTNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=MFBSTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 0 {name=lMFBSTPs lab=fbmb}
C {lab_pin.sym} 2500 0 0 0 {name=lMFBSTPg lab=ck}
C {lab_pin.sym} 2540 30 0 0 {name=lMFBSTPd lab=fbs}
C {lab_pin.sym} 2540 0 0 0 {name=lMFBSTPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 0 0 0 {name=MFBSIP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -30 0 0 {name=lMFBSIPs lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=lMFBSIPg lab=fbs}
C {lab_pin.sym} 2660 30 0 0 {name=lMFBSIPd lab=b}
C {lab_pin.sym} 2660 0 0 0 {name=lMFBSIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 0 0 0 {name=MFBSIN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -30 0 0 {name=lMFBSINd lab=b}
C {lab_pin.sym} 2740 0 0 0 {name=lMFBSINg lab=fbs}
C {lab_pin.sym} 2780 30 0 0 {name=lMFBSINs lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=lMFBSINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=MFBSKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=lMFBSKPs lab=vdd}
C {lab_pin.sym} 2860 0 0 0 {name=lMFBSKPg lab=b}
C {lab_pin.sym} 2900 30 0 0 {name=lMFBSKPd lab=fbs}
C {lab_pin.sym} 2900 0 0 0 {name=lMFBSKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MFBSKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=lMFBSKNd lab=fbs}
C {lab_pin.sym} 2980 0 0 0 {name=lMFBSKNg lab=b}
C {lab_pin.sym} 3020 30 0 0 {name=lMFBSKNs lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=lMFBSKNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 0 {name=lMI1Ps lab=vdd}
C {lab_pin.sym} 3100 0 0 0 {name=lMI1Pg lab=bd2}
C {lab_pin.sym} 3140 30 0 0 {name=lMI1Pd lab=n1}
C {lab_pin.sym} 3140 0 0 0 {name=lMI1Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 0 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 -30 0 0 {name=lMI1Nd lab=n1}
C {lab_pin.sym} 3220 0 0 0 {name=lMI1Ng lab=bd2}
C {lab_pin.sym} 3260 30 0 0 {name=lMI1Ns lab=vss}
C {lab_pin.sym} 3260 0 0 0 {name=lMI1Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 0 0 0 {name=MI2P l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -30 0 0 {name=lMI2Ps lab=vdd}
C {lab_pin.sym} 3340 0 0 0 {name=lMI2Pg lab=n1}
C {lab_pin.sym} 3380 30 0 0 {name=lMI2Pd lab=n2}
C {lab_pin.sym} 3380 0 0 0 {name=lMI2Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 0 0 0 {name=MI2N l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 0 {name=lMI2Nd lab=n2}
C {lab_pin.sym} 3460 0 0 0 {name=lMI2Ng lab=n1}
C {lab_pin.sym} 3500 30 0 0 {name=lMI2Ns lab=vss}
C {lab_pin.sym} 3500 0 0 0 {name=lMI2Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MI3P l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=lMI3Ps lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=lMI3Pg lab=n2}
C {lab_pin.sym} 3620 30 0 0 {name=lMI3Pd lab=ckl}
C {lab_pin.sym} 3620 0 0 0 {name=lMI3Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 0 0 0 {name=MI3N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 -30 0 0 {name=lMI3Nd lab=ckl}
C {lab_pin.sym} 3700 0 0 0 {name=lMI3Ng lab=n2}
C {lab_pin.sym} 3740 30 0 0 {name=lMI3Ns lab=vss}
C {lab_pin.sym} 3740 0 0 0 {name=lMI3Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 0 0 0 {name=MI4P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 -30 0 0 {name=lMI4Ps lab=vdd}
C {lab_pin.sym} 3820 0 0 0 {name=lMI4Pg lab=ckl}
C {lab_pin.sym} 3860 30 0 0 {name=lMI4Pd lab=ck312}
C {lab_pin.sym} 3860 0 0 0 {name=lMI4Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 0 0 0 {name=MI4N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 -30 0 0 {name=lMI4Nd lab=ck312}
C {lab_pin.sym} 3940 0 0 0 {name=lMI4Ng lab=ckl}
C {lab_pin.sym} 3980 30 0 0 {name=lMI4Ns lab=vss}
C {lab_pin.sym} 3980 0 0 0 {name=lMI4Nb lab=vss}
C {capa.sym} 4080 300 0 0 {name=Cwckl m=1 value=40f footprint=1206 device="wire estimate: ckl along the eight deser4, about 400 um"}
C {lab_pin.sym} 4080 270 0 0 {name=lCwcklp lab=ckl}
C {lab_pin.sym} 4080 330 0 0 {name=lCwcklm lab=vss}
C {capa.sym} 4200 300 0 0 {name=Cwck312 m=1 value=20f footprint=1206 device="wire estimate: about 200 um to the retiming logic"}
C {lab_pin.sym} 4200 270 0 0 {name=lCwck312p lab=ck312}
C {lab_pin.sym} 4200 330 0 0 {name=lCwck312m lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 300 0 0 {name=MD1P l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 270 0 0 {name=lMD1Ps lab=vdd}
C {lab_pin.sym} 3100 300 0 0 {name=lMD1Pg lab=b}
C {lab_pin.sym} 3140 330 0 0 {name=lMD1Pd lab=bd1}
C {lab_pin.sym} 3140 300 0 0 {name=lMD1Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 300 0 0 {name=MD1N l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 270 0 0 {name=lMD1Nd lab=bd1}
C {lab_pin.sym} 3220 300 0 0 {name=lMD1Ng lab=b}
C {lab_pin.sym} 3260 330 0 0 {name=lMD1Ns lab=vss}
C {lab_pin.sym} 3260 300 0 0 {name=lMD1Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 300 0 0 {name=MD2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 270 0 0 {name=lMD2Ps lab=vdd}
C {lab_pin.sym} 3340 300 0 0 {name=lMD2Pg lab=bd1}
C {lab_pin.sym} 3380 330 0 0 {name=lMD2Pd lab=bd2}
C {lab_pin.sym} 3380 300 0 0 {name=lMD2Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 300 0 0 {name=MD2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 270 0 0 {name=lMD2Nd lab=bd2}
C {lab_pin.sym} 3460 300 0 0 {name=lMD2Ng lab=bd1}
C {lab_pin.sym} 3500 330 0 0 {name=lMD2Ns lab=vss}
C {lab_pin.sym} 3500 300 0 0 {name=lMD2Nb lab=vss}
