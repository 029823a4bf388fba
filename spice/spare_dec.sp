* spare_dec: decodes spare_pos[2:0] and cal0/cal1 into the static selects of the spare slicer S
* and of the selectors it can stand in through. Kit standard cells at vdd (1.2 V CMOS), no clock.
* Rotation is make-before-break (the logic sequences, this block only decodes):
*   spare_pos = p (1 D_e, 2 D_o, 3 E_e, 4 E_o; 0 and 5..7 idle) at once puts S on position p's
*   summer, clock edge and threshold, while data_sel/tap_sel still take the regular latch; then
*   cal[p-1] high (spare_pos still p) hands the data path to S for p = 1, 2 and shorts position
*   p-1's own lat_in at cm (that is wired in the lane, not here); cal[p-1] low hands it back
*   before spare_pos moves on.
*   sel_de   = (spare_pos == 1) AND (cal0 OR cal0d): data_sel e takes S's L2, tap_sel o takes S
*              (tap 1 of summer o)
*   sel_do   = (spare_pos == 2) AND (cal1 OR cal1d): data_sel o takes S's L2, tap_sel e takes S
*              (tap 1 of summer e)
*   s_odd    = spare_pos is 2 or 4: S listens to summer o on the falling edge (lat_in selb, latch edge)
*   s_even   its complement (the edge select of S's first latch)
*   s_err    = spare_pos is 3 or 4: S's trim DAC gets dlev as its threshold (lev_s = dlev AND s_err)
* With spare_pos = 0 both sel_de and sel_do stay low whatever cal is (foreground trim: every cal
* bit only shorts its own position).
* Hand-over timing (make-before-break inside one cal edge as well): cal0d / cal1d is cal0 / cal1
* through two inv_1, each on a cap_cmim of 10 x 10 um (about 150 fF), so a select rises with cal at once
* and falls only when the delayed copy has fallen too: the position's lat_in1 shorts late and
* releases at once (cells/lat_in1.sch), so the selectors take S before the first decision of the
* shorted slicer reaches them and give the position back after its first decision off the short.
* Each select drives two tap_sel (data_sel and the other half's tap_sel: two select inverters and
* 32 um of tail-switch gate each), so one and2_2 (the kit's AND with the doubled output stage) drives
* it: one gate a line, no two outputs tied together.
* Figures: python3 benches/blocks/handover.py --corner C (the real data_sel e and tap_sel o as loads, one
* and2_2 a select; 2026-12-20, schematic), sel_de 368 / 489 / 289 ps after cal0 rises and 1690 / 2475 / 1130 ps
* after it falls (tt / slow / fast); the selectors' own selb 523 / 711 / 394 and 1794 / 2628 / 1204 ps; lat_in1's
* short and release and the margins: lat_in1's comment. (Two and2_1 with tied outputs gave 364 / 483 / 284
* and 1688 / 2474 / 1129 ps.)
.subckt spare_dec p0 p1 p2 cal0 cal1 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5
+ sel_de sel_do s_odd s_even s_err lev0 lev1 lev2 lev3 lev4 lev5 vdd vss
xi0 np0 p0 vdd vss sg13g2_inv_1
xi1 np1 p1 vdd vss sg13g2_inv_1
xi2 np2 p2 vdd vss sg13g2_inv_1
xa1 pos1 np2 np1 p0 vdd vss sg13g2_and3_1
xa2 pos2 np2 p1 np0 vdd vss sg13g2_and3_1
xa3 pos3 np2 p1 p0 vdd vss sg13g2_and3_1
xa4 pos4 p2 np1 np0 vdd vss sg13g2_and3_1
xd0a c0a cal0 vdd vss sg13g2_inv_1
xd0b cal0d c0a vdd vss sg13g2_inv_1
xk0a c0a vss cap_cmim w=10u l=10u m=1
xk0b cal0d vss cap_cmim w=10u l=10u m=1
xe0 calx0 cal0 cal0d vdd vss sg13g2_or2_1
xd1a c1a cal1 vdd vss sg13g2_inv_1
xd1b cal1d c1a vdd vss sg13g2_inv_1
xk1a c1a vss cap_cmim w=10u l=10u m=1
xk1b cal1d vss cap_cmim w=10u l=10u m=1
xe1 calx1 cal1 cal1d vdd vss sg13g2_or2_1
xc0 sel_de pos1 calx0 vdd vss sg13g2_and2_2
xc1 sel_do pos2 calx1 vdd vss sg13g2_and2_2
xo1 s_odd pos2 pos4 vdd vss sg13g2_or2_1
xo2 s_err pos3 pos4 vdd vss sg13g2_or2_1
xi3 s_even s_odd vdd vss sg13g2_inv_1
xl0 lev0 dlev0 s_err vdd vss sg13g2_and2_1
xl1 lev1 dlev1 s_err vdd vss sg13g2_and2_1
xl2 lev2 dlev2 s_err vdd vss sg13g2_and2_1
xl3 lev3 dlev3 s_err vdd vss sg13g2_and2_1
xl4 lev4 dlev4 s_err vdd vss sg13g2_and2_1
xl5 lev5 dlev5 s_err vdd vss sg13g2_and2_1
.ends spare_dec
