# spare_dec: rotation was break-before-make

What failed: spare_dec took S into data_sel/tap_sel (sel_de, sel_do) and onto the odd summer and
edge in the same decode of spare_pos, so a position was handed to S in the cycle S moved to it:
S had not yet sampled that position's summer on its edge and threshold.

Fix: make-before-break per the rotation contract. spare_pos = p alone puts S on position p's
summer, edge and level (s_odd, s_even, s_err, lev); sel_de = (spare_pos == 1) AND cal0 and
sel_do = (spare_pos == 2) AND cal1 hand the data path over only while the logic holds cal[p-1].
spare_dec gains the inputs cal0 and cal1 (lane: xdec). Bench: benches/blocks/spare_dec_tt.sp
(every spare_pos with cal0/cal1 in all four states: 0 wrong outputs of 352 at tt; a planted
sel_de without cal0 gives 2).
