# cml_latch: tail current over its 1.0 mA budget at a corner

What failed: the latch tail (lv NMOS mirror MT = 10 x MD from the 100 uA ib) is budgeted at
1.0 mA. benches/blocks/latch_tail.sp on the first cell (pins fed from an ideal 100 uA, clock
static transparent) read 0.978 mA at tt, 0.899 at slow and 1.043 mA at fast (cml_latch_sel
0.987 / 0.907 / 1.055): over the budget at fast, and 14 % apart between the corners. A review
had reported a corner over its budget at slow in another set-up; this bench did not see slow over.
Cause: channel-length modulation between MD (Vds = Vgs) and MT (Vds 0.3 V at slow to 0.6 V at
fast) at L = 0.5 um, and a ratio with no margin under the budget.
Fix: MT and MD at L = 1 um (same W/L) and a ratio of 9.5 (MD 10.5u against MT 100u).
latch_tail after the fix: 0.94 mA tt, 0.88 mA slow, 1.00 mA fast (cml_latch); latch_sel_tail:
0.91 / 0.88 / 1.004 mA (cml_latch_sel; its figure has about 3 uA of uncertainty from the bias
resistors it subtracts). Schematic, block bench.
