# ctle: its output overdrove the DFE summer

What failed: loaded with two real dfe_sum cells, the summer is 90 % limited at +-0.28 V of CTLE
output (tt; +-0.31 V slow), while the CTLE delivered +-0.42 V through the channel and +-0.45 V
for +-0.4 V at its input (800 mVppd). Rerun here on the first-cut ctle with the DC circuit of
gain_ctle_dc.sp (schematic, tt): +-0.449 V out for +-0.4 V in at DC, small-signal DC gain
+1.29 dB. The gain plan of the lane (docs/architecture.md)
now gives the CTLE at most +-0.25 V peak differential, and the summer stays linear to it.

Cause: the CTLE was sized for a CML-H-like swing (load 112 ohm, DC gain +1.3 dB), not for the
linear range of the stage after it; its largest output comes at low frequency (long runs and
DC), where every code has the same gain, so no CTLE code could bring it down.

Fix: the load halved to 55 ohm (rppd 6 x 1.0 um) for half the gain at every frequency, so the
boost per code is kept; a common-mode resistor Rcm (rppd 12 x 1.02 um, 28 ohm) from vcc to both
loads carries the 5.2 mA of the two tails and keeps the output common mode at vcc - 0.29 V,
where the summer's input was designed (Rcm carries no differential current). Results
(schematic, two real dfe_sum cells and their tap DACs and slicer switches as the load):
- gain_ctle_dc.sp (DC, 800 mVppd, every code): largest output 0.222 V tt, 0.213 V slow,
  0.231 V fast (limit 0.25 V); small-signal DC gain -4.82 / -5.36 / -4.40 dB.
- gain_ctle.sp (through the channel, bench transmitter, codes 0, 5, 10, 15): largest output
  0.191 V tt, 0.195 V slow, 0.180 V fast, each at code 15; eye at the CTLE output at code 15
  111 / 100 / 113 mV high, 90 / 90 / 95 ps wide.
- frontend_ac.sp (`signoff sim signoff/crestrx.toml ctle`): boost rows still met, code 0
  -0.07 / 0.03 / -0.15 dB, code 15 7.51 / 7.24 / 7.35 dB (with the smaller array of
  docs/notes/ctle-boost-steps-uneven.md).
The eye at the CTLE output halves with the gain (code 15 at tt: 0.25 V in the first cut's
frontend_chan.sp run, with 25 ps edges over the second PRBS7 period; 0.111 V here); the summer, now linear over it, passes it on.
Attempts on the way (exploration decks in build/runs/frontend, not kept): load 57 ohm and
Rcm 27 ohm gave 0.239 V at fast at DC (4 % under the plan), so the load went to 55 ohm.
