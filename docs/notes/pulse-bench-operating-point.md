# The pulse bench's operating point failed

What failed: the first front-end pulse run (benches/lane/pulse_codes.py) stopped at its first
time point ("timestep too small, trouble with xctle.xq1") and its operating point was NaN.

Cause: two bench mistakes, not the cells. The summer's tap-pair tails were tied to ground
instead of to tap DACs, so each tap pair's emitters sat at 0 V under bases near vcc; and the
stand-in latches' clock pins were tied to vcc and ground instead of CML-L levels. Both forward
biased junctions hard enough for the HBT self-heating to diverge.

Fix: the tap tails go to four tap_dac instances at code 0, as in the lane. The slicer loads
are stood in for by the 35 fF per side that lat_in's own bench measured at the summer node:
with three lat_in cells on the summer the operating point still failed to converge in this
small bench (gmin and source stepping both failed), which is open; the whole lane, with its
five lat_in cells, converged with `.option rshunt=1e9`.
