# Error slicer E_e sticky: the monitor's first latch was its first latch's only load

What failed: the review of 2026-12-20 measured, with the previous decision forced (a ±15 mV bit
before each test input, a 7-round bisection, 0.125 mV; the offset bench's circuit, mismatch
sample 1 at tt 0 °C, at the codes the bench found), E_e's threshold 3.4 mV apart after a 1 and
after a 0 (3.8 mV with 7-bit runs), in the sense that E_e's decision favours its last one
(sticky); D_e 0.35 mV and the spare S 0.37 mV the other way (they favour the opposite of the last
decision). The offset bench's band_mv rose to 5.05 to 7.96 mV (1.79 to 4.81 before) when the
monitors' stream-edge capture put a first CML latch (cells/mon.sch, latch A) on each position's
first-latch output.

Bench: benches/blocks/latch_memory.py (new), the data-slicer position of latch_hyst.sp (summer
stand-in, lat_in, cml_latch with its trim_dac) with chosen loads on the latch's outputs, or
spice/slicers.sp's slicer_e itself (`--first slicer_e`). The previous decision is forced by a
±15 mV period before each test level (+force, v, −force, v), levels in 0.25 mV steps, thresholds
counted; no mismatch. memory = (threshold after a 1) − (threshold after a 0), a threshold being
the input at which the decision turns from 0 to 1: negative is sticky, positive favours the
opposite of the last decision. (The review wrote E_e's figure as +3.4 mV with the word sticky: the
same lean, with the other sign convention; the model's latch_hyst_mv, > 0 sticky, is −memory.)

## Cause

One thing varied at a time (`python3 benches/blocks/latch_memory.py --load L`, tt, lev 0,
trim 0, 2026-12-20, schematic):

| first latch's load | memory mV | after a 1 / after a 0 mV |
|---|---|---|
| none | +0.25 | +0.625 / +0.375 |
| mon (E_e's load; `--load e_e`) | −2.75 | −1.125 / +1.625 |
| L2 + mon (S's load; `--load s`) | +1.00 | +0.875 / −0.125 |
| L2 + tap_sel + 10 fF route + mon (D_e's load, `--load d_e`; it is also E_e given D_e's load: the same latch) | −1.00 | −0.125 / +0.875 |

The latch alone has no memory to speak of (+0.25 mV, one step). mon's latch A (npn13G2 Nx=1 input
pair, not neutralised, 1.56 kohm loads, transparent on the L2 phase) turns transparent at the
first latch's sampling instant, and its outputs leave the held old decision; through the input
pair's Cbc that swing pushes the first latch's outputs towards the old decision while they
regenerate: −3.0 mV, sticky. L2 (cml_latch, its input over-neutralised: QN1/QN2 at Nx=2 against
the Nx=1 pair) pushes the other way, +3.75 mV; tap_sel's input, not neutralised, −2.0 mV. D_e and
S carry L2; E_e's first latch drove mon alone.

lev: with the trained dlev, 14, on slicer_e after the fix below (`python3
benches/blocks/latch_memory.py --first slicer_e --load mon --lev 14 --centre 10 --span 30 --step 1
--force 45`, tt, 1 mV steps, ±45 mV forcing bits): threshold +27.5 mV after a 1 and after a 0,
memory 0.0 mV: the level does not bring a memory of its own. (Its clocked step, 27.5 / 14 = 1.96 mV
a code, is under half the track-mode 4.47 of trim_lsb, which the model's dlev_mv_per_lsb 4.4
follows; not examined here.) The same on cml_latch + mon before the fix was not measured: its
first two attempts had forcing bits on one side of the threshold. The trim code (trim +10,
centre +10.5 ± 8 mV, 0.5 mV steps) found every decision 1 from +2.5 mV up, the threshold below
the scan: not resolved. A first version of the bench, whose transient started the trim DAC's
mirror gate (node iref, about 400 unit gates of 2u/2u) at zero, had its threshold drift through
the scan as the 100 uA charged it; the gate is now held at its operating point at t = 0.

## Fix

spice/slicers.sp, slicer_e: a dummy L2 on E's first-latch outputs, xl2d, a cml_latch on the
opposite phase of the first latch's clock, io tied to its outputs as L2's, the outputs otherwise
unused, parked with the slicer (pd). A full L2 (1 mA) overshoots (+1.00 mV with mon, the S row),
so its tail is set to about 0.72 mA by its bias: 76 uA into its ib from vcc through xrbd (rppd
2 x 209 um, 27 kohm; an operating point of the resistor into the latch's ib diode, 2026-12-20:
64 / 76 / 91 uA at slow / tt / fast). Its kick follows its swing, tail x RL; RL and xrbd are both
rppd, so the swing follows vcc − Vgs and not the resistor's corner. A bias-block output (ib45 to
ib47 are unused) would need a new slicer_e port in every deck that builds it, the offset bench's
among them; the resistor keeps the port list.

Figures (`python3 benches/blocks/latch_memory.py --load P --corner C`, with `--first slicer_e`
for E_e after, 2026-12-20, schematic, lev 0, trim 0, no mismatch; memory mV, after a 1 / after a 0):

| position | tt | slow | fast |
|---|---|---|---|
| E_e before (cml_latch + mon) | −2.75 (−1.125 / +1.625) | not run | not run |
| E_e after (slicer_e + mon) | +0.25 (+0.625 / +0.375) | −0.75 (−0.125 / +0.625) | +0.75 (+0.875 / +0.125) |
| D_e (unchanged) | −1.00 (−0.125 / +0.875) | −5.00 (−2.375 / +2.625) | 0.00 (+0.625 / +0.625) |
| S (unchanged) | +1.00 (+0.875 / −0.125) | +0.50 (+0.625 / +0.125) | +1.00 (+1.125 / +0.125) |

D_e in this bench is sticky (−1.00 mV at tt, −5.00 at slow), against the review's +0.35 mV the
other way at tt on the offset bench's circuit: the bench's tap_sel stand-in (one tap pair of
0.8 mA on 100 ohm, b static) is not the other half's summer, and the review ran with mismatch and
the clock buffer. D_e at slow is open: not examined, and not changed here.

The offset bench with the dummy (`signoff sim signoff/crestrx.toml offset --corner tt --samples 2
-j 1 --at temp=0 --out build/signoff/h4_off_tt0`, 2026-12-20, schematic): its start solved (the
error partition with xee.xl2d and xeo.xl2d inside; 19.2 and 17.5 s in samples 1 and 2); sample 2: band_mv 2.31 (5.05 to 7.96
over the 30 runs of the CI rehearsal of 823df1a, no figure of this sample alone recorded there),
residual_mv 1.71 (E_e 1.71, D_e 0.31, S 1.03 at pair 0), untrimmed_mv 9.61, trim_lsb_mv 1.10,
mon_disagree 0, search_alternating 0, decision_mismatch 0, 654 CPU s; sample 1: band_mv 1.50,
residual_mv 0.88 (E_e −0.23, D_e 0.51, S 0.84), untrimmed_mv 20.58, trim_lsb_mv 1.12,
mon_disagree 0, mon_in_band 1, search_alternating 3, decision_mismatch 0, 606 CPU s. The
netlist has new devices, so the sample numbers may name other chips than before
(docs/calibration.md).

Cost (an operating point of the dummy and xrbd alone, clock static, 2026-12-20): 0.70 / 0.86 /
1.07 mA from vcc, 1.66 / 2.16 / 2.81 mW a slicer at slow / tt / fast; 4.3 mW for E_e and E_o at
tt, 0.43 pJ/bit at 10 Gb/s (the lane's 13.31 pJ/bit at tt would be about 13.74 against 15; at fast
15.23 about 15.79, where the row is not checked). Parked (pd_err), xrbd's 76 uA stays (0.19 mW a
slicer). Loads added: one cml_latch input on E's outputs, one clock pair on cka per error slicer.

