* dfe_half: one half of the half-rate two-tap direct-feedback DFE, the drawn block (layout/
* dfe_half.tcl, Magic) judged alone by signoff/crestrx_dfe.toml (row tap1_loop on its extraction)
* and simulated extracted in the lane. Hand-written SPICE level above the xschem leaf cells: the
* schematic that the layout matches (LVS), included by spice/slicers.sp for the benches that
* simulate the schematic half (a deck whose netlist holds the extraction drops that include).
*
* Contents (blocks.md: one summer with its tap DACs, its tap-1 feedback, its positions' lat_in and
* its two data latches; here the two data latches are the data latch and its L2):
*   xsum   dfe_sum: main pair (CTLE output in_p/in_n) + tap-1 and tap-2 pairs on one load, out s_p/s_n
*   xt1    tap_dac for tap 1 (code tap1_*), never parked
*   xt2    tap_dac for tap 2 (code tap2_*), parked by pd_tap2
*   xts    tap_sel: tap 1 is the other half's data latch q (fb, sel low) or the spare's (fbs, sel high)
*   xswd   lat_in1 of this half's data position (D_e or D_o), cal_d shorts it at cm
*   xswe   lat_in1 of this half's error position (E_e or E_o), cal_e; its latch (slicer_e) stays
*          outside the half: le_p/le_n is that latch's input
*   xd     slicer_d: the data latch (clock ckl, trim code trim*), its trim DAC and L2 (clock ck2)
* The summer's output s_p/s_n leaves the half for the spare's two-input lat_in (and nothing else):
* the level above (spice/crestrx_lane.sp) carries that route's wire estimate. The half itself has
* none: it is drawn (layout/dfe_half.tcl) and the lane simulates its extraction.
* Outputs: q_p/q_n (the data latch: the other half's tap_sel a input and this L2), q2_p/q2_n (L2:
* data_sel, then tap 2 and the demultiplexer). t2_p/t2_n is tap 2's input (data_sel's output).
* Bias: ib_sum summer, ib_t1/ib_t2 tap DACs, ib_ts tap_sel, ib_l1 data latch, ib_l2 L2, ib_tr trim.
* The data slicer D_e / D_o from its latch input (behind lat_in1): latch, trim DAC, L2 (drawn in
* the half: no wire estimates, the extraction has them).
.subckt slicer_d li_p li_n ckl_p ckl_n ck2_p ck2_n q_p q_n q2_p q2_n
+ t0 t1 t2 t3 t4 t5 t6 pd ibl ib2 ibt vcc vdd vss
xl1 li_p li_n ckl_p ckl_n q_p q_n io_p io_n pd ibl vcc vdd vss cml_latch
xtrim t0 t1 t2 t3 t4 t5 t6 vss vss vss vss vss vss ibt io_p io_n vdd vss trim_dac
* L2 carries no trim: its input is the first latch's full-swing decision.
xl2 q_p q_n ck2_p ck2_n q2_p q2_n q2_p q2_n pd ib2 vcc vdd vss cml_latch
.ends slicer_d

.subckt dfe_half in_p in_n t2_p t2_n s_p s_n fb_p fb_n fbs_p fbs_n sel
+ ckl_p ckl_n ck2_p ck2_n q_p q_n q2_p q2_n cm cal_d cal_e le_p le_n
+ tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 pd_tap2
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd
+ ib_sum ib_t1 ib_t2 ib_ts ib_l1 ib_l2 ib_tr vcc vdd vss
xsum in_p in_n t1_p t1_n t2_p t2_n s_p s_n it1p it1n it2p it2n ib_sum vcc vss dfe_sum
xt1 tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap1_5 vss ib_t1 it1p it1n vdd vss tap_dac
xt2 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 pd_tap2 ib_t2 it2p it2n vdd vss tap_dac
xts fb_p fb_n fbs_p fbs_n sel t1_p t1_n ib_ts vcc vdd vss tap_sel
xswd s_p s_n cm cal_d ld_p ld_n vcc vdd vss lat_in1
xswe s_p s_n cm cal_e le_p le_n vcc vdd vss lat_in1
xd ld_p ld_n ckl_p ckl_n ck2_p ck2_n q_p q_n q2_p q2_n
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 pd ib_l1 ib_l2 ib_tr vcc vdd vss slicer_d
.ends dfe_half
