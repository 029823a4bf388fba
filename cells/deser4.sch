v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {deser4 (lean): CMOS 1:4 deserialiser of one 1.25 Gb/s stream, 1.2 V lv MOS, 86 MOS.
Ports: d ck ckl q0 q1 q2 q3 vdd vss.
Topology: a local inverter makes ckn = not ck; four 9-transistor TSPC flip-flops (Yuan-Svensson, positive edge,
inverting: QB = not D) clocked by ckn form the shift register, so the stream is sampled on the FALLING edge of ck,
i.e. mid-eye: the streams change 20-60 ps after ck RISES (converter delay), half a period away (contract: the CMOS
side samples half a 1.25 GHz period from the edge on which the streams change). Shift nets after edge n, b(n) the
bit sampled there: s0b = not b(n), s1 = b(n-1), s2b = not b(n-2), s3 = b(n-3).
Output register: four TSPC flops clocked by ckl (312.5 MHz from wordclk, rising half a ck period away from the
shift update): o0 = not s3, o1 = not s2b, o2 = not s1, o3 = not s0b; q0 = not o0 = b(n-3) (the oldest),
q1 = o1 buffered twice = b(n-2), q2 = not o2 = b(n-1), q3 = b(n) (the newest). q0..q3 change one clock-to-q after
ckl rises and hold for 3.2 ns.
Sizes (L = 0.13 um everywhere): TSPC first stage P 0.6/0.6 um in series, N 0.3 um; second stage P 0.5, N 0.6 + 0.6
(stacked, fast discharge of the precharged node so the known 9T output glitch stays small); third stage P 0.6,
N 0.4 + 0.4. Output drivers N 0.5 / P 1.0 um (10 fF wire + next stage in about 40 ps); buffers N 0.3 / P 0.6;
clock inverter N 0.6 / P 1.2 (drives 4 x 2.1 um of clock gates, about 12 fF).
Dynamic nodes: shift register nodes float at most 400 ps; the output flops' nodes float up to 1.6 ns per ckl phase
(checked for 3.6 ns at 100 C with benches/blocks/deserlean_hold.sp).
No HBT here. Wire loads: Cwq0..Cwq3 10 fF each (about 100 um from the output to the retiming logic, 0.1 fF/um);
Cwck 3 fF (30 um of local ckn net).} -200 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=d}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=ck}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=ckl}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=q0}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=q1}
C {iopin.sym} -400 0 0 0 {name=p6 lab=q2}
C {iopin.sym} -400 20 0 0 {name=p7 lab=q3}
C {iopin.sym} -400 40 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MF0P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lF0P1s lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lF0P1g lab=d}
C {lab_pin.sym} 20 30 0 0 {name=lF0P1d lab=f0a}
C {lab_pin.sym} 20 0 0 0 {name=lF0P1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=MF0P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 0 {name=lF0P2s lab=f0a}
C {lab_pin.sym} 100 0 0 0 {name=lF0P2g lab=ckn}
C {lab_pin.sym} 140 30 0 0 {name=lF0P2d lab=f0x}
C {lab_pin.sym} 140 0 0 0 {name=lF0P2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MF0N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=lF0N1d lab=f0x}
C {lab_pin.sym} 220 0 0 0 {name=lF0N1g lab=d}
C {lab_pin.sym} 260 30 0 0 {name=lF0N1s lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=lF0N1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MF0P3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=lF0P3s lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=lF0P3g lab=ckn}
C {lab_pin.sym} 380 30 0 0 {name=lF0P3d lab=f0y}
C {lab_pin.sym} 380 0 0 0 {name=lF0P3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MF0N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=lF0N2d lab=f0y}
C {lab_pin.sym} 460 0 0 0 {name=lF0N2g lab=f0x}
C {lab_pin.sym} 500 30 0 0 {name=lF0N2s lab=f0m}
C {lab_pin.sym} 500 0 0 0 {name=lF0N2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MF0N3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=lF0N3d lab=f0m}
C {lab_pin.sym} 580 0 0 0 {name=lF0N3g lab=ckn}
C {lab_pin.sym} 620 30 0 0 {name=lF0N3s lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=lF0N3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MF0P4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=lF0P4s lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=lF0P4g lab=f0y}
C {lab_pin.sym} 740 30 0 0 {name=lF0P4d lab=s0b}
C {lab_pin.sym} 740 0 0 0 {name=lF0P4b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MF0N4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=lF0N4d lab=s0b}
C {lab_pin.sym} 820 0 0 0 {name=lF0N4g lab=ckn}
C {lab_pin.sym} 860 30 0 0 {name=lF0N4s lab=f0n}
C {lab_pin.sym} 860 0 0 0 {name=lF0N4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MF0N5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=lF0N5d lab=f0n}
C {lab_pin.sym} 940 0 0 0 {name=lF0N5g lab=f0y}
C {lab_pin.sym} 980 30 0 0 {name=lF0N5s lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=lF0N5b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MF1P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=lF1P1s lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=lF1P1g lab=s0b}
C {lab_pin.sym} 1220 30 0 0 {name=lF1P1d lab=f1a}
C {lab_pin.sym} 1220 0 0 0 {name=lF1P1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MF1P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 0 {name=lF1P2s lab=f1a}
C {lab_pin.sym} 1300 0 0 0 {name=lF1P2g lab=ckn}
C {lab_pin.sym} 1340 30 0 0 {name=lF1P2d lab=f1x}
C {lab_pin.sym} 1340 0 0 0 {name=lF1P2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MF1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=lF1N1d lab=f1x}
C {lab_pin.sym} 1420 0 0 0 {name=lF1N1g lab=s0b}
C {lab_pin.sym} 1460 30 0 0 {name=lF1N1s lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=lF1N1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MF1P3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=lF1P3s lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=lF1P3g lab=ckn}
C {lab_pin.sym} 1580 30 0 0 {name=lF1P3d lab=f1y}
C {lab_pin.sym} 1580 0 0 0 {name=lF1P3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MF1N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=lF1N2d lab=f1y}
C {lab_pin.sym} 1660 0 0 0 {name=lF1N2g lab=f1x}
C {lab_pin.sym} 1700 30 0 0 {name=lF1N2s lab=f1m}
C {lab_pin.sym} 1700 0 0 0 {name=lF1N2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MF1N3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=lF1N3d lab=f1m}
C {lab_pin.sym} 1780 0 0 0 {name=lF1N3g lab=ckn}
C {lab_pin.sym} 1820 30 0 0 {name=lF1N3s lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=lF1N3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MF1P4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=lF1P4s lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=lF1P4g lab=f1y}
C {lab_pin.sym} 1940 30 0 0 {name=lF1P4d lab=s1}
C {lab_pin.sym} 1940 0 0 0 {name=lF1P4b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 0 0 0 {name=MF1N4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 0 {name=lF1N4d lab=s1}
C {lab_pin.sym} 2020 0 0 0 {name=lF1N4g lab=ckn}
C {lab_pin.sym} 2060 30 0 0 {name=lF1N4s lab=f1n}
C {lab_pin.sym} 2060 0 0 0 {name=lF1N4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=MF1N5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=lF1N5d lab=f1n}
C {lab_pin.sym} 2140 0 0 0 {name=lF1N5g lab=f1y}
C {lab_pin.sym} 2180 30 0 0 {name=lF1N5s lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=lF1N5b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MF2P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=lF2P1s lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=lF2P1g lab=s1}
C {lab_pin.sym} 2420 30 0 0 {name=lF2P1d lab=f2a}
C {lab_pin.sym} 2420 0 0 0 {name=lF2P1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=MF2P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 0 {name=lF2P2s lab=f2a}
C {lab_pin.sym} 2500 0 0 0 {name=lF2P2g lab=ckn}
C {lab_pin.sym} 2540 30 0 0 {name=lF2P2d lab=f2x}
C {lab_pin.sym} 2540 0 0 0 {name=lF2P2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 0 0 0 {name=MF2N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -30 0 0 {name=lF2N1d lab=f2x}
C {lab_pin.sym} 2620 0 0 0 {name=lF2N1g lab=s1}
C {lab_pin.sym} 2660 30 0 0 {name=lF2N1s lab=vss}
C {lab_pin.sym} 2660 0 0 0 {name=lF2N1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 0 0 0 {name=MF2P3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -30 0 0 {name=lF2P3s lab=vdd}
C {lab_pin.sym} 2740 0 0 0 {name=lF2P3g lab=ckn}
C {lab_pin.sym} 2780 30 0 0 {name=lF2P3d lab=f2y}
C {lab_pin.sym} 2780 0 0 0 {name=lF2P3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 0 0 0 {name=MF2N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=lF2N2d lab=f2y}
C {lab_pin.sym} 2860 0 0 0 {name=lF2N2g lab=f2x}
C {lab_pin.sym} 2900 30 0 0 {name=lF2N2s lab=f2m}
C {lab_pin.sym} 2900 0 0 0 {name=lF2N2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MF2N3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=lF2N3d lab=f2m}
C {lab_pin.sym} 2980 0 0 0 {name=lF2N3g lab=ckn}
C {lab_pin.sym} 3020 30 0 0 {name=lF2N3s lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=lF2N3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=MF2P4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 0 {name=lF2P4s lab=vdd}
C {lab_pin.sym} 3100 0 0 0 {name=lF2P4g lab=f2y}
C {lab_pin.sym} 3140 30 0 0 {name=lF2P4d lab=s2b}
C {lab_pin.sym} 3140 0 0 0 {name=lF2P4b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 0 0 0 {name=MF2N4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 -30 0 0 {name=lF2N4d lab=s2b}
C {lab_pin.sym} 3220 0 0 0 {name=lF2N4g lab=ckn}
C {lab_pin.sym} 3260 30 0 0 {name=lF2N4s lab=f2n}
C {lab_pin.sym} 3260 0 0 0 {name=lF2N4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 0 0 0 {name=MF2N5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -30 0 0 {name=lF2N5d lab=f2n}
C {lab_pin.sym} 3340 0 0 0 {name=lF2N5g lab=f2y}
C {lab_pin.sym} 3380 30 0 0 {name=lF2N5s lab=vss}
C {lab_pin.sym} 3380 0 0 0 {name=lF2N5b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MF3P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=lF3P1s lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=lF3P1g lab=s2b}
C {lab_pin.sym} 3620 30 0 0 {name=lF3P1d lab=f3a}
C {lab_pin.sym} 3620 0 0 0 {name=lF3P1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 0 0 0 {name=MF3P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 -30 0 0 {name=lF3P2s lab=f3a}
C {lab_pin.sym} 3700 0 0 0 {name=lF3P2g lab=ckn}
C {lab_pin.sym} 3740 30 0 0 {name=lF3P2d lab=f3x}
C {lab_pin.sym} 3740 0 0 0 {name=lF3P2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 0 0 0 {name=MF3N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 -30 0 0 {name=lF3N1d lab=f3x}
C {lab_pin.sym} 3820 0 0 0 {name=lF3N1g lab=s2b}
C {lab_pin.sym} 3860 30 0 0 {name=lF3N1s lab=vss}
C {lab_pin.sym} 3860 0 0 0 {name=lF3N1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 0 0 0 {name=MF3P3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -30 0 0 {name=lF3P3s lab=vdd}
C {lab_pin.sym} 3940 0 0 0 {name=lF3P3g lab=ckn}
C {lab_pin.sym} 3980 30 0 0 {name=lF3P3d lab=f3y}
C {lab_pin.sym} 3980 0 0 0 {name=lF3P3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 0 0 0 {name=MF3N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4100 -30 0 0 {name=lF3N2d lab=f3y}
C {lab_pin.sym} 4060 0 0 0 {name=lF3N2g lab=f3x}
C {lab_pin.sym} 4100 30 0 0 {name=lF3N2s lab=f3m}
C {lab_pin.sym} 4100 0 0 0 {name=lF3N2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MF3N3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=lF3N3d lab=f3m}
C {lab_pin.sym} 4180 0 0 0 {name=lF3N3g lab=ckn}
C {lab_pin.sym} 4220 30 0 0 {name=lF3N3s lab=vss}
C {lab_pin.sym} 4220 0 0 0 {name=lF3N3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 0 0 0 {name=MF3P4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 -30 0 0 {name=lF3P4s lab=vdd}
C {lab_pin.sym} 4300 0 0 0 {name=lF3P4g lab=f3y}
C {lab_pin.sym} 4340 30 0 0 {name=lF3P4d lab=s3}
C {lab_pin.sym} 4340 0 0 0 {name=lF3P4b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4440 0 0 0 {name=MF3N4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4460 -30 0 0 {name=lF3N4d lab=s3}
C {lab_pin.sym} 4420 0 0 0 {name=lF3N4g lab=ckn}
C {lab_pin.sym} 4460 30 0 0 {name=lF3N4s lab=f3n}
C {lab_pin.sym} 4460 0 0 0 {name=lF3N4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 0 0 0 {name=MF3N5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 -30 0 0 {name=lF3N5d lab=f3n}
C {lab_pin.sym} 4540 0 0 0 {name=lF3N5g lab=f3y}
C {lab_pin.sym} 4580 30 0 0 {name=lF3N5s lab=vss}
C {lab_pin.sym} 4580 0 0 0 {name=lF3N5b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MO0P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=lO0P1s lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=lO0P1g lab=s3}
C {lab_pin.sym} 20 330 0 0 {name=lO0P1d lab=p0a}
C {lab_pin.sym} 20 300 0 0 {name=lO0P1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 300 0 0 {name=MO0P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 270 0 0 {name=lO0P2s lab=p0a}
C {lab_pin.sym} 100 300 0 0 {name=lO0P2g lab=ckl}
C {lab_pin.sym} 140 330 0 0 {name=lO0P2d lab=p0x}
C {lab_pin.sym} 140 300 0 0 {name=lO0P2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 300 0 0 {name=MO0N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 0 {name=lO0N1d lab=p0x}
C {lab_pin.sym} 220 300 0 0 {name=lO0N1g lab=s3}
C {lab_pin.sym} 260 330 0 0 {name=lO0N1s lab=vss}
C {lab_pin.sym} 260 300 0 0 {name=lO0N1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 300 0 0 {name=MO0P3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 270 0 0 {name=lO0P3s lab=vdd}
C {lab_pin.sym} 340 300 0 0 {name=lO0P3g lab=ckl}
C {lab_pin.sym} 380 330 0 0 {name=lO0P3d lab=p0y}
C {lab_pin.sym} 380 300 0 0 {name=lO0P3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=MO0N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=lO0N2d lab=p0y}
C {lab_pin.sym} 460 300 0 0 {name=lO0N2g lab=p0x}
C {lab_pin.sym} 500 330 0 0 {name=lO0N2s lab=p0m}
C {lab_pin.sym} 500 300 0 0 {name=lO0N2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MO0N3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=lO0N3d lab=p0m}
C {lab_pin.sym} 580 300 0 0 {name=lO0N3g lab=ckl}
C {lab_pin.sym} 620 330 0 0 {name=lO0N3s lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=lO0N3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 0 {name=MO0P4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=lO0P4s lab=vdd}
C {lab_pin.sym} 700 300 0 0 {name=lO0P4g lab=p0y}
C {lab_pin.sym} 740 330 0 0 {name=lO0P4d lab=o0}
C {lab_pin.sym} 740 300 0 0 {name=lO0P4b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=MO0N4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=lO0N4d lab=o0}
C {lab_pin.sym} 820 300 0 0 {name=lO0N4g lab=ckl}
C {lab_pin.sym} 860 330 0 0 {name=lO0N4s lab=p0n}
C {lab_pin.sym} 860 300 0 0 {name=lO0N4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=MO0N5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=lO0N5d lab=p0n}
C {lab_pin.sym} 940 300 0 0 {name=lO0N5g lab=p0y}
C {lab_pin.sym} 980 330 0 0 {name=lO0N5s lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=lO0N5b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MO1P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=lO1P1s lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=lO1P1g lab=s2b}
C {lab_pin.sym} 1220 330 0 0 {name=lO1P1d lab=p1a}
C {lab_pin.sym} 1220 300 0 0 {name=lO1P1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 300 0 0 {name=MO1P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 270 0 0 {name=lO1P2s lab=p1a}
C {lab_pin.sym} 1300 300 0 0 {name=lO1P2g lab=ckl}
C {lab_pin.sym} 1340 330 0 0 {name=lO1P2d lab=p1x}
C {lab_pin.sym} 1340 300 0 0 {name=lO1P2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 300 0 0 {name=MO1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 270 0 0 {name=lO1N1d lab=p1x}
C {lab_pin.sym} 1420 300 0 0 {name=lO1N1g lab=s2b}
C {lab_pin.sym} 1460 330 0 0 {name=lO1N1s lab=vss}
C {lab_pin.sym} 1460 300 0 0 {name=lO1N1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=MO1P3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 0 {name=lO1P3s lab=vdd}
C {lab_pin.sym} 1540 300 0 0 {name=lO1P3g lab=ckl}
C {lab_pin.sym} 1580 330 0 0 {name=lO1P3d lab=p1y}
C {lab_pin.sym} 1580 300 0 0 {name=lO1P3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=MO1N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=lO1N2d lab=p1y}
C {lab_pin.sym} 1660 300 0 0 {name=lO1N2g lab=p1x}
C {lab_pin.sym} 1700 330 0 0 {name=lO1N2s lab=p1m}
C {lab_pin.sym} 1700 300 0 0 {name=lO1N2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MO1N3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=lO1N3d lab=p1m}
C {lab_pin.sym} 1780 300 0 0 {name=lO1N3g lab=ckl}
C {lab_pin.sym} 1820 330 0 0 {name=lO1N3s lab=vss}
C {lab_pin.sym} 1820 300 0 0 {name=lO1N3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 300 0 0 {name=MO1P4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 270 0 0 {name=lO1P4s lab=vdd}
C {lab_pin.sym} 1900 300 0 0 {name=lO1P4g lab=p1y}
C {lab_pin.sym} 1940 330 0 0 {name=lO1P4d lab=o1}
C {lab_pin.sym} 1940 300 0 0 {name=lO1P4b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 300 0 0 {name=MO1N4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 270 0 0 {name=lO1N4d lab=o1}
C {lab_pin.sym} 2020 300 0 0 {name=lO1N4g lab=ckl}
C {lab_pin.sym} 2060 330 0 0 {name=lO1N4s lab=p1n}
C {lab_pin.sym} 2060 300 0 0 {name=lO1N4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 300 0 0 {name=MO1N5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 270 0 0 {name=lO1N5d lab=p1n}
C {lab_pin.sym} 2140 300 0 0 {name=lO1N5g lab=p1y}
C {lab_pin.sym} 2180 330 0 0 {name=lO1N5s lab=vss}
C {lab_pin.sym} 2180 300 0 0 {name=lO1N5b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MO2P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=lO2P1s lab=vdd}
C {lab_pin.sym} 2380 300 0 0 {name=lO2P1g lab=s1}
C {lab_pin.sym} 2420 330 0 0 {name=lO2P1d lab=p2a}
C {lab_pin.sym} 2420 300 0 0 {name=lO2P1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 300 0 0 {name=MO2P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 270 0 0 {name=lO2P2s lab=p2a}
C {lab_pin.sym} 2500 300 0 0 {name=lO2P2g lab=ckl}
C {lab_pin.sym} 2540 330 0 0 {name=lO2P2d lab=p2x}
C {lab_pin.sym} 2540 300 0 0 {name=lO2P2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 300 0 0 {name=MO2N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 270 0 0 {name=lO2N1d lab=p2x}
C {lab_pin.sym} 2620 300 0 0 {name=lO2N1g lab=s1}
C {lab_pin.sym} 2660 330 0 0 {name=lO2N1s lab=vss}
C {lab_pin.sym} 2660 300 0 0 {name=lO2N1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 300 0 0 {name=MO2P3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 270 0 0 {name=lO2P3s lab=vdd}
C {lab_pin.sym} 2740 300 0 0 {name=lO2P3g lab=ckl}
C {lab_pin.sym} 2780 330 0 0 {name=lO2P3d lab=p2y}
C {lab_pin.sym} 2780 300 0 0 {name=lO2P3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 300 0 0 {name=MO2N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 270 0 0 {name=lO2N2d lab=p2y}
C {lab_pin.sym} 2860 300 0 0 {name=lO2N2g lab=p2x}
C {lab_pin.sym} 2900 330 0 0 {name=lO2N2s lab=p2m}
C {lab_pin.sym} 2900 300 0 0 {name=lO2N2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MO2N3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=lO2N3d lab=p2m}
C {lab_pin.sym} 2980 300 0 0 {name=lO2N3g lab=ckl}
C {lab_pin.sym} 3020 330 0 0 {name=lO2N3s lab=vss}
C {lab_pin.sym} 3020 300 0 0 {name=lO2N3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 300 0 0 {name=MO2P4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 270 0 0 {name=lO2P4s lab=vdd}
C {lab_pin.sym} 3100 300 0 0 {name=lO2P4g lab=p2y}
C {lab_pin.sym} 3140 330 0 0 {name=lO2P4d lab=o2}
C {lab_pin.sym} 3140 300 0 0 {name=lO2P4b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 300 0 0 {name=MO2N4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 270 0 0 {name=lO2N4d lab=o2}
C {lab_pin.sym} 3220 300 0 0 {name=lO2N4g lab=ckl}
C {lab_pin.sym} 3260 330 0 0 {name=lO2N4s lab=p2n}
C {lab_pin.sym} 3260 300 0 0 {name=lO2N4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 300 0 0 {name=MO2N5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 270 0 0 {name=lO2N5d lab=p2n}
C {lab_pin.sym} 3340 300 0 0 {name=lO2N5g lab=p2y}
C {lab_pin.sym} 3380 330 0 0 {name=lO2N5s lab=vss}
C {lab_pin.sym} 3380 300 0 0 {name=lO2N5b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 300 0 0 {name=MO3P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=lO3P1s lab=vdd}
C {lab_pin.sym} 3580 300 0 0 {name=lO3P1g lab=s0b}
C {lab_pin.sym} 3620 330 0 0 {name=lO3P1d lab=p3a}
C {lab_pin.sym} 3620 300 0 0 {name=lO3P1b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 300 0 0 {name=MO3P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 270 0 0 {name=lO3P2s lab=p3a}
C {lab_pin.sym} 3700 300 0 0 {name=lO3P2g lab=ckl}
C {lab_pin.sym} 3740 330 0 0 {name=lO3P2d lab=p3x}
C {lab_pin.sym} 3740 300 0 0 {name=lO3P2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 300 0 0 {name=MO3N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 270 0 0 {name=lO3N1d lab=p3x}
C {lab_pin.sym} 3820 300 0 0 {name=lO3N1g lab=s0b}
C {lab_pin.sym} 3860 330 0 0 {name=lO3N1s lab=vss}
C {lab_pin.sym} 3860 300 0 0 {name=lO3N1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 300 0 0 {name=MO3P3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 270 0 0 {name=lO3P3s lab=vdd}
C {lab_pin.sym} 3940 300 0 0 {name=lO3P3g lab=ckl}
C {lab_pin.sym} 3980 330 0 0 {name=lO3P3d lab=p3y}
C {lab_pin.sym} 3980 300 0 0 {name=lO3P3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 300 0 0 {name=MO3N2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4100 270 0 0 {name=lO3N2d lab=p3y}
C {lab_pin.sym} 4060 300 0 0 {name=lO3N2g lab=p3x}
C {lab_pin.sym} 4100 330 0 0 {name=lO3N2s lab=p3m}
C {lab_pin.sym} 4100 300 0 0 {name=lO3N2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 300 0 0 {name=MO3N3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 270 0 0 {name=lO3N3d lab=p3m}
C {lab_pin.sym} 4180 300 0 0 {name=lO3N3g lab=ckl}
C {lab_pin.sym} 4220 330 0 0 {name=lO3N3s lab=vss}
C {lab_pin.sym} 4220 300 0 0 {name=lO3N3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 300 0 0 {name=MO3P4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 270 0 0 {name=lO3P4s lab=vdd}
C {lab_pin.sym} 4300 300 0 0 {name=lO3P4g lab=p3y}
C {lab_pin.sym} 4340 330 0 0 {name=lO3P4d lab=o3}
C {lab_pin.sym} 4340 300 0 0 {name=lO3P4b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4440 300 0 0 {name=MO3N4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4460 270 0 0 {name=lO3N4d lab=o3}
C {lab_pin.sym} 4420 300 0 0 {name=lO3N4g lab=ckl}
C {lab_pin.sym} 4460 330 0 0 {name=lO3N4s lab=p3n}
C {lab_pin.sym} 4460 300 0 0 {name=lO3N4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 300 0 0 {name=MO3N5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 270 0 0 {name=lO3N5d lab=p3n}
C {lab_pin.sym} 4540 300 0 0 {name=lO3N5g lab=p3y}
C {lab_pin.sym} 4580 330 0 0 {name=lO3N5s lab=vss}
C {lab_pin.sym} 4580 300 0 0 {name=lO3N5b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MCKP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=lCKPs lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=lCKPg lab=ck}
C {lab_pin.sym} 20 630 0 0 {name=lCKPd lab=ckn}
C {lab_pin.sym} 20 600 0 0 {name=lCKPb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 600 0 0 {name=MCKN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 570 0 0 {name=lCKNd lab=ckn}
C {lab_pin.sym} 100 600 0 0 {name=lCKNg lab=ck}
C {lab_pin.sym} 140 630 0 0 {name=lCKNs lab=vss}
C {lab_pin.sym} 140 600 0 0 {name=lCKNb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 600 0 0 {name=MQ0P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=lQ0Ps lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=lQ0Pg lab=o0}
C {lab_pin.sym} 260 630 0 0 {name=lQ0Pd lab=q0}
C {lab_pin.sym} 260 600 0 0 {name=lQ0Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=MQ0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 570 0 0 {name=lQ0Nd lab=q0}
C {lab_pin.sym} 340 600 0 0 {name=lQ0Ng lab=o0}
C {lab_pin.sym} 380 630 0 0 {name=lQ0Ns lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=lQ0Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=MB1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=lB1Ps lab=vdd}
C {lab_pin.sym} 460 600 0 0 {name=lB1Pg lab=o1}
C {lab_pin.sym} 500 630 0 0 {name=lB1Pd lab=o1b}
C {lab_pin.sym} 500 600 0 0 {name=lB1Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=lB1Nd lab=o1b}
C {lab_pin.sym} 580 600 0 0 {name=lB1Ng lab=o1}
C {lab_pin.sym} 620 630 0 0 {name=lB1Ns lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=lB1Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=MQ1P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=lQ1Ps lab=vdd}
C {lab_pin.sym} 700 600 0 0 {name=lQ1Pg lab=o1b}
C {lab_pin.sym} 740 630 0 0 {name=lQ1Pd lab=q1}
C {lab_pin.sym} 740 600 0 0 {name=lQ1Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MQ1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=lQ1Nd lab=q1}
C {lab_pin.sym} 820 600 0 0 {name=lQ1Ng lab=o1b}
C {lab_pin.sym} 860 630 0 0 {name=lQ1Ns lab=vss}
C {lab_pin.sym} 860 600 0 0 {name=lQ1Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=MQ2P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=lQ2Ps lab=vdd}
C {lab_pin.sym} 940 600 0 0 {name=lQ2Pg lab=o2}
C {lab_pin.sym} 980 630 0 0 {name=lQ2Pd lab=q2}
C {lab_pin.sym} 980 600 0 0 {name=lQ2Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 600 0 0 {name=MQ2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=lQ2Nd lab=q2}
C {lab_pin.sym} 1060 600 0 0 {name=lQ2Ng lab=o2}
C {lab_pin.sym} 1100 630 0 0 {name=lQ2Ns lab=vss}
C {lab_pin.sym} 1100 600 0 0 {name=lQ2Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MB3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=lB3Ps lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=lB3Pg lab=o3}
C {lab_pin.sym} 1220 630 0 0 {name=lB3Pd lab=o3b}
C {lab_pin.sym} 1220 600 0 0 {name=lB3Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 600 0 0 {name=MB3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 570 0 0 {name=lB3Nd lab=o3b}
C {lab_pin.sym} 1300 600 0 0 {name=lB3Ng lab=o3}
C {lab_pin.sym} 1340 630 0 0 {name=lB3Ns lab=vss}
C {lab_pin.sym} 1340 600 0 0 {name=lB3Nb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 600 0 0 {name=MQ3P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 0 {name=lQ3Ps lab=vdd}
C {lab_pin.sym} 1420 600 0 0 {name=lQ3Pg lab=o3b}
C {lab_pin.sym} 1460 630 0 0 {name=lQ3Pd lab=q3}
C {lab_pin.sym} 1460 600 0 0 {name=lQ3Pb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MQ3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=lQ3Nd lab=q3}
C {lab_pin.sym} 1540 600 0 0 {name=lQ3Ng lab=o3b}
C {lab_pin.sym} 1580 630 0 0 {name=lQ3Ns lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=lQ3Nb lab=vss}
C {capa.sym} 0 900 0 0 {name=Cwq0 m=1 value=10f footprint=1206 device="wire estimate: about 100 um from q0 to the retiming logic"}
C {lab_pin.sym} 0 870 0 0 {name=lCw0p lab=q0}
C {lab_pin.sym} 0 930 0 0 {name=lCw0m lab=vss}
C {capa.sym} 120 900 0 0 {name=Cwq1 m=1 value=10f footprint=1206 device="wire estimate: about 100 um from q1 to the retiming logic"}
C {lab_pin.sym} 120 870 0 0 {name=lCw1p lab=q1}
C {lab_pin.sym} 120 930 0 0 {name=lCw1m lab=vss}
C {capa.sym} 240 900 0 0 {name=Cwq2 m=1 value=10f footprint=1206 device="wire estimate: about 100 um from q2 to the retiming logic"}
C {lab_pin.sym} 240 870 0 0 {name=lCw2p lab=q2}
C {lab_pin.sym} 240 930 0 0 {name=lCw2m lab=vss}
C {capa.sym} 360 900 0 0 {name=Cwq3 m=1 value=10f footprint=1206 device="wire estimate: about 100 um from q3 to the retiming logic"}
C {lab_pin.sym} 360 870 0 0 {name=lCw3p lab=q3}
C {lab_pin.sym} 360 930 0 0 {name=lCw3m lab=vss}
C {capa.sym} 480 900 0 0 {name=Cwck m=1 value=3f footprint=1206 device="wire estimate: about 30 um of local ckn net to the four shift flops"}
C {lab_pin.sym} 480 870 0 0 {name=lCwckp lab=ckn}
C {lab_pin.sym} 480 930 0 0 {name=lCwckm lab=vss}
