* crestrx_lane: one 10 Gb/s NRZ receiver lane, pads to the 32-bit CMOS word at 312.5 MHz.
* Hand-written SPICE level above the xschem leaf cells and the levels in spice/ (slicers.sp,
* spare_dec.sp, demux8.sp, bias.sp). Ports, levels and clocking:
* docs/architecture.md. Codes are 1.2 V CMOS static levels, LSB first.
*
* Calibration (docs/calibration.md): one cm_replica a summer gives the common mode at which that
* half's positions are shorted while cal is high; mon0..mon4 bring each position's decision of
* one fixed bit of d to the logic, changing with d (appended to the port list after ck312).
.subckt crestrx_lane rxp rxn ck_p ck_n iref vcc vdd vss
+ ctle0 ctle1 ctle2 ctle3
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5
+ tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5
+ dlev0 dlev1 dlev2 dlev3 dlev4 dlev5
+ trim_de0 trim_de1 trim_de2 trim_de3 trim_de4 trim_de5 trim_de6
+ trim_do0 trim_do1 trim_do2 trim_do3 trim_do4 trim_do5 trim_do6
+ trim_ee0 trim_ee1 trim_ee2 trim_ee3 trim_ee4 trim_ee5 trim_ee6
+ trim_eo0 trim_eo1 trim_eo2 trim_eo3 trim_eo4 trim_eo5 trim_eo6
+ trim_s0 trim_s1 trim_s2 trim_s3 trim_s4 trim_s5 trim_s6
+ spare_pos0 spare_pos1 spare_pos2 cal0 cal1 cal2 cal3 cal4 pd_tap2 pd_err
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 ck312
+ mon0 mon1 mon2 mon3 mon4

* ---- bias: a 100 uA current into every ib pin, and the termination's vtt ----
* ib0 ctle | ib1 ib2 summers e o | ib3..ib6 tap DACs t1e t1o t2e t2o | ib7 ib8 tap_sel e o
* ib9 ib10 data_sel e o | ib11..ib18 latches D_e L2_e D_o L2_o E_e E_o S L2_S
* ib19..ib23 trim DACs de do ee eo s | ib24 clk_buf | ib25..ib32 demux8 | ib33..ib36 cm_replica
* ib37..ib39 demux8's monitor clock buffers | ib40..ib44 mon0..mon4 | ib45..ib47 unused
xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15
+ ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23 ib24 ib25 ib26 ib27 ib28 ib29 ib30 ib31
+ ib32 ib33 ib34 ib35 ib36 ib37 ib38 ib39 ib40 ib41 ib42 ib43 ib44 ib45 ib46 ib47
+ vtt vcc vdd vss bias

* ---- input: pads with ESD, 100 ohm termination, CTLE ----
xpadp rxp in_p vcc vss rx_pad
xpadn rxn in_n vcc vss rx_pad
xterm in_p in_n vtt vss rx_term
xctle in_p in_n ct_p ct_n ctle0 ctle1 ctle2 ctle3 ib0 vcc vdd vss ctle

