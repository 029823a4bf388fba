# Rotation: the spare's hand-over D_e -> S was not hitless

**What failed.** A lane run with one step of the background calibration in it (spare_pos = 1 at
13.0 ns, cal0 = 1 at 16.2 ns, cal0 = 0 at 32.2 ns, spare_pos = 0 at 35.4 ns, 0 / vdd through
1 kohm with 50 ps ramps; the lane bench plus that schedule, in a work tree on top of commit
0f530ca; `signoff sim signoff/crestrx.toml lane --corner tt`, schematic, hand codes,
2026-12-19 19:54 to 20:46 UTC) gave 1 bit error in 288: sent bit 148, a 0, decided by the even
half about 0.7 ns after cal0 rose, came out 1, the value that D_e decides while shorted at cme.

**Cause (measured then).** Break before make between the two actions of cal0: cal0 shorted D_e's
lat_in1 (short on 217 ps after cal0) sooner than sel_de took data_sel e and tap_sel o over to S
(sel_de 392 ps: one and2_1 into two tap_sel; data_sel's own selb 777 ps: tap_sel's 2u / 1u select
inverter into 32 um of switch gate), so one or two decisions of the shorted D_e passed data_sel;
on the way back the selects returned (378 ps) before the short's last decision had left
(399 ps). A hand-over bench of that tree gave margins -176 / -21 ps and 2 of 60 samples wrong at
data_sel e and at tap_sel o.

