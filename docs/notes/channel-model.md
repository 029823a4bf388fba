# channel: the project's backplane trace model

`channel/channel.sp`, `.subckt channel in_p in_n out_p out_n`. The project's own model; no
standard is claimed and no channel file of a standard is used.

- Two uncoupled single-ended 50 ohm lines, one a side (odd mode, coupling neglected), both
  referenced to the global ground node 0 inside the subcircuit (no reference pin). With no
  coupling, Sdd21 between 100 ohm differential terminations is the single-ended S21.
- A side: 250 fF pad | 100 RLGC sections of 3 ps (a pi ladder, 0.3 ns) | lossless `T` line,
  TD = 1.7 ns, rel=10 | 250 fF pad. No LTRA, TXL or CPL.
- Section: R0 = 0.05 ohm (5 ohm DC a side), five parallel R-L skin branches in series (Re Z
  as sqrt(f), corners 15 MHz to 35 GHz), five series R-C dielectric branches across the
  section's C (Re Y as f). Lm and Cm make 150 pH / 60 fF a section at 5 GHz (50 ohm, 3 ps).
- The values come from `channel/fit_channel.py` (numpy, least squares and one bisection on
  the loss scale, line loss split 40 % conductor / 60 % dielectric at 5 GHz); typed into the
  .sp rounded to 4 digits; `tests/test_channel.py::test_values_match_fit` checks them.
- Pads: 250 fF per side at each end, the project's own assumption for a board ball pad with
  its through via, lumped. The receiver's 200 fF ESD per side belongs to `rx_pad`, not here.

## Figures (ngspice-45, `python3 channel/plot_loss.py`, between 50 ohm per side)
| f | 0.1 GHz | 1 GHz | 2.5 GHz | 5 GHz | 10 GHz | 20 GHz |
|---|---|---|---|---|---|---|
| insertion loss (dB) | 1.29 | 4.42 | 7.98 | 14.00 | 24.81 | 48.34 |

DC Sdd21 0.952 (5 ohm a side). Ladder against the distributed line of the same Z and Y
(numpy ABCD, `fit_channel.py`): 0.10 dB and 0.34 ps apart at 10 GHz, 0.68 dB and 1.2 ps at
20 GHz. Delay to the pulse peak 2.183 ns (from a pulse starting at 0.1 ns).

Pulse response, 100 ps (50 % width) with 30 ps 0-100 % edges, per 1 V differential into a
matched load, sampled at the peak + k x 100 ps: h-1 0.0454, h0 0.4233, h1 0.1800,
h2 0.0724, h3 0.0419, h4 0.0289, h5 0.0210, h4..h10 together 0.0988, h11..h300 0.088,
all post-cursors 0.481 (IFFT, 50 ns window; the cursors sum to the DC Sdd21, 0.95). For the bench transmitter (+-0.4 V differential at a matched load)
multiply by 0.4: h0 169 mV, h1 72 mV, h2 29 mV, h-1 18 mV.
The .tran pulse and the IFFT of the .ac Sdd21 agree to 0.003 % in peak and 0.05 ps in peak
time. A doubled loss (copy in the test) gives 27.4 dB at 5 GHz and a peak 54 % low; a T line
10 ps longer moves the peak 10.05 ps: both fail the comparison, as the tests require.

Cost: a 6 ns .tran at 1 ps of the channel alone takes about 13 s of one core (8000 points,
about 2400 nodes); a 160-bit PRBS7 through it (18 ns) took 40 s.

Check run (not a test): `benches/lane/tx.py` 160 bits of PRBS7 seed 0x7F through the channel
into 50 ohm a side, no equalisation: eye 46 mV differential at the best phase over bits
20..159, 0 errors; the peak-distortion worst case (h0 minus all other |h|) is closed, so
the receiver's CTLE and DFE are needed.
