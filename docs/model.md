# The model: parameters from block benches, a bit-by-bit plant, peak distortion

`model/` is the lane as the logic sees it (numpy and scipy only). Its parameters are measured
at each corner on short transistor benches of the project's own cells (`model/blocks.py`); it
runs bit by bit for the logic's training bench (`model/plant.py`), does peak-distortion
analysis (`model/pda.py`), builds its eye at the summer output (`model/eye.py`) and chains it
all with the logic's training in `model/pipeline.py`. The signoff command bench `model`
(`benches/model/model_bench.py`) runs the pipeline at each corner.

| file | what |
|---|---|
| `model/params.py` | every parameter: key, unit, bench; `validate`, `load`, `dump` (a missing or garbled key fails) |
| `model/blocks.py` | the block benches and `python3 -m model.blocks --corner tt --out FILE` |
| `model/pulse.py` | the pulse per CTLE code (interpolated between measured codes) and its cursors |
| `model/plant.py` | `Lane(params, pattern, seed, **overrides).cycle(ctl) -> (d, mon)` |
| `model/pda.py` | peak distortion, voltage and timing budget, bathtub, the choice of CTLE code and phase |
| `model/eye.py` | the model's summer eye, folded as `benches/lane/measure.py` folds the lane's |
| `model/pipeline.py` | `run(run_dir, mode)`: blocks, choice, training, figures |
| `model/provisional.py` | a provisional set (curves through docs/codes.md's cursors), before any bench ran |
| `tests/cases/model_params_tt.json` | the committed typical-corner set for the logic's bench (written by `model.blocks`) |

## Equations

Symbols s(n) = 2 b(n) − 1; the pulse h(t) is the response at the data latch's input (behind
lat_in1) to one symbol s = +1 leaving the bench transmitter at t = 0. By superposition the latch
deciding bit n at t = n T + t_s sees the cursors h_k = h(t_s + k T):

    v(n) = Σ_k h_k s(n−k) + δt(n) Σ_k h'_k s(n−k) + w(n)
           − sg1 G1 c1 (f1 q(n−1) + (1 − f1) q(n−3)) − sg2 G2 c2 q(n−2)

