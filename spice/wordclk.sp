* wordclk: divide-by-4 of ck (1.25 GHz) in kit standard cells: the load strobe ld for every deser4 and
* the 312.5 MHz word clock ck312. Ports: ck ld ck312 vdd vss
* Counter: a 2-bit Johnson counter on the rising edge of ck, a <= not b, b <= a. Its four states
*   (a b) 00 -> 10 -> 11 -> 01 -> 00 are all in the one cycle, so it counts from any start-up state
*   without a reset (no unused state to lock in); RESET_B pins are tied inactive with sg13g2_tiehi.
* ld: registered decode, ldq <= a and b; so ldq is high for exactly the one ck cycle in state 01
*   (from the edge that enters 01 to the edge that enters 00), one cycle in four, glitch-free.
*   Every deser4 loads at the edge that ends that cycle (call it edge L: the counter enters 00).
* ck312 = b (buffered): high in states 11 and 01, a 50 % square wave at ck/4. It falls at edge L and
*   rises at edge L+2, i.e. two ck cycles after the load, in the middle of the four cycles during
*   which q0..q3 are stable (from L + clock-to-q to L+4 + clock-to-q).
*   ld rises at edge L-1 (one clock-to-q plus the ld buffer after it) and falls at edge L.
* Start-up: the word boundary (which edge is L) depends on the start-up state only; the order never.
* Cells: sg13g2_buf_2 (local clock buffer; ck312 driver), sg13g2_dfrbp_1 (b, with Q_N for a's D),
*   sg13g2_dfrbpq_1 (a, ldq), sg13g2_and2_1, sg13g2_buf_8 (ld to the 32 mux selects of eight deser4),
*   sg13g2_tiehi.
* Wire estimates (ideal C, 0.1 fF/um): Cwld 40 fF (ld net along the eight deser4, about 400 um),
*   Cwck312 20 fF (about 200 um to the retiming logic), Cwck 3 fF (local clock net).
.subckt wordclk ck ld ck312 vdd vss
XTIE rstb vdd vss sg13g2_tiehi
XCKB ckb ck vdd vss sg13g2_buf_2
Cwck ckb vss 3f
XA a ckb bn rstb vdd vss sg13g2_dfrbpq_1
XB b bn ckb a rstb vdd vss sg13g2_dfrbp_1
XAND ldd a b vdd vss sg13g2_and2_1
XL ldq ckb ldd rstb vdd vss sg13g2_dfrbpq_1
XLB ld ldq vdd vss sg13g2_buf_8
XCB ck312 b vdd vss sg13g2_buf_2
Cwld ld vss 40f
Cwck312 ck312 vss 20f
.ends wordclk
