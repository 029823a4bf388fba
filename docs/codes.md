# The lane's first codes: a peak-distortion estimate

This page is the record of the first cut: the codes the first lane ran on, chosen by hand from
one transistor pulse run per CTLE code on the first-cut cells. The lane bench
(`benches/lane/lane.py`) runs on the codes the logic trains on the model of its corner
(model/pipeline.py; the README's results table gives them), and its `--hand-codes` design runs
use lane.py's HAND_CODES, not these. The pulse run:

    python3 benches/lane/pulse_codes.py tt 8 10 12 15      (make codes)

The script still divides by the first cut's 3.24 mV tap step (below), so the tap codes it prints
are the first cut's, about 2.4 times too few for today's tap_dac (3.24 / 1.36 mV at tt).

`pulse_codes.py` sends one isolated "1" (in zeros) from the bench transmitter through the
channel, the pads, the termination, the CTLE at the code given, and one DFE summer with its
tap DACs at code 0. The summer's slicer switches are stood in for by 35 fF per side (the load
lat_in's block bench measured); everything else is transistors at the typical corner. With
symbols s = 2b − 1 the pulse response to one symbol is h(t) = (y(t) − y(before)) / 2; its
cursors at the 100 ps UI, with h0 at the peak, were (schematic, typical corner, run of
2026-12-18):

| CTLE code | h−1 | h0 | h1 | h2 | h3 | h4 | h5 (mV, differential) | tap 1 | tap 2 | eye with two taps (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| 8  | 2.60 | 123.2 | 68.3 | −7.7  | 1.1   | 5.4  | 5.3  | 21 | −2 | 218 |
| 10 | 1.58 | 123.9 | 83.6 | −15.1 | −5.2  | 2.6  | 4.0  | 26 | −5 | 221 |
| 12 | 1.62 | 124.5 | 90.0 | −20.2 | −10.8 | −0.4 | 2.6  | 28 | −6 | 218 |
| 15 | 1.68 | 125.0 | 97.4 | −24.6 | −18.5 | −5.4 | −0.2 | 30 | −8 | 199 |

A tap code is round(h_k / LSB), with the tap LSB at the summer output equal to tap_dac's
I_lsb (30 uA) times dfe_sum's tap gain (0.108 mV/uA at tt): 3.24 mV (first cut; tap_dac now
sinks 15 uA a code, 1.32 to 1.42 mV at the data latch's input: its own page, cells/tap_dac.sch,
schematic, from benches/blocks/tapdac_codes.sp and benches/dfe/dfe_loop.py, since commit 0f28584
of 2026-12-19). A positive code cancels positive post-cursor ISI (docs/architecture.md). The
eye column is the peak-distortion estimate 2 (h0 − |h−1| − |h3| − |h4| − |h5|): it leaves out
the cursors past h5 and every nonlinearity, so it is an upper bound, not a figure of the lane.

Chosen for the first lane: CTLE 10, tap 1 = 26, tap 2 = −5, dlev 0 (the error slicers are not
used yet), every trim 0 (no mismatch in the lane run), spare idle, the same codes at the slow
and fast corners.

The bench clock's delay puts the samplers' edge at the pulse peak: the peak comes 2059.7 ps
after the bit leaves the transmitter, the bench clock crosses 15 ps after its delay and clk_buf
adds about 6 ps, so a delay of 34 ps was to put the rising edge of cka near 2060 ps modulo 200
ps. A 200-bit lane run then found both eye centres 34 ps after the clock edge at the samplers,
so the first lane's typical corner used 68 ps (docs/notes/lane-clock-phase.md).
