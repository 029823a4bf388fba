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

Not run: the lane (its start and its energy with the dummies), the model and dfe_loop benches and
hand-over with the new slicer_e (xee / xeo are whole partitions in their starts, as in the offset
bench's, which solved); the offset bench's rows in full (two samples at tt 0 °C above);
E_e before at slow and fast; E_o (the mirror image on summer o); a mismatch sample in
latch_memory. The model's latch_hyst_mv still comes from D_e's latch bench for all five
positions (docs/model.md); with E's memory within 1 mV the model's cost run was not made.
