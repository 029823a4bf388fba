# cml_div2: first sizing over the 1.0 mA budget, output common mode out of band at slow

What failed (benches/blocks/div_chain.sp): with latch tails of 0.2 mA and followers of 0.15 mA
from 50 uA mirror units, the cell drew 1.05 mA (tt) to 1.08 mA (fast) because the mirrored
copies read about 7 % high (see clk_buf-mirror-ratio.md); the second divider's budget is 1.0 mA.
After resizing to 25 uA units (diode 4, tails 8, followers 5 units) the current was 0.96 to
1.03 mA, but the CML-L output common mode at slow was vcc - 0.84 V, outside the contract's
vcc - 1.0 V +- 0.15 V (the hot Vbe at 0.125 mA is only about 0.73 V).

Fix: one common rppd of 250 ohm (RCM, RCS) between vcc and each latch's pair of load resistors
drops 50 mV: common mode now vcc - 0.90 (slow), - 0.96 (tt), - 0.97 V (fast); current 0.96 /
0.98 / 1.02 mA (slow / tt / fast). The data pairs lose 50 mV of Vce (0.47 V hot, still above 0.4 V).
