* deser4: CMOS 1:4 deserialiser of kit standard cells (sg13g2_stdcell), one 1.25 Gb/s stream to 4 bits.
* Ports: d ck ld q0 q1 q2 q3 vdd vss
* Timing (all on the rising edge of ck, one clock domain):
*   - at every rising edge: s0 <= d, s1 <= s0, s2 <= s1, s3 <= s2 (4-bit shift register);
*   - at a rising edge where ld is high: q0 <= s3, q1 <= s2, q2 <= s1, q3 <= s0, i.e. the four bits
*     captured at the four edges BEFORE this one (s0 the newest of them). The bit arriving at the load
*     edge itself goes into s0 only and belongs to the next word. Else q0..q3 hold (mux2 feedback).
*   So with load edge L and b(j) the bit captured at edge j: q0..q3 = b(L-4), b(L-3), b(L-2), b(L-1),
*   q0 the oldest. q0..q3 change one clock-to-q after edge L and stay until edge L+4.
*   ld comes from wordclk (a flip-flop on the same ck), so every path is flop to flop on one clock.
* Cells: sg13g2_buf_2 (local clock buffer for the 8 flops), sg13g2_dfrbpq_1 (8 flops),
*   sg13g2_mux2_1 (4 load muxes, S = ld: A0 hold, A1 load), sg13g2_tiehi (RESET_B held inactive).
* Wire estimates (ideal C, 0.1 fF/um): Cwck 3 fF (30 um of local clock net, beside the cell's own pins),
*   Cwq0..3 10 fF each (about 100 um to the retiming logic).
.subckt deser4 d ck ld q0 q1 q2 q3 vdd vss
XTIE rstb vdd vss sg13g2_tiehi
XCKB ckb ck vdd vss sg13g2_buf_2
Cwck ckb vss 3f
XS0 s0 ckb d rstb vdd vss sg13g2_dfrbpq_1
XS1 s1 ckb s0 rstb vdd vss sg13g2_dfrbpq_1
XS2 s2 ckb s1 rstb vdd vss sg13g2_dfrbpq_1
XS3 s3 ckb s2 rstb vdd vss sg13g2_dfrbpq_1
XM0 m0 q0 s3 ld vdd vss sg13g2_mux2_1
XM1 m1 q1 s2 ld vdd vss sg13g2_mux2_1
XM2 m2 q2 s1 ld vdd vss sg13g2_mux2_1
XM3 m3 q3 s0 ld vdd vss sg13g2_mux2_1
XQ0 q0 ckb m0 rstb vdd vss sg13g2_dfrbpq_1
XQ1 q1 ckb m1 rstb vdd vss sg13g2_dfrbpq_1
XQ2 q2 ckb m2 rstb vdd vss sg13g2_dfrbpq_1
XQ3 q3 ckb m3 rstb vdd vss sg13g2_dfrbpq_1
Cwq0 q0 vss 10f
Cwq1 q1 vss 10f
Cwq2 q2 vss 10f
Cwq3 q3 vss 10f
.ends deser4
