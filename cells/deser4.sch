v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deser4: CMOS 1:4 deserialiser of one 1.25 Gb/s stream, 1.2 V lv MOS, static flip-flops, 100 MOS.
Ports: d ck ckl q0 q1 q2 q3 vdd vss.
Topology: eight static master-slave flip-flops. Each latch is a transmission gate (N 0.5 / P 0.8 um) into a storage
node m, a forward inverter m -> mb and a weak feedback inverter mb -> m (N 0.15 / 2 um, P 0.15 / 1 um), so every
node is driven at DC in either clock phase: the lane has an operating point without any start-up help, and no node
floats while the clock stops. Local inverters give ckn = not ck and cklb = not ckl (N 0.6 / P 1.2 um each).
Shift register: four flops, master transparent while ck is high, slave while ck is low, so the stream is sampled on
the FALLING edge of ck, mid-eye: the streams change 20-60 ps after ck RISES (converter delay), half a period away
(contract: the CMOS side samples half a 1.25 GHz period from the edge on which the streams change).
After falling edge n, with b(n) the bit sampled there: s0 = b(n), s1 = b(n-1), s2 = b(n-2), s3 = b(n-3).
Output register: four flops, master transparent while ckl is low, slave while ckl is high (load on the RISING edge of
ckl, 312.5 MHz from wordclk, which rises between two shift updates): q0 = s3 (the oldest bit), q1 = s2, q2 = s1,
q3 = s0 (the newest). q0..q3 change one clock-to-q after ckl rises and hold for 3.2 ns.
Sizes (L = 0.13 um unless stated): transmission gates N 0.5 / P 0.8 um write through the weak feedback (about
15 uA against some 100 uA); the feedback inverters are the weakest that hold a node (a DC path, no float);
master inverters N 0.4 / P 0.8 um drive the slave's gate through its transmission gate; shift slaves N 0.4 /
P 0.8 um drive the next flop and an output flop; the output flops' slave inverters are the output drivers,
N 0.8 / P 1.6 um (10 fF of wire plus the next stage): at N 0.5 / P 1.0 um q settled 280 ps after ckl at tt,
inside the window the bench reads (one-deser4 timing run), now 118 to 189 ps.
Timing and figures: benches/blocks/deserlean_tb.sp (eight deser4 and one wordclk, each q into one sg13g2_inv_1,
ck312 into one sg13g2_buf_4; schematic): 0 errors in 1248 bits at tt, slow and fast; ckl rises 432 / 605 / 326 ps
after the shift clock edge (local ckn) and 370 / 196 / 475 ps before the next (tt / slow / fast), and the shift
register's data change a further clock-to-q later (125 to 145 ps at tt); vdd current of the nine cells
0.85 / 0.78 / 0.93 mA. deserlean_hold.sp: a slow ckl, the output register holds for 7.2 ns.
No HBT here. Wire loads: Cwq0..Cwq3 10 fF each (about 100 um from the output to the retiming logic, 0.1 fF/um);
Cwck 3 fF (30 um of local ckn net), Cwcl 3 fF (30 um of local cklb net).
Switching events (python3 benches/blocks/switch_stress.py benches/blocks/deserlean_tb.sp tt|slow|fast --top xd0 ...
--top xd7 --top xw --from 1n, 2026-12-20, schematic, the bench's own time steps): a weakly held storage node rises
above vdd (or below 0) by clock feedthrough through its transmission gate until its keeper pulls it back. Worst
lv pair 1.379 / 1.305 / 1.445 V (tt / slow / fast), a shift master's node fNm (its keeper MFnMKN Vds, the inverter
MFnMIN Vgs, the gate MFnMTN Vdb), above 1.32 V for at most 120 / 0 / 236 ps at a time; the output slave's o0s peaks
at 1.329 / 1.262 / 1.398 V; masters' inverted nodes dip to -0.16 V at tt. No lv MOS of deser4 or wordclk exceeds
the kit's 1.5 V (the DC rule's 1.32 V is not a rating for these events); so the cell is unchanged. On the lane's
clocks (benches/blocks/mon_chain.sp, from 6 ns, the eight deser4 and wordclk): 1.345 / 1.267 / 1.412 V (tt / slow /
fast, a shift master's f2m; at slow an output master's o1m), above 1.32 V for at most 61 / 0 / 185 ps.} -200 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=d}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=ck}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=ckl}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=q0}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=q1}
C {iopin.sym} -400 0 0 0 {name=p6 lab=q2}
C {iopin.sym} -400 20 0 0 {name=p7 lab=q3}
C {iopin.sym} -400 40 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p9 lab=vss}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MCLP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=lMCLPs lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=lMCLPg lab=ckl}
C {lab_pin.sym} 260 30 0 0 {name=lMCLPd lab=cklb}
C {lab_pin.sym} 260 0 0 0 {name=lMCLPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MCLN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=lMCLNd lab=cklb}
C {lab_pin.sym} 340 0 0 0 {name=lMCLNg lab=ckl}
C {lab_pin.sym} 380 30 0 0 {name=lMCLNs lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=lMCLNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MF0MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=lMF0MTNd lab=f0m}
C {lab_pin.sym} 460 0 0 0 {name=lMF0MTNg lab=ck}
C {lab_pin.sym} 500 30 0 0 {name=lMF0MTNs lab=d}
C {lab_pin.sym} 500 0 0 0 {name=lMF0MTNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MF0MTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=lMF0MTPs lab=d}
C {lab_pin.sym} 580 0 0 0 {name=lMF0MTPg lab=ckn}
C {lab_pin.sym} 620 30 0 0 {name=lMF0MTPd lab=f0m}
C {lab_pin.sym} 620 0 0 0 {name=lMF0MTPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MF0MIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=lMF0MIPs lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=lMF0MIPg lab=f0m}
C {lab_pin.sym} 740 30 0 0 {name=lMF0MIPd lab=f0mb}
C {lab_pin.sym} 740 0 0 0 {name=lMF0MIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MF0MIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=lMF0MINd lab=f0mb}
C {lab_pin.sym} 820 0 0 0 {name=lMF0MINg lab=f0m}
C {lab_pin.sym} 860 30 0 0 {name=lMF0MINs lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=lMF0MINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MF0MKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=lMF0MKPs lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=lMF0MKPg lab=f0mb}
C {lab_pin.sym} 980 30 0 0 {name=lMF0MKPd lab=f0m}
C {lab_pin.sym} 980 0 0 0 {name=lMF0MKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MF0MKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=lMF0MKNd lab=f0m}
C {lab_pin.sym} 1060 0 0 0 {name=lMF0MKNg lab=f0mb}
C {lab_pin.sym} 1100 30 0 0 {name=lMF0MKNs lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=lMF0MKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MF0STN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=lMF0STNd lab=f0s}
C {lab_pin.sym} 1180 0 0 0 {name=lMF0STNg lab=ckn}
C {lab_pin.sym} 1220 30 0 0 {name=lMF0STNs lab=f0mb}
C {lab_pin.sym} 1220 0 0 0 {name=lMF0STNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MF0STP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 0 {name=lMF0STPs lab=f0mb}
C {lab_pin.sym} 1300 0 0 0 {name=lMF0STPg lab=ck}
C {lab_pin.sym} 1340 30 0 0 {name=lMF0STPd lab=f0s}
C {lab_pin.sym} 1340 0 0 0 {name=lMF0STPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MF0SIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=lMF0SIPs lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=lMF0SIPg lab=f0s}
C {lab_pin.sym} 1460 30 0 0 {name=lMF0SIPd lab=s0}
C {lab_pin.sym} 1460 0 0 0 {name=lMF0SIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MF0SIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=lMF0SINd lab=s0}
C {lab_pin.sym} 1540 0 0 0 {name=lMF0SINg lab=f0s}
C {lab_pin.sym} 1580 30 0 0 {name=lMF0SINs lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=lMF0SINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MF0SKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=lMF0SKPs lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=lMF0SKPg lab=s0}
C {lab_pin.sym} 1700 30 0 0 {name=lMF0SKPd lab=f0s}
C {lab_pin.sym} 1700 0 0 0 {name=lMF0SKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MF0SKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=lMF0SKNd lab=f0s}
C {lab_pin.sym} 1780 0 0 0 {name=lMF0SKNg lab=s0}
C {lab_pin.sym} 1820 30 0 0 {name=lMF0SKNs lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=lMF0SKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MF1MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=lMF1MTNd lab=f1m}
C {lab_pin.sym} 1900 0 0 0 {name=lMF1MTNg lab=ck}
C {lab_pin.sym} 1940 30 0 0 {name=lMF1MTNs lab=s0}
C {lab_pin.sym} 1940 0 0 0 {name=lMF1MTNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 0 0 0 {name=MF1MTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 0 {name=lMF1MTPs lab=s0}
C {lab_pin.sym} 2020 0 0 0 {name=lMF1MTPg lab=ckn}
C {lab_pin.sym} 2060 30 0 0 {name=lMF1MTPd lab=f1m}
C {lab_pin.sym} 2060 0 0 0 {name=lMF1MTPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MF1MIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=lMF1MIPs lab=vdd}
C {lab_pin.sym} 2140 0 0 0 {name=lMF1MIPg lab=f1m}
C {lab_pin.sym} 2180 30 0 0 {name=lMF1MIPd lab=f1mb}
C {lab_pin.sym} 2180 0 0 0 {name=lMF1MIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 0 0 0 {name=MF1MIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=lMF1MINd lab=f1mb}
C {lab_pin.sym} 2260 0 0 0 {name=lMF1MINg lab=f1m}
C {lab_pin.sym} 2300 30 0 0 {name=lMF1MINs lab=vss}
C {lab_pin.sym} 2300 0 0 0 {name=lMF1MINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MF1MKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=lMF1MKPs lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=lMF1MKPg lab=f1mb}
C {lab_pin.sym} 2420 30 0 0 {name=lMF1MKPd lab=f1m}
C {lab_pin.sym} 2420 0 0 0 {name=lMF1MKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MF1MKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 0 {name=lMF1MKNd lab=f1m}
C {lab_pin.sym} 2500 0 0 0 {name=lMF1MKNg lab=f1mb}
C {lab_pin.sym} 2540 30 0 0 {name=lMF1MKNs lab=vss}
C {lab_pin.sym} 2540 0 0 0 {name=lMF1MKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 0 0 0 {name=MF1STN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -30 0 0 {name=lMF1STNd lab=f1s}
C {lab_pin.sym} 2620 0 0 0 {name=lMF1STNg lab=ckn}
C {lab_pin.sym} 2660 30 0 0 {name=lMF1STNs lab=f1mb}
C {lab_pin.sym} 2660 0 0 0 {name=lMF1STNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 0 0 0 {name=MF1STP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -30 0 0 {name=lMF1STPs lab=f1mb}
C {lab_pin.sym} 2740 0 0 0 {name=lMF1STPg lab=ck}
C {lab_pin.sym} 2780 30 0 0 {name=lMF1STPd lab=f1s}
C {lab_pin.sym} 2780 0 0 0 {name=lMF1STPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=MF1SIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=lMF1SIPs lab=vdd}
C {lab_pin.sym} 2860 0 0 0 {name=lMF1SIPg lab=f1s}
C {lab_pin.sym} 2900 30 0 0 {name=lMF1SIPd lab=s1}
C {lab_pin.sym} 2900 0 0 0 {name=lMF1SIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MF1SIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=lMF1SINd lab=s1}
C {lab_pin.sym} 2980 0 0 0 {name=lMF1SINg lab=f1s}
C {lab_pin.sym} 3020 30 0 0 {name=lMF1SINs lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=lMF1SINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=MF1SKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 0 {name=lMF1SKPs lab=vdd}
C {lab_pin.sym} 3100 0 0 0 {name=lMF1SKPg lab=s1}
C {lab_pin.sym} 3140 30 0 0 {name=lMF1SKPd lab=f1s}
C {lab_pin.sym} 3140 0 0 0 {name=lMF1SKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 0 0 0 {name=MF1SKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 -30 0 0 {name=lMF1SKNd lab=f1s}
C {lab_pin.sym} 3220 0 0 0 {name=lMF1SKNg lab=s1}
C {lab_pin.sym} 3260 30 0 0 {name=lMF1SKNs lab=vss}
C {lab_pin.sym} 3260 0 0 0 {name=lMF1SKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 0 0 0 {name=MF2MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -30 0 0 {name=lMF2MTNd lab=f2m}
C {lab_pin.sym} 3340 0 0 0 {name=lMF2MTNg lab=ck}
C {lab_pin.sym} 3380 30 0 0 {name=lMF2MTNs lab=s1}
C {lab_pin.sym} 3380 0 0 0 {name=lMF2MTNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 0 0 0 {name=MF2MTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 0 {name=lMF2MTPs lab=s1}
C {lab_pin.sym} 3460 0 0 0 {name=lMF2MTPg lab=ckn}
C {lab_pin.sym} 3500 30 0 0 {name=lMF2MTPd lab=f2m}
C {lab_pin.sym} 3500 0 0 0 {name=lMF2MTPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MF2MIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=lMF2MIPs lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=lMF2MIPg lab=f2m}
C {lab_pin.sym} 3620 30 0 0 {name=lMF2MIPd lab=f2mb}
C {lab_pin.sym} 3620 0 0 0 {name=lMF2MIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 0 0 0 {name=MF2MIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 -30 0 0 {name=lMF2MINd lab=f2mb}
C {lab_pin.sym} 3700 0 0 0 {name=lMF2MINg lab=f2m}
C {lab_pin.sym} 3740 30 0 0 {name=lMF2MINs lab=vss}
C {lab_pin.sym} 3740 0 0 0 {name=lMF2MINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 0 0 0 {name=MF2MKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 -30 0 0 {name=lMF2MKPs lab=vdd}
C {lab_pin.sym} 3820 0 0 0 {name=lMF2MKPg lab=f2mb}
C {lab_pin.sym} 3860 30 0 0 {name=lMF2MKPd lab=f2m}
C {lab_pin.sym} 3860 0 0 0 {name=lMF2MKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 0 0 0 {name=MF2MKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 -30 0 0 {name=lMF2MKNd lab=f2m}
C {lab_pin.sym} 3940 0 0 0 {name=lMF2MKNg lab=f2mb}
C {lab_pin.sym} 3980 30 0 0 {name=lMF2MKNs lab=vss}
C {lab_pin.sym} 3980 0 0 0 {name=lMF2MKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 0 0 0 {name=MF2STN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4100 -30 0 0 {name=lMF2STNd lab=f2s}
C {lab_pin.sym} 4060 0 0 0 {name=lMF2STNg lab=ckn}
C {lab_pin.sym} 4100 30 0 0 {name=lMF2STNs lab=f2mb}
C {lab_pin.sym} 4100 0 0 0 {name=lMF2STNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MF2STP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=lMF2STPs lab=f2mb}
C {lab_pin.sym} 4180 0 0 0 {name=lMF2STPg lab=ck}
C {lab_pin.sym} 4220 30 0 0 {name=lMF2STPd lab=f2s}
C {lab_pin.sym} 4220 0 0 0 {name=lMF2STPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 0 0 0 {name=MF2SIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 -30 0 0 {name=lMF2SIPs lab=vdd}
C {lab_pin.sym} 4300 0 0 0 {name=lMF2SIPg lab=f2s}
C {lab_pin.sym} 4340 30 0 0 {name=lMF2SIPd lab=s2}
C {lab_pin.sym} 4340 0 0 0 {name=lMF2SIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4440 0 0 0 {name=MF2SIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4460 -30 0 0 {name=lMF2SINd lab=s2}
C {lab_pin.sym} 4420 0 0 0 {name=lMF2SINg lab=f2s}
C {lab_pin.sym} 4460 30 0 0 {name=lMF2SINs lab=vss}
C {lab_pin.sym} 4460 0 0 0 {name=lMF2SINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 0 0 0 {name=MF2SKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 -30 0 0 {name=lMF2SKPs lab=vdd}
C {lab_pin.sym} 4540 0 0 0 {name=lMF2SKPg lab=s2}
C {lab_pin.sym} 4580 30 0 0 {name=lMF2SKPd lab=f2s}
C {lab_pin.sym} 4580 0 0 0 {name=lMF2SKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 0 0 0 {name=MF2SKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 -30 0 0 {name=lMF2SKNd lab=f2s}
C {lab_pin.sym} 4660 0 0 0 {name=lMF2SKNg lab=s2}
C {lab_pin.sym} 4700 30 0 0 {name=lMF2SKNs lab=vss}
C {lab_pin.sym} 4700 0 0 0 {name=lMF2SKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MF3MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lMF3MTNd lab=f3m}
C {lab_pin.sym} -20 200 0 0 {name=lMF3MTNg lab=ck}
C {lab_pin.sym} 20 230 0 0 {name=lMF3MTNs lab=s2}
C {lab_pin.sym} 20 200 0 0 {name=lMF3MTNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 200 0 0 {name=MF3MTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 170 0 0 {name=lMF3MTPs lab=s2}
C {lab_pin.sym} 100 200 0 0 {name=lMF3MTPg lab=ckn}
C {lab_pin.sym} 140 230 0 0 {name=lMF3MTPd lab=f3m}
C {lab_pin.sym} 140 200 0 0 {name=lMF3MTPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MF3MIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=lMF3MIPs lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=lMF3MIPg lab=f3m}
C {lab_pin.sym} 260 230 0 0 {name=lMF3MIPd lab=f3mb}
C {lab_pin.sym} 260 200 0 0 {name=lMF3MIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=MF3MIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=lMF3MINd lab=f3mb}
C {lab_pin.sym} 340 200 0 0 {name=lMF3MINg lab=f3m}
C {lab_pin.sym} 380 230 0 0 {name=lMF3MINs lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=lMF3MINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MF3MKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=lMF3MKPs lab=vdd}
C {lab_pin.sym} 460 200 0 0 {name=lMF3MKPg lab=f3mb}
C {lab_pin.sym} 500 230 0 0 {name=lMF3MKPd lab=f3m}
C {lab_pin.sym} 500 200 0 0 {name=lMF3MKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MF3MKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=lMF3MKNd lab=f3m}
C {lab_pin.sym} 580 200 0 0 {name=lMF3MKNg lab=f3mb}
C {lab_pin.sym} 620 230 0 0 {name=lMF3MKNs lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=lMF3MKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MF3STN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=lMF3STNd lab=f3s}
C {lab_pin.sym} 700 200 0 0 {name=lMF3STNg lab=ckn}
C {lab_pin.sym} 740 230 0 0 {name=lMF3STNs lab=f3mb}
C {lab_pin.sym} 740 200 0 0 {name=lMF3STNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MF3STP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=lMF3STPs lab=f3mb}
C {lab_pin.sym} 820 200 0 0 {name=lMF3STPg lab=ck}
C {lab_pin.sym} 860 230 0 0 {name=lMF3STPd lab=f3s}
C {lab_pin.sym} 860 200 0 0 {name=lMF3STPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MF3SIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=lMF3SIPs lab=vdd}
C {lab_pin.sym} 940 200 0 0 {name=lMF3SIPg lab=f3s}
C {lab_pin.sym} 980 230 0 0 {name=lMF3SIPd lab=s3}
C {lab_pin.sym} 980 200 0 0 {name=lMF3SIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 200 0 0 {name=MF3SIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=lMF3SINd lab=s3}
C {lab_pin.sym} 1060 200 0 0 {name=lMF3SINg lab=f3s}
C {lab_pin.sym} 1100 230 0 0 {name=lMF3SINs lab=vss}
C {lab_pin.sym} 1100 200 0 0 {name=lMF3SINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MF3SKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=lMF3SKPs lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=lMF3SKPg lab=s3}
C {lab_pin.sym} 1220 230 0 0 {name=lMF3SKPd lab=f3s}
C {lab_pin.sym} 1220 200 0 0 {name=lMF3SKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 200 0 0 {name=MF3SKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 170 0 0 {name=lMF3SKNd lab=f3s}
C {lab_pin.sym} 1300 200 0 0 {name=lMF3SKNg lab=s3}
C {lab_pin.sym} 1340 230 0 0 {name=lMF3SKNs lab=vss}
C {lab_pin.sym} 1340 200 0 0 {name=lMF3SKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MO0MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=lMO0MTNd lab=o0m}
C {lab_pin.sym} 1420 200 0 0 {name=lMO0MTNg lab=cklb}
C {lab_pin.sym} 1460 230 0 0 {name=lMO0MTNs lab=s3}
C {lab_pin.sym} 1460 200 0 0 {name=lMO0MTNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MO0MTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 170 0 0 {name=lMO0MTPs lab=s3}
C {lab_pin.sym} 1540 200 0 0 {name=lMO0MTPg lab=ckl}
C {lab_pin.sym} 1580 230 0 0 {name=lMO0MTPd lab=o0m}
C {lab_pin.sym} 1580 200 0 0 {name=lMO0MTPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MO0MIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=lMO0MIPs lab=vdd}
C {lab_pin.sym} 1660 200 0 0 {name=lMO0MIPg lab=o0m}
C {lab_pin.sym} 1700 230 0 0 {name=lMO0MIPd lab=o0mb}
C {lab_pin.sym} 1700 200 0 0 {name=lMO0MIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MO0MIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=lMO0MINd lab=o0mb}
C {lab_pin.sym} 1780 200 0 0 {name=lMO0MINg lab=o0m}
C {lab_pin.sym} 1820 230 0 0 {name=lMO0MINs lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=lMO0MINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 200 0 0 {name=MO0MKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 170 0 0 {name=lMO0MKPs lab=vdd}
C {lab_pin.sym} 1900 200 0 0 {name=lMO0MKPg lab=o0mb}
C {lab_pin.sym} 1940 230 0 0 {name=lMO0MKPd lab=o0m}
C {lab_pin.sym} 1940 200 0 0 {name=lMO0MKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 200 0 0 {name=MO0MKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 170 0 0 {name=lMO0MKNd lab=o0m}
C {lab_pin.sym} 2020 200 0 0 {name=lMO0MKNg lab=o0mb}
C {lab_pin.sym} 2060 230 0 0 {name=lMO0MKNs lab=vss}
C {lab_pin.sym} 2060 200 0 0 {name=lMO0MKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 200 0 0 {name=MO0STN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 170 0 0 {name=lMO0STNd lab=o0s}
C {lab_pin.sym} 2140 200 0 0 {name=lMO0STNg lab=ckl}
C {lab_pin.sym} 2180 230 0 0 {name=lMO0STNs lab=o0mb}
C {lab_pin.sym} 2180 200 0 0 {name=lMO0STNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 200 0 0 {name=MO0STP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 170 0 0 {name=lMO0STPs lab=o0mb}
C {lab_pin.sym} 2260 200 0 0 {name=lMO0STPg lab=cklb}
C {lab_pin.sym} 2300 230 0 0 {name=lMO0STPd lab=o0s}
C {lab_pin.sym} 2300 200 0 0 {name=lMO0STPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MO0SIP l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=lMO0SIPs lab=vdd}
C {lab_pin.sym} 2380 200 0 0 {name=lMO0SIPg lab=o0s}
C {lab_pin.sym} 2420 230 0 0 {name=lMO0SIPd lab=q0}
C {lab_pin.sym} 2420 200 0 0 {name=lMO0SIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 200 0 0 {name=MO0SIN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 170 0 0 {name=lMO0SINd lab=q0}
C {lab_pin.sym} 2500 200 0 0 {name=lMO0SINg lab=o0s}
C {lab_pin.sym} 2540 230 0 0 {name=lMO0SINs lab=vss}
C {lab_pin.sym} 2540 200 0 0 {name=lMO0SINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 200 0 0 {name=MO0SKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 170 0 0 {name=lMO0SKPs lab=vdd}
C {lab_pin.sym} 2620 200 0 0 {name=lMO0SKPg lab=q0}
C {lab_pin.sym} 2660 230 0 0 {name=lMO0SKPd lab=o0s}
C {lab_pin.sym} 2660 200 0 0 {name=lMO0SKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 200 0 0 {name=MO0SKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 170 0 0 {name=lMO0SKNd lab=o0s}
C {lab_pin.sym} 2740 200 0 0 {name=lMO0SKNg lab=q0}
C {lab_pin.sym} 2780 230 0 0 {name=lMO0SKNs lab=vss}
C {lab_pin.sym} 2780 200 0 0 {name=lMO0SKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 200 0 0 {name=MO1MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 170 0 0 {name=lMO1MTNd lab=o1m}
C {lab_pin.sym} 2860 200 0 0 {name=lMO1MTNg lab=cklb}
C {lab_pin.sym} 2900 230 0 0 {name=lMO1MTNs lab=s2}
C {lab_pin.sym} 2900 200 0 0 {name=lMO1MTNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=MO1MTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=lMO1MTPs lab=s2}
C {lab_pin.sym} 2980 200 0 0 {name=lMO1MTPg lab=ckl}
C {lab_pin.sym} 3020 230 0 0 {name=lMO1MTPd lab=o1m}
C {lab_pin.sym} 3020 200 0 0 {name=lMO1MTPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 200 0 0 {name=MO1MIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 170 0 0 {name=lMO1MIPs lab=vdd}
C {lab_pin.sym} 3100 200 0 0 {name=lMO1MIPg lab=o1m}
C {lab_pin.sym} 3140 230 0 0 {name=lMO1MIPd lab=o1mb}
C {lab_pin.sym} 3140 200 0 0 {name=lMO1MIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 200 0 0 {name=MO1MIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 170 0 0 {name=lMO1MINd lab=o1mb}
C {lab_pin.sym} 3220 200 0 0 {name=lMO1MINg lab=o1m}
C {lab_pin.sym} 3260 230 0 0 {name=lMO1MINs lab=vss}
C {lab_pin.sym} 3260 200 0 0 {name=lMO1MINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 200 0 0 {name=MO1MKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 170 0 0 {name=lMO1MKPs lab=vdd}
C {lab_pin.sym} 3340 200 0 0 {name=lMO1MKPg lab=o1mb}
C {lab_pin.sym} 3380 230 0 0 {name=lMO1MKPd lab=o1m}
C {lab_pin.sym} 3380 200 0 0 {name=lMO1MKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 200 0 0 {name=MO1MKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 170 0 0 {name=lMO1MKNd lab=o1m}
C {lab_pin.sym} 3460 200 0 0 {name=lMO1MKNg lab=o1mb}
C {lab_pin.sym} 3500 230 0 0 {name=lMO1MKNs lab=vss}
C {lab_pin.sym} 3500 200 0 0 {name=lMO1MKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MO1STN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=lMO1STNd lab=o1s}
C {lab_pin.sym} 3580 200 0 0 {name=lMO1STNg lab=ckl}
C {lab_pin.sym} 3620 230 0 0 {name=lMO1STNs lab=o1mb}
C {lab_pin.sym} 3620 200 0 0 {name=lMO1STNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 200 0 0 {name=MO1STP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 170 0 0 {name=lMO1STPs lab=o1mb}
C {lab_pin.sym} 3700 200 0 0 {name=lMO1STPg lab=cklb}
C {lab_pin.sym} 3740 230 0 0 {name=lMO1STPd lab=o1s}
C {lab_pin.sym} 3740 200 0 0 {name=lMO1STPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 200 0 0 {name=MO1SIP l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 170 0 0 {name=lMO1SIPs lab=vdd}
C {lab_pin.sym} 3820 200 0 0 {name=lMO1SIPg lab=o1s}
C {lab_pin.sym} 3860 230 0 0 {name=lMO1SIPd lab=q1}
C {lab_pin.sym} 3860 200 0 0 {name=lMO1SIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 200 0 0 {name=MO1SIN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 170 0 0 {name=lMO1SINd lab=q1}
C {lab_pin.sym} 3940 200 0 0 {name=lMO1SINg lab=o1s}
C {lab_pin.sym} 3980 230 0 0 {name=lMO1SINs lab=vss}
C {lab_pin.sym} 3980 200 0 0 {name=lMO1SINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 200 0 0 {name=MO1SKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4100 170 0 0 {name=lMO1SKPs lab=vdd}
C {lab_pin.sym} 4060 200 0 0 {name=lMO1SKPg lab=q1}
C {lab_pin.sym} 4100 230 0 0 {name=lMO1SKPd lab=o1s}
C {lab_pin.sym} 4100 200 0 0 {name=lMO1SKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 200 0 0 {name=MO1SKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 170 0 0 {name=lMO1SKNd lab=o1s}
C {lab_pin.sym} 4180 200 0 0 {name=lMO1SKNg lab=q1}
C {lab_pin.sym} 4220 230 0 0 {name=lMO1SKNs lab=vss}
C {lab_pin.sym} 4220 200 0 0 {name=lMO1SKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 200 0 0 {name=MO2MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4340 170 0 0 {name=lMO2MTNd lab=o2m}
C {lab_pin.sym} 4300 200 0 0 {name=lMO2MTNg lab=cklb}
C {lab_pin.sym} 4340 230 0 0 {name=lMO2MTNs lab=s1}
C {lab_pin.sym} 4340 200 0 0 {name=lMO2MTNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4440 200 0 0 {name=MO2MTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4460 170 0 0 {name=lMO2MTPs lab=s1}
C {lab_pin.sym} 4420 200 0 0 {name=lMO2MTPg lab=ckl}
C {lab_pin.sym} 4460 230 0 0 {name=lMO2MTPd lab=o2m}
C {lab_pin.sym} 4460 200 0 0 {name=lMO2MTPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 200 0 0 {name=MO2MIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 170 0 0 {name=lMO2MIPs lab=vdd}
C {lab_pin.sym} 4540 200 0 0 {name=lMO2MIPg lab=o2m}
C {lab_pin.sym} 4580 230 0 0 {name=lMO2MIPd lab=o2mb}
C {lab_pin.sym} 4580 200 0 0 {name=lMO2MIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 200 0 0 {name=MO2MIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 170 0 0 {name=lMO2MINd lab=o2mb}
C {lab_pin.sym} 4660 200 0 0 {name=lMO2MINg lab=o2m}
C {lab_pin.sym} 4700 230 0 0 {name=lMO2MINs lab=vss}
C {lab_pin.sym} 4700 200 0 0 {name=lMO2MINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MO2MKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=lMO2MKPs lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=lMO2MKPg lab=o2mb}
C {lab_pin.sym} 20 430 0 0 {name=lMO2MKPd lab=o2m}
C {lab_pin.sym} 20 400 0 0 {name=lMO2MKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 400 0 0 {name=MO2MKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 370 0 0 {name=lMO2MKNd lab=o2m}
C {lab_pin.sym} 100 400 0 0 {name=lMO2MKNg lab=o2mb}
C {lab_pin.sym} 140 430 0 0 {name=lMO2MKNs lab=vss}
C {lab_pin.sym} 140 400 0 0 {name=lMO2MKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=MO2STN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 0 {name=lMO2STNd lab=o2s}
C {lab_pin.sym} 220 400 0 0 {name=lMO2STNg lab=ckl}
C {lab_pin.sym} 260 430 0 0 {name=lMO2STNs lab=o2mb}
C {lab_pin.sym} 260 400 0 0 {name=lMO2STNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 400 0 0 {name=MO2STP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 0 {name=lMO2STPs lab=o2mb}
C {lab_pin.sym} 340 400 0 0 {name=lMO2STPg lab=cklb}
C {lab_pin.sym} 380 430 0 0 {name=lMO2STPd lab=o2s}
C {lab_pin.sym} 380 400 0 0 {name=lMO2STPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=MO2SIP l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 0 {name=lMO2SIPs lab=vdd}
C {lab_pin.sym} 460 400 0 0 {name=lMO2SIPg lab=o2s}
C {lab_pin.sym} 500 430 0 0 {name=lMO2SIPd lab=q2}
C {lab_pin.sym} 500 400 0 0 {name=lMO2SIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MO2SIN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=lMO2SINd lab=q2}
C {lab_pin.sym} 580 400 0 0 {name=lMO2SINg lab=o2s}
C {lab_pin.sym} 620 430 0 0 {name=lMO2SINs lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=lMO2SINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MO2SKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=lMO2SKPs lab=vdd}
C {lab_pin.sym} 700 400 0 0 {name=lMO2SKPg lab=q2}
C {lab_pin.sym} 740 430 0 0 {name=lMO2SKPd lab=o2s}
C {lab_pin.sym} 740 400 0 0 {name=lMO2SKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MO2SKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=lMO2SKNd lab=o2s}
C {lab_pin.sym} 820 400 0 0 {name=lMO2SKNg lab=q2}
C {lab_pin.sym} 860 430 0 0 {name=lMO2SKNs lab=vss}
C {lab_pin.sym} 860 400 0 0 {name=lMO2SKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MO3MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 0 {name=lMO3MTNd lab=o3m}
C {lab_pin.sym} 940 400 0 0 {name=lMO3MTNg lab=cklb}
C {lab_pin.sym} 980 430 0 0 {name=lMO3MTNs lab=s0}
C {lab_pin.sym} 980 400 0 0 {name=lMO3MTNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 400 0 0 {name=MO3MTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=lMO3MTPs lab=s0}
C {lab_pin.sym} 1060 400 0 0 {name=lMO3MTPg lab=ckl}
C {lab_pin.sym} 1100 430 0 0 {name=lMO3MTPd lab=o3m}
C {lab_pin.sym} 1100 400 0 0 {name=lMO3MTPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MO3MIP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=lMO3MIPs lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=lMO3MIPg lab=o3m}
C {lab_pin.sym} 1220 430 0 0 {name=lMO3MIPd lab=o3mb}
C {lab_pin.sym} 1220 400 0 0 {name=lMO3MIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 400 0 0 {name=MO3MIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 370 0 0 {name=lMO3MINd lab=o3mb}
C {lab_pin.sym} 1300 400 0 0 {name=lMO3MINg lab=o3m}
C {lab_pin.sym} 1340 430 0 0 {name=lMO3MINs lab=vss}
C {lab_pin.sym} 1340 400 0 0 {name=lMO3MINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 400 0 0 {name=MO3MKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=lMO3MKPs lab=vdd}
C {lab_pin.sym} 1420 400 0 0 {name=lMO3MKPg lab=o3mb}
C {lab_pin.sym} 1460 430 0 0 {name=lMO3MKPd lab=o3m}
C {lab_pin.sym} 1460 400 0 0 {name=lMO3MKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=MO3MKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 370 0 0 {name=lMO3MKNd lab=o3m}
C {lab_pin.sym} 1540 400 0 0 {name=lMO3MKNg lab=o3mb}
C {lab_pin.sym} 1580 430 0 0 {name=lMO3MKNs lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=lMO3MKNb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MO3STN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=lMO3STNd lab=o3s}
C {lab_pin.sym} 1660 400 0 0 {name=lMO3STNg lab=ckl}
C {lab_pin.sym} 1700 430 0 0 {name=lMO3STNs lab=o3mb}
C {lab_pin.sym} 1700 400 0 0 {name=lMO3STNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MO3STP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=lMO3STPs lab=o3mb}
C {lab_pin.sym} 1780 400 0 0 {name=lMO3STPg lab=cklb}
C {lab_pin.sym} 1820 430 0 0 {name=lMO3STPd lab=o3s}
C {lab_pin.sym} 1820 400 0 0 {name=lMO3STPb lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 400 0 0 {name=MO3SIP l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 0 {name=lMO3SIPs lab=vdd}
C {lab_pin.sym} 1900 400 0 0 {name=lMO3SIPg lab=o3s}
C {lab_pin.sym} 1940 430 0 0 {name=lMO3SIPd lab=q3}
C {lab_pin.sym} 1940 400 0 0 {name=lMO3SIPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 400 0 0 {name=MO3SIN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 370 0 0 {name=lMO3SINd lab=q3}
C {lab_pin.sym} 2020 400 0 0 {name=lMO3SINg lab=o3s}
C {lab_pin.sym} 2060 430 0 0 {name=lMO3SINs lab=vss}
C {lab_pin.sym} 2060 400 0 0 {name=lMO3SINb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 400 0 0 {name=MO3SKP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 370 0 0 {name=lMO3SKPs lab=vdd}
C {lab_pin.sym} 2140 400 0 0 {name=lMO3SKPg lab=q3}
C {lab_pin.sym} 2180 430 0 0 {name=lMO3SKPd lab=o3s}
C {lab_pin.sym} 2180 400 0 0 {name=lMO3SKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 400 0 0 {name=MO3SKN l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 370 0 0 {name=lMO3SKNd lab=o3s}
C {lab_pin.sym} 2260 400 0 0 {name=lMO3SKNg lab=q3}
C {lab_pin.sym} 2300 430 0 0 {name=lMO3SKNs lab=vss}
C {lab_pin.sym} 2300 400 0 0 {name=lMO3SKNb lab=vss}
C {capa.sym} 2400 700 0 0 {name=Cwq0 m=1 value=10f footprint=1206 device="wire estimate: about 100 um from q0 to the retiming logic"}
C {lab_pin.sym} 2400 670 0 0 {name=lCwq0p lab=q0}
C {lab_pin.sym} 2400 730 0 0 {name=lCwq0m lab=vss}
C {capa.sym} 2520 700 0 0 {name=Cwq1 m=1 value=10f footprint=1206 device="wire estimate: about 100 um from q1 to the retiming logic"}
C {lab_pin.sym} 2520 670 0 0 {name=lCwq1p lab=q1}
C {lab_pin.sym} 2520 730 0 0 {name=lCwq1m lab=vss}
C {capa.sym} 2640 700 0 0 {name=Cwq2 m=1 value=10f footprint=1206 device="wire estimate: about 100 um from q2 to the retiming logic"}
C {lab_pin.sym} 2640 670 0 0 {name=lCwq2p lab=q2}
C {lab_pin.sym} 2640 730 0 0 {name=lCwq2m lab=vss}
C {capa.sym} 2760 700 0 0 {name=Cwq3 m=1 value=10f footprint=1206 device="wire estimate: about 100 um from q3 to the retiming logic"}
C {lab_pin.sym} 2760 670 0 0 {name=lCwq3p lab=q3}
C {lab_pin.sym} 2760 730 0 0 {name=lCwq3m lab=vss}
C {capa.sym} 2880 700 0 0 {name=Cwck m=1 value=3f footprint=1206 device="wire estimate: about 30 um of local ckn net to the four shift flops"}
C {lab_pin.sym} 2880 670 0 0 {name=lCwckp lab=ckn}
C {lab_pin.sym} 2880 730 0 0 {name=lCwckm lab=vss}
C {capa.sym} 3000 700 0 0 {name=Cwcl m=1 value=3f footprint=1206 device="wire estimate: about 30 um of local cklb net to the four output flops"}
C {lab_pin.sym} 3000 670 0 0 {name=lCwclp lab=cklb}
C {lab_pin.sym} 3000 730 0 0 {name=lCwclm lab=vss}
