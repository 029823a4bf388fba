v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_demux12: CML 1:2 demultiplexer from five HBT CML latches, vcc = 2.5 V.
Branch a: latch A1 (transparent while ck_n > ck_p) then A2 (transparent while ck_p > ck_n): a master-slave
flip-flop, a takes the bit present at the rising edge of ck (ck_p - ck_n going positive).
Branch b: B1 (transparent ck_p > ck_n), B2 (ck_n > ck_p), B3 (ck_p > ck_n): master-slave-master, b takes
the bit present at the falling edge before. Both a and b change just after the rising edge of ck;
b carries the older bit, a the newer one.
Each latch: data pair QxD1/QxD2, cross pair QxL1/QxL2, clock pair QxC1/QxC2 (all npn13G2 Nx=1), tail
0.15 mA nominal (6 units w=2u l=1u of 25 uA mirrored from the ib diode MD, 4 units; about 0.155 mA with
the drain at 0.6 V), loads 1.56 k (rppd 1 x 5.73 um): 240 mV single-ended swing, CML-H with common
mode vcc - 0.12 V; loop gain I R / 2 Vt = 4.6; pole 1.56 k x about 20 fF = 31 ps, settled within the
200 ps bit at 5 Gb/s. One cell serves both levels (0.78 mA from vcc: inside 0.8 mA at 1.25 GHz and
1.5 mA at 2.5 GHz).
Vce: data and cross pairs Vbe - 0.24 V with the base high and the collector low; the hot Vbe at 0.155 mA
is only about 0.70 V, so the simulated minimum (benches/blocks/demux_cell.sp) is 0.31 V at slow (0.35 V
while the latch conducts), below the contract's 0.4 V: OPEN, see the notes. Clock pairs 0.72 to 1.10 V;
tail NMOS Vds 0.72 to 0.88 V.
Wire loads: CWA*/CWB* 10 fF each = 100 um of Metal2/3 per output side to the next demux or cml2cmos.
Port order: d_p d_n ck_p ck_n a_p a_n b_p b_n ib vcc vss.} -900 -1300 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -100 0 0 {name=p1 lab=d_p}
C {iopin.sym} -1000 -80 0 0 {name=p2 lab=d_n}
C {iopin.sym} -1000 -60 0 0 {name=p3 lab=ck_p}
C {iopin.sym} -1000 -40 0 0 {name=p4 lab=ck_n}
C {iopin.sym} -1000 -20 0 0 {name=p5 lab=a_p}
C {iopin.sym} -1000 0 0 0 {name=p6 lab=a_n}
C {iopin.sym} -1000 20 0 0 {name=p7 lab=b_p}
C {iopin.sym} -1000 40 0 0 {name=p8 lab=b_n}
C {iopin.sym} -1000 60 0 0 {name=p9 lab=ib}
C {iopin.sym} -1000 80 0 0 {name=p10 lab=vcc}
C {iopin.sym} -1000 100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=MD model=sg13_lv_nmos w=2u l=1u ng=1 m=4 spiceprefix=X}
C {lab_pin.sym} -380 570 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -420 600 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -380 630 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -380 600 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RA11 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=la1 lab=vcc}
C {lab_pin.sym} 0 30 0 0 {name=la2 lab=a1_p}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RA12 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=la3 lab=vcc}
C {lab_pin.sym} 100 30 0 0 {name=la4 lab=a1_n}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QA1D1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 170 0 0 {name=la5 lab=a1_n}
C {lab_pin.sym} 180 200 0 0 {name=la6 lab=d_p}
C {lab_pin.sym} 220 230 0 0 {name=la7 lab=a1d}
C {lab_pin.sym} 220 200 0 0 {name=la8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QA1D2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 0 {name=la9 lab=a1_p}
C {lab_pin.sym} 380 200 0 0 {name=la10 lab=d_n}
C {lab_pin.sym} 420 230 0 0 {name=la11 lab=a1d}
C {lab_pin.sym} 420 200 0 0 {name=la12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QA1L1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 0 {name=la13 lab=a1_n}
C {lab_pin.sym} 580 200 0 0 {name=la14 lab=a1_p}
C {lab_pin.sym} 620 230 0 0 {name=la15 lab=a1l}
C {lab_pin.sym} 620 200 0 0 {name=la16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=QA1L2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 170 0 0 {name=la17 lab=a1_p}
C {lab_pin.sym} 780 200 0 0 {name=la18 lab=a1_n}
C {lab_pin.sym} 820 230 0 0 {name=la19 lab=a1l}
C {lab_pin.sym} 820 200 0 0 {name=la20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=QA1C1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 370 0 0 {name=la21 lab=a1d}
C {lab_pin.sym} 280 400 0 0 {name=la22 lab=ck_n}
C {lab_pin.sym} 320 430 0 0 {name=la23 lab=a1t}
C {lab_pin.sym} 320 400 0 0 {name=la24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 400 0 0 {name=QA1C2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 370 0 0 {name=la25 lab=a1l}
C {lab_pin.sym} 680 400 0 0 {name=la26 lab=ck_p}
C {lab_pin.sym} 720 430 0 0 {name=la27 lab=a1t}
C {lab_pin.sym} 720 400 0 0 {name=la28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MTA1 model=sg13_lv_nmos w=2u l=1u ng=1 m=6 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=la29 lab=a1t}
C {lab_pin.sym} 480 600 0 0 {name=la30 lab=ib}
C {lab_pin.sym} 520 630 0 0 {name=la31 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=la32 lab=vss}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RA21 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=lb1 lab=vcc}
C {lab_pin.sym} 0 830 0 0 {name=lb2 lab=a_p}
C {sg13g2_pr/rppd.sym} 100 800 0 0 {name=RA22 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 770 0 0 {name=lb3 lab=vcc}
C {lab_pin.sym} 100 830 0 0 {name=lb4 lab=a_n}
C {sg13g2_pr/npn13G2.sym} 200 1000 0 0 {name=QA2D1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 970 0 0 {name=lb5 lab=a_n}
C {lab_pin.sym} 180 1000 0 0 {name=lb6 lab=a1_p}
C {lab_pin.sym} 220 1030 0 0 {name=lb7 lab=a2d}
C {lab_pin.sym} 220 1000 0 0 {name=lb8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1000 0 0 {name=QA2D2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 970 0 0 {name=lb9 lab=a_p}
C {lab_pin.sym} 380 1000 0 0 {name=lb10 lab=a1_n}
C {lab_pin.sym} 420 1030 0 0 {name=lb11 lab=a2d}
C {lab_pin.sym} 420 1000 0 0 {name=lb12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1000 0 0 {name=QA2L1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 970 0 0 {name=lb13 lab=a_n}
C {lab_pin.sym} 580 1000 0 0 {name=lb14 lab=a_p}
C {lab_pin.sym} 620 1030 0 0 {name=lb15 lab=a2l}
C {lab_pin.sym} 620 1000 0 0 {name=lb16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1000 0 0 {name=QA2L2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 970 0 0 {name=lb17 lab=a_p}
C {lab_pin.sym} 780 1000 0 0 {name=lb18 lab=a_n}
C {lab_pin.sym} 820 1030 0 0 {name=lb19 lab=a2l}
C {lab_pin.sym} 820 1000 0 0 {name=lb20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1200 0 0 {name=QA2C1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1170 0 0 {name=lb21 lab=a2d}
C {lab_pin.sym} 280 1200 0 0 {name=lb22 lab=ck_p}
C {lab_pin.sym} 320 1230 0 0 {name=lb23 lab=a2t}
C {lab_pin.sym} 320 1200 0 0 {name=lb24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 1200 0 0 {name=QA2C2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 1170 0 0 {name=lb25 lab=a2l}
C {lab_pin.sym} 680 1200 0 0 {name=lb26 lab=ck_n}
C {lab_pin.sym} 720 1230 0 0 {name=lb27 lab=a2t}
C {lab_pin.sym} 720 1200 0 0 {name=lb28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MTA2 model=sg13_lv_nmos w=2u l=1u ng=1 m=6 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=lb29 lab=a2t}
C {lab_pin.sym} 480 1400 0 0 {name=lb30 lab=ib}
C {lab_pin.sym} 520 1430 0 0 {name=lb31 lab=vss}
C {lab_pin.sym} 520 1400 0 0 {name=lb32 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=RB11 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 0 {name=lc1 lab=vcc}
C {lab_pin.sym} 0 1630 0 0 {name=lc2 lab=b1_p}
C {sg13g2_pr/rppd.sym} 100 1600 0 0 {name=RB12 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1570 0 0 {name=lc3 lab=vcc}
C {lab_pin.sym} 100 1630 0 0 {name=lc4 lab=b1_n}
C {sg13g2_pr/npn13G2.sym} 200 1800 0 0 {name=QB1D1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1770 0 0 {name=lc5 lab=b1_n}
C {lab_pin.sym} 180 1800 0 0 {name=lc6 lab=d_p}
C {lab_pin.sym} 220 1830 0 0 {name=lc7 lab=b1d}
C {lab_pin.sym} 220 1800 0 0 {name=lc8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 1800 0 0 {name=QB1D2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1770 0 0 {name=lc9 lab=b1_p}
C {lab_pin.sym} 380 1800 0 0 {name=lc10 lab=d_n}
C {lab_pin.sym} 420 1830 0 0 {name=lc11 lab=b1d}
C {lab_pin.sym} 420 1800 0 0 {name=lc12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1800 0 0 {name=QB1L1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1770 0 0 {name=lc13 lab=b1_n}
C {lab_pin.sym} 580 1800 0 0 {name=lc14 lab=b1_p}
C {lab_pin.sym} 620 1830 0 0 {name=lc15 lab=b1l}
C {lab_pin.sym} 620 1800 0 0 {name=lc16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 1800 0 0 {name=QB1L2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1770 0 0 {name=lc17 lab=b1_p}
C {lab_pin.sym} 780 1800 0 0 {name=lc18 lab=b1_n}
C {lab_pin.sym} 820 1830 0 0 {name=lc19 lab=b1l}
C {lab_pin.sym} 820 1800 0 0 {name=lc20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 2000 0 0 {name=QB1C1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1970 0 0 {name=lc21 lab=b1d}
C {lab_pin.sym} 280 2000 0 0 {name=lc22 lab=ck_p}
C {lab_pin.sym} 320 2030 0 0 {name=lc23 lab=b1t}
C {lab_pin.sym} 320 2000 0 0 {name=lc24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 2000 0 0 {name=QB1C2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 1970 0 0 {name=lc25 lab=b1l}
C {lab_pin.sym} 680 2000 0 0 {name=lc26 lab=ck_n}
C {lab_pin.sym} 720 2030 0 0 {name=lc27 lab=b1t}
C {lab_pin.sym} 720 2000 0 0 {name=lc28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2200 0 0 {name=MTB1 model=sg13_lv_nmos w=2u l=1u ng=1 m=6 spiceprefix=X}
C {lab_pin.sym} 520 2170 0 0 {name=lc29 lab=b1t}
C {lab_pin.sym} 480 2200 0 0 {name=lc30 lab=ib}
C {lab_pin.sym} 520 2230 0 0 {name=lc31 lab=vss}
C {lab_pin.sym} 520 2200 0 0 {name=lc32 lab=vss}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RB21 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=ld1 lab=vcc}
C {lab_pin.sym} 0 2430 0 0 {name=ld2 lab=b2_p}
C {sg13g2_pr/rppd.sym} 100 2400 0 0 {name=RB22 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2370 0 0 {name=ld3 lab=vcc}
C {lab_pin.sym} 100 2430 0 0 {name=ld4 lab=b2_n}
C {sg13g2_pr/npn13G2.sym} 200 2600 0 0 {name=QB2D1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 2570 0 0 {name=ld5 lab=b2_n}
C {lab_pin.sym} 180 2600 0 0 {name=ld6 lab=b1_p}
C {lab_pin.sym} 220 2630 0 0 {name=ld7 lab=b2d}
C {lab_pin.sym} 220 2600 0 0 {name=ld8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 2600 0 0 {name=QB2D2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 2570 0 0 {name=ld9 lab=b2_p}
C {lab_pin.sym} 380 2600 0 0 {name=ld10 lab=b1_n}
C {lab_pin.sym} 420 2630 0 0 {name=ld11 lab=b2d}
C {lab_pin.sym} 420 2600 0 0 {name=ld12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 2600 0 0 {name=QB2L1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 2570 0 0 {name=ld13 lab=b2_n}
C {lab_pin.sym} 580 2600 0 0 {name=ld14 lab=b2_p}
C {lab_pin.sym} 620 2630 0 0 {name=ld15 lab=b2l}
C {lab_pin.sym} 620 2600 0 0 {name=ld16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 2600 0 0 {name=QB2L2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 2570 0 0 {name=ld17 lab=b2_p}
C {lab_pin.sym} 780 2600 0 0 {name=ld18 lab=b2_n}
C {lab_pin.sym} 820 2630 0 0 {name=ld19 lab=b2l}
C {lab_pin.sym} 820 2600 0 0 {name=ld20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 2800 0 0 {name=QB2C1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 2770 0 0 {name=ld21 lab=b2d}
C {lab_pin.sym} 280 2800 0 0 {name=ld22 lab=ck_n}
C {lab_pin.sym} 320 2830 0 0 {name=ld23 lab=b2t}
C {lab_pin.sym} 320 2800 0 0 {name=ld24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 2800 0 0 {name=QB2C2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 2770 0 0 {name=ld25 lab=b2l}
C {lab_pin.sym} 680 2800 0 0 {name=ld26 lab=ck_p}
C {lab_pin.sym} 720 2830 0 0 {name=ld27 lab=b2t}
C {lab_pin.sym} 720 2800 0 0 {name=ld28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3000 0 0 {name=MTB2 model=sg13_lv_nmos w=2u l=1u ng=1 m=6 spiceprefix=X}
C {lab_pin.sym} 520 2970 0 0 {name=ld29 lab=b2t}
C {lab_pin.sym} 480 3000 0 0 {name=ld30 lab=ib}
C {lab_pin.sym} 520 3030 0 0 {name=ld31 lab=vss}
C {lab_pin.sym} 520 3000 0 0 {name=ld32 lab=vss}
C {sg13g2_pr/rppd.sym} 0 3200 0 0 {name=RB31 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3170 0 0 {name=le1 lab=vcc}
C {lab_pin.sym} 0 3230 0 0 {name=le2 lab=b_p}
C {sg13g2_pr/rppd.sym} 100 3200 0 0 {name=RB32 w=1e-6 l=5.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 3170 0 0 {name=le3 lab=vcc}
C {lab_pin.sym} 100 3230 0 0 {name=le4 lab=b_n}
C {sg13g2_pr/npn13G2.sym} 200 3400 0 0 {name=QB3D1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 3370 0 0 {name=le5 lab=b_n}
C {lab_pin.sym} 180 3400 0 0 {name=le6 lab=b2_p}
C {lab_pin.sym} 220 3430 0 0 {name=le7 lab=b3d}
C {lab_pin.sym} 220 3400 0 0 {name=le8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 3400 0 0 {name=QB3D2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 3370 0 0 {name=le9 lab=b_p}
C {lab_pin.sym} 380 3400 0 0 {name=le10 lab=b2_n}
C {lab_pin.sym} 420 3430 0 0 {name=le11 lab=b3d}
C {lab_pin.sym} 420 3400 0 0 {name=le12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 3400 0 0 {name=QB3L1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 3370 0 0 {name=le13 lab=b_n}
C {lab_pin.sym} 580 3400 0 0 {name=le14 lab=b_p}
C {lab_pin.sym} 620 3430 0 0 {name=le15 lab=b3l}
C {lab_pin.sym} 620 3400 0 0 {name=le16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 3400 0 0 {name=QB3L2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 3370 0 0 {name=le17 lab=b_p}
C {lab_pin.sym} 780 3400 0 0 {name=le18 lab=b_n}
C {lab_pin.sym} 820 3430 0 0 {name=le19 lab=b3l}
C {lab_pin.sym} 820 3400 0 0 {name=le20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 3600 0 0 {name=QB3C1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 3570 0 0 {name=le21 lab=b3d}
C {lab_pin.sym} 280 3600 0 0 {name=le22 lab=ck_p}
C {lab_pin.sym} 320 3630 0 0 {name=le23 lab=b3t}
C {lab_pin.sym} 320 3600 0 0 {name=le24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 3600 0 0 {name=QB3C2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 3570 0 0 {name=le25 lab=b3l}
C {lab_pin.sym} 680 3600 0 0 {name=le26 lab=ck_n}
C {lab_pin.sym} 720 3630 0 0 {name=le27 lab=b3t}
C {lab_pin.sym} 720 3600 0 0 {name=le28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3800 0 0 {name=MTB3 model=sg13_lv_nmos w=2u l=1u ng=1 m=6 spiceprefix=X}
C {lab_pin.sym} 520 3770 0 0 {name=le29 lab=b3t}
C {lab_pin.sym} 480 3800 0 0 {name=le30 lab=ib}
C {lab_pin.sym} 520 3830 0 0 {name=le31 lab=vss}
C {lab_pin.sym} 520 3800 0 0 {name=le32 lab=vss}
C {capa.sym} 1200 0 0 0 {name=CWA1 m=1 value=10f footprint=1206 device="wire 100 um"}
C {lab_pin.sym} 1200 -30 0 0 {name=lf1 lab=a_p}
C {lab_pin.sym} 1200 30 0 0 {name=lf2 lab=vss}
C {capa.sym} 1300 0 0 0 {name=CWA2 m=1 value=10f footprint=1206 device="wire 100 um"}
C {lab_pin.sym} 1300 -30 0 0 {name=lf3 lab=a_n}
C {lab_pin.sym} 1300 30 0 0 {name=lf4 lab=vss}
C {capa.sym} 1400 0 0 0 {name=CWB1 m=1 value=10f footprint=1206 device="wire 100 um"}
C {lab_pin.sym} 1400 -30 0 0 {name=lf5 lab=b_p}
C {lab_pin.sym} 1400 30 0 0 {name=lf6 lab=vss}
C {capa.sym} 1500 0 0 0 {name=CWB2 m=1 value=10f footprint=1206 device="wire 100 um"}
C {lab_pin.sym} 1500 -30 0 0 {name=lf7 lab=b_n}
C {lab_pin.sym} 1500 30 0 0 {name=lf8 lab=vss}
