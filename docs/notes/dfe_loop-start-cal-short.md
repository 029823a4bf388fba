# dfe_loop: the start found no operating point at slow with the repaired cal short

**What failed.** With the cal short of lat_in1 / lat_in (MCS1/MCS2, lv PMOS W 2u L 0.13u across
out_p/out_n, gate sc driven by MPUC/MPDC, RSC about 1 Mohm vcc -> sc;
docs/notes/calibration-clocked-kick.md) `signoff sim signoff/crestrx_dfe.toml dfe_loop --corner
slow --out build/signoff/az_dfe_slow` (2026-12-20) stopped in the start: half o's partition of
the gain pass (self-heating off, the Sparse solver, the guessed inputs at vcc - 0.12 V) had no
operating point: dynamic gmin, true gmin and source stepping failed, then the transient op
("timestep too small"), with NaN in every node. The start then made one `op` a partition.
tt and fast converged. The earlier cells converge in the same deck in 4 s.

**Cause, as far as found.** Not a missing DC path: the partition has an operating point, and
two different starting paths reach the same one (below). Its Newton iteration is on
a knife edge, as half o's was at tt before the Norton resistors
(docs/notes/dfe_loop-partitioned-start.md); the cal short's lv devices on the latch input tip it at
slow. Scratch decks, the failing partition deck (build/runs/dfeC-repro, 2026-12-20, ngspice -b,
one thread):
- as it was (Sparse, 0.12 V): fails (115 s); KLU, 0.12 V: fails;
- Sparse, every guessed input at vcc - 0.10 V: converges (dynamic gmin stepping);
- Sparse, 0.12 V, `.nodeset` of both lat_in1's sc at vcc: converges (dynamic gmin stepping);
  the same nodeset under KLU fails;
- a guess change on D_e's two pins alone (vcc - 0.20 V): fails.
The two converged solutions agree: summer o's DC gain 0.418069 both, sc = vcc - 73 uV, D_o in
the same state. Which change of the short tips the iteration (the lv devices' junctions on
out_p/out_n, their gate sc on a 1 Mohm node that starts at 0 V) was not pinned down: the
earlier scratch check with MCS1/MCS2's gates tied to vcc failed as well
(docs/notes/calibration-clocked-kick.md).

**Fix (the bench's start only; no cell changed).** benches/dfe/dfe_loop.py:
- each partition tries the lane start's attempts, start.ATTEMPTS (guess depth 0.12 / 0.10 /
  0.20 V below vcc x Sparse / KLU, in its order), through a function added to
  benches/lane/start.py, run_attempts (start.solve, which the lane and offset benches use, is
  unchanged). An attempt converges when ngspice exits 0, the raw exists and no log line starts
  with "Error"; each failed attempt is logged in progress.log and its log kept as
  start_NAME.SOLVER.GUESS.failed.log; when every attempt fails the bench fails;
- every partition deck has a `.nodeset` of each lat_in1 / lat_in sc at vcc (its DC value with
  cal low: RSC ties it to vcc and MPUC is on). ngspice releases a nodeset before the operating
  point converges: it only sets where the iteration starts;
- the bench prints the attempt each partition converged at (a `#` line) and progress.log has it.
The run (the kit's models, self-heating on, the start's nodes held by `.ic`, released at t = 0)
is unchanged. tests/test_dfe_loop_bench.py: the attempt order with a stand-in for ngspice, the
nodeset line, and failure when every attempt fails, or ngspice exits 0 with an Error line or no
raw.

**Figures** (schematic, 2026-12-20, the work tree with the cal-short cells, uncommitted):
`signoff sim signoff/crestrx_dfe.toml dfe_loop --corner C --out build/signoff/dfeC_C`:
- slow: every partition converged at attempt 1 (Sparse, 0.12 V, with the nodeset); tap1_loop_ps
  86.965 (rise 86.965, fall 85.633), step 88.58 mV, do_input_mv 21.60, start_gain_o_dc 0.41807;
  run 527 s, no NaN message. Over the 80 ps limit (85.3 with the earlier cells: the row stays
  pending, docs/attempts/tap1_loop-*.md).
- tt: every partition at attempt 1; tap1_loop_ps 70.701 (rise 70.659, fall 70.701), step 84.26
  mV, start_gain_o_dc 0.44422; run 512 s, no NaN message.
- fast: every partition at attempt 1; tap1_loop_ps 55.485 (rise 55.485, fall 54.791), step 81.99
  mV, start_gain_o_dc 0.46475; run 367 s, no NaN message.
With the start as it was (one attempt, no nodeset; build/signoff/az_dfe_tt, az_dfe_fast, the same
cells) tt gave 70.803 and fast 55.727. The gain and amplitude are the same to the printed digit;
the difference is the held state: the latches are bistable at DC and the nodeset start lands
some of them in the other state (at tt D_o's L2 and data_sel o's output swapped, do_p/do_n
2.495/2.245 V against 2.265/2.477 V; thermal nodes follow). Both are operating points, released
at t = 0; the figure moves by 0.1 (tt) and 0.24 ps (fast) with the state the start holds.
Not done: a mismatch sample; the lane's and offset benches' starts were not run (start.solve is
unchanged).
