# The first static deser4 missed bits in its block bench

What failed: the first deser4 and wordclk of static flip-flops (transmission gates N 0.3 / P 0.3 um,
output flops' slave inverters N 0.5 / P 1.0 um, ck312 taken from the chain's first inverter) gave
185 errors in 2400 bits in benches/blocks/deserlean_tb.sp at tt (schematic). The words at ck312
were right; the bench's reads 1.2 ns before ck312 were not.

Cause: q0..q3 settled 150 to 278 ps after ckl rose (a slow rise of the slave's storage node through
a small transmission gate, then an output inverter whose threshold sat high), and ck312 rose only
1470 ps after ckl, so the bench's read at ck312 - 1.2 ns (ckl + 270 ps) fell inside the change.

Fix: transmission gates N 0.5 / P 0.8 um, master inverters N 0.4 / P 0.8 um, output drivers
N 0.8 / P 1.6 um (q now settles 118 to 189 ps after ckl at tt, one-deser4 timing run), weaker
feedback inverters (N 0.15 / 2 um, P 0.15 / 1 um), and ck312 = not ckl (1610 to 1618 ps after
ckl at the three corners). deserlean_tb: 0 errors in 1248 bits at tt, slow and fast.
