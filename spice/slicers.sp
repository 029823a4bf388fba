* Slicer positions of the half-rate DFE (hand-written SPICE level above the xschem leaf cells).
* A regular position (D_e, D_o, E_e, E_o) is lat_in1 (the one-input switch network that lets the
* latch see its summer or, with cal high, both inputs shorted at cm) -> cml_latch (the decision)
* with its trim_dac on io_p/io_n. The regular positions' lat_in1 sit in dfe_half (spice/dfe_half.sp,
* included at the end of this file), next to their summer; the subcircuits here start at the
* latch input li_p/li_n. Only the spare S keeps the two-input lat_in (summer e on a, o on b).
* A data position adds L2, a second latch on the opposite phase, whose output holds the
* decision for a whole 5 GHz period (tap 2 and the demultiplexer read it).
* Clock pins: ckl is the clock as the first latch must see it (transparent while ckl_p > ckl_n),
* ck2 the clock for L2 (the opposite phase). The lane wires the phases; see docs/architecture.md.

* The data slicer D_e / D_o (slicer_d: latch, trim DAC, L2) is part of the drawn dfe_half and lives
* in spice/dfe_half.sp.

* Error slicer E_e / E_o from its latch input (behind lat_in1): threshold +dlev through the trim
* DAC's lev input.
* xl2d, a dummy L2 (cml_latch on the opposite phase of the first latch's own clock, io tied to its
* outputs as L2's, outputs unused), gives the first latch the kick of a data position's L2. The
* monitor's latch A (cells/mon.sch, input pair not neutralised), the first latch's only other
* load, made it sticky; L2's over-neutralised input pushes the other way. memory = threshold
* after a 1 minus after a 0, negative sticky (benches/blocks/latch_memory.py, tt, lev 0, trim 0,
* schematic, 2026-12-20): cml_latch with mon alone -2.75 mV, with no load +0.25, with a full L2
* and mon +1.00; this slicer_e with mon +0.25 / -0.75 / +0.75 mV at tt / slow / fast
* (docs/notes/error-slicer-memory.md). The dummy's tail is about 0.72 mA, not L2's 1.0 (whose kick
* overshoots): its ib, 76 uA, comes from vcc through xrbd (rppd 2 x 209 um, 27 kohm; 64 / 76 /
* 91 uA at slow / tt / fast, an operating point of the resistor into the latch's ib diode), so
* its swing, tail x RL, follows vcc - Vgs and not the rppd corner (RL is rppd too), and slicer_e
* keeps its ports. Parked with the slicer (pd); xrbd's current stays. Cost (an operating point of
* the dummy and xrbd alone, clock static, 2026-12-20): 0.70 / 0.86 / 1.07 mA from vcc, 1.66 /
* 2.16 / 2.81 mW a slicer at slow / tt / fast; one more clock pair on ckl_p/ckl_n.
.subckt slicer_e li_p li_n ckl_p ckl_n q_p q_n
+ t0 t1 t2 t3 t4 t5 t6 l0 l1 l2 l3 l4 l5 pd ibl ibt vcc vdd vss
xl1 li_p li_n ckl_p ckl_n q_p q_n io_p io_n pd ibl vcc vdd vss cml_latch
xtrim t0 t1 t2 t3 t4 t5 t6 l0 l1 l2 l3 l4 l5 ibt io_p io_n vdd vss trim_dac
xl2d q_p q_n ckl_n ckl_p qd_p qd_n qd_p qd_n pd ibd vcc vdd vss cml_latch
xrbd vcc ibd vss rppd w=2e-6 l=209e-6 b=0 m=1
* wire estimates (0.1 fF/um; the leaf cells carry none, as the drawn dfe_half's own have none):
* 50 um of Metal2 on each latch's q (to the cell edge), 30 um from the trim DAC to the latch
cwq1 q_p vss 5f
cwq2 q_n vss 5f
cwd1 qd_p vss 5f
cwd2 qd_n vss 5f
cwi1 io_p vss 3f
cwi2 io_n vss 3f
.ends slicer_e

* Spare S: input from summer e (a) or o (b), its clock edge chosen by edge1/edge2 (static),
* its threshold from its own trim code plus lev (dlev when standing in for an error slicer).
.subckt slicer_s a_p a_n b_p b_n cm selb cal ck_p ck_n edge1 edge2 q_p q_n q2_p q2_n
+ t0 t1 t2 t3 t4 t5 t6 l0 l1 l2 l3 l4 l5 pd ibl ib2 ibt vcc vdd vss
xsw a_p a_n b_p b_n cm selb cal li_p li_n vcc vdd vss lat_in
xl1 li_p li_n ck_p ck_n edge1 q_p q_n io_p io_n pd ibl vcc vdd vss cml_latch_sel
xtrim t0 t1 t2 t3 t4 t5 t6 l0 l1 l2 l3 l4 l5 ibt io_p io_n vdd vss trim_dac
xl2 q_p q_n ck_p ck_n edge2 q2_p q2_n q2_p q2_n pd ib2 vcc vdd vss cml_latch_sel
* wire estimate: 30 um from the trim DAC to the latch (cml_latch_sel carries its own on q)
cwi1 io_p vss 3f
cwi2 io_n vss 3f
.ends slicer_s

* dfe_half (one summer with its tap DACs, tap_sel, its positions' lat_in1 and its data slicer):
* resolved beside this file, so every deck that includes the slicers has it. A deck that
* simulates the drawn half's extraction (the netlist then defines dfe_half) drops this line
* (benches/lane/start.py slicers_include: the lane bench, the model's block benches, dfe_loop).
.include dfe_half.sp