* ---- the two DFE halves (spice/dfe_half.sp): summer, tap DACs, tap_sel, the lat_in1 of D and E,
* data latch with its trim DAC and L2. Tap 1 of half e is the odd decision (D_o, or the spare
* standing in for D_o), and vice versa; tap 2 is this half's data_sel output. D_e samples on the
* rising edge of ck (transparent while ck is low: cka swapped), D_o takes it straight; each L2
* takes the opposite of its latch. cm is the lat_in1 common mode of both positions of the half.
xhe ct_p ct_n de_p de_n se_p se_n qdo_p qdo_n qs_p qs_n sel_do
+ cka_n cka_p ckb_p ckb_n qde_p qde_n q2de_p q2de_n cme cal0 cal2 lee_p lee_n
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 pd_tap2
+ trim_de0 trim_de1 trim_de2 trim_de3 trim_de4 trim_de5 trim_de6 vss
+ ib1 ib3 ib5 ib7 ib11 ib12 ib19 vcc vdd vss dfe_half
xho ct_p ct_n do_p do_n so_p so_n qde_p qde_n qs_p qs_n sel_de
+ cka_p cka_n ckb_n ckb_p qdo_p qdo_n q2do_p q2do_n cmo cal1 cal3 leo_p leo_n
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 pd_tap2
+ trim_do0 trim_do1 trim_do2 trim_do3 trim_do4 trim_do5 trim_do6 vss
+ ib2 ib4 ib6 ib8 ib13 ib14 ib20 vcc vdd vss dfe_half
* data_sel: each half's L2 decision, or the spare's; feeds the demultiplexer and tap 2
xdse q2de_p q2de_n q2s_p q2s_n sel_de de_p de_n ib9 vcc vdd vss tap_sel
xdso q2do_p q2do_n q2s_p q2s_n sel_do do_p do_n ib10 vcc vdd vss tap_sel
* wire estimates between the drawn halves and their neighbours (0.1 fF/um of Metal2/3; inside a
* half the extraction has its wires): 50 um of tap-1 feedback from each half's data latch to the
* other half's tap_sel, 50 um from each L2 to its data_sel, 30 um from each summer to the spare's
* lat_in, 50 um from each data_sel to its demultiplexer input and tap 2
cwqde1 qde_p vss 5f
cwqde2 qde_n vss 5f
cwqdo1 qdo_p vss 5f
cwqdo2 qdo_n vss 5f
cwq2e1 q2de_p vss 5f
cwq2e2 q2de_n vss 5f
cwq2o1 q2do_p vss 5f
cwq2o2 q2do_n vss 5f
cwse1 se_p vss 3f
cwse2 se_n vss 3f
cwso1 so_p vss 3f
cwso2 so_n vss 3f
cwde1 de_p vss 5f
cwde2 de_n vss 5f
cwdo1 do_p vss 5f
cwdo2 do_n vss 5f

* ---- the error slicers (their lat_in1 is in the half: lee/leo is the latch input) and the spare;
* clocks: cka for the first latches, ckb for the L2s. E_e samples on the rising edge of ck (cka
* swapped), E_o takes it straight ----
xee lee_p lee_n cka_n cka_p qee_p qee_n
+ trim_ee0 trim_ee1 trim_ee2 trim_ee3 trim_ee4 trim_ee5 trim_ee6 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5
+ pd_err ib15 ib21 vcc vdd vss slicer_e
xeo leo_p leo_n cka_p cka_n qeo_p qeo_n
+ trim_eo0 trim_eo1 trim_eo2 trim_eo3 trim_eo4 trim_eo5 trim_eo6 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5
+ pd_err ib16 ib22 vcc vdd vss slicer_e
* spare: summer e (selb low) or o; edge1 high = transparent while ck low (an even position)
xsp se_p se_n so_p so_n cme s_odd cal4 cka_p cka_n s_even s_odd qs_p qs_n q2s_p q2s_n
+ trim_s0 trim_s1 trim_s2 trim_s3 trim_s4 trim_s5 trim_s6 levs0 levs1 levs2 levs3 levs4 levs5
+ vss ib17 ib18 ib23 vcc vdd vss slicer_s
xdec spare_pos0 spare_pos1 spare_pos2 cal0 cal1 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5
+ sel_de sel_do s_odd s_even s_err levs0 levs1 levs2 levs3 levs4 levs5 vdd vss spare_dec

