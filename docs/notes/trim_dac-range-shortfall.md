# trim_dac: ±32 codes covered only 2.2 to 3.4 σ of the clocked slicer offsets

**What failed.** The review of 2026-12-20 (schematic, offset bench with the kit's mismatch)
fitted the clocked untrimmed slicer offsets of the CI runs (the worst of three positions a run)
with σ ≈ 11 to 12.5 mV (14.7 mV on the draws of commit a0ab753; 9.0 mV rms over six
per-position figures of two tt samples). The 6-bit trim's +31 codes reached +24.5 mV on E_e
(0.79 mV a code clocked) to +38 mV elsewhere (D_e 1.0 to 1.19, S 1.19 to 1.30 mV a code):
2.2 to 3.4 σ. With five slicers a lane, about 7 % of lanes would have one at a rail (a rail
leaves the whole offset beyond it: offset_trimmed fails there, as E_e of sample 3 did in the CI
rehearsal of commit d6961ca, docs/notes/trim-dac-clocked-range.md). A 99.9 % lane yield asks
about ±3.7 σ a slicer plus the memory band and the search's last step: about ±45 to 53 mV at the
smallest clocked step.

**Cause.** The range was sized on the clocked step with a few samples' offsets (22.5 mV
extrapolated at most, docs/notes/trim-dac-clocked-range.md), not on the spread that the 30
runs of the CI rehearsals show; and the clocked step differs by position (E_e's is the
smallest), so the range is set by the position with the smallest step.

**Fix.** cells/trim_dac.sch: a seventh bit (signed, −64..+63; bit 5 = 64 sinks through MA5/MB5,
12u ng=2) and sinks of 2.25u/2u, 9/8 of the reference unit (13.4 uA a code at tt, 855 uA at
code −64, against 11.8 and 376 uA); MCP/MCN 20u ng=4 for the doubled full-scale current. The
trim code is 7 bits everywhere it is carried (spice/slicers.sp, spice/dfe_half.sp,
spice/crestrx_lane.sp, the benches, rtl/, model/). Figures (schematic, 2026-12-20):
- Track mode, `tools/rundeck.sh benches/blocks/trim_lsb.sp C`: trim_lsb_mv 2.010 at tt
  (1.77 before); slow and fast: docs/calibration.md, trim range.
- Clocked, `signoff sim signoff/crestrx.toml offset --corner tt --samples 2 -j 1 --at temp=0`:
  per-position clocked step D_e 1.326 / 1.204, E_e 1.196 / 0.925, S 1.544 / 1.291 mV a code
  (samples 1 / 2); residual_mv 2.339 / 1.825 (offset_trimmed at most 6); search_at_rail 0; the
  range at the smallest step (E_e, 0.925 mV) +58.3 / −59.2 mV, 4.7 σ of 12.5 mV.
- Slow, 0 °C (`signoff sim signoff/crestrx.toml offset --corner slow --samples 2 -j 1`):
  D_e 1.388 / 1.295, E_e 1.227 / 0.975, S 1.565 / 1.371 mV a code; residual_mv 3.348 / 2.187;
  search_at_rail 0; +61.4 / −62.4 mV at the smallest step (4.9 σ). Slow 100 °C sample 1:
  D_e 1.394, E_e 1.296, S 1.522; residual_mv 3.989; search_at_rail 0.
- The latch's operating point at the largest currents: the cell's comment (trim_lsb's
  operating-point cases; Vce of the tracking pair 0.55 V at trim +63 with the 200 mV level at
  tt, 0.47 V with level 63).

**Open.** The clocked step per position is read from one ramp 12 codes away, so the latch's
memory band (4.4 to 5.9 mV in these runs) enters it by up to band / 12 ≈ 0.4 mV a code: the
spread between positions (0.93 to 1.57 mV) is partly that. The largest clocked step (S, 1.57 mV)
is above the 1.4 mV aimed at; the residual it costs is part of one step. A per-position unit
(a larger one for E_e, a smaller one for S) would even the range out; not done.

## trim_lsb at slow: operating points missing at the sweeps' start

**What failed.** `tools/rundeck.sh benches/blocks/trim_lsb.sp slow` on the 7-bit DAC
(2026-12-20, schematic): the sweeps of code 0, −32 and −16 found no operating point at their
first point (vd = −0.35 V, and again at +0.35 V, the bench's second try; "Transient op failed,
timestep too small", trouble with x1.xq1, the latch's tracking transistor); −64 and −48 did.
Without code 0 the bench has no figure (the run was stopped there).

**Cause.** Not isolated: the latch's operating point at the sweep's end, where one side of the
tracking pair is off, with the kit's HBT self-heating, at 100 °C. The bench's slow figures are
not in the cell's history before this DAC (its comment named tt and fast only), so whether the
6-bit DAC's deck converged there is not known.

**Fix (partial).** `.option rshunt=1e9` in the bench (1 Gohm from every node to ground, about
1 nA, as model/blocks.py's decks have): code 0 and 10 of the 14 trim codes, 17 of the 18 level
codes converge at slow; trim −32, +4, +32, +48 and level 56 still have none (and with it level
2 and 8 at tt, which converged without it, and 40 at fast have none), and the
operating-point cases at the largest currents (trim +63 with level 44 or 63, trim −64 with level
63) have none at slow. The slow figures in the cell's comment are least-squares fits through the
origin (the bench's own formula) over the codes that converged, computed from the run's log,
not the bench's printed fit (which counts the
missing codes: trim_lsb_error). Open: a start for these sweeps at slow (a partitioned start as
the lane's, benches/lane/start.py, or a sweep outward from vd = 0).
