# Clocked auto-zero: the shorted latch's decision alternated over many trim codes

What failed: with the 5 GHz clock running and cal high, D_e's decision alternated every clock
cycle (0101...) over a band of trim codes, so it was not the sign of (offset - trim) there, and
the band's edge was not the clocked operating zero. A clocked scratch deck of half e (the
az_sweep circuit below; slow corner, no mismatch, 2026-12-20, build/runs/az-base-slow) with the
earlier lat_in1 (cal switches MCP, MCN, MCS: hv PMOS 1 um / 0.4 um):
- cal high, trim_de -32, -29 ... +31, 7 decisions a code: steady 1 from -32 to -11, alternating
  at every code from -8 to +10 (7 codes of the sweep, about 19 codes), steady 0 from +13 up: flip
  at +13;
- the latch input at the sampling instants: -3.9 mV at the steady codes below the band (the
  kick of a steady run of 1s), +4.3 .. +4.8 / -4.5 .. -5.0 mV alternating inside it;
- cal low, the summer input ramped about 1.25 mV of latch input a decision: the clocked
  operating threshold is -4.95 mV at code -10 and +3.68 mV at +6 (0.54 mV a code, zero at code
  -0.8): the cal flip (+13) was 14 codes, 7.5 mV, off.

Cause: with cal high the latch input hangs on the cal switches alone, 3960 ohm differential at
tt and 5760 ohm at slow (az_sweep: cal_short_rdiff_ohm): each decision's
kick-back (the input pair's Cbc and the neutralising dummies QN1/QN2 of cml_latch, which
over-neutralise the Nx=1 pair by about one Cbc) was still on the input, about 4 mV, at the next
sampling instant: more than the threshold moves in 7 codes, against the decision just taken,
so the decision alternated. In operation the summer (88 ohm) behind the 6 um lv series switches
clears the same kick within the period (the operating ramps above toggle for one decision at
most).

Fix (cells/lat_in1.sch, cells/lat_in.sch): a low-impedance differential short at the latch
input. MCS1/MCS2, lv PMOS W 2 um L 0.13 um each (one each way round, so both sides carry the same
junctions), across out_p/out_n, gated like the series switches: gate sc at vg (about vcc - 1.2 V)
in cal and at vcc otherwise, driven by two hv PMOS from the cell's cal level shifter (MPUC, MPDC)
and tied to vcc at DC by RSC (rhigh, about 1 Mohm). MCP/MCN to cm stay hv PMOS 1u/0.4u. The short
(az_sweep: cal_short_rdiff_ohm): 698 ohm tt, 729 tt at 100 C, 1030 slow, 486 fast.
Trials in the scratch deck at slow (2026-12-20, the cml_latch unchanged unless said;
build/runs/az-v1-slow, az-v2-slow, az-v1qn1-slow), trim -32 to +31 in steps of 3:
- short 4 um as one ng=2 device, lv cm switches 2 um: steady at every code but +1; flip between
  -2 and +4; clocked operating zero -0.8;
- short 8 um, lv cm switches 4 um: the same decisions, half the input error, twice the
  capacitance;
- short 4 um and QN1/QN2 at Nx = 1 (exact neutralisation): no alternating code, but the
  operating ramps show 6.3 mV of hysteresis (up -1.17 / down -7.51 mV at code -10): the
  latch's memory turns positive. Not taken.
The dfe_loop bench's partitioned start (benches/dfe/dfe_loop.py, self-heating off, one `op` a
partition) found no operating point for one partition with each version of the short tried
(2026-12-20, build/signoff/az_dfe_*): the ng=2 device with lv cm switches failed at fast (half_o),
the pair with lv cm switches at slow (half_e), the pair with hv cm switches at tt and slow
(half_o), and the pair with hv cm switches and RSC, the version kept, at slow (half_o of the gain
pass); the earlier cells converge in the same slow deck in 4 s. Scratch checks on the failing
slow deck: it still fails with MCS1/MCS2's gates tied to vcc (the lv devices across out_p/out_n
alone), and with MPDC 2 um or an hv NMOS for it. The start was mended (a nodeset of sc at vcc
and the lane start's attempts: docs/notes/dfe_loop-start-cal-short.md), no cell changed.

Figures of the fix, `python3 benches/offset/az_sweep.py --corner C` (2026-12-20, schematic, no
mismatch; codes -32, -26 ... -8, -5 ... +5, +8 ... +31, 7 decisions a code):
- slow: decision steady at every code but 0, +1, +2 (alternating, the latch input +-0.2 mV
  about its mean there); 1 below, 0 from +3; the latch input at steady codes +0.51 to -0.65 mV
  over the range (the trim current's change of the input pair's base currents through the
  short). Clocked operating threshold -5.56 mV at -10, +3.68 mV at +6 (0.58 mV a code, zero at
  code -0.4); the ramps themselves toggle for one or two decisions at the threshold (the latch's
  own memory, the same in operation). Band centre +1 against the zero -0.4: 1.4 codes, 0.8 mV;
  the first steady code above the band, +3, is 3.4 codes (1.9 mV) off.
- typical process, 100 C: alternating at -1 ... +3 (5 codes; the latch input +-0.08 mV about its
  mean there), 1 below, 0 from +4; threshold -4.43 mV at -10, +3.13 at +6 (0.47 mV a code, zero
  -0.6); band centre +1, 1.6 codes (0.8 mV) above the zero; +4 is 4.6 codes (2.2 mV) off.
- fast: alternating at 0 ... +4 (5 codes, +-0.03 mV), 1 below, 0 from +5; threshold -4.12 mV at
  -10, +2.71 at +6 (0.43 mV a code, zero -0.3); band centre +2, 2.3 codes (1.0 mV) above the zero.
What is left is the latch's own memory (a decision slightly favours the opposite of the last
one: the kick at the input is 0.03 to 0.2 mV, and the operating ramps toggle at the threshold
too), not the short: a band of 3 to 5 codes, 1.7 to 2.4 mV, against about 19 codes before (codes of
the trim DAC at one unit a code, as these runs had it; it has two since, docs/notes/trim-dac-clocked-range.md). Not
done: the latch's memory itself (QN at Nx = 1 trades it for 6.3 mV of hysteresis, above), a
mismatch sample, the lane's search through mon (mon_disagree, mon0 against D_e's last decision before its
ck312 edge: 1 / 1 / 3 of 9 reads at slow / tt 100 C / fast, not examined).
Cost: latin_sw (`tools/rundeck.sh benches/blocks/latin_sw.sp CORNER`): lat_in1 adds 14.4 fF at
the summer node at tt (11.8 before), 8.9 / 11.6 / 6.8 ps tt / slow / fast at the 50 % point
(7.8 / 10.3 / 5.9), 14.5 / 23.0 / 9.6 ps at the 90 % point (11.7 / 18.8 / 7.6). tap1_loop
(`signoff sim signoff/crestrx_dfe.toml dfe_loop --corner C`, with the mended start, 2026-12-20):
70.7 ps tt (68.4 before), 55.5 ps fast (53.5), 87.0 ps slow (85.3 before; the row's 80 ps was
already missed at slow).