Not run when this was written (2026-12-20): the lane (its start and its energy with the dummies),
the model and dfe_loop benches and hand-over with the new slicer_e (xee / xeo are whole partitions
in their starts, as in the offset bench's, which solved); the offset bench's rows in full (two
samples at tt 0 °C above); since run: the model's block benches at every corner
(docs/notes/model-pulse-released-start.md) and the CI run of this tree;
E_e before at slow and fast; E_o (the mirror image on summer o); a mismatch sample in
latch_memory. The model's latch_hyst_mv still comes from D_e's latch bench for all five
positions (docs/model.md); the model's cost of E's memory without the dummy is the next section.

## The model's cost: E's memory and the training (SS-LMS's dlev and taps)

This tree's slicer_e has the dummy L2 (+0.25 / −0.75 / +0.75 mV). What E's memory without it
("E_e before": cml_latch + mon, −2.75 mV at tt) would do to the training, on the model: what the
dummy's 2.16 mW a slicer buys.

Sign convention, from the code (line numbers at commit 5929beb):
- model/plant.py:18–21 (docstring) and 214, 229–231 (code): slicer i deciding bit n sees
  u_i = base_i + (H_i / 2) q_i(n−2) (line 230, hyst = 0.5 H at 214), q_i(n−2) = +1 or −1 its own
  previous decision (229; every history starts at +1, line 111), and decides 1 when u_i > 0
  (231). base_i = v − θ_i, θ_i its threshold without memory (offset, trim, level).
- So it decides 1 when v > θ_i − (H_i / 2) q_i(n−2): its threshold is θ_i − H_i/2 after a 1 and
  θ_i + H_i/2 after a 0. Threshold after a 1 minus after a 0 = −H_i. H_i > 0 lowers the threshold
  after a 1 and raises it after a 0: **H_i > 0 is sticky**, and **H_i = −memory**.
- The same as model/blocks.py:35 and 1029 (latch_hyst_mv = th_lo − th_hi, "> 0 favours the previous
  decision"), model/params.py:37–43 and benches/blocks/latch_memory.py:3–7.
- The conversion is in one place: model.params.hyst_from_memory_mv (model/params.py:107–117;
  tests/test_memory_cost.py: −2.75 → +2.75, +1.0 → −1.0, a string, None, NaN, a bool, a list or
  more than 100 mV raise ParamsError; and on the plant: E_e with its input shorted and a −1 mV
  offset holds its starting 1 at a memory of −2.5 mV, not at −1.5 mV (a factor of 2 either way
  would change one of the two), and alternates at +2.5 mV).

E_e's −2.75 mV is thus H = +2.75 mV, its double H = +5.5 mV, the opposite sign H = −2.75 mV.
The parameter set (tests/cases/model_params_tt.json, model.blocks, 2026-12-20 15:35 UTC) has one
latch_hyst_mv, −4.44 mV, from model.blocks' own latch bench on D_e (not latch_memory), taken for
all five positions: a memory of +4.44 mV, favouring the opposite of the last decision. So the
model had put E_e and E_o at the other lean from the −2.75 mV measured here, and D_e / D_o / S "as
given" below are that −4.44 mV H, not latch_memory's −1.00 mV (sticky) for D_e.

What changed for this (commits fa97dc4, 5929beb): latch_hyst_mv may be five numbers by position
(model/params.py); the PDA's voltage budget takes the largest |H| of the data positions D_e, D_o
and S (model/pda.py), so E's memory changes neither the pick (CTLE 14, t_c 2088.9 ps) nor the
budget of h_margin_ui; rtl/bench/train.py takes the plant's seed (1 by default, as before);
benches/model/memory_cost.py (`make memory-cost`) runs model.pipeline.run with measure= returning
the set, once as given and once per memory with E_e's and E_o's H set, D_e / D_o / S as given.
E_o has not been measured: it is given E_e's figure (its mirror image on summer o).

Run: `python3 benches/model/memory_cost.py --seeds 1,2,3,4,5 --out /tmp/em_runs/memory_cost_tt_s5`
(2026-12-21 04:04 UTC, commit 5929beb, 4.0 CPU minutes for 25 trainings), the model at tt: an
estimate with the set's 1 mV rms input noise and 1 ps rms jitter (assumptions), PRBS7, full
mode; seed 1 is the pipeline's, seeds 2 to 5 show the training's own spread. The PDA's taps at the
pick are tap1 8, tap2 −1. Seed 1 (the pipeline's seed; H by position D_e/D_o/E_e/E_o/S, mV):

| case | E memory mV | H mV | dlev | tap1 | tap2 | trims de/do/ee/eo/s | train_time_us | train_fail | h_margin_ui | model eye mV / UI |
|---|---|---|---|---|---|---|---|---|---|---|
| as given | +4.44 | −4.44 all five | 14 | 7 | −2 | −1/0/0/0/0 | 10.64 | 0 | 0.675 | 114.0 / 0.926 |
| measured, sticky | −2.75 | E +2.75 | 14 | 9 | −1 | 0/0/0/−1/−1 | 11.35 | 0 | 0.690 | 113.2 / 0.940 |
| double | −5.50 | E +5.50 | 14 | 9 | −1 | −1/−1/−1/+1/−1 | 13.99 | 0 | 0.690 | 113.2 / 0.940 |
| opposite | +2.75 | E −2.75 | 14 | 7 | −1 | 0/−1/−1/−1/−1 | 10.11 | 0 | 0.695 | 112.6 / 0.942 |
| none | 0 | E 0 | 14 | 8 | −1 | −1/−1/−1/−1/0 | 8.61 | 0 | 0.695 | 113.2 / 0.942 |

Over seeds 1 to 5 (mean, range in brackets; taps_last_us is the last step of either tap in the
training's trace, the end of their LMS; every training ended with train_done, none failed):

| E memory mV | tap1 | tap2 | dlev | trim_ee / trim_eo | train_time_us | taps_last_us | h_margin_ui | model eye mV |
|---|---|---|---|---|---|---|---|---|
| +4.44 (as given) | 7.0 (7..7) | −2.0 (−2..−2) | 14.4 (14..15) | −1..0 / −1..0 | 9.98 (9.19..10.64) | 4.38 | 0.675 | 114.0 |
| −2.75 (measured) | 8.6 (8..9) | −1.0 (−1..−1) | 14.0 (14..14) | −1..0 / −1..0 | 11.55 (10.36..13.86) | 6.01 | 0.690..0.695 | 113.2 |
| −5.50 (double) | 8.6 (8..9) | −0.6 (−1..0) | 14.0 (14..14) | −1..+1 / −1..+1 | 12.42 (11.06..13.99) | 6.26 | 0.680..0.695 | 110.5..113.2 |
| +2.75 (opposite) | 7.6 (7..8) | −1.2 (−2..−1) | 14.2 (14..15) | −1..−1 / −1..0 | 12.10 (9.99..17.84) | 6.62 | 0.675..0.695 | 112.6..114.8 |
| 0 (none) | 8.0 (8..8) | −1.6 (−2..−1) | 14.0 (14..14) | −1..−1 / −1..−1 | 9.69 (8.61..10.77) | 4.83 | 0.675..0.695 | 113.2..114.8 |

What it shows, on the model:
- dlev does not move: 14 (15 in some seeds) in every case. The model's dlev step is 4.56 mV (the
  set's dlev_mv_per_lsb, track mode; the clocked step above is 1.96 mV a code), more than the
  ±2.75 mV that even the double memory puts on E's threshold.
- The taps lean with the memory's sign. tap1 goes from 7.0 (memory +4.44, the set as given) through
  8.0 (none) to 8.6 (sticky −2.75 and −5.5); tap2 from −2.0 through −1.6 to −1.0 and −0.6. So a
  sticky E moves tap1 up by about half an LSB and tap2 towards 0 by half an LSB to one LSB against
  no memory; each seed's spread is one LSB. tap2's drift fits E's decision e(k) leaning
  towards its own e(k−2), which is 0 whenever the data bit b(k−2) was 0: to the sign-sign
  update it looks as if a 0 two bits back pulled the sample down, that is, a larger h2. That
  reading has not been checked separately; tap1's drift (the other half's bit) has no cause
  shown here.
- The eye and margin hardly change: h_margin_ui 0.675 to 0.695 and model eye 110.5 to 114.8 mV
  over every case and seed, no memory included (0.675 to 0.695, 113.2 to 114.8 mV). The lowest
  (110.5 and 110.6 mV, 0.680 UI) are the double memory's two trainings that ended at tap2 0.
- The training takes longer: with the measured −2.75 mV the taps' LMS ends 1.2 µs later on
  average (6.01 against 4.83 µs) and train_time_us is 1.9 µs longer (11.55 against 9.69 µs); with
  the double 2.7 µs longer. Any memory lengthens it; the opposite sign's seed 4 took 17.84 µs.
- E's trims: with the double memory trim_ee and trim_eo end anywhere from −1 to +1 (the search's
  dead band is |H|/2 = 2.75 mV, 1.5 of the 1.85 mV LSBs); with −2.75 mV within −1..0 as without.

Not run: a slow corner. The repository holds no slow parameter set (tests/cases has tt only, and
git history has none), and one can be made only by model.blocks --corner slow, the block benches
in ngspice (about 23 CPU minutes at tt by the set's cpu_s; at slow the pulse deck's operating
point is marginal, docs/notes/model-pulse-op-slow.md), which this work did not run: D_e's −5.0 mV
at slow is not in the model's run. Not run either: E_o's memory (taken as E_e's), the lane with
the memory, and the model with D_e / D_o / S at latch_memory's figures (−1.00 / −1.00 / +1.00 mV
at tt) in place of the set's −4.44 mV H.
