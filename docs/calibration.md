# Slicer offset calibration: the scheme, the replica, the monitors, the figures

Residual slicer offset limits this receiver (the specification; comparator offset-correction
resolution is also the parameter that most limits an ADC-based receiver in "Design Considerations
for ADC-Based Backplane Receivers", section III, Figure 7). The offset that counts is the one at
the common mode the slicer really sees, and in a DFE summer that common mode moves with the tap
codes. crestrx therefore calibrates every slicer in the background at its summer's common mode
for the present codes, after a foreground trim.

## The scheme
The idea is the one of "High-Speed ADC Design and Optimization for Wireline Links" (A. Akkaya,
EPFL thesis, 2021), section 5.2.1 (Timing and the Calibration Scheme): comparators are calibrated
in rotation, each auto-zeroed with its inputs shorted and at the same input common mode at which it
makes its decisions; section 5.2.2 (Comparator, Figures 5.5 and 5.6) shows why: a comparator
trimmed at one common mode drifts by more than 10 mV over +-100 mV of common mode. There the common
mode is set by resetting the right part of the capacitive DAC; here it is a replica of the DFE
summer's load carrying the summer's present tap currents.

- Rotation (make-before-break; spare_dec decodes, the logic sequences): the
  spare S takes over position p (spare_pos = p: p's summer, clock edge and threshold), then
  cal[p-1] switches data_sel/tap_sel to S (data positions) and shorts position p-1's lat_in1 at
  its summer's replica cm; mon[p-1] is then the sign of (offset - trim) and the logic's sign-sign
  search moves trim[p-1] (mon = 1 raises it). cal[4] shorts S itself at the replica cm of the
  summer it listens to. With spare_pos = 0 every cal bit shorts only its own position (the
  foreground trim: all five at once).
- The search in the logic (rtl/crestrx_search.sv): majority of the monitor samples of a window,
  one LSB a step, done after three reversals (the code then dithers between the flip code and the
  one before it).

## The replica (cells/cm_replica.sch, one a summer)
The summer's output common mode is vcc - R_L (I_main + |I_t1| + |I_t2| + I_bleed)/2: each tap
DAC's current reaches the loads whatever the tap data. cm_replica carries one third of each of
these currents through one load of 1.5 R_L: the main tail copy (7 of dfe_sum's 21 tail units, on
its own diode), one-third copies of both tap_dac (the same reference, one unit an LSB where tap_dac
has three, the same signed switching; tap 2's copy parks with pd_tap2) fed the same codes, and a
copy of the tap-emitter bleeds. Copies, not mirrors: a tap DAC's output is a current sunk from the
summer's emitters, which offers no node to mirror without a device in the 100 ps DFE loop; copies
follow the codes at once and add nothing to the data path. Bias ib33/ib34 (summer e), ib35/ib36
(summer o). Supply 0.8 to 1.12 mA from vcc and 0.2 mA from vdd a replica. Sizes and reasons: the
cell's comment.

Replica against the real summer (benches/blocks/replica_cm.sp, schematic, no mismatch: the summer
with both tap_dac, loaded by three lat_in and latches, tap 1 and tap 2 each over -32..31 in steps
of 8 with the other at 0, both at +-31/-32 in every sign combination, -16/-16 and 15/15; one
transient with codes changed by `alter`):

| corner | worst replica - summer cm | at codes | summer cm drop (codes 0 .. largest) |
|---|---|---|---|
| tt | 1.80 mV | 31 / -32 | 105 .. 154 mV |
| slow | 2.40 mV | 31 / -32 | 109 .. 165 mV |
| fast | 1.36 mV | 31 / -32 | 102 .. 148 mV |

With mismatch the offset bench reads 0.7 to 3.1 mV (its `replica_cm_err_mv`, the same difference
at the codes of its four pairs, read at the end of the settles; ten samples at 0 and 100 °C, the
table below).

## The monitors (cells/mon.sch, five in the lane)
mon: the CML-to-CMOS stage of cml2cmos, device for device (its delay 116 / 158 / 210 ps fast / tt
/ slow in mon_tb), then a static master-slave flip-flop of transmission gates and inverters on the
rising edge of ck312, so mon changes just after that edge (clock to mon 180 / 246 / 350 ps fast /
tt / slow) and holds for the word. It has a DC
operating point (no dynamic node). Block bench benches/blocks/mon_tb.sp (input a CML-H source
behind 250 ohm, ck312 through a kit inverter, a kit inverter input as the logic's load): 0 capture
errors at tt, slow and fast; supply 244 uA vcc + 138 uA vdd (0.78 mW) tt, 0.57 mW slow, 1.05 mW
fast. Load on the latch output: two follower bases and 5 fF of wire a side; on mon: one standard
cell input and 20 fF of wire.

Bit index and latency (the contract's MON_BIT_E = 0, MON_BIT_O = 1, MON_LAG):
- While a position is shorted its decision is the auto-zero sign, steady or toggling at the flip,
  and mon brings it at the first ck312 edge at least the CML-to-CMOS delay (at most 0.21 ns slow)
  after it. For the auto-zero, which is what mon is built for here, the bit index does not matter.
- A data-mode decision (5 Gb/s) is faster than the CML-to-CMOS stage (1.25 Gb/s): mon does NOT
  give the decision of one fixed bit of d[31:0] in data mode, so MON_BIT_E/MON_BIT_O are not met
  for the error slicers' signs (SS-LMS). That needs a CML sampling stage ahead of the CML-to-CMOS
  (a cml_demux12 path like demux8's s0/s1 for D and E positions): not built.
- MON_LAG was not measured on transistors: that takes a lane run (about 30 minutes of transient).
  Estimate from the block delays: bit 0 of a word reaches the logic's ck312 edge on d[31:0] about
  two words (6 ns: demux, deserialiser, output register) after its decision; mon samples the same
  decision at the next ck312 edge and the logic reads it one edge later: mon runs ahead of d by
  about one ck312 cycle, MON_LAG = 1 (not measured). In cal the decision is steady, so an error of
  a cycle only lengthens the search's blanking (the logic takes MON_LAG as a parameter).

## The offset bench (benches/offset/offset.py, rows offset_trimmed, offset_untrimmed, offset_fixed_cm)
One ngspice session a mismatch sample and temperature (the kit's `_mismatch` sections at the
typical corner, signoff's seed; 10 samples at 0 and 100 °C in CI): half e of the lane's slicer
section (dfe_half: summer e, both tap_dac, tap_sel, the lat_in1 and data latch of D_e, its trim_dac
and L2; slicer_e E_e; the spare S with its two-input lat_in listening to summer e; cm_replica e on
their cm pins). One operating point, then one transient in which codes, cal and the summer input
are changed by `alter` at pauses, so the sample keeps its mismatch.

The operating point (docs/notes/offset-bench-operating-point.md): with the kit's self-heating on
the deck has no reliable operating point of its own, so the bench starts as the lane does
(benches/lane/start.py). **A DC session with self-heating off is used only to find the starting
point**: the header's HBT library with `selft = 0` in copies of the kit's VBIC cards, with the
sample's own mismatch sections and seed, solves the circuit in its t = 0 state (pair 0's codes, cal
low, trims 0) in nine partitions in signal order (replica; summer with its tap DACs and tap_sel;
the two lat_in1; D_e's latch with its trim DAC; its L2; E_e; S's lat_in; S's latch with its trim
DAC; its L2), each partition's inputs from earlier ones driven behind 100 ohm at their solved
values, the spare's outputs into tap_sel (its off input) at a CML guess. **The measurement itself
is done with the kit's real models, self-heating on, at the sample's mismatch**: the bench's own
run (signoff's header as it is) holds every node at the start's solution by `.ic`, each HBT's
thermal node at its rise p x rth, solves its own operating point, releases them all at t = 0 and
lets the circuit settle for 60 ns in that state before pair 0 (the thermal nodes settle with
about 12 ns: the electrothermal loop moves a latch's input pair by about 1 K from the start's
state). The drift left over the last 10 ns of that settle is printed as start_drift_mv (the
largest change of a latch output or the summer's output differential, output-referred). The same
thermal settling follows every tap-code step (the summer's HBTs take a new current): the run
waits 60 ns after each (with 1 ns, as restored from 0f28584, the fixed-cm residuals at -32/-32 of
0 °C sample 2 read 0.4 to 0.6 mV off and replica_cm_err_mv 4.07 against 2.64 mV); in the lane the
codes move slowly against it. The transient's largest step is 50 ps (with these settles within
0.02 mV of 20 ps, in half the CPU time).

For each tap-code pair (0/0, -32/-32, 31/31, -16/15: common modes of 0, 64, 62 and 31 LSB of tap
current):
1. cal high on all three (each shorted at the replica cm) and the logic's sign-sign search in the
   control loop: decision 1 raises the code, a position stops at the first code whose decision
   differs from its first (from the previous pair's codes; from 0 at 0/0). The codes found at 0/0
   are the fixed-common-mode trim, kept at every other pair.
2. cal low, the summer's input centred for zero output; each position's track-mode output at the
   found code, at the code one up, with the input 6 mV higher, and with the fixed-cm code: the
   residual (offset - trim, at the slicer input), the trim step and the untrimmed offset follow by
   interpolation (benches/offset/offset_measure.py, tests/test_offset_measure.py).

What this bench is and is not: the latches are held transparent by a static clock (DC, track mode),
so a "decision" is the sign of the latch output. It sees the input pair's mismatch, the loads', the
lat_in path's and the trim current, at the real common mode; it does not see the hold pair's own
mismatch (common to cal and operation, so the same code trims it out) nor the latch's memory of a
clocked decision (hysteresis, self-heating). A clocked search was tried first and costs about
40 CPU s per simulated ns (docs/notes/offset-bench-cost.md). D_o, E_o (half o) are left out for the
run's budget (CRESTRX_OFFSET_ALL=1 adds them while designing).

Figures (`signoff sim signoff/crestrx.toml offset -j 2 --out build/signoff/offh_off2`, 2026-12-19
13:12 to 13:35 UTC, the bench of commit 3c456b7 of branch offh on c63699c, schematic, typical
corner with the kit's mismatch sections, samples 1 to 10 at 0 and 100 °C as the locked rows ask;
figures in mV at the slicer input but start_drift_mv, output-referred; runtime_s in s, wall, two
runs side by side under a load of about 7 on 8 cores):

| temp C | sample | untrimmed_mv | residual_mv | fixed_cm_residual_mv | residual_dither_mv | summer_offset_mv | replica_cm_err_mv | start_drift_mv | trim_lsb_mv | search_steps_max | runtime_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 1 | 6.365 | 1.257 | 0.9412 | 1.469 | 2.481 | 3.081 | 0.00854 | 0.9881 | 9 | 130.9 |
| 0 | 2 | 11.39 | 0.8534 | 0.8719 | 0.8747 | 1.27 | 2.637 | 0.008 | 0.9184 | 14 | 134 |
| 0 | 3 | 7.474 | 0.9559 | 0.7376 | 1.001 | 8.345 | 2.967 | 0.0196 | 0.9612 | 9 | 126.7 |
| 0 | 4 | 14.87 | 0.9019 | 1.166 | 0.9179 | 4.334 | 2.929 | 0.0159 | 0.9201 | 20 | 131.3 |
| 0 | 5 | 5.743 | 0.9148 | 0.9142 | 0.9148 | 3.253 | 2.351 | 0.00973 | 0.8791 | 8 | 121.1 |
| 0 | 6 | 5.948 | 0.9192 | 0.5472 | 0.9192 | 6.475 | 2.182 | 0.0114 | 0.9022 | 8 | 130.6 |
| 0 | 7 | 5.716 | 1.049 | 1.236 | 1.049 | 3.858 | 1.299 | 0.01351 | 0.9161 | 8 | 125 |
| 0 | 8 | 5.868 | 1 | 1.163 | 1 | 4.964 | 1.591 | 0.0132 | 0.9109 | 8 | 130.9 |
| 0 | 9 | 5.07 | 0.7875 | 0.8213 | 0.7875 | 0.03209 | 1.214 | 0.00534 | 0.8792 | 8 | 131.8 |
| 0 | 10 | 7.011 | 0.9196 | 0.9028 | 0.9196 | 0.2559 | 1.848 | 0.00425 | 0.9101 | 9 | 137.6 |
| 100 | 1 | 7.503 | 1.101 | 0.8754 | 1.571 | 2.779 | 3.074 | 0.007 | 1.089 | 10 | 158 |
| 100 | 2 | 14.63 | 0.9638 | 1.068 | 0.9638 | 1.273 | 1.633 | 0.0065 | 0.9171 | 17 | 159.9 |
| 100 | 3 | 9.643 | 0.8829 | 1.009 | 0.9565 | 9.037 | 1.932 | 0.0161 | 0.9443 | 11 | 128.5 |
| 100 | 4 | 17.56 | 1.21 | 0.986 | 1.625 | 4.737 | 1.763 | 0.0131 | 1 | 24 | 129 |
| 100 | 5 | 8.852 | 0.8056 | 0.7403 | 0.9056 | 3.587 | 2.529 | 0.00805 | 0.8915 | 10 | 118.2 |
| 100 | 6 | 6.864 | 0.6592 | 0.6559 | 0.7189 | 6.958 | 1.52 | 0.0094 | 0.9212 | 9 | 112.8 |
| 100 | 7 | 6.262 | 0.9967 | 1.172 | 0.9967 | 4.395 | 1.408 | 0.0112 | 0.8726 | 9 | 133.2 |
| 100 | 8 | 7.491 | 0.7632 | 0.9061 | 0.7632 | 5.466 | 0.7333 | 0.0108 | 0.8778 | 10 | 133.4 |
| 100 | 9 | 7.04 | 0.8337 | 0.8573 | 0.9014 | 0.05557 | 1.107 | 0.00436 | 0.901 | 9 | 144.6 |
| 100 | 10 | 9.502 | 0.8148 | 0.8535 | 0.9293 | 0.3008 | 2.26 | 0.0035 | 0.8735 | 11 | 145.2 |

Rows: offset_trimmed (residual_mv, at most 6): met in all 20 runs, worst 1.26 mV (0 °C, sample
1); offset_untrimmed (untrimmed_mv, reported): 5.07 to 17.56 mV; offset_fixed_cm
(fixed_cm_residual_mv, reported): 0.55 to 1.24 mV. Worst trim code found: 23 (D_e, 100 °C, sample
4) of +-32. Every start converged at once (5.0 to 6.1 s), every run's own operating point with
the 1 Gohm shunt (no NaN temperature printed in any run), no retry.

An earlier full run of the same 20 (build/signoff/offh_off, 12:39 to 13:01 UTC, commit 1407dd5:
1 ns after each tap-code step, 20 ps largest step) gave residual_mv 0.77 to 1.50 mV and
fixed_cm_residual_mv 0.85 to 2.73 mV: its readings at -32/-32 were taken in the summer's thermal
transient. Against the run on 0f28584's bench (signoff sim of 07:48 UTC, its own operating point
with self-heating on, samples 1 and 2: residual 1.33 / 0.90 at 0 °C and 1.12 / 1.29 at 100 °C,
untrimmed 6.37 / 11.40 and 7.45 / 14.55) the untrimmed offsets agree within 0.25 mV (6.37 / 11.39
and 7.68 / 14.63 here).

What the figures say: after the trim at the replica cm the
residual is about one LSB, set by the trim step and the search's stopping code, at every pair.
Trimmed once at the 0/0 common mode and settled at each pair, the offset moves by about 1 mV or
less over the tap codes (worst fixed-cm residual 1.24 mV against 1.26 mV with the replica over the
20 runs): over the common-mode swing that the taps give at this cut (50 to 55 mV at -32/-32),
this HBT slicer's offset depends only weakly on its common mode, much less than the dynamic
comparators of the thesis's Figure 5.6, and the replica's own error (0.7 to 3.1 mV of cm with
mismatch) is a small part of the swing it follows. At this cut the replica brings no measurable
benefit (both within about one trim step); it would with a slicer's larger common-mode
sensitivity or a larger tap range. The bench prints both so that this stays visible.

- residual_dither_mv: the residual at the code before the flip too, where the logic's search
  dithers (three reversals): the worse of the two codes.
- The summer's own offset (summer_offset_mv: summer e's output differential at zero input and
  codes 0/0, the dfe_sum pair's mismatch) is invisible to an auto-zero at lat_in: it adds to every
  position of that summer in operation. In the 20 runs above it reads 0.03 to 9.0 mV (samples
  3 and 6 above 6 mV at both temperatures): larger than the trimmed residual, and not covered by
  any row (offset_trimmed is the slicer's residual at its own input). Open: what cancels it.
- The latch's hysteresis is not in these figures. The latches block measures it clocked
  (benches/blocks/latch_hyst.sp): at most 1 mV with L2 and tap_sel as the load after the cell's
  neutralisation (cml_latch's comment; 16 mV before it, docs/notes/cml_latch-hysteresis-kickback-
  and-heating.md). A clocked auto-zero sees the threshold of the held side, so in the worst case
  half the hysteresis adds to the residual: at most 0.5 mV on the figures above.
- Run time (the table's runs): 121 to 138 s a run at 0 °C, 113 to 160 s at 100 °C (runtime_s,
  wall, close to CPU time under that load), 44 CPU minutes for the 20 runs of the locked rows
  (22.5 minutes of wall time at two runs side by side): about 5 s of each is the start, and the
  four settles of 60 ns (start and three tap-code steps) most of the rest. A shorter start settle
  (40 ns: figures within 0.03 mV of 60 ns in a hand run of 0 °C sample 2) would save about 10 %;
  not tried under signoff.

## In the lane (spice/crestrx_lane.sp)
xcre/xcro (cm_replica, ib33/ib34 and ib35/ib36, fed tap1/tap2 and pd_tap2) drive the cm pins of
half e's and half o's lat_in1 (in dfe_half); the spare's lat_in takes summer e's replica (cme)
whichever summer it listens to: both replicas carry the same codes, so their outputs differ by the
mismatch only (2 to 4 mV above), which moves a slicer's offset by much less than that (the offset
bench's fixed-cm figures). xmon0..xmon4 (mon) read the first-latch outputs of D_e, D_o, E_e, E_o
and S; mon0..mon4 follow ck312 in the port list. The lane parses with them (ngspice, every
subcircuit expanded); no lane transient with cal high has been run.

## Not done
- The monitors' bit-accurate sampling for data-mode error signs (above), and MON_LAG measured on
  transistors (the estimate above is 1).
- A clocked check of the trim search (hysteresis, self-heating during a long run of equal
  auto-zero decisions) on one sample.
- D_o and E_o in the CI run (budget); a cm selector for the spare when it listens to summer o.
