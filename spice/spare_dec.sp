* spare_dec: decodes spare_pos[2:0] into the static selects of the spare slicer S and of the
* selectors it can stand in through. Kit standard cells at vdd (1.2 V CMOS), no clock.
*   spare_pos: 0 idle, 1 D_e, 2 D_o, 3 E_e, 4 E_o (5..7 decode as idle)
*   sel_de   high at 1: data_sel e takes S's L2, tap_sel o takes S (tap 1 of summer o)
*   sel_do   high at 2: data_sel o takes S's L2, tap_sel e takes S (tap 1 of summer e)
*   s_odd    high at 2 and 4: S listens to summer o on the falling edge (lat_in selb, latch edge)
*   s_even   its complement (the edge select of S's first latch)
*   s_err    high at 3 and 4: S's trim DAC gets dlev as its threshold (lev_s = dlev AND s_err)
.subckt spare_dec p0 p1 p2 dlev0 dlev1 dlev2 dlev3 dlev4 dlev5
+ sel_de sel_do s_odd s_even s_err lev0 lev1 lev2 lev3 lev4 lev5 vdd vss
xi0 np0 p0 vdd vss sg13g2_inv_1
xi1 np1 p1 vdd vss sg13g2_inv_1
xi2 np2 p2 vdd vss sg13g2_inv_1
xa1 sel_de np2 np1 p0 vdd vss sg13g2_and3_1
xa2 sel_do np2 p1 np0 vdd vss sg13g2_and3_1
xa3 pos3 np2 p1 p0 vdd vss sg13g2_and3_1
xa4 pos4 p2 np1 np0 vdd vss sg13g2_and3_1
xo1 s_odd sel_do pos4 vdd vss sg13g2_or2_1
xo2 s_err pos3 pos4 vdd vss sg13g2_or2_1
xi3 s_even s_odd vdd vss sg13g2_inv_1
xl0 lev0 dlev0 s_err vdd vss sg13g2_and2_1
xl1 lev1 dlev1 s_err vdd vss sg13g2_and2_1
xl2 lev2 dlev2 s_err vdd vss sg13g2_and2_1
xl3 lev3 dlev3 s_err vdd vss sg13g2_and2_1
xl4 lev4 dlev4 s_err vdd vss sg13g2_and2_1
xl5 lev5 dlev5 s_err vdd vss sg13g2_and2_1
.ends spare_dec
