# offset bench: a largest step above 4 ps fails at tt 0 °C even without mon's capture chain

What failed: with mon's capture chain out of the deck (each first latch keeps mon's latches A and
B, docs/notes/offset-bench-mon-input-stage.md) a larger step was tried again (2026-12-22,
offset.py with the headers of signoff's tt 0 °C and slow 100 °C samples 1 and 2, Gear, KLU, the
smooth 5 GHz source):
- 6 ps, pausing loop: tt 0 °C samples 1 and 2 stopped at 0.471 / 0.669 ns, "Timestep too small
  ... trouble with xmi4.xqbc2" (mon4's input stage, on S); the same at 0.471 ns on the trapezoid
  clock, and, with latch B left out, at xmi4.xqac2 (latch A's clock pair).
- 6 ps, the loop beside one uninterrupted transient (offset_ctl.py): tt 0 °C samples 1 and 2
  stopped at 0.473 ns at xmi4.xqbc2 as well, so the pauses are not the cause; slow 100 °C sample
  2 ran through (119.7 CPU s, the same codes as at 4 ps). With a breakpoint every 4 ps from the
  clock's start to 1.25 ns (steps of 4 ps there) the tt 0 °C runs stopped at 1.27 / 1.67 ns, at
  xmi4.xqbc2 again: not the start's transient.
- 5 ps, pausing loop: tt 0 °C samples 1 and 2 ran through; slow 100 °C sample 2 stopped at
  4.950 ns at tap_sel's HBT (xhe.xts.xq1), the first resume after the search's first code.
- 6 ps under the trapezoidal rule, beside one uninterrupted transient: tt 0 °C sample 1 ran
  through (188.9 CPU s and 4,833 points, against 231.2 s and 6,726 points at 4 ps under the same
  rule, 132.9 s and 6,561 points at 4 ps under Gear; the same codes, residuals within a ramp
  step): the trapezoidal rule costs more a point here.
- 6 ps under Gear beside one uninterrupted transient, every one of the rows' samples: tt 100 °C
  samples 1 to 10 and slow 100 °C samples 1 to 10 ran through (`signoff sim signoff/crestrx.toml
  offset --corner tt|slow --samples 10 -j 2 --at temp=100` with CRESTRX_OFFSET_TMAX=6e-12, both
  side by side, 2026-12-22 01:04 to 01:16 UTC; 97 to 139 and 106 to 168 CPU s a run; residual_mv
  at most 3.105 and 4.258 mV). Slow samples 1 and 2 against 4 ps: the same codes and decisions,
  every figure within 0.05 mV but band_mv (0.2 mV), one decision unresolved at its read in each.
- 5 ps under Gear beside one uninterrupted transient: tt 0 °C samples 1 to 10 ran through
  (`--corner tt --samples 10 -j 2 --at temp=0`, CRESTRX_OFFSET_TMAX=5e-12, 01:16 to 01:27 UTC;
  108 to 144 CPU s a run, residual_mv at most 2.40 mV); samples 1 and 2 against 4 ps: the same
  pair-0 codes, pair-0 figures within 0.37 mV, S's pair-1 sign-sign elsewhere at a code in its
  memory band (docs/calibration.md).

Cause, as far as seen: each stop is preceded by "The temperature limiting function received
NaN", an off HBT's thermal node (a clock-pair device of mon4's input stage at tt 0 °C, 20 ps after
the clock's second rising edge), the known weakness of the kit's self-heating HBT at large steps
(docs/notes/offset-bench-operating-point.md). Not found further.

Fix: the largest step per corner and temperature (offset.py's TMAX_AT, tmax_at), each entry the
step at which every one of the rows' samples there ran through: 6 ps at tt 100 °C and slow 100 °C,
5 ps at tt 0 °C; 4 ps at any other corner and temperature. A run that fails is run again at
2 ps under Sparse (void under signoff). A change of the cells calls for the 30 runs again at these
steps.