q is the data stream that really feeds back (a wrong decision feeds back wrongly); tap 1 of a
half comes from the other half's latch, which held q(n−3) before it took q(n−1), and f1 is the
part of that step settled at the decision; tap 2 comes from this half's L2 and is settled.
f1 is taken as the taps bench measures it, above 1 where the loop still overshoots at the
decision (at slow the drawn half's read 1.126 / 1.143 / 1.116 on its three edges in the lane
bench's pipeline, 2026-12-21, extracted half): then q(n−3) enters with 1 − f1 < 0. A read below
0 or at twice the step or more is a wrong edge or level, and the bench fails
(model.blocks.TAP1_SETTLED_RANGE). Until 2026-12-22 the bench clipped f1 to 1: the "tap-1
settled 1.00" of the tables below may stand for an overshoot.
δt and w are the jitter and the noise (Gaussian, seeded). Slicer i (0 D_e, 1 D_o, 2 E_e, 3 E_o,
4 S) decides 1 when

    u_i = v_i + off_i − sgt T_i trim_i − L(lev_i) + (H_i/2) q_i(prev) > 0,

a random bit when |u_i| < the sensitivity; v_i = 0 while cal[i] is high (lat_in shorts it at
the replica common mode; the offset is then off_i + cal_offset_i); L(c) = dlev step × min(c,
dlev_lin_max). Routing (spare_pos, sel_de, sel_do, mon[i], MON_LAG) is the contract's;
`model/plant.py`'s docstring has the whole set. The DFE recursion is solved per 32-bit word by
a fixed-point iteration from the sent bits (each pass fixes at least one more bit; at most 33).

Peak distortion (`model/pda.py`): with the taps set at the centre t_c,
c1 = round(h_1 / (sg1 G1 f1)), c2 = round(h_2 / (sg2 G2)), the residual cursors are
r_1 = h_1 − sg1 G1 c1 f1, r_3 = h_3 − sg1 G1 c1 (1 − f1), r_2 = h_2 − sg2 G2 c2, and the
worst-case half opening a(t) = r_0 − Σ_{k≠0} |r_k| (eye height 2a). The voltage budget is
b = sensitivity + hysteresis/2 + trim LSB/2. The bathtub is an estimate:
BER(t) = E_δ[Q((a(t+δ) − b)/σ_v)], δ ~ N(0, σ_t²), with σ_v = 1 mV rms and σ_t = 1 ps rms
assumed (not measured), from the worst-case pattern (so pessimistic); h_margin_ui is the span
around t_c where BER ≤ 1e−12. The pick takes, over CTLE codes 0..15 and centres within UI/2 of
the pulse's peak, the widest bathtub (then the larger a), and sets the bench clock's delay
ck_delay_s = (t_c − clk_delay_s) mod T.

The model's summer eye (`model/eye.py`): the summer output for the lane bench's 380 bits of
PRBS7 (seed 0x7F), Σ s(m) hs(t − mT) minus the two taps' contributions shaped as the measured
tap steps, folded on the sampling instants over a 200 ps window, after the lane's three skipped
words, with `benches/lane/measure.py`'s own `eye()`; the worse half.

## Parameters and their benches (`model/blocks.py`)

Every bench is a short ngspice deck on the leaf cells and the levels of spice/ (dfe_half,
slicers, bias) with the lane's wiring and loads: both dfe_half (summer, tap DACs, tap_sel, the
D and E positions' lat_in1, data latch, L2), both data_sel, both error slicers and the spare on
its two-input lat_in, the clock from the lane bench's source through clk_buf (with demux8's first
divider on ckb). Before wiring, the benches read the ports of every cell they use and stop if
one changed.

| parameter | bench | how |
|---|---|---|
| pulse h (latch input), hs (summer output), CTLE codes 0, 3, 6, 9, 12, 15 (others interpolated linearly) | pulse | `.ac` of transmitter (50 ohm a side), channel, board capacitors, pads, termination, CTLE, both halves (first latches held transparent), per code, 100 MHz to 20 GHz in 100 MHz steps; h = IFFT(H · P), P one symbol's EMF (a 0.8 V trapezoid of one UI with 30 ps edges), as `channel/pulse.py` does |
| tap1_mv_per_lsb, tap1_sign, tap1_settled, tap2_mv_per_lsb, tap2_sign, tap_steps | taps | front end at rest, real tap DACs at +16, tap_sel, data_sel, clocked slicers; D_o's input toggles with its zero crossing UI/2 before its sampling instant; read at D_e's latch input at D_e's next sampling instant |
| trim_mv_per_lsb, trim_sign, dlev_mv_per_lsb, dlev_lin_max | trim | a DC sweep, one deck a case, of E_e's latch (held transparent) fed by a stand-in of the summer output, from −0.45 V to +0.45 V in 5 mV steps (its operating point at −0.45 V: at vd = 0 level 48 had none at slow), for trim −8, +8, +16 and level 8..63 (at trim 1: with a trim code of 0 the DAC's outputs float and the operating point failed); this track-mode step (`trim_track_mv_per_lsb` in the report) times `model.blocks.TRIM_CLOCKED_PER_TRACK` (the offset bench's clocked step over trim_lsb's track-mode step, docs/calibration.md, trim range) is `trim_mv_per_lsb`, the clocked step; the trim code is 7 bits, −64..+63 |
| latch_sens_mv, latch_hyst_mv, offsets_mv | latch | clocked; D_e's summer alternates ±A with small x; thresholds after a 1 and after a 0; the mean threshold is the latch's own offset, taken for all five positions |
| clk_delay_s | clock | clocked; D_e's and D_o's summers driven with edges drifting 5 ps a period: the sampling instant is where the decisions slip, against the hold phases seen at the latches' clock |

