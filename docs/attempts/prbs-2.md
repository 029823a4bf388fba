# prbs (every corner), attempt 2: the second cut with the lane started in partitions

**Row.** `prbs` (and `bits`, `eye_height`, `eye_width`): error-free PRBS7 through the channel at
tt, slow and fast on transistors. After attempt 1 (prbs-1.md) the first cut met them at tt only,
and the second cut had no lane operating point at any corner.

**What was changed.**
- The cause of the failed operating points was found (docs/notes/lane-partitioned-start.md):
  ngspice's thermal limiting catches a self-heating NaN of an off HBT only once a run, and the
  second NaN makes the matrix singular; with self-heating off, the whole lane still failed, but
  its parts converged.
- The lane bench's start (benches/lane/start.py) solves the lane in ten partitions with
  self-heating off and holds the joined solution (thermal nodes at p x rth) by `.ic` in the
  lane's own run on the corner's real models; the whole lane then runs from t = 0.
- cml_latch_sel: bleeds (rhigh w=0.5u l=80u, about 220 kohm) on both clock tails t and t2, one
  of which has no DC path whenever its clock pair is the one deselected.
- The data path is the second cut of commit 0f28584 (CTLE gain plan, rx_pad's wire estimate,
  dfe_half with lat_in1 and the bleeds, the latches with their trim steering, make-before-break
  spare_dec, cm_replica x2 and mon x5 in the lane).
- Codes: the model pipeline's codes at tt on the committed typical-corner parameter set
  (docs/model.md: CTLE 14, tap 1 = 7, tap 2 = -3, dlev 14, trims 0, clock delay 73.4 ps), at all
  three corners, as hand codes (`--hand-codes`): not yet the codes the model finds at each
  corner.

**The runs.** `signoff sim signoff/crestrx.toml lane --corner C --out build/signoff/lane_C`
(schematic, 380 bits of PRBS7, 2026-12-19, started 12:17 to 12:21 UTC side by side, each
about 30 minutes under a load of 6 to 8 on 8 cores, in the work tree of commit 0c88ca9).

**The figures.**

| corner | errors / bits compared | eye (worse half) | energy |
|---|---|---|---|
| tt | 0 / 256 | 109.5 mVppd, 0.981 UI | 11.63 pJ/bit |
| slow | 0 / 256 | 103.3 mVppd, 1.001 UI | 10.22 pJ/bit |
| fast | 0 / 288 | 104.7 mVppd, 0.945 UI | 13.32 pJ/bit |

The eye centres lay 15 to 24 ps before the samplers' clock edges (info_eye lines).

**Analysis.** The rows prbs, bits, eye_height and eye_width are met at every corner on these
runs. 256 to 288 bits prove no low error rate. bits_checked was 256 at tt and slow, two above
the least count: the lane's latency of about 21 UI leaves 11 full words after the three
settling words in 380 bits, so the bench now runs 412 bits (13 words). The eye height is half
the first cut's (221 mVppd at tt) because the CTLE's gain was halved to keep the summer linear
(the first cut over-cancelled with tap 1 = 26 on a compressed h1). The codes are the typical
corner's at every corner: the model's per-corner codes and phase are the next step
(`model_eye_error`, `lane_codes`).
