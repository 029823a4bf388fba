# Rotation: the spare's hand-over D_e -> S is not hitless

**What failed.** A lane run with one step of the background calibration in it (spare_pos = 1 at
13.0 ns, cal0 = 1 at 16.2 ns, cal0 = 0 at 32.2 ns, spare_pos = 0 at 35.4 ns, 0 / vdd through
1 kohm with 50 ps ramps; the lane bench of this tree plus that schedule, in a work tree on top
of commit 0f530ca; `signoff sim signoff/crestrx.toml lane --corner tt`, schematic, hand codes,
2026-12-19 19:54 to 20:46 UTC) gave 1 bit error in 288: sent bit 148, a 0, decided by the even
half about 0.7 ns after cal0 rose, came out 1, the value that D_e decides while shorted at cme.
Without the rotation the same lane has no error at any corner. This tree's lane bench runs no
rotation (signoff/pending: background_calibration).

**Cause (measured).** Break before make between the two actions of cal0: cal0 shorts D_e's
lat_in1 sooner than sel_de takes data_sel e and tap_sel o over to S, so one or two decisions of the
shorted D_e pass data_sel. A hand-over bench (real clk_buf, lat_in1 + slicer_d as D_e, slicer_s,
spare_dec, data_sel e and tap_sel o with a summer's tap pairs as loads, demux8; PRBS7 at
10 Gb/s from a summer stand-in behind 88 ohm; cal0 from a 1 kohm-fed CMOS step, 50 ps ramps;
supplies ramped from 0, uic), tt, schematic, times after the cal0 edge: sel_de 392 ps rising /
378 ps falling (one and2_1 drives two tap_sel's 0.1 pF of switch gates), data_sel's own selb 777 /
620 ps (tap_sel's 2u / 1u select inverter into 32 um of switch gate), the short on 217 ps / off
462 ps; the first decision of the shorted D_e at data_sel's input 601 ps after cal0 rose, the
last 399 ps after it fell: margins -176 and -21 ps; 2 of 60 samples wrong at data_sel e and 2 at
tap_sel o, matching the lane's error. A slow tail under tap_sel's large mirror devices is not the
cause: going to S the new tail comes on before the old goes off.

**A fix tried, not in this tree yet.** lat_in1 shorts late and releases at once (its gc
pull-down a series pair gated by cal and by cal through two inverters with about 120 fF of
cap_cmim); spare_dec hands back late (sel = pos AND (cal OR cal delayed), the delay two inv_1 on
about 150 fF each, two and2_1 in parallel on each select); tap_sel's select inverter 8u / 4u. In
the hand-over bench: 0 wrong samples at tt, slow and fast, margins 0.89 / 1.27 ns (tt), 1.51 /
1.14 ns (slow), 0.61 / 0.72 ns (fast); dfe_loop's tap1_loop at tt 68.445 ps (68.4 before);
spare_dec's truth table unchanged; the lane with the rotation at tt: 0 errors in 288, eye
110.6 mVppd / 0.967 UI, 11.64 pJ/bit. Not yet run: the lane with the rotation at slow and fast,
and the offset bench on these cells, whose cal steps wait SETTLE_PAIR = 1.0 ns while the short
would now come 0.6 to 1.8 ns after cal (benches/offset/offset.py).

**Still open then.** In the bench the shorted D_e (no mismatch, trim 0) decides 0101... on
successive edges, so a monitor that samples every 16 periods sees one phase of that, not an
offset sign (the lane's mon0 read 3 of 3 ones before the fix and 0 of 3 after).
