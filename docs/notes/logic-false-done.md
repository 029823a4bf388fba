# logic: training that called wrong codes trained, and control lines that could glitch

**What failed.** A review of the logic as it stood on 2026-12-20 (unchanged up to commit
4cb21d3: its bench, slips planted in copies, the model's plant with the monitors moved) found
that these ended with `train_done = 1` and `train_fail = 0` (figures as the review gave them;
the bench cases that now cover each are in docs/logic.md, Benches):
- the plant's monitors at bits 0 / 1 (the logic paired the error signs with 30 / 31) and at
  another lag: tap 1 at −1 or 0 where 9 is right, dlev 6 against 12, in 13 to 23 us, while the
  PRBS checker still counted 0 errors on the model, so no bench case noticed;
- an error sign that alternated every word, was stuck at 1 or was pure noise (taps −9 / −4,
  dlev 63, taps 11 / 8);
- a trim monitor that alternated ("done" after 32 cycles, the code unchanged at 0) or was pure
  noise ("done" at code −8).
And `cal`, `spare_pos`, `pd_tap2`, `pd_err` and `dlev` were decoded by gates from the 4-bit
state register: a transition that flips two state bits could pass, for a gate delay, the trim
state (cal = 11111), the take-over state or the spare's auto-zero, while a 0.2 ns short already
costs a bit in the lane (docs/notes/rotation-hand-over.md).

**Cause.** SS-LMS's "done" accepted three reversals of each code, a pinned code, or 1,024 cycles
without a step, and a random walk meets one of them whatever the error sign means. The trim
search counted a window of exactly half ones as a reversal without a step. Nothing checked that
a monitor carried the bit the logic paired it with. The lane's lines were combinational decodes.

**Fix (commit e5fb3e2 and after).**
- A monitor check (crestrx_moncheck, phase 9) before SS-LMS: each monitor against its paired bit
  with every slicer on data; more than 64 disagreements in 512 fails training (failure code 3).
- SS-LMS ends done only when every free code dithered within 3 codes over a 512-cycle window; a
  pinned code (failure 5) and an error sign that reads 1 above a data 0 on more than 1/8 of the
  samples (failure 6) end training in train_fail; the time-out is failure 4.
- The trim search decides only on saturated windows, brackets the code from both sides and ends
  at the bracket's middle; a monitor that never saturates runs the code to a rail and the
  time-out fires (failure 1 or 7); an abandoned search restores its start code.
- Every line into the lane is a flip-flop (crestrx_seq registers its decoded outputs;
  crestrx_ctrl registers dlev), checked on the synthesised netlist by `make logic-synth`.

**A failure on the way.** The first bracketing search kept the *last* code of each sign. On the
typical corner's set (offset −0.75 mV, trim step 1.31 mV, hysteresis −4.4 mV, noise 1 mV) every
trim ended at +2 where −1 or 0 is right (Icarus on the model, 2026-12-22, rtl/bench/train.py).
Cause: inside the latch's dead band its decisions alternate, and the monitor, which takes one
decision in 16 of its slicer (bit 30 of each word), sees an alternating latch as constant, of
either sign; the sweep down from "lower" at +2 kept reading "lower" down to −2, so the last
"lower" code was the bracket's low end. Fix: keep the highest "raise" and the lowest "lower"
code (they overlap by the dead band where it aliases); the middle is then the offset's code:
trims 0 on all three corners' sets.