* ---- calibration: the replica common mode of each summer (cm_replica, fed the summers' tap
* codes; bias ib33/ib34 e, ib35/ib36 o) on that half's lat_in1 cm pins; the spare's lat_in takes
* summer e's replica whichever summer it listens to (both replicas carry the same codes: their cm
* differ by the mismatch only, 2-4 mV, docs/calibration.md) ----
xcre tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 pd_tap2
+ cme ib33 ib34 vcc vdd vss cm_replica
xcro tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 pd_tap2
+ cmo ib35 ib36 vcc vdd vss cm_replica
* ---- monitors (cells/mon.sch): mon[i] = position i's decision (0 D_e, 1 D_o, 2 E_e, 3 E_o, 4 S)
* taken on the edges on which the demultiplexer takes a bit of one stream: a latch on the L2's
* phase of ckb, a flip-flop on demux8's buffered first-divider phase (mci even, mcq odd), one on
* its buffered ck1g25 (mck), then deser4's first shift flip-flop (on ck125m, the 1.25 GHz clock
* through a cml2cmos_l of the monitors' own, so that their load stays off deser4's ck125) and
* output flip-flop (ckl): an even monitor follows stream s6 (bit 30 of d, the same word), an odd
* one s7 (bit 31). The spare's monitor is clocked as an even position (S at spare_pos 0, on
* summer e). ----
xmon0 qde_p qde_n ckb_p ckb_n mci_p mci_n mck_p mck_n ck125m ckl mon0 ib40 vcc vdd vss mon
xmon1 qdo_p qdo_n ckb_n ckb_p mcq_p mcq_n mck_p mck_n ck125m ckl mon1 ib41 vcc vdd vss mon
xmon2 qee_p qee_n ckb_p ckb_n mci_p mci_n mck_p mck_n ck125m ckl mon2 ib42 vcc vdd vss mon
xmon3 qeo_p qeo_n ckb_n ckb_p mcq_p mcq_n mck_p mck_n ck125m ckl mon3 ib43 vcc vdd vss mon
xmon4 qs_p qs_n ckb_p ckb_n mci_p mci_n mck_p mck_n ck125m ckl mon4 ib44 vcc vdd vss mon

* ---- clocks ----
xckb ck_p ck_n cka_p cka_n ckb_p ckb_n ib24 vcc vss clk_buf

* ---- demultiplexer to eight 1.25 Gb/s streams, CML to CMOS, 1:4 in CMOS ----
* demux8 takes the 5 GHz clock ckb; its streams s0..s7 carry bits 8m+0 .. 8m+7; mci, mcq, mck
* are the monitors' clocks (buffered in demux8)
xdmx de_p de_n do_p do_n ckb_p ckb_n s0_p s0_n s1_p s1_n s2_p s2_n s3_p s3_n
+ s4_p s4_n s5_p s5_n s6_p s6_n s7_p s7_n c125_p c125_n mci_p mci_n mcq_p mcq_n mck_p mck_n
+ ib25 ib26 ib27 ib28 ib29 ib30 ib31 ib32 ib37 ib38 ib39 vcc vss demux8
* CML to CMOS: the eight streams (CML-H) through cml2cmos, the 1.25 GHz clock (CML-L, from the
* divider's followers) through cml2cmos_l, the same cell less its first follower, so they track.
* The streams change just after the rising edge of c125; deser4 samples on the falling edge of
* its ck (half a 1.25 GHz period later), and wordclk counts on that falling edge too (ckl rises
* between two shift updates). A second cml2cmos_l gives the monitors' ck125m.
xc2c0 s0_p s0_n ds0 vcc vdd vss cml2cmos
xc2c1 s1_p s1_n ds1 vcc vdd vss cml2cmos
xc2c2 s2_p s2_n ds2 vcc vdd vss cml2cmos
xc2c3 s3_p s3_n ds3 vcc vdd vss cml2cmos
xc2c4 s4_p s4_n ds4 vcc vdd vss cml2cmos
xc2c5 s5_p s5_n ds5 vcc vdd vss cml2cmos
xc2c6 s6_p s6_n ds6 vcc vdd vss cml2cmos
xc2c7 s7_p s7_n ds7 vcc vdd vss cml2cmos
xc2ck c125_p c125_n ck125 vcc vdd vss cml2cmos_l
xc2cm c125_p c125_n ck125m vcc vdd vss cml2cmos_l
xwck ck125 ckl ck312 vdd vss wordclk
* deser4 i: q0..q3 = bits 8m+i of four successive m, so d[8k+i] = q_k of deser4 i
xdes0 ds0 ck125 ckl d0 d8 d16 d24 vdd vss deser4
xdes1 ds1 ck125 ckl d1 d9 d17 d25 vdd vss deser4
xdes2 ds2 ck125 ckl d2 d10 d18 d26 vdd vss deser4
xdes3 ds3 ck125 ckl d3 d11 d19 d27 vdd vss deser4
xdes4 ds4 ck125 ckl d4 d12 d20 d28 vdd vss deser4
xdes5 ds5 ck125 ckl d5 d13 d21 d29 vdd vss deser4
xdes6 ds6 ck125 ckl d6 d14 d22 d30 vdd vss deser4
xdes7 ds7 ck125 ckl d7 d15 d23 d31 vdd vss deser4
.ends crestrx_lane