The stand-ins where a bench needs a controlled input: the CTLE's output (200 ohm a side at the
CTLE's measured common mode) into a summer's main input, and an L2 output (250 ohm a side,
CML-H) into data_sel; the trim bench feeds E_e's lat_in1 from a stand-in of the summer output
(110 ohm a side at the summer's measured common mode). Every bench has the spare on summer e
(its lat_in on both summers, its latches on cka), as the lane. The bias block's outputs that no
block of a bench takes are loaded with 6.2 kohm (a bench load, about a block's diode-connected
input at 100 uA).

Every deck runs in two steps (`Runner.run`, the lane's start recipe of benches/lane/start.py;
docs/notes/model-bench-operating-point.md): (1) its operating point with the HBTs'
self-heating off (the kit's VBIC cards with `selft = 0`, rth kept), solved in partitions in
signal order (front end and clock path, half e, half o, data selectors, error slicers, spare;
the bias block in each), each partition's inputs from earlier ones driven at their solved
values behind 100 ohm, feedback inputs at vcc - 0.12 V, each HBT's rise p x rth printed;
(2) the deck itself on the corner's real header (self-heating on), every node of (1) and every
thermal node at its rise held by `.ic` (clock, latch, taps: released at t = 0) or given as
`.nodeset` (pulse `.ac`, trim `.dc`), and every HBT that (1) found off (below 1 nW: the
latches' neutralising dummies, the L2s' idle trim steering) flagged `off` before the first
analysis, an initial guess only (docs/notes/model-bench-cost.md: without it no operating point
of these decks converged by Newton). A failure of either step fails the bench; nothing is
retried and no trim case may be missing. The noise (1 mV rms) and the jitter (1 ps rms) are assumptions.

The latch bench found the data latch favouring the opposite of its previous decision (a
negative latch_hyst_mv): after a large 1 its threshold sat some mV above its threshold after a
large 0. The plant models it as a signed hysteresis, the PDA budget takes its magnitude; it may
be the latch's thermal memory (docs/notes/cml_latch-self-heating-memory.md), which a two-cycle
pattern does not separate from a charge memory.

Interpolation between CTLE codes, shown on the typical corner's pulse bench (schematic,
2026-12-19, model/blocks.py's stage runs): leaving a measured code out and interpolating it
from its neighbours six codes apart, the largest difference over the whole pulse was 0.96 mV
(code 3, peak 44.2 mV), 0.51 mV (code 9, peak 55.9 mV) and 0.36 mV (code 12, peak 61.1 mV);
h0 and h1 moved by at most 0.5 mV. The pulse bench measures every third code, so the
interpolation spans three codes, not six.

## What it assumes, and what was not run

- The pulse is small-signal (`.ac`): the CTLE is kept linear to ±0.25 V and the summer within
  6 % (the gain plan's contract); the even-order part is left out. The `.ac` is solved at an
  operating point with the latch clocks balanced (docs/notes/model-bench-operating-point.md),
  where the latches' input pairs carry half their tail current.
- Cursors past h_POST (model/pulse.py) and the channel's tail past the pulse window are left
  out; the PDA is worst-case over every pattern, the plant's PRBS7 is one pattern.
- The tap steps at the summer output are those at the latch input (lat_in1 carries no DC
  current); the tap-2 step starts UI/2 after its decision (L2 opens on it), not measured.
- Offsets are 0 at the schematic corners (no mismatch); a test or the offset bench sets them.

## Results at the typical corner (schematic, 2026-12-19)

Parameters (`tests/cases/model_params_tt.json`, `python3 -m model.blocks --corner tt --reuse`
on the block benches' runs of 07:04 to 07:38 UTC with tools/rundeck.sh's header; the cells as
they were then):

| parameter | value | bench |
|---|---|---|
| pulse peak at the latch input, CTLE 0 / 3 / 6 / 9 / 12 / 15 | 39.0 / 44.1 / 50.2 / 55.9 / 61.1 / 65.7 mV | pulse (.ac) |
| cursors h−1, h0, h1, h2, h3 at CTLE 15 (at its peak) | 4.5, 65.7, 9.2, −2.7, 0.2 mV | pulse |
| tap 1, tap 2 step at the latch input | 1.41, 1.40 mV per LSB, sign +1 both | taps |
| tap-1 part settled at the next decision | 1.00 (three steps: 0.998, 1.006, 0.999) | taps |
| trim step, level step | 0.93 mV per LSB (sign +1), 4.56 mV per LSB, linear to code 63 | trim |
| data latch: hysteresis, sensitivity, own offset | −5.0 mV (favours the opposite decision), below 1 mV (every x resolved), −2.9 mV | latch |
| D_e's / D_o's sampling instant after the clock source's edge | 11.4 ps / 115.4 ps | clock |

The pipeline on that set (`model.pipeline.run` with the set in place of the benches, by hand;
the logic's rtl/bench/train.py on the plant): CTLE code 14, sampling instant 2084.8 ps after
sending, ck_delay_s 73.4 ps; trained codes tap1 7, tap2 −3, dlev 14, every trim 0; training
8.08 us (train_fail 0); h_margin_ui 0.66 (estimate: 1 ps rms, 1 mV rms assumed); PDA eye at the
latch input 97.7 mV, 0.855 UI; the model's summer eye 112.8 mVppd, 0.916 UI (worse half). The
PDA alone picked taps 8 and −1 (eye 103.6 mV, h_margin 0.70 UI).

The trims stay at 0 against the latch's −2.9 mV offset: with the input shorted, the latch's
−5 mV memory makes it alternate its decisions, and mon carries one decision a word, always of
the same phase of that alternation, so the foreground trim sees a constant sign near the
offset. Whether the real latch alternates so (a one-cycle memory) or averages it (a thermal
one) is not settled by the latch bench's two-cycle pattern. (That was the logic's majority search of the
time; its search since commit e5fb3e2 decides only on saturated windows and ends at the middle
of the highest code that read "raise" and the lowest that read "lower", which that aliasing no
longer biases: docs/logic.md, Trim search.)

Block-bench cost. Before (tt, `signoff sim signoff/crestrx.toml model --corner tt`, 2026-12-19
13:10 to 13:34 UTC, commit 82d41b9, 8 cores shared with three lane runs): pulse 1051 s (seven
`.ac` operating points through gmin stepping, about 2.5 minutes each), clock 102 s, latch
106 s, taps 91 s, trim 9 x 8 s; the training 5 s; 23 min 54 s in all. The earlier failures of
these benches on the c63699c cells and their fixes are in
docs/notes/model-bench-operating-point.md. Now (commit d0ab3ba: the start's off HBTs flagged
`off`, the pulse sweep to 20 GHz, the common modes from the first `ac`'s operating point, the
one-pass 5 mV trim sweep; docs/notes/model-bench-cost.md), the runs of the table below: each
bench's seconds from the bench's report (wall time per bench, its start included), the run's
wall and CPU time (user + system) from /usr/bin/time; two corners ran at a time, each one
ngspice thread, on 8 cores shared with other runs:

| corner | pulse s | clock s | latch s | taps s | trim s (9 cases) | training s | wall | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 168 | 112 | 149 | 98 | 38 | 5 | 9:36.48 | 9.6 |
| slow | 1733 | 145 | 191 | 147 | 56 | 5 | 38:01.25 | 36.9 |
| fast | 194 | 141 | 156 | 102 | 48 | 5 | 10:54.18 | 10.1 |

The target of about 6 CPU minutes a corner is not met. At tt and fast each pulse operating
point converged by Newton (26 iterations, about 24 s, against 2.5 minutes at tt before); at
slow each went through gmin stepping (about 4.5 minutes: 1,000 iterations at about 0.27 s, the
cost of its 3,100 nodesets). Without the nodeset the slow corner's took 17 s and the typical
corner's 12 s, but the fast corner's then had none; every other start tried failed at one
corner or more (docs/notes/model-bench-cost.md). The held transients (clock, latch, taps) are
now the larger part at tt: their cost is the transient itself (85 % of it the device load);
a 10 ps largest step saved 30 % at tt but stopped the fast clock bench.

## The `model` bench under signoff (schematic, 2026-12-19)

`signoff sim benches/model/model.toml model --corner C --out build/signoff/model_C`, every
figure from the block benches on the kit's models with self-heating on:

| corner | run | train_time_us | h_margin_ui | model_eye_mv / _ui | ctle | ck_delay_ps | tap1, tap2, dlev | trims |
|---|---|---|---|---|---|---|---|---|
| tt | 21:39 to 21:51 UTC, commit d0ab3ba | 6.664 | 0.685 | 115.66 / 0.928 | 14 | 67.49 | 8, -2, 14 | 1 (all five) |
| slow | 21:39 to 22:19 UTC, commit d0ab3ba | 8.853 | 0.72 | 110.15 / 0.945 | 15 | 75.00 | 9, -2, 14 | 0 (all five) |
| fast | 21:51 to 22:02 UTC, commit d0ab3ba | 7.266 | 0.67 | 116.11 / 0.911 | 15 | 60.61 | 7, -2, 15 | 1 (all five) |

Measured parameters:

- tt: pulse peaks at the latch input 39.2 / 44.3 / 50.4 / 56.2 / 61.4 / 66.0 mV (CTLE 0 / 3 / 6 / 9 / 12 / 15), CTLE output cm 2.203 V, summer cm 2.394 V; tap steps 1.404 / 1.396 mV per LSB (sign +1, tap-1 settled 1.00); trim 0.926, level 4.562 mV per LSB (linear to 63); latch hysteresis -4.39 mV, own offset -0.76 mV, sensitivity below the x list's step; D_e's and D_o's sampling instants 17.0 / 121.0 ps; pick CTLE 14, t_c 2084.5 ps, PDA taps 9 / -1, PDA eye 104.1 mV, 0.89 UI.
- slow: pulse peaks at the latch input 35.7 / 41.3 / 47.2 / 52.4 / 57.0 / 60.9 mV (CTLE 0 / 3 / 6 / 9 / 12 / 15), CTLE output cm 2.074 V, summer cm 2.267 V; tap steps 1.467 / 1.437 mV per LSB (sign +1, tap-1 settled 1.00); trim 0.939, level 4.615 mV per LSB (linear to 63); latch hysteresis -1.64 mV, own offset 0.08 mV, sensitivity below the x list's step; D_e's and D_o's sampling instants 20.1 / 124.1 ps; pick CTLE 15, t_c 2095.1 ps, PDA taps 9 / -2, PDA eye 100.2 mV, 0.89 UI.
- fast: pulse peaks at the latch input 41.4 / 45.7 / 51.3 / 56.9 / 62.2 / 67.0 mV (CTLE 0 / 3 / 6 / 9 / 12 / 15), CTLE output cm 2.333 V, summer cm 2.520 V; tap steps 1.390 / 1.388 mV per LSB (sign +1, tap-1 settled 1.00); trim 0.912, level 4.500 mV per LSB (linear to 63); latch hysteresis -4.91 mV, own offset -0.77 mV, sensitivity below the x list's step; D_e's and D_o's sampling instants 19.6 / 118.1 ps; pick CTLE 15, t_c 2080.2 ps, PDA taps 7 / -1, PDA eye 107.1 mV, 0.87 UI.

The pulse peaks at tt are those of the run before (39.2 / 44.3 / 50.4 / 56.2 / 61.4 / 66.0 mV,
CTLE output cm 2.203 V, commit 82d41b9); its real-model `.ac` is unchanged (no isothermal
small-signal was taken: with self-heating off and each HBT's dtemp at its rise the slow
corner's operating point failed). The other figures differ from that run's (sampling
instant of D_o 115.5 ps, latch hysteresis −4.89 mV, own offset −2.88 mV, training 7.675 us,
taps 7 / −3, trims 0): main's own block benches (commit 0f530ca, by hand under this run's
tt header) gave this table's sampling instants (16.96 / 120.97 ps) and latch figures (−4.392
mV, offset −0.758 mV), so those moved between 82d41b9 and 0f530ca (the balanced stand-ins
of cfdfcd0 and later cells), not with this change. The training at tt sits on a tie of the
pick: the same set with the latch figures of a 10 ps run (−4.372 / −0.762 mV) moved t_c by
2 ps and gave taps 7 / −3, ck_delay 69.3 ps, training 8.08 us (docs/notes/model-bench-cost.md).

The fast row and its parameters are those of the fast run before this change (commit cfdfcd0,
below) to the digits given, but ck_delay 60.61 against 60.63 ps.

Earlier runs, before this change: tt 13:10 to 13:34 UTC, commit 82d41b9: 7.675 us, 0.665 UI,
112.58 mV / 0.911 UI, CTLE 14, ck_delay 69.50 ps, taps 7, −3, dlev 14, trims 0; slow 13:32 to
13:54 UTC, commit cfdfcd0: failed (trim case level 48 had no operating point); fast 13:34 to
13:42 UTC, commit cfdfcd0: 7.266 us, 0.670 UI, 116.11 mV / 0.911 UI, CTLE 15, ck_delay
60.63 ps, taps 7, −2, dlev 15, trims 1.

## State of this tree
The block benches of model/blocks.py are written for the second-cut data path of c63699c and
run under signoff as the `model` bench of signoff/crestrx.toml (`make model CORNER=...`), in
CI's signoff run, and again inside the lane bench, which trains the logic on the model of its
own corner before it runs the transistor lane on those codes (benches/lane/lane.py). The runs
above named benches/model/model.toml: the same bench in a configuration of its own, outside
CI, while its three corners cost about 57 CPU minutes, 29 of them slow's pulse bench.

## The pulse bench's operating points: a held start released in DC
The pulse bench (`.ac`) runs through Runner.run_ac_released (docs/notes/model-pulse-released-start.md):
the start's partitions, then one release run in which every node of the start is held by a
current source whose strength a DC sweep takes from 1e4 S to 0 (each point Newton from the
last; the last point is the deck's own operating point, one sweep a CTLE code), then one `.ac`
run a code with every such node held at its code's released point through 100 H (a short in DC,
1.6e-11 S or less in the `.ac`); each hold's current there is checked against the free circuit's
tolerance. Until then (commit 7b8f2b2 to 6c15411) the deck ran first from the off hints alone
and, if that failed, with the start's nodeset: on the cells of 5b34b80 that gave at slow peaks of
35.68 / 41.29 / 47.18 / 52.45 / 57.02 / 60.93 mV in 88 s, and at fast (hints alone failed, the
nodeset run converged) 41.39 / 45.69 / 51.28 / 56.90 / 62.23 / 67.03 mV in 408 s; with this
tree's cell fixes the hints alone had no operating point at slow and the nodeset run took 11 to
16 minutes a code (docs/notes/model-pulse-op-slow.md). On this tree's cells at tt the two ways
give the same pulses to 0.0001 mV.

The committed typical-corner parameter set tests/cases/model_params_tt.json, which the logic's bench runs on, was measured
on an earlier state of the second-cut cells (its `source` field gives the runs); the bench's
own figures above are this tree's.
