v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac: signed 7-bit slicer trim (-64..+63) plus unsigned 6-bit error-slicer level, current sinks
into the latch's io_p/io_n, which the latch steers into its tracking pair's emitters while it tracks
(cml_latch): the input-referred threshold is I x RE (RE = 150 ohm, +-10 % over corners).
Unit: lv NMOS 2u/2u at 5.88 uA (iref_in 100 uA into MREF, 17 units). The trim sinks MS0..MS5, MSX are
2.25u/2u, 9/8 of a unit (6.7 uA): trim LSB 2 of them, 13.4 uA at tt (855 uA at code -64, trim_lsb:
trim_ion_ua_codem64), 2.01 mV a code at tt and 2.07 at slow with the latch held transparent
(`tools/rundeck.sh benches/blocks/trim_lsb.sp C`, 2026-12-20, schematic; 1.94 at fast). With the
5 GHz clock running the trim current enters only while the latch tracks: the clocked step is D_e 1.33 /
1.20, E_e 1.20 / 0.93, S 1.54 / 1.29 mV a code at tt 0 C (the offset bench's per-position figures,
samples 1 / 2: `signoff sim signoff/crestrx.toml offset --corner tt --samples 2 -j 1 --at temp=0`,
2026-12-20, schematic); slow 0 C: D_e 1.39 / 1.30, E_e 1.23 / 0.98, S 1.57 / 1.37
(`signoff sim signoff/crestrx.toml offset --corner slow --samples 2 -j 1`, its 0 C runs; at 100 C
sample 1: 1.39, 1.30, 1.52).
Why 7 bits and 9/8 of a unit: the clocked untrimmed offsets of the kit's mismatch spread with sigma
11 to 12.5 mV (the review of 2026-12-20), and +-4 sigma (50 mV, 55 with margin) is asked at the
smallest clocked step of any position. The 6-bit DAC's +31 codes reached 24.5 to 38 mV. 7 bits of the
6-bit step: 63 x 0.79 mV (E_e's smallest clocked step in the review) = 50 mV, short; 9/8 of it: 56 mV
at that step, and +58 / -59 mV at the smallest step measured on this DAC (E_e, 0.925 mV, tt sample 2).
The largest clocked step grows with it (S 1.29 to 1.57 mV, against the review's 1.30): the residual
after trim is about half the latch's memory band plus part of a step, 1.83 to 3.99 mV in those five
runs (offset_trimmed, offset_trimmed_slow: at most 6 mV). docs/calibration.md (trim range), docs/notes/trim_dac-range-shortfall.md.
Trim (two's complement, code6 the sign): bit k (k=0..5, 2^(k+1) sinks MSk) goes through MAk to node x
when code_k = 1 and through MBk to node y when code_k = 0; the extra LSB MSX (2 sinks) goes to y when
code6 = 1. x reaches io_p through MCP (gate = NOT code6), y reaches io_n through MCN (gate = code6),
lv NMOS 20u/0.13u ng=4 (10u ng=2 for the 6-bit DAC's 376 uA). code >= 0: io_p sinks code x LSB
(threshold up); code < 0: io_n sinks (NOT code + 1) = |code| LSB. The node whose switch is off falls
to vss and its sinks carry no current. Switch widths scale with their bit's current: MA5/MB5 (64 sinks,
425 uA) 12u ng=2.
Lev (unsigned): bit k = 5 x 2^k units (MLk, 2u/2u) through MLSk straight onto io_p: lev LSB = 5 units =
29.4 uA, 4.6 mV in track mode (trim_lsb: 4.47 tt, 4.60 slow, 4.32 fast, fits over the codes that converged); code 63 = 1.85 mA, 287 mV at slow. The latch's
threshold is linear in this current (no tail limit), so lev is linear past the 200 mV data level
(trim_lsb: lev_code_at_200mv 44 at slow); switch widths scale with their bit's current.
Largest currents (trim_lsb's operating-point cases, read where q_p = q_n, latch tracking):
tt, trim +63 with lev 48 (lev_code_at_200mv at tt and fast): 2.27 mA into io_p, threshold 339 mV,
 output common mode vcc - 0.40 V while tracking; Vce Q1 0.55 (the lowest: its base is the higher),
 Q2 0.88, Q5 0.60, Q9 0.56, Q11 0.68 V; the DAC's x 0.46 V, its largest sink's drain 0.39 V (Vds of
 a 2.25u/2u sink at 6.7 uA, saturated); trim +63 with lev 63 (2.71 mA): Q1 0.47 V, common mode
 vcc - 0.45 V; trim -64 with lev 63: Q1 0.59 V; trim -64 alone: y 0.47 V, sink drain 0.40 V.
fast, the same cases: Q1 0.57 / 0.49 / 0.61 V, common mode vcc - 0.38 / -0.43 / -0.44 V, the
 sink drain 0.49 V. slow: no operating point for these cases (docs/notes/trim_dac-range-shortfall.md);
 trim -64 alone: Q9 0.57, Q11 0.63 V, sink drain 0.31 V, 828 uA (no compression).
 (`tools/rundeck.sh benches/blocks/trim_lsb.sp C`, op_*_caseN, 2026-12-20, schematic.)
The io nodes sit at a clock level minus one Vbe (0.5..0.95 V over corners): every device here is
lv (|Vds| <= vdd), no hv cascode. The DAC's drain capacitance does not load the latch outputs.
No wire load in the cell: in dfe_half it is drawn (layout/dfe_half.tcl: the extraction gives its
wires); elsewhere the level above adds 3 fF on io_p/io_n (30 um to the latch, spice/slicers.sp).
Supply: 100 uA in iref_in plus the sink currents (from vcc through the latch's steering pairs).} -600 -1500 0 0 0.25 0.25 {}
C {iopin.sym} -800 -300 0 0 {name=p1 lab=code0}
C {iopin.sym} -800 -280 0 0 {name=p2 lab=code1}
C {iopin.sym} -800 -260 0 0 {name=p3 lab=code2}
C {iopin.sym} -800 -240 0 0 {name=p4 lab=code3}
C {iopin.sym} -800 -220 0 0 {name=p5 lab=code4}
C {iopin.sym} -800 -200 0 0 {name=p6 lab=code5}
C {iopin.sym} -800 -190 0 0 {name=p18 lab=code6}
C {iopin.sym} -800 -180 0 0 {name=p7 lab=lev0}
C {iopin.sym} -800 -160 0 0 {name=p8 lab=lev1}
C {iopin.sym} -800 -140 0 0 {name=p9 lab=lev2}
C {iopin.sym} -800 -120 0 0 {name=p10 lab=lev3}
C {iopin.sym} -800 -100 0 0 {name=p11 lab=lev4}
C {iopin.sym} -800 -80 0 0 {name=p12 lab=lev5}
C {iopin.sym} -800 -60 0 0 {name=p13 lab=iref_in}
C {iopin.sym} -800 -40 0 0 {name=p14 lab=io_p}
C {iopin.sym} -800 -20 0 0 {name=p15 lab=io_n}
C {iopin.sym} -800 0 0 0 {name=p16 lab=vdd}
C {iopin.sym} -800 20 0 0 {name=p17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MREF l=2u w=2u ng=1 m=17 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=lr1 lab=iref_in}
C {lab_pin.sym} -420 200 0 0 {name=lr2 lab=iref_in}
C {lab_pin.sym} -380 230 0 0 {name=lr3 lab=vss}
C {lab_pin.sym} -380 200 0 0 {name=lr4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS0 l=2u w=2.25u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=ls0d lab=s0}
C {lab_pin.sym} -20 200 0 0 {name=ls0g lab=iref_in}
C {lab_pin.sym} 20 230 0 0 {name=ls0s lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=ls0b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=la0d lab=x}
C {lab_pin.sym} -20 0 0 0 {name=la0g lab=code0}
C {lab_pin.sym} 20 30 0 0 {name=la0s lab=s0}
C {lab_pin.sym} 20 0 0 0 {name=la0b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=lb0d lab=y}
C {lab_pin.sym} -20 -200 0 0 {name=lb0g lab=cb0}
C {lab_pin.sym} 20 -170 0 0 {name=lb0s lab=s0}
C {lab_pin.sym} 20 -200 0 0 {name=lb0b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=lp0d lab=cb0}
C {lab_pin.sym} -20 -400 0 0 {name=lp0g lab=code0}
C {lab_pin.sym} 20 -430 0 0 {name=lp0s lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=lp0b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=ln0d lab=cb0}
C {lab_pin.sym} -20 -600 0 0 {name=ln0g lab=code0}
C {lab_pin.sym} 20 -570 0 0 {name=ln0s lab=vss}
C {lab_pin.sym} 20 -600 0 0 {name=ln0b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MS1 l=2u w=2.25u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=ls1d lab=s1}
C {lab_pin.sym} 280 200 0 0 {name=ls1g lab=iref_in}
C {lab_pin.sym} 320 230 0 0 {name=ls1s lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=ls1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=la1d lab=x}
C {lab_pin.sym} 280 0 0 0 {name=la1g lab=code1}
C {lab_pin.sym} 320 30 0 0 {name=la1s lab=s1}
C {lab_pin.sym} 320 0 0 0 {name=la1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=lb1d lab=y}
C {lab_pin.sym} 280 -200 0 0 {name=lb1g lab=cb1}
C {lab_pin.sym} 320 -170 0 0 {name=lb1s lab=s1}
C {lab_pin.sym} 320 -200 0 0 {name=lb1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -370 0 0 {name=lp1d lab=cb1}
C {lab_pin.sym} 280 -400 0 0 {name=lp1g lab=code1}
C {lab_pin.sym} 320 -430 0 0 {name=lp1s lab=vdd}
C {lab_pin.sym} 320 -400 0 0 {name=lp1b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=ln1d lab=cb1}
C {lab_pin.sym} 280 -600 0 0 {name=ln1g lab=code1}
C {lab_pin.sym} 320 -570 0 0 {name=ln1s lab=vss}
C {lab_pin.sym} 320 -600 0 0 {name=ln1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MS2 l=2u w=2.25u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=ls2d lab=s2}
C {lab_pin.sym} 580 200 0 0 {name=ls2g lab=iref_in}
C {lab_pin.sym} 620 230 0 0 {name=ls2s lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=ls2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=la2d lab=x}
C {lab_pin.sym} 580 0 0 0 {name=la2g lab=code2}
C {lab_pin.sym} 620 30 0 0 {name=la2s lab=s2}
C {lab_pin.sym} 620 0 0 0 {name=la2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=lb2d lab=y}
C {lab_pin.sym} 580 -200 0 0 {name=lb2g lab=cb2}
C {lab_pin.sym} 620 -170 0 0 {name=lb2s lab=s2}
C {lab_pin.sym} 620 -200 0 0 {name=lb2b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=lp2d lab=cb2}
C {lab_pin.sym} 580 -400 0 0 {name=lp2g lab=code2}
C {lab_pin.sym} 620 -430 0 0 {name=lp2s lab=vdd}
C {lab_pin.sym} 620 -400 0 0 {name=lp2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=ln2d lab=cb2}
C {lab_pin.sym} 580 -600 0 0 {name=ln2g lab=code2}
C {lab_pin.sym} 620 -570 0 0 {name=ln2s lab=vss}
C {lab_pin.sym} 620 -600 0 0 {name=ln2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MS3 l=2u w=2.25u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=ls3d lab=s3}
C {lab_pin.sym} 880 200 0 0 {name=ls3g lab=iref_in}
C {lab_pin.sym} 920 230 0 0 {name=ls3s lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=ls3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MA3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=la3d lab=x}
C {lab_pin.sym} 880 0 0 0 {name=la3g lab=code3}
C {lab_pin.sym} 920 30 0 0 {name=la3s lab=s3}
C {lab_pin.sym} 920 0 0 0 {name=la3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MB3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=lb3d lab=y}
C {lab_pin.sym} 880 -200 0 0 {name=lb3g lab=cb3}
C {lab_pin.sym} 920 -170 0 0 {name=lb3s lab=s3}
C {lab_pin.sym} 920 -200 0 0 {name=lb3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -370 0 0 {name=lp3d lab=cb3}
C {lab_pin.sym} 880 -400 0 0 {name=lp3g lab=code3}
C {lab_pin.sym} 920 -430 0 0 {name=lp3s lab=vdd}
C {lab_pin.sym} 920 -400 0 0 {name=lp3b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=ln3d lab=cb3}
C {lab_pin.sym} 880 -600 0 0 {name=ln3g lab=code3}
C {lab_pin.sym} 920 -570 0 0 {name=ln3s lab=vss}
C {lab_pin.sym} 920 -600 0 0 {name=ln3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MS4 l=2u w=2.25u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=ls4d lab=s4}
C {lab_pin.sym} 1180 200 0 0 {name=ls4g lab=iref_in}
C {lab_pin.sym} 1220 230 0 0 {name=ls4s lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=ls4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MA4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=la4d lab=x}
C {lab_pin.sym} 1180 0 0 0 {name=la4g lab=code4}
C {lab_pin.sym} 1220 30 0 0 {name=la4s lab=s4}
C {lab_pin.sym} 1220 0 0 0 {name=la4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MB4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=lb4d lab=y}
C {lab_pin.sym} 1180 -200 0 0 {name=lb4g lab=cb4}
C {lab_pin.sym} 1220 -170 0 0 {name=lb4s lab=s4}
C {lab_pin.sym} 1220 -200 0 0 {name=lb4b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=lp4d lab=cb4}
C {lab_pin.sym} 1180 -400 0 0 {name=lp4g lab=code4}
C {lab_pin.sym} 1220 -430 0 0 {name=lp4s lab=vdd}
C {lab_pin.sym} 1220 -400 0 0 {name=lp4b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=ln4d lab=cb4}
C {lab_pin.sym} 1180 -600 0 0 {name=ln4g lab=code4}
C {lab_pin.sym} 1220 -570 0 0 {name=ln4s lab=vss}
C {lab_pin.sym} 1220 -600 0 0 {name=ln4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=MS5 l=2u w=2.25u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=ls5d lab=s5}
C {lab_pin.sym} 2680 200 0 0 {name=ls5g lab=iref_in}
C {lab_pin.sym} 2720 230 0 0 {name=ls5s lab=vss}
C {lab_pin.sym} 2720 200 0 0 {name=ls5b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MA5 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=la5d lab=x}
C {lab_pin.sym} 2680 0 0 0 {name=la5g lab=code5}
C {lab_pin.sym} 2720 30 0 0 {name=la5s lab=s5}
C {lab_pin.sym} 2720 0 0 0 {name=la5b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -200 0 0 {name=MB5 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 0 {name=lb5d lab=y}
C {lab_pin.sym} 2680 -200 0 0 {name=lb5g lab=cb5}
C {lab_pin.sym} 2720 -170 0 0 {name=lb5s lab=s5}
C {lab_pin.sym} 2720 -200 0 0 {name=lb5b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -370 0 0 {name=lp5d lab=cb5}
C {lab_pin.sym} 2680 -400 0 0 {name=lp5g lab=code5}
C {lab_pin.sym} 2720 -430 0 0 {name=lp5s lab=vdd}
C {lab_pin.sym} 2720 -400 0 0 {name=lp5b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -600 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -630 0 0 {name=ln5d lab=cb5}
C {lab_pin.sym} 2680 -600 0 0 {name=ln5g lab=code5}
C {lab_pin.sym} 2720 -570 0 0 {name=ln5s lab=vss}
C {lab_pin.sym} 2720 -600 0 0 {name=ln5b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MSX l=2u w=2.25u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=lsxd lab=sx}
C {lab_pin.sym} 1480 200 0 0 {name=lsxg lab=iref_in}
C {lab_pin.sym} 1520 230 0 0 {name=lsxs lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=lsxb lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MX l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=lxd lab=y}
C {lab_pin.sym} 1480 -200 0 0 {name=lxg lab=code6}
C {lab_pin.sym} 1520 -170 0 0 {name=lxs lab=sx}
C {lab_pin.sym} 1520 -200 0 0 {name=lxb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MIP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -370 0 0 {name=lp6d lab=sb}
C {lab_pin.sym} 1480 -400 0 0 {name=lp6g lab=code6}
C {lab_pin.sym} 1520 -430 0 0 {name=lp6s lab=vdd}
C {lab_pin.sym} 1520 -400 0 0 {name=lp6b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=MIN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=ln6d lab=sb}
C {lab_pin.sym} 1480 -600 0 0 {name=ln6g lab=code6}
C {lab_pin.sym} 1520 -570 0 0 {name=ln6s lab=vss}
C {lab_pin.sym} 1520 -600 0 0 {name=ln6b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=ML0 l=2u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=lm0d lab=l0}
C {lab_pin.sym} -20 700 0 0 {name=lm0g lab=iref_in}
C {lab_pin.sym} 20 730 0 0 {name=lm0s lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=lm0b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MLS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=lk0d lab=io_p}
C {lab_pin.sym} -20 500 0 0 {name=lk0g lab=lev0}
C {lab_pin.sym} 20 530 0 0 {name=lk0s lab=l0}
C {lab_pin.sym} 20 500 0 0 {name=lk0b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=ML1 l=2u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=lm1d lab=l1}
C {lab_pin.sym} 280 700 0 0 {name=lm1g lab=iref_in}
C {lab_pin.sym} 320 730 0 0 {name=lm1s lab=vss}
C {lab_pin.sym} 320 700 0 0 {name=lm1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=MLS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=lk1d lab=io_p}
C {lab_pin.sym} 280 500 0 0 {name=lk1g lab=lev1}
C {lab_pin.sym} 320 530 0 0 {name=lk1s lab=l1}
C {lab_pin.sym} 320 500 0 0 {name=lk1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=ML2 l=2u w=2u ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=lm2d lab=l2}
C {lab_pin.sym} 580 700 0 0 {name=lm2g lab=iref_in}
C {lab_pin.sym} 620 730 0 0 {name=lm2s lab=vss}
C {lab_pin.sym} 620 700 0 0 {name=lm2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MLS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=lk2d lab=io_p}
C {lab_pin.sym} 580 500 0 0 {name=lk2g lab=lev2}
C {lab_pin.sym} 620 530 0 0 {name=lk2s lab=l2}
C {lab_pin.sym} 620 500 0 0 {name=lk2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=ML3 l=2u w=2u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=lm3d lab=l3}
C {lab_pin.sym} 880 700 0 0 {name=lm3g lab=iref_in}
C {lab_pin.sym} 920 730 0 0 {name=lm3s lab=vss}
C {lab_pin.sym} 920 700 0 0 {name=lm3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=MLS3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=lk3d lab=io_p}
C {lab_pin.sym} 880 500 0 0 {name=lk3g lab=lev3}
C {lab_pin.sym} 920 530 0 0 {name=lk3s lab=l3}
C {lab_pin.sym} 920 500 0 0 {name=lk3b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=ML4 l=2u w=2u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=lm4d lab=l4}
C {lab_pin.sym} 1180 700 0 0 {name=lm4g lab=iref_in}
C {lab_pin.sym} 1220 730 0 0 {name=lm4s lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=lm4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MLS4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=lk4d lab=io_p}
C {lab_pin.sym} 1180 500 0 0 {name=lk4g lab=lev4}
C {lab_pin.sym} 1220 530 0 0 {name=lk4s lab=l4}
C {lab_pin.sym} 1220 500 0 0 {name=lk4b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=ML5 l=2u w=2u ng=1 m=160 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=lm5d lab=l5}
C {lab_pin.sym} 1480 700 0 0 {name=lm5g lab=iref_in}
C {lab_pin.sym} 1520 730 0 0 {name=lm5s lab=vss}
C {lab_pin.sym} 1520 700 0 0 {name=lm5b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MLS5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=lk5d lab=io_p}
C {lab_pin.sym} 1480 500 0 0 {name=lk5g lab=lev5}
C {lab_pin.sym} 1520 530 0 0 {name=lk5s lab=l5}
C {lab_pin.sym} 1520 500 0 0 {name=lk5b lab=vss}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MCP l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=lg1 lab=io_p}
C {lab_pin.sym} 1780 -200 0 0 {name=lg2 lab=sb}
C {lab_pin.sym} 1820 -170 0 0 {name=lg3 lab=x}
C {lab_pin.sym} 1820 -200 0 0 {name=lg4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=MCN l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=lg5 lab=io_n}
C {lab_pin.sym} 2080 -200 0 0 {name=lg6 lab=code6}
C {lab_pin.sym} 2120 -170 0 0 {name=lg7 lab=y}
C {lab_pin.sym} 2120 -200 0 0 {name=lg8 lab=vss}