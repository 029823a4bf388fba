# tap_dac + dfe_sum: slow tail on the tap step from the DAC's output capacitance

**What failed.** `sum_loop.sp` (tap_sel + dfe_sum with two real tap_dacs at code +31) gave a tap step that
overshot by 3.1 - 3.4 % and then crept back: 5 % settling 31.5 ps but 2 % settling 61 ps at the slow corner,
against 42 ps with ideal current sinks on the tap emitters. The slow tail comes from the on pair (pair A):
replacing only the off DAC output by an ideal 20 fF node changed nothing.

**Cause.** The DAC output hangs about 190 fF (at 1 GHz; less at 3 GHz) on the tap pair's common emitter:
the hv cascode drains (31 units x 6 um) plus, through the cascodes, the cells' drain nodes. The emitter
node dips while the tap pair switches, and this capacitance first lends current (a fast first part) and
then is recharged through the pair with the time constant of the cascode source nodes (the tail).

**Fix.** The hv cascodes were redrawn as W 6u ng=2 (two 3 um fingers on one shared drain: half the drain
junction). Output capacitance at it_p fell to about 150 fF; the loop step now overshoots 1.7 - 1.9 % and
settles to 5 % in 31.7 ps and to 2 % in 34.7 ps at slow (tt 25.8 / 28.2 ps, fast 21.7 / 23.7 ps).

**Tried and not kept.** A 200 ohm series resistor between each DAC output and the tap emitters removes the
overshoot (0.9 %) but is slower to 5 % (36.9 ps at slow, 400 ohm 38.3 ps) and costs 0.2 V of drop.
