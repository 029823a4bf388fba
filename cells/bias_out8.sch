v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_out8: eight cascoded 100 uA PMOS current outputs from vdd, gates from bias_core.

Topology: output k is MPk (40 um / 0.5 um, ng 8, gate vbp, source vdd) under the cascode MPCk (same size,
gate vbpc), the same pair and sizes as bias_core's reference MP1/MPC1, so MPk runs at the reference's Vsd.
Each ok feeds a block's diode-connected NMOS ib pin at 0.4-0.75 V. Headroom: the pair needs about 0.35 V
(MPk about 0.25 V, MPCk about 0.1 V above its Vdsat) at 100 uA: saturated up to an output at 0.75 V
with vdd at 1.14 V (measured in bias_tb at slow: see its figures). Width 40 um keeps Vsg - Vth about
0.15 V and sigma(dVT) = 2.2 mV.um / sqrt(20 um2) = 0.5 mV, about 0.3 % of the current.
All lv PMOS, bodies at vdd; no node outside 0..vdd.

Wire loads: Cwo0..Cwo7 50 fF each (about 500 um from the bias block to the consuming block),
drawn to vdd because the cell has no vss pin (a wire's capacitance to any supply is the same load).} -700 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=vbp}
C {iopin.sym} -700 -580 0 0 {name=p2 lab=vbpc}
C {iopin.sym} -700 -560 0 0 {name=p3 lab=o0}
C {iopin.sym} -700 -540 0 0 {name=p4 lab=o1}
C {iopin.sym} -700 -520 0 0 {name=p5 lab=o2}
C {iopin.sym} -700 -500 0 0 {name=p6 lab=o3}
C {iopin.sym} -700 -480 0 0 {name=p7 lab=o4}
C {iopin.sym} -700 -460 0 0 {name=p8 lab=o5}
C {iopin.sym} -700 -440 0 0 {name=p9 lab=o6}
C {iopin.sym} -700 -420 0 0 {name=p10 lab=o7}
C {iopin.sym} -700 -400 0 0 {name=p11 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP0 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=x0}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPC0 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=x0}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=o0}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vdd}
C {capa.sym} 0 100 0 0 {name=Cwo0 m=1 value=50f footprint=1206 device="wire estimate: about 500 um to the block"}
C {lab_pin.sym} 0 70 0 0 {name=l9 lab=o0}
C {lab_pin.sym} 0 130 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 220 -270 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 220 -300 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPC1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 180 -100 0 0 {name=l16 lab=vbpc}
C {lab_pin.sym} 220 -70 0 0 {name=l17 lab=o1}
C {lab_pin.sym} 220 -100 0 0 {name=l18 lab=vdd}
C {capa.sym} 200 100 0 0 {name=Cwo1 m=1 value=50f footprint=1206 device="wire estimate: about 500 um to the block"}
C {lab_pin.sym} 200 70 0 0 {name=l19 lab=o1}
C {lab_pin.sym} 200 130 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 420 -270 0 0 {name=l23 lab=x2}
C {lab_pin.sym} 420 -300 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MPC2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l25 lab=x2}
C {lab_pin.sym} 380 -100 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 420 -70 0 0 {name=l27 lab=o2}
C {lab_pin.sym} 420 -100 0 0 {name=l28 lab=vdd}
C {capa.sym} 400 100 0 0 {name=Cwo2 m=1 value=50f footprint=1206 device="wire estimate: about 500 um to the block"}
C {lab_pin.sym} 400 70 0 0 {name=l29 lab=o2}
C {lab_pin.sym} 400 130 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 620 -270 0 0 {name=l33 lab=x3}
C {lab_pin.sym} 620 -300 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPC3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l35 lab=x3}
C {lab_pin.sym} 580 -100 0 0 {name=l36 lab=vbpc}
C {lab_pin.sym} 620 -70 0 0 {name=l37 lab=o3}
C {lab_pin.sym} 620 -100 0 0 {name=l38 lab=vdd}
C {capa.sym} 600 100 0 0 {name=Cwo3 m=1 value=50f footprint=1206 device="wire estimate: about 500 um to the block"}
C {lab_pin.sym} 600 70 0 0 {name=l39 lab=o3}
C {lab_pin.sym} 600 130 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP4 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 820 -270 0 0 {name=l43 lab=x4}
C {lab_pin.sym} 820 -300 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPC4 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l45 lab=x4}
C {lab_pin.sym} 780 -100 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} 820 -70 0 0 {name=l47 lab=o4}
C {lab_pin.sym} 820 -100 0 0 {name=l48 lab=vdd}
C {capa.sym} 800 100 0 0 {name=Cwo4 m=1 value=50f footprint=1206 device="wire estimate: about 500 um to the block"}
C {lab_pin.sym} 800 70 0 0 {name=l49 lab=o4}
C {lab_pin.sym} 800 130 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP5 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l52 lab=vbp}
C {lab_pin.sym} 1020 -270 0 0 {name=l53 lab=x5}
C {lab_pin.sym} 1020 -300 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MPC5 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l55 lab=x5}
C {lab_pin.sym} 980 -100 0 0 {name=l56 lab=vbpc}
C {lab_pin.sym} 1020 -70 0 0 {name=l57 lab=o5}
C {lab_pin.sym} 1020 -100 0 0 {name=l58 lab=vdd}
C {capa.sym} 1000 100 0 0 {name=Cwo5 m=1 value=50f footprint=1206 device="wire estimate: about 500 um to the block"}
C {lab_pin.sym} 1000 70 0 0 {name=l59 lab=o5}
C {lab_pin.sym} 1000 130 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP6 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 1220 -270 0 0 {name=l63 lab=x6}
C {lab_pin.sym} 1220 -300 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MPC6 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l65 lab=x6}
C {lab_pin.sym} 1180 -100 0 0 {name=l66 lab=vbpc}
C {lab_pin.sym} 1220 -70 0 0 {name=l67 lab=o6}
C {lab_pin.sym} 1220 -100 0 0 {name=l68 lab=vdd}
C {capa.sym} 1200 100 0 0 {name=Cwo6 m=1 value=50f footprint=1206 device="wire estimate: about 500 um to the block"}
C {lab_pin.sym} 1200 70 0 0 {name=l69 lab=o6}
C {lab_pin.sym} 1200 130 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MP7 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l72 lab=vbp}
C {lab_pin.sym} 1420 -270 0 0 {name=l73 lab=x7}
C {lab_pin.sym} 1420 -300 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MPC7 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l75 lab=x7}
C {lab_pin.sym} 1380 -100 0 0 {name=l76 lab=vbpc}
C {lab_pin.sym} 1420 -70 0 0 {name=l77 lab=o7}
C {lab_pin.sym} 1420 -100 0 0 {name=l78 lab=vdd}
C {capa.sym} 1400 100 0 0 {name=Cwo7 m=1 value=50f footprint=1206 device="wire estimate: about 500 um to the block"}
C {lab_pin.sym} 1400 70 0 0 {name=l79 lab=o7}
C {lab_pin.sym} 1400 130 0 0 {name=l80 lab=vdd}
