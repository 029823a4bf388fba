# cml_latch: 16 mV of hysteresis with its real load (L2 kick-back and hold-pair self-heating)

What failed: benches/blocks/latch_hyst.sp (the latch behind lat_in, with its trim_dac, loaded by
L2 and tap_sel; input swept slowly up and then down with the 5 GHz clock running, decision read
at the end of every hold) measured on the first cml_latch at tt: thresholds +8.0 / -8.0 mV,
16 mV of hysteresis (schematic; scratch run in build/runs/latches). An earlier review had seen
5.2 to 5.6 mV with a lighter load and put it all on self-heating.

Cause, split by runs in scratch decks (selft=0 on chosen devices, never in a project bench):
- With self-heating off in the latch and its L2, 10.6 mV stayed. Without lat_in 9.3 mV, without
  the trim DAC and the route capacitance 8.0 mV: not the input, not the output RC. Dumping the
  waveforms showed the tracked output at the sampling instant crossing zero at the right input,
  and the hold pair then regenerating the wrong way: L2 turns transparent at this latch's
  sampling instant, its input pair's outputs leave their old state, and their Cbc kicks this
  latch's outputs towards the old decision while it regenerates.
- With self-heating on in the hold pair alone (everything else selft=0) the full value came
  back: the held device runs a few kelvin hotter after a run of equal decisions (rth 11 kK/W,
  5 ns at Nx=1), a few mV of Vbe in favour of the held state.

Fix (in the cell): neutralisation, a dummy npn13G2 (B-E shorted, Nx=2) from each input to the
opposite output, so a next stage's Cbc kick reaches both sides alike. Scratch runs at tt with
self-heating off (dynamic part only; 0.27 mV resolution): no neutralisation 12.0 mV, a cmim of
the minimum size (2.1 fF) 1.3 mV, a 3.6 fF cmim -5.4 mV (over-neutralised), the Nx=2 dummy
-0.5 mV; a dummy HBT also tracks the HBT's own capacitance over corners. Hold pair: with
self-heating on, Nx=4 gave +1.2 mV, Nx=6 +6.0 mV (its own capacitance between the outputs adds
a memory of its own), Nx=3 -0.6 mV (0.15 mV resolution): Nx=3 is used (rth 4.3 kK/W against
11 kK/W). These scratch decks used the same circuit as the cell with RE 150 ohm and the level
injected at the emitters (trim_dac-lev-range.md), 10 fF of route per side.
Final figures (latch_hyst on the cell, tt/slow/fast): docs/architecture.md and the report of
this change; the bench prints hyst_thr_up_mv, hyst_thr_down_mv, hyst_mv, hyst_offset_mv.
latch_hyst on the cells (transient from zero, 0.2 mV resolution): hysteresis -0.81 mV tt,
+0.19 mV slow, -0.81 mV fast (up/down thresholds -0.41/+0.41, -0.01/-0.20, -0.41/+0.41 mV);
negative means the decision slightly favours the opposite of the last one (it toggles for a few
clock periods at the threshold). Schematic; latch loaded by L2 and tap_sel.
