v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lat_in1: one-input switch network in front of a regular slicer latch (D_e, D_o, E_e, E_o).
Series switches: lv PMOS MSP/MSN (W 6u L 0.13u ng=2, body vcc) a_p/a_n -> out_p/out_n, gate sa.
On: sa = vg (about vcc - 1.2 V), so Vgs = -0.8 .. -1.1 V over the 2.1 - 2.45 V signal range; off: sa = vcc.
sa is driven by two hv PMOS: MPU (vcc -> sa, gate gc) and MPD (sa -> vg, gate gcb), both with 0 / vcc
gates from the hv level shifter of cal (MLC1..MLC5, hv PMOS loads MLC3/MLC4 0.5u/0.4u),
so the switch has no static current and the rail only supplies gate charge.
Cal timing: the short comes late and goes at once (the spare's hand-over, make-before-break:
docs/notes/rotation-hand-over.md). gc's pull-down is a series pair of hv NMOS 6u/0.45u, MLC1 (gate cal)
over MLC5 (gate cald); cald is cal through two lv inverters MDP1/MDN1 and MDP2/MDN2 (1u / 0.5u, L 0.13u),
each output on a cap_cmim (CD1, CD2, 6.3 x 6.3 um, about 60 fF). gcb's pull-down MLC2 (hv NMOS 6u/0.45u)
takes calb straight, so on cal falling MLC1 opens and MLC2 flips the shifter back without the delay.
latin1_cal (benches/blocks/latin1_cal.sp, cal from 1 kohm, after cal rising / falling, tt / slow / fast):
series switches off (sa through 0.76 vcc) 1284 / 2128 / 831 ps and short on (sc) 1563 / 2541 / 1048 ps after
cal rises; short off 318 / 450 / 239 ps and series on 648 / 945 / 491 ps after it falls. The pull-downs
are 6u: at 2u the series pair with 1.2 V gates did not flip gc against MLC3 within 4 ns at tt, and a 6u
MLC2 brings sa through 1.9 V after cal falls from 799 to 648 ps tt (1342 to 821 slow; scratch runs of latin1_cal). Hand-over (benches/blocks/handover.py,
D_e = this cell + slicer_d, the selectors' real loads): tt / slow / fast, the first decision of the shorted D_e 1452 / 2256 /
1049 ps after cal rises, the last one ending 851 / 1055 / 649 ps after it falls; margins against the selectors
933 / 1550 / 660 ps taking S, 837 / 1419 / 480 ps giving it back; 0 wrong samples of 55 at data_sel e and tap_sel o.
Gate rail vg: divider R1/R2 (rhigh w=1u l=35u / l=38u, about 25 uA) from vcc, vg = 0.52 vcc, so
vcc - vg = 1.14 V slow (2.375) .. 1.20 V tt .. 1.26 V fast (2.625) (latin_sw); CG (cap_cmim 6 x 6 um,
about 55 fF) holds vg to vcc. rhigh because only the ratio matters (both resistors move together over corners) and rppd would
need about 400 squares for the same current. Every lv PMOS voltage (series and cal switches) stays within
1.32 V: gate to body (vcc) at most vcc - vg = 1.26 V, source and drain within 0.1 - 0.4 V of vcc.
Cal high: the series switches open (sa = vcc), MCP/MCN (hv PMOS 1u/0.4u, gate gc = 0) connect
out_p/out_n to cm, and the short MCS1/MCS2 (lv PMOS W 2u L 0.13u each, one each way round so that
out_p and out_n carry the same junctions) closes across them: the latch is auto-zeroed at cm with
its 5 GHz clock running. The short's gate sc is vg in cal and vcc otherwise, driven like sa by two
hv PMOS 1u/0.4u, MPUC (vcc -> sc, gate gcb) and MPDC (sc -> vg, gate gc); RSC (rhigh 0.5u x 385u,
about 1 Mohm, vcc -> sc) gives sc a DC path to vcc for the benches' partitioned starts (dfe_loop's
at tt found no operating point without it) and carries about 1 uA into vg in cal.
Short size: each decision kicks charge back into the latch input (the input pair's and the
neutralising dummies' Cbc), and with cal high only the short clears it before the next sampling
instant. az_sweep (benches/offset/az_sweep.py): cal_short_rdiff_ohm 698 tt, 729 tt at 100 C, 1030
slow, 486 fast (the hv PMOS 1u/0.4u short alone gave 3960 tt, 5760 slow, and with it the shorted
latch's decision alternated 0101... over about 19 trim codes at slow); with this short the kick left
at the next sampling instant is 0.2 mV slow, 0.1 tt at 100 C, 0.04 fast, and the decision alternates
only over 3 / 5 / 5 codes (cal_band_codes, slow / tt at 100 C / fast) around the clocked operating zero
(band centre 1.4 / 1.6 / 2.3 codes, 0.8 to 1.0 mV, above op_zero_code): the latch's own memory, which
toggles its operating decisions at the threshold as well (ramp_transitions_max 5 / 3 / 3). These codes
are of trim_dac at one unit a code, as az_sweep ran on 2026-12-20 (two units since: about half as many).
Switch size (latin_sw, 90 ohm source as dfe_sum, a transparent cml_latch as load): R_on 380 - 680 ohm tt over
vcc - 0.05 .. vcc - 0.3 V of signal (520 - 1060 slow, 280 - 450 fast); 14.4 fF added at the summer node
with the cal switches (14.3 slow, 14.7 fast; the hv 10 um switch pair of the earlier lat_in added 35 fF);
added delay 8.9 ps tt, 11.6 slow, 6.8 fast at the 50 % point, 14.5 / 23.0 / 9.6 ps at the 90 % point. 6 um: R_on x (latch input
5.2 - 6.7 fF, the cal switches and the wire) stays a few ps while the summer node, 88 ohm, sees a third
of the old switch load.
Wire loads: Cwp/Cwn 2 fF on out_p/out_n (20 um to the latch input next to it, 0.1 fF/um).
Supply: the divider (about 25 uA from vcc), no other static current (the delay inverters are static CMOS).} -800 -1600 0 0 0.25 0.25 {}
C {iopin.sym} -1000 -300 0 0 {name=p1 lab=a_p}
C {iopin.sym} -1000 -280 0 0 {name=p2 lab=a_n}
C {iopin.sym} -1000 -260 0 0 {name=p3 lab=cm}
C {iopin.sym} -1000 -240 0 0 {name=p4 lab=cal}
C {iopin.sym} -1000 -220 0 0 {name=p5 lab=out_p}
C {iopin.sym} -1000 -200 0 0 {name=p6 lab=out_n}
C {iopin.sym} -1000 -180 0 0 {name=p7 lab=vcc}
C {iopin.sym} -1000 -160 0 0 {name=p8 lab=vdd}
C {iopin.sym} -1000 -140 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MSP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=a_p}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=out_p}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=sa}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MSN l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=a_n}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=out_n}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=sa}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPU l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vcc}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=sa}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=gc}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=sa}
C {lab_pin.sym} 820 30 0 0 {name=l14 lab=vg}
C {lab_pin.sym} 780 0 0 0 {name=l15 lab=gcb}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vcc}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=R1 w=1e-6 l=35e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1000 30 0 0 {name=l18 lab=vg}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R2 w=1e-6 l=38e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=vg}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CG model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l21 lab=vg}
C {lab_pin.sym} 1400 30 0 0 {name=l22 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MCP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l23 lab=cm}
C {lab_pin.sym} 1620 30 0 0 {name=l24 lab=out_p}
C {lab_pin.sym} 1580 0 0 0 {name=l25 lab=gc}
C {lab_pin.sym} 1620 0 0 0 {name=l26 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MCN l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l27 lab=cm}
C {lab_pin.sym} 1820 30 0 0 {name=l28 lab=out_n}
C {lab_pin.sym} 1780 0 0 0 {name=l29 lab=gc}
C {lab_pin.sym} 1820 0 0 0 {name=l30 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MCS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l31 lab=out_p}
C {lab_pin.sym} 20 230 0 0 {name=l32 lab=out_n}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=sc}
C {lab_pin.sym} 20 200 0 0 {name=l34 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 220 230 0 0 {name=l36 lab=calb}
C {lab_pin.sym} 180 200 0 0 {name=l37 lab=cal}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l39 lab=calb}
C {lab_pin.sym} 420 230 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l41 lab=cal}
C {lab_pin.sym} 420 200 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MLC1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l43 lab=gc}
C {lab_pin.sym} 620 230 0 0 {name=l44 lab=gcs}
C {lab_pin.sym} 580 200 0 0 {name=l45 lab=cal}
C {lab_pin.sym} 620 200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MLC2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l47 lab=gcb}
C {lab_pin.sym} 820 230 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l49 lab=calb}
C {lab_pin.sym} 820 200 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 200 0 0 {name=MLC3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l51 lab=vcc}
C {lab_pin.sym} 1020 230 0 0 {name=l52 lab=gc}
C {lab_pin.sym} 980 200 0 0 {name=l53 lab=gcb}
C {lab_pin.sym} 1020 200 0 0 {name=l54 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MLC4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l55 lab=vcc}
C {lab_pin.sym} 1220 230 0 0 {name=l56 lab=gcb}
C {lab_pin.sym} 1180 200 0 0 {name=l57 lab=gc}
C {lab_pin.sym} 1220 200 0 0 {name=l58 lab=vcc}
C {capa.sym} 1400 200 0 0 {name=Cwp m=1 value=2f}
C {lab_pin.sym} 1400 170 0 0 {name=l59 lab=out_p}
C {lab_pin.sym} 1400 230 0 0 {name=l60 lab=vss}
C {capa.sym} 1600 200 0 0 {name=Cwn m=1 value=2f}
C {lab_pin.sym} 1600 170 0 0 {name=l61 lab=out_n}
C {lab_pin.sym} 1600 230 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MPUC l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=lc1 lab=vcc}
C {lab_pin.sym} 20 1030 0 0 {name=lc2 lab=sc}
C {lab_pin.sym} -20 1000 0 0 {name=lc3 lab=gcb}
C {lab_pin.sym} 20 1000 0 0 {name=lc4 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MPDC l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=lc5 lab=sc}
C {lab_pin.sym} 220 1030 0 0 {name=lc6 lab=vg}
C {lab_pin.sym} 180 1000 0 0 {name=lc7 lab=gc}
C {lab_pin.sym} 220 1000 0 0 {name=lc8 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MCS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=lc9 lab=out_n}
C {lab_pin.sym} 420 1030 0 0 {name=lc10 lab=out_p}
C {lab_pin.sym} 380 1000 0 0 {name=lc11 lab=sc}
C {lab_pin.sym} 420 1000 0 0 {name=lc12 lab=vcc}
C {sg13g2_pr/rhigh.sym} 600 1000 0 0 {name=RSC w=0.5e-6 l=385e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=lc13 lab=vcc}
C {lab_pin.sym} 600 1030 0 0 {name=lc14 lab=sc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MLC5 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=ld1 lab=gcs}
C {lab_pin.sym} 2020 230 0 0 {name=ld2 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=ld3 lab=cald}
C {lab_pin.sym} 2020 200 0 0 {name=ld4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MDP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=ld5 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=ld6 lab=cd1}
C {lab_pin.sym} -20 600 0 0 {name=ld7 lab=cal}
C {lab_pin.sym} 20 600 0 0 {name=ld8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MDN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=ld9 lab=cd1}
C {lab_pin.sym} 220 630 0 0 {name=ld10 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=ld11 lab=cal}
C {lab_pin.sym} 220 600 0 0 {name=ld12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CD1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=ld13 lab=cd1}
C {lab_pin.sym} 400 630 0 0 {name=ld14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MDP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=ld15 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=ld16 lab=cald}
C {lab_pin.sym} 580 600 0 0 {name=ld17 lab=cd1}
C {lab_pin.sym} 620 600 0 0 {name=ld18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MDN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=ld19 lab=cald}
C {lab_pin.sym} 820 630 0 0 {name=ld20 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=ld21 lab=cd1}
C {lab_pin.sym} 820 600 0 0 {name=ld22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CD2 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=ld23 lab=cald}
C {lab_pin.sym} 1000 630 0 0 {name=ld24 lab=vss}