**Fix (this tree: work tree on top of commit b3f28cc, commits 630a804 to the one of this note).**
- cells/lat_in1.sch: the short comes late and goes at once. gc's pull-down is a series pair of
  hv NMOS 6u / 0.45u, MLC1 (gate cal) over MLC5 (gate cald, cal through two lv inverters
  1u / 0.5u, each output on a cap_cmim of 6.3 x 6.3 um, about 60 fF: about 120 fF in all); MLC2
  (gcb's pull-down, gate calb, not delayed) 6u. On cal falling MLC1 opens and MLC2 flips the
  shifter back without the delay. This serves E_e and E_o too: the error positions have lat_in1
  (spice/dfe_half.sp, xswe), not lat_in.
- spice/spare_dec.sp: the selects hand back late: sel_de = pos1 AND (cal0 OR cal0d), cal0d =
  cal0 through two inv_1 each on a cap_cmim of 10 x 10 um (about 150 fF); likewise sel_do with
  cal1; two and2_1 in parallel drive each select. Truth table unchanged
  (benches/blocks/spare_dec_tt.sp, tt: spare_dec_wrong_outputs 0 of 352).
- cells/tap_sel.sch: the select inverter 8u / 4u.
- cells/lat_in.sch (S only) is unchanged: its short comes at once with cal4, and S carries no
  position while cal4 is high (the selects need cal0 / cal1; the rotation raises cal4 only in
  R_SAZ, before R_TAKE).

A failure on the way: with the series pull-down pair at 2u (the width of the single MLC1 it
replaced) the pair, whose gates are at vdd, did not flip gc against MLC3 (hv PMOS 0.5u, gate at
0) within 4 ns at tt, so the short came 4.3 ns after cal (the hand-over bench's first run). Fix:
6u each; a 6u MLC2 also brings the series switches back on sooner (sa through 1.9 V after cal
falls: 799 -> 648 ps tt, 1342 -> 821 ps slow; scratch runs of the latin1_cal deck).

**Measured (schematic, 2026-12-20).**

lat_in1's cal timing, `tools/rundeck.sh $PWD/benches/blocks/latin1_cal.sp CORNER DIR` (cal from
1 kohm, ps after the cal edge; through 0.76 vcc, halfway between vcc and vg):

| corner | series off | short on | short off | series on |
|---|---|---|---|---|
| tt | 1284 | 1563 | 318 | 648 |
| slow | 2128 | 2541 | 450 | 945 |
| fast | 831 | 1048 | 239 | 491 |

The hand-over bench, `python3 benches/blocks/handover.py --corner CORNER --pos 1` (real clk_buf;
D_e = lat_in1 + slicer_d, D_o, E_e, E_o, S = slicer_s, spare_dec, data_sel e / o and tap_sel o / e
with a summer's tap pairs as loads, demux8, mon on D_e and S; two summer stand-ins of PRBS7 at
10 Gb/s, +-40 mV a side behind 88 ohm; controls 0 / vdd through 1 kohm, 50 ps ramps; spare_pos =
1 at 6 ns, cal0 high 8 to 14 ns, spare_pos = 0 at 16 ns; supplies ramped from 0, uic; ps after
the cal edges):

| corner | sel_de on / off | selectors' selb on / off | first shorted decision | last one ends | margin on | margin off | wrong at data_sel e / tap_sel o |
|---|---|---|---|---|---|---|---|
| tt | 364 / 1688 | 519 / 1792 | 1452 | 851 | 933 | 837 | 0 / 0 of 55 |
| slow | 483 / 2474 | 705 / 2627 | 2256 | 1055 | 1550 | 1419 | 0 / 0 of 55 |
| fast | 284 / 1129 | 389 / 1203 | 1049 | 649 | 660 | 480 | 0 / 0 of 55 |

margin on = the first decision of the shorted D_e (its latch input more than 40 mV off the
summer at its sampling edge) less the instant both selectors have taken S (the later of sel and
each selector's selb through vdd / 2); margin off = the instant either selector starts back less
the end of the last shorted decision (its edge plus one period). A bound that holds whatever the
phase of cal against the clock is each margin less one period (200 ps): positive at every corner.
D_e's own decisions outside its short: 0 wrong at each corner (the sampling's check).

Into E_e (`--pos 3`: spare_pos = 3, cal2; no selector moves): 0 wrong samples of 55 at data_sel e and tap_sel o and 0 wrong
decisions of D_e (on the summer that E_e's lat_in1 shorts on) at tt, slow and fast; E_e's first
shorted decision 1452 / 2256 / 1049 ps after cal2 rises, its last ending 851 / 1055 / 649 ps after
it falls. The error slicers feed no selector: the logic reads mon[4] in place of mon[2] and runs
no SS-LMS during the rotation (rtl/crestrx_seq.sv), so the summer's disturbance is what is judged.

Checks of the cells change (schematic, 2026-12-20):
- dfe_loop's tap1_loop (`signoff sim signoff/crestrx_dfe.toml dfe_loop --corner C --out DIR`):
  70.51 ps tt, 55.73 ps fast, 86.97 ps slow on these cells (70.7 / 55.7 / 86.9 before; slow
  over the 80 ps as before, 0.07 ps more). An earlier tt / fast pair on an interim lat_in1 (the
  2u series pull-down) gave 70.51 / 55.48 ps.
- offset bench (`make offset CORNER=tt`, `CORNER=slow`, two samples each): the cal steps now wait
  for the late short (benches/offset/offset.py: CAL_LATE = 3.0 ns before CAL_SETTLE's 1.0 ns and
  TAP_SETTLE's 0.6 ns; the search at 4.35 to 9.15 ns). offset_trimmed (limit 6 mV): 2.956 mV worst
  at tt (4 values 1.157 to 2.956 at 0 and 100 C), 4.178 mV worst at slow (4 values 1.899 to
  4.178, the worst at 0 C); offset_trimmed_slow (slow, 100 C) 3.427 mV (1.899 and 3.427);
  decision_mismatch 0 in every run, unresolved_decisions 1 in slow 100 C sample 1 or 2 (counted,
  0 elsewhere); 542 to 683 CPU s a run (about 530 to 570 before). Before this change the CI
  rehearsal's 10 samples gave 3.21 mV worst at tt and 4.21 mV at slow: two samples here are no
  such figure.
- the lane with one rotation step (`signoff sim signoff/crestrx.toml lane --corner C --out DIR`,
  benches/lane/lane.py: spare_pos = 1 at 9.6 ns, cal0 high 12.8 to 25.6 ns, spare_pos = 0 at
  28.8 ns, time-compressed against the logic's schedule; mon0 left out of the mon figures while
  shorted): 

  | corner | bit errors | eye | energy | rotation inside the compared edges |
  |---|---|---|---|---|
  | tt | 0 of 288 | 111.4 mVppd, 0.966 UI | 11.63 pJ/bit | 9.6 to 28.8 ns in 6.70 to 35.40 ns |
  | slow | 0 of 288 | 105.3 mVppd, 0.979 UI | 10.24 pJ/bit | in 6.70 to 35.40 ns |
  | fast | 0 of 320 | 108.8 mVppd, 0.953 UI | 13.36 pJ/bit | in 5.09 to 36.99 ns |

  (run 2026-12-20 09:05 to 09:50 UTC on commit 630a804's cells, the three side by side; codes from
  the model pipeline of each corner). Without the rotation the same lane gave 0 errors in
  288 / 288 / 320 bits, eyes 111.3 / 104.9 / 109.3 mVppd. mon figures with mon0 left out from cal0's
  rise to 1 ns after its fall: mon_even_mismatches 0 at each corner (the alignment on mon4, mon0
  compared over its other 3 / 4 / 4 words); mon_odd_mismatches 0 tt, 1 of 6 slow (not unique: too
  few words), 0 fast.

**Not run.** The lane's rotation into D_o, E_e or E_o, and the spare's own auto-zero (R_SAZ,
cal4) in the lane; the hand-over with the phase of cal against the clock swept (the one-period
bound above stands for it); spare_dec_tt at slow and fast; CI as a whole.

**Still open.** The shorted D_e (no mismatch, trim 0) decides mostly 0101... on successive edges
in the hand-over bench (tt: 101101010100001010101010100 over its 27 shorted decisions), so a
monitor that samples once a word sees one phase of that, not an offset sign: the lanes' mon0
while cal0 was high read 1 0 0 1 1 at tt, 0 0 0 0 0 at slow, 1 1 1 1 at fast (the window starts at
cal0's rise, so its first capture, at 12.8 ns, comes before the short, 1.5 ns later at tt).
