* demux8: CML 1:8 demultiplexer of the crestrx lane (hand-written level above the leaf cells
* cml_div2 and cml_demux12).
*
* Ports: de_p de_n   even half's data (CML-H, 5 Gb/s, bit 2k; changes just after the rising edge
*                    of ck, from the L2 latch of D_e)
*        do_p do_n   odd half's data (CML-H, 5 Gb/s, bit 2k+1; 100 ps after de)
*        ck_p ck_n   5 GHz clock at CML-L (clk_buf output ckb)
*        s0_p s0_n .. s7_p s7_n   eight 1.25 Gb/s CML-H streams; stream i carries bit 8m+i
*        ck1g25_p ck1g25_n        1.25 GHz clock (CML-L) for the CMOS side
*        mci_p mci_n mcq_p mcq_n mck_p mck_n   the monitors' clocks (CML-L): div1's I and Q and
*                    ck1g25, each through a cml_cbuf of its own, so that the monitors' clock pairs
*                    do not load the dividers (docs/notes/mon-capture-corner.md)
*        ib0 .. ib10 one 100 uA bias current each (div1, div2, level-1 e, o, level-2 x4, the
*                    three monitor clock buffers I, Q, ck1g25)
*        vcc vss
*
* Clocking (t = 0 at a rising edge of ck at the divider's pins, T = 200 ps):
* - div1 gets ck swapped, so its master output I changes just after each falling edge of ck
*   (t = 100 ps + about 40 ps), in the middle of the even half's 200 ps eye (de changes at about
*   t = 30 ps); its slave output Q changes 100 ps later, in the middle of the odd half's eye.
* - Level 1: demux e is clocked by I, demux o by Q (both straight). Each outputs the older bit
*   on b and the newer on a, both changing just after the rising edge of its clock: e at about
*   t = 170 ps, o at about t = 270 ps (mod 400 ps).
* - div2 is clocked by I swapped, so its master output changes at the falling edges of I, at about
*   t = 380 ps (mod 400 ps): between the o change (270) and the next e change (570), so one phase
*   samples all four 2.5 Gb/s streams in their eyes. That phase (div2 q) clocks all four level-2
*   demuxes and is the ck1g25 output: all eight streams change together just after the rising
*   edge of ck1g25 (ck1g25_p - ck1g25_n going positive); the CMOS side samples them on the falling
*   edge of ck1g25, half a 1.25 GHz period (400 ps) from the change.
* Bit order: level 1 e gives b = bit 4r' (older) and a = bit 4r'+2 on each 2.5 GHz period; level 2
* of b gives bits 8r (older, s0) and 8r+4 (s4); of a gives 8r+2 (s2) and 8r+6 (s6); the odd half
* likewise gives s1, s5, s3, s7. The dividers' start-up states shift every stream by the same
* whole number of bits (0, 2, 4 or 6): the order s0..s7 = eight successive bits stays.
* div2 qb is unused (it carries only the divider's own 10 fF wire estimate).
* Monitors (cells/mon.sch): an even position's monitor takes its bit on the rising edge of mci (I
* buffered, as demux e's branch a) and then of mck (ck1g25 buffered, as the second level's branch
* a): stream s6's path; an odd one's on mcq (Q buffered) and mck: s7's. Each buffer adds one HBT
* base a side to the divider output it reads (against 6 and 4 clock pairs of three and two
* monitors on I and Q directly, under which div1 stopped dividing at slow).
.subckt demux8 de_p de_n do_p do_n ck_p ck_n s0_p s0_n s1_p s1_n s2_p s2_n s3_p s3_n
+ s4_p s4_n s5_p s5_n s6_p s6_n s7_p s7_n ck1g25_p ck1g25_n mci_p mci_n mcq_p mcq_n mck_p mck_n
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 vcc vss
Xdiv1 ck_n ck_p ci_p ci_n cq_p cq_n ib0 vcc vss cml_div2
Xdiv2 ci_n ci_p ck1g25_p ck1g25_n c2q_p c2q_n ib1 vcc vss cml_div2
Xle de_p de_n ci_p ci_n ea_p ea_n eb_p eb_n ib2 vcc vss cml_demux12
Xlo do_p do_n cq_p cq_n oa_p oa_n ob_p ob_n ib3 vcc vss cml_demux12
Xleb eb_p eb_n ck1g25_p ck1g25_n s4_p s4_n s0_p s0_n ib4 vcc vss cml_demux12
Xlea ea_p ea_n ck1g25_p ck1g25_n s6_p s6_n s2_p s2_n ib5 vcc vss cml_demux12
Xlob ob_p ob_n ck1g25_p ck1g25_n s5_p s5_n s1_p s1_n ib6 vcc vss cml_demux12
Xloa oa_p oa_n ck1g25_p ck1g25_n s7_p s7_n s3_p s3_n ib7 vcc vss cml_demux12
Xbi ci_p ci_n mci_p mci_n ib8 vcc vss cml_cbuf
Xbq cq_p cq_n mcq_p mcq_n ib9 vcc vss cml_cbuf
Xbk ck1g25_p ck1g25_n mck_p mck_n ib10 vcc vss cml_cbuf
.ends
