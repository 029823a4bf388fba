# tap1_loop (slow over 80 ps), attempt 3: tap_dac's output cascodes halved again

**Row.** `tap1_loop` (at most 80 ps, every corner): 68.4 / 85.3 / 53.5 ps tt / slow / fast on
c63699c's cells.

**What was changed** (cells/tap_dac.sch, the reason in the cell's comment): the hv output
cascodes HP0..HP4, HN0..HN4 and HNX from W 3u to W 1.5u (ng=2, L 0.45u), so the DAC's output
(the tap pair's common emitter it1p/it1n in dfe_sum) carries about half the drain junction; and
the reference cascode HC from W 5u to 2.5u (x4), so that it keeps the output cascodes' current
density (10 uA/um) and M0's drain xr follows the cells' drains x_k.
Why (attempt 1's waveforms, docs/attempts/tap1_loop-1.md): the summer's output overshoots by
itself (54 against 47 mV at slow) because it1p rises about 95 mV while tap_sel's output
completes its slow swing and its capacitance is recharged through the tap pair's on device.
A first version with the output cascodes halved and HC kept (scratch, build/try/cells_dac15)
gave 73.6 ps at slow but lost 4.9 % of the DAC's current at slow (tapdac_codes +31: 451 against
475 uA; x_k 0.185 V against xr 0.21 V): not kept; HC halved as well restores it.

**The runs** (2026-12-19, schematic):
- tapdac_codes (`tools/rundeck.sh benches/blocks/tapdac_codes.sp CORNER`), slow / tt / fast:
  code +1 15.54 / 15.50 / 16.33 uA (were 15.31 / 15.68 / 16.58), +31 481.6 / 480.5 / 506.2 uA
  (were 474.5 / 486.0 / 514.1), -32 497.1 / 496.0 / 522.6 uA (were 489.8 / 501.7 / 530.7);
  x_k at +31 0.177 / 0.297 / 0.413 V (were 0.260 / 0.364 / 0.475); +31's change from 1.4 to 1.9 V
  1.07 / 0.63 / 0.59 % (were 0.54 / 0.53 / 0.50 %).
- scratch, slow: the held deck of the 12:41 sign-off run with the new tap_dac
  (build/try/diag_dac15r; the start's .ic are those of the old cells): tap1_loop 71.6 ps (rise
  71.6, fall 67.6), step 85.8 mV against 88.6. Not a sign-off figure.
- `signoff sim signoff/crestrx_dfe.toml dfe_loop --corner tt --out build/signoff/dfe2_tt_3`
  (13:46 - 13:53 UTC): tap1_loop_ps 57.4 (rise 57.4, fall 57.2; was 68.4), step 83.5 mV (84.3),
  do_input 21.5 mV, vce_m1_min 0.923 (0.919), vce_t1a_min 0.697 (0.693), vce_t1a2_min 0.693
  (0.695), vce_t1a_max 0.831 (0.830), sum_cm_v -0.1266 (-0.1268).
- `... --corner slow --out build/signoff/dfe2_slow_3` (13:50 UTC): **no value**. The start's
  first partition of half o (gain pass) found no operating point with self-heating off: dynamic
  gmin, true gmin and source stepping failed, NaN in every node
  (build/signoff/dfe2_slow_3/spec/dfe_loop/slow/gain/start_half_o.log). The same partition
  converged in 3 s with the old tap_dac (docs/notes/dfe_loop-partitioned-start.md: this
  partition was already on a knife edge at tt).
- `... --corner fast --out build/signoff/dfe2_fast_3` (13:51 - 13:56 UTC): tap1_loop_ps 44.3
  (rise 43.8, fall 44.3; was 53.5), step 80.9 mV (82.0), do_input 21.3 mV, vce_m1_min 0.933
  (0.929), vce_t1a_min 0.711 (0.710), vce_t1a2_min 0.714 (0.713), vce_t1a_max 0.849 (0.847),
  sum_cm_v -0.1224 (-0.1228).
- A probe of the failed slow partition by hand with the start's Norton resistors at 2 Mohm
  instead of 1 Mohm (build/try/probe_slow) failed the same way; nothing else was tried on it.

**Analysis.** Halving the DAC's output drains takes 11 ps off tt, 9 ps off fast and, in the scratch held
run, 14 ps off slow: the it1p recharge is a real part of the tail, the other large part being the
latches' dummies (attempts 1 and 2). But the change cannot be signed off as it stands: the
bench's start has no operating point at slow with it, so the slow figure is not measured; the
DAC's output resistance halves (1.07 % over 0.5 V at slow) and its current shifts by -1.7 to
+1.5 % over corners (the corners' spread narrows: 481 - 506 uA against 475 - 514 at +31), so the
tap LSB moves by about as much. Why the half-o partition fails with smaller cascodes was not
found (half o's DACs are at code 0 there: all cascodes off, their drains on the cells' mirrors).
The change is kept in its own commit on branch dfe2 (3d90a2f) and taken out again in the next, so the
branch tip has the cells of 87b654b.
