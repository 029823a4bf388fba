# The whole lane simulated too slowly

What failed: the first whole-lane transient (schematic, typical corner) took 15 CPU minutes
for 64 bits, about 14 s a bit, where a lane should cost about a second a bit; 448 bits would
have taken close to two hours a corner.

Cause: the lane held 3,786 PSP MOSFETs (OSDI models, expensive to evaluate) and 344 HBTs, and
2,600 of the MOSFETs were the eight standard-cell deserialisers and their word counter
(sg13g2_dfrbpq_1 flip-flops and sg13g2_mux2_1 load muxes). Each time point cost about 0.25 s
at a mean step of 1.8 ps (the bench had capped the step at 2 ps).

Fix: the deserialiser and word counter became transistor-level TSPC cells (deser4 86 MOS,
wordclk 28 MOS; 716 MOS for the eight and the counter against 2,616), the lane deck uses KLU
(`.option klu`, 1.4 times faster on a 0.6 ns test) and a 5 ps step cap (the kit's 5 GHz clock
edges still set the step where they move). `.option rshunt=1e9` (1 Gohm from each node to
ground) stays: without it the whole lane's operating point had failed.

Later (2026-12-19): with deser4 and wordclk as static flip-flops (100 and 34 MOS; 834 MOS for the
eight and the counter), a 380-bit lane run at tt (schematic, the committed data-path cells, hand
codes, two-step start) took 35 s for the first operating point and 26.3 minutes for the
transient, 4.2 s a bit in all under a load of about 7 on 8 cores: 0 errors in 288 bits compared,
eye 221 mVppd / 0.93 UI, 10.58 pJ/bit.

## 2026-12-20: the smooth bench clock and 380 bits

What cost: the lane's transient held half its time steps at the 5 ps cap and most of the rest at
the breakpoints of the bench clock's PULSE sources and the transmitter's PWL (the review of
2026-12-20, at tt). The clock's breakpoints carry no information: its edges are fixed.

Change (benches/lane/lane.py): the 5 GHz bench clock is a smooth square (clock_sources,
tx.smooth_square: tanh of a sine, shared with the offset bench, which imports it from
benches/lane/tx.py), +-0.25 V a side behind 50 ohm and AC-coupled as before, with a 30 ps
edge's slope at its crossings and the rising crossing of ck_p - ck_n 15 ps after the clock
delay, where the trapezoid crossed (the model's delay starts the 30 ps edge, model/blocks.py
`_clock`). The transmitter keeps its PWL. NBITS 412 -> 380 (the reasons in lane.py at NBITS).
CRESTRX_LANE_PULSE=1 gives back the PULSE clock for design comparisons (never in CI).

Run (2026-12-20, schematic, tt, the two side by side on the same tree, that of commit 7389c59
but comments; load average about 6.5 to 7 on 8 cores, one ngspice thread each; codes from each
run's own model pipeline):

    CRESTRX_LANE_PULSE=1 CRESTRX_LANE_BITS=412 signoff sim signoff/crestrx.toml lane --corner tt --out build/signoff/lane_old
    signoff sim signoff/crestrx.toml lane --corner tt --out build/signoff/lane_new

| | (a) PULSE clock, 412 bits | (b) smooth clock, 380 bits |
|---|---|---|
| lane ngspice CPU (operating point and transient) | 2,433 s (59.1 s a simulated ns) | 1,998 s (52.6 s a simulated ns), -17.9 % |
| CPU at the same simulated time, 34.2 ns | about 2,119 s | 1,858 s, -12.3 % |
| wall, lane ngspice / whole bench | 40.7 / 53.7 min | 33.4 / 46.1 min |
| pipeline / start (wall) | 11.2 / 1.8 min | 10.8 / 1.8 min |
| bit errors / bits checked | 0 / 320 (13 words) | 0 / 288 (12 words) |
| eye height, e / o half (mVppd) | 111.5 / 113.6 (row: 111.454) | 111.7 / 113.8 (row: 111.676) |
| eye width, e / o half (UI) | 0.965 / 0.984 (row: 0.964692) | 0.966 / 0.984 (row: 0.966132) |
| model eye error (model 114.78 mV) | 2.98417 % | 2.77891 % |
| energy | 13.935 pJ/bit | 13.934 pJ/bit |
| compared edges; after the rotation's last step | 5.90 to 37.80 ns; 8.95 ns | 5.90 to 34.60 ns; 5.75 ns |
| mon_even / mon_odd mismatches | 0 of 15 / 0 of 10 | 0 of 13 / 0 of 9 |

Codes in both (model pipeline, tt): ctle 14, tap1 8, tap2 -2, dlev 15, every trim -2, clock
delay 67.4 ps, model eye 114.78 mV, train_fail 0. Lag -58 in both, sampling 19.0 / 20.0 ps before
the clock edge in both halves; ck312's rising edges the same in both runs to 1 ps (2.457, 5.657 ... 37.655 ns) (the
smooth clock moves no word edge). CPU figures: utime + stime of the lane's ngspice process read
from /proc every 3 s (the last reading within 3 s of its end); the CPU at 34.2 ns is (a)'s
interpolated between its progress marks at 32.96 and 37.08 ns. The pipeline's own ngspice runs are
the same in both and not compared. Both runs met every lane row but energy_stretch (10 pJ/bit,
missed by both at 13.93 pJ/bit); energy_lane (15 pJ/bit) met by 1.07 pJ/bit.

This was the lane's first run on the merged cells of 2026-12-20 evening (7-bit trim, cascoded
tap_sel, lat_in1's new gate drive, the error slicers' dummy L2): the start converged and both runs
ended at their stop times without error. Its energy, 13.93 pJ/bit, is 2.30 pJ/bit above the
11.63 pJ/bit of the morning's 412-bit run at tt (docs/notes/rotation-hand-over.md) and the same
with either clock, so the cells, not the clock, moved it; which cell was not looked for.

NBITS: in (b) the 12th ck312 edge falls at 37.655 ns, 0.35 ns before the 38.0 ns stop, and the
lag (-58) leaves the three settling words as the compared bits' start, so 12 words - 3 = 9 are
compared (288 bits). 350 bits would keep 11 words (256 bits) at tt (the 11th edge at 34.451 ns),
but at slow on the morning's cells 412 bits held 12 words and not 13, which puts slow's 11th edge
somewhere after 34.8 ns and at or before 38.0 ns: only a stop at 38.0 ns keeps 11 words there
on what was measured, so 380 stays. Not run: (b) at slow and fast, and any run alone (the
CPU alone is estimated as about 1,998 / 1.7, about 20 minutes, from the 1.7 load factor named in
the review of 2026-12-20; not measured).

**Later (2026-12-21): the step cap is 4 ps.** At 5 ps the lane's transient stopped on
cml2cmos_l's follower at tt (the cells of commit 5b34b80) and at fast (this tree's cells, under
Gear too); both decks ran through at 4 ps (docs/notes/lane-trapezoidal-nan-tt.md). The figures
above are of 5 ps runs; a 4 ps run costs more (not yet measured over a whole run).
