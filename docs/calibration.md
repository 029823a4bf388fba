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
  its summer's replica cm, its clock running. Within cal[p-1] the order is make before break
  both ways: the selectors take S at once (sel 0.3 to 0.5 ns after cal rises) and lat_in1 shorts
  0.93 to 2.33 ns after cal rises (cal delayed through two inverters on cap_cmim); on cal low the
  short releases at once (0.19 to 0.41 ns after cal falls) and the selectors hand back 1.1 to 2.5
  ns later (spare_dec's delayed cal): benches/blocks/calgates.py (benches/blocks/latin1_cal.sp)
  and benches/blocks/handover.py, tt / slow / fast, schematic, 2026-12-20,
  docs/notes/rotation-hand-over.md. Every cal gate of lat_in1 and lat_in is within 10 mV of its
  final value 1.28 to 2.78 ns after cal rises (lat_in1's, the late short) and 0.79 to 1.49 ns after
  it falls (`python3 benches/blocks/calgates.py --cell lat_in1|lat_in --corner C`, fast to slow;
  at tt 0 / 27 / 100 °C 1.89 / 1.87 / 1.88 and 1.20 / 1.00 / 1.11 ns, the tt header's .temp
  changed by hand, 2026-12-20, schematic): the offset bench waits that long after each cal edge
  (below). The lane bench runs one such step into D_e and back, time-
  compressed (0 errors at every corner); the hand-over bench runs the steps into D_e and E_e;
  the steps into D_o and E_o (their mirror images on summer o) and the spare's own auto-zero in
  the lane are not simulated; mon[p-1] is then the sign of (offset - trim) at
  every trim code but a band of about 1.7 to 2.4 mV around the clocked operating zero (3 to 5 codes
  of the one-unit trim DAC that az_sweep ran on, about 2 of today's), where the latch's
  own memory sets the decision and mon carries it (az_sweep and the offset bench below): a
  latch that favours the opposite of its last decision alternates there, one that favours its
  last decision (sticky) holds it; E_e's first latch, whose only load was the monitor, was sticky
  by 2.75 mV until slicer_e's dummy L2 (docs/notes/error-slicer-memory.md). The logic's sign-sign
  search moves trim[p-1] (mon = 1 raises it). cal[4] shorts S itself at the replica cm of the
  summer it listens to. With spare_pos = 0 every cal bit shorts only its own position (the
  foreground trim: all five at once).
- The search in the logic (rtl/crestrx_search.sv): only a saturated window of monitor samples
  (15 or more of 16 alike) counts, since inside that band the latch's memory, not the offset,
  sets the decision (and an alternating latch looks constant on a monitor that sees one decision
  in 16); the code sweeps one LSB a window, turns on a saturated window of the other sign, and
  after two reversals ends at the middle of the highest code that read "raise" and the lowest
  that read "lower" (docs/logic.md, Trim search).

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
mon brings one position's decision of one fixed bit of d to the logic, as 1.2 V CMOS that changes
with d. It takes the decision on the clock edges on which demux8 takes the bit of one stream: a
CML latch on the L2's phase of ckb, a CML flip-flop on demux8's first-divider phase (I for an
even position, Q for an odd one, through a cml_cbuf in demux8), a CML flip-flop on ck1g25
(through a cml_cbuf), cml2cmos's CML-to-CMOS stage, then deser4's shift flip-flop (falling edge of
ck125) and output flip-flop (rising edge of ckl, the edge that loads d). An even monitor follows
stream s6's path and an odd one s7's: mon carries bit 30 (D_e, E_e, and S at spare_pos 0) or 31
(D_o, E_o) of the same word of d (MON_BIT_E = 30, MON_BIT_O = 31, MON_LAG = 0 in the logic and the
model), whatever state the dividers start in. The error monitors (mon2, mon3) carry sign(v − dlev)
of those bits. While a position is shorted its decision is the auto-zero sign, steady or toggling
at the flip; mon gives the decision of one ckb edge a word, about 1.5 ns before the ckl edge that
loads it. History and the versions tried: docs/notes/mon-capture-corner.md, mon-ckl-load.md,
wordclk-ckl-shift-race.md.

Figures (schematic, 2026-12-20):
- benches/blocks/mon_tb.sp (the cell on PULSE clocks placed as in the lane at tt, ckl 400 ps
  after ck125's fall; a kit inverter as its load; `tools/rundeck.sh $PWD/benches/blocks/mon_tb.sp
  C`): 0 capture errors in 8 words at tt, slow and fast (each word's bit opposite to its 15
  neighbours); CML-to-CMOS 166 / 220 / 123 ps, ckl to mon 163 / 274 / 121 ps (tt / slow / fast);
  latch data-pair Vce at least 0.38 / 0.28 / 0.42 V (under 0.4 V at slow, as cml_demux12's);
  2.87 / 2.50 / 3.34 mW a monitor.
- benches/blocks/mon_chain.sp (clk_buf, demux8 with its three cml_cbuf, the converters, wordclk,
  the eight deser4 and the five monitors, PRBS7, 32 ns from zero): every monitor equal to bit 30
  / 31 of the same word of d in every word read (7 / 7 / 8 words at tt / slow / fast), and 0
  errors in 224 / 224 / 256 bits of d; deser4's and the monitors' output registers have at least
  226 ps of setup and 259 ps of hold (docs/notes/wordclk-ckl-shift-race.md).
- benches/offset/az_sweep.py at tt on the new mon (`make az-sweep CORNER=tt`, 2026-12-20, no
  mismatch, commit 823df1a with the standard-cell copy of the next commit): mon0 equal to D_e's
  shorted decision that its word carries in 9 of 9 reads (mon_disagree 0); cal_flip_code 1 against
  op_zero_code 0.03 (az_residual_mv 0.96), no alternating code, the ramps' up-minus-down 4.1 mV.
- The lane bench (412 bits, the rotation step included; `signoff sim signoff/crestrx.toml lane
  --corner C`, 2026-12-20, on this design before its commit; CI's figures are in the README): at
  tt, slow and fast mon0 and mon4 carry bit 30 and mon1 bit 31 of the same word of d, 0 of 15 and
  0 of 10 bits disagreeing (the next best place 5 of 10 and 3 of 10), mon0 left out while D_e is
  shorted; 0 errors in 320 bits at each corner; 13.31 / 11.74 / 15.23 pJ/bit (11.63 / 10.24 /
  13.36 with the first monitors: five monitors, three cml_cbuf and the second cml2cmos_l cost
  about 1.7 pJ/bit at tt).

## The offset bench (benches/offset/offset.py, rows offset_trimmed, offset_trimmed_slow, offset_untrimmed, offset_fixed_cm)
The bench is clocked: the 5 GHz clock runs through clk_buf during the auto-zero and during the
operating measurement, as in the chip, and the figure is the clocked decision threshold at the
code that the search found. One ngspice session a mismatch sample and corner (the kit's
`_mismatch` sections and signoff's seed; 10 samples at 0 and 100 °C at tt, and 10 at slow, as
the locked rows ask). Circuit: half e of the lane's slicer section as spice/crestrx_lane.sp wires
it (dfe_half e: summer, both tap_dac, tap_sel, the lat_in1 of D_e and E_e, D_e's latch with its
trim_dac and L2; slicer_e E_e; the spare S with its two-input lat_in on summer e; cm_replica e on
the cm pins); clk_buf from a 5 GHz clock of 500 mVppd at its pins (50 ohm a side, a smooth square
with the slope of 40 ps edges at its crossings, AC-coupled); on each simulated position's
first-latch output its monitor's input stage as in the lane (mon0, mon2, mon4: mon's latch A on
clk_buf's ckb and latch B, A's load, on c2, a CML-L clock at cml_cbuf's level timed after ckb as
benches/blocks/mon_tb.sp times it; their devices taken from the mon subckt of the run's netlist);
D_e's output loaded by half o's tap_sel and mon0's input stage as in the lane. mon's later stages
and clocks are not in the deck: mon's check over the short (does mon carry the shorted latch's
decision to the logic) has moved to the lane bench. The kit's mismatch draws follow the netlist's
order; the deck keeps them device by device as they were with mon's capture chain, so a sample is
the same chip (docs/notes/offset-bench-mon-input-stage.md). D_o and E_o (half o) are not
simulated. Method, in full in the bench's docstring:
- Start: the circuit solved in partitions with the HBTs' self-heating off (benches/offset/partstart.py,
  docs/notes/offset-bench-operating-point.md), held by `.ic` while the run, on the kit's real
  models, solves its own operating point; every figure comes from that run. One uninterrupted
  transient under KLU and Gear, its largest step the one at which every one of the rows' samples
  at that corner and temperature ran through (5 ps at tt 0 °C, 6 ps at tt 100 °C and slow
  100 °C, 4 ps elsewhere); the control loop runs beside it in
  ngspice's shared library (benches/offset/offset_ctl.py: the loop's sources EXTERNAL, each read
  interpolated at its time, each change a ramp of one largest step, two largest steps after the
  read it answers). A run that
  fails is run again whole at 2 ps under Sparse, and under signoff it is void, since its output
  carries ngspice's error (before the monitors' capture the same sample at 1 ps and at 2 ps gave
  the same codes, decisions and figures within 0.004 mV; at 4 ps against 2 ps two tt samples kept
  their codes and decisions and moved by at most 0.37 mV, half a ramp step: docs/notes/
  offset-bench-cost.md). Larger steps failed (docs/notes/offset-bench-larger-step.md).
- Waits after a cal edge (benches/offset/offset.py, CAL_GATES_PS and cal_waits): the bench
  searches and ramps only where every cal gate is within 10 mV of its final value: after cal
  rises the slowest gate's settling (above) plus 0.15 ns, up to the next 50 ps (TAP_SETTLE, before
  the sign-sign's first trial, and CAL_SETTLE, before the search's first trial: 2.05 ns at tt 0
  and 100 °C, 2.95 at slow 100 °C, 1.45 at fast), and after cal falls the same (SETTLE_OP, before
  a second centring or a ramp: 1.4 / 1.3 ns at tt 0 / 100 °C, 1.65 at slow 100 °C, 0.95 at fast).
  The search's first trial was 4.35 ns after the release for the thermal nodes, which follow the
  decisions for tens of ns in any case (start_drift_mv, printed: up to about 1 mV between the
  search and the ramps).
- Pair 0/0, cal high (each position shorted at the replica cm): a 7-bit successive approximation
  on the latches' decisions, read in the control loop and checked against the waveform, 0.8 ns a
  trial. The logic's own search (rtl/crestrx_search.sv: 2 mon samples a word, 8 words a step,
  one LSB a step) is far too long to simulate; both stop at the same flip where the decision is
  the sign of (offset − trim).
- Operation, cal low, at the codes found: the summer input ramped in steps of about 0.7 mV of
  latch input a decision, down, up and down through every position's threshold; the threshold is
  the mean of the latch input (the summer's output differential at the decision instant, so the
  summer's own offset does not enter) at the first flip up and the first flip down; residual =
  −threshold. A second ramp 12 codes away gives each position's clocked trim step; the untrimmed
  offset is the threshold extrapolated to code 0 with it (not a ramp at code 0).
- Pair +31/+31: the taps step with cal high, then the logic's sign-sign step from pair 0's codes
  (up on 1, down on 0, until the decision reverses); a ramp at pair 0's codes gives the fixed-cm
  residual, and a ramp at the new codes (only if a code moved) the residual at this pair.

Figures (mV at the latch input): `residual_mv` (worst |residual| over positions and both pairs:
rows offset_trimmed, offset_trimmed_slow), `untrimmed_mv` (extrapolated, pair 0),
`fixed_cm_residual_mv`, `summer_offset_mv` (the summer's own offset, invisible to an auto-zero at
lat_in), `band_mv` (the widest up-minus-down difference of a ramp: the latch's memory),
`trim_lsb_mv`, `start_drift_mv` and more (the docstring lists them). The runs below before
2026-12-22 also printed `mon_disagree` (mon against the confirming period's decisions), which
the lane bench now covers.

What the lane's check covers (benches/lane/lane.py, `mon0_short_*`; docs/notes/lane-mon0-short.md):
in the lane's one rotation step D_e is shorted at cme for four words, and each of mon0's words
whose decision instant lies in the short is compared with D_e's own first-latch decision at the
instant that word carries (mon's capture chain through ckb, c2, c4, ck125 and ckl, read about
3.16 ns after the instant); a word at which D_e's decisions alternate around it (its memory band)
is counted apart (`mon0_short_alternating`), and one that reads D_e's decision at its own instant
there is counted as read right in the info line. At tt (signoff sim, 2026-12-22, commit 031fde8,
the drawn half extracted): 2 words compared, 0 mismatches, 2 alternating, both of which read D_e's
decision at their own instant, in `lane` and in `lane_lp`. It covers one position, D_e, in its
shorted state at the one trim code the pipeline gave, over the four words of one run a corner,
with the lane's own clocks, dividers and monitors. It does not cover E_e, E_o, D_o or S, the codes
a search passes through, the mismatch samples (the lane has none), nor the logic's use of the
words (no search runs in the lane); and where D_e holds one value throughout, a match confirms the
word's value, not its instant. Since 2026-12-22 the offset bench checks no monitor: its samples'
first latches carry mon's input stage only as their load.

Runs of the bench of commit 2adfdf5 on the cells of commit a0ab753 (trim_dac at two units a
code), schematic, 2026-12-20, run in the work tree with those files:
`signoff sim signoff/crestrx.toml offset --corner tt --samples 3 -j 3 --at temp=0` and
`signoff sim signoff/crestrx.toml offset --corner slow --samples 3 -j 3` (samples 1 to 3; the slow
corner's rows run at 100 °C, and this command ran 0 °C as well):

| run | residual_mv | untrimmed_mv (extrapolated) | fixed_cm_residual_mv | summer_offset_mv | band_mv | trim_lsb_mv | mon_disagree | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt 0 °C, samples 1 / 2 / 3 | 1.474 / 2.111 / 3.211 | 8.007 / 14.76 / 22.45 | 0.987 / 0.930 / 1.889 | 0.826 / 3.841 / 4.812 | 3.79 / 1.51 / 3.57 | 0.975 / 0.982 / 1.077 | 0 / 0 / 0 | 527 / 535 / 534 |
| slow 0 °C, samples 1 / 2 / 3 | 2.257 / 2.012 / 3.162 | 9.337 / 16.19 / 21.41 | 2.916 / 1.674 / 1.296 | 0.888 / 4.163 / 5.254 | 3.85 / 3.03 / 4.11 | 1.144 / 1.154 / 1.111 | 0 / 0 / 0 | 561 / 541 / 567 |

The same bench on the cells with one unit a trim code (cells of commit ecf419d): slow 100 °C
samples 1 / 2 0.742 / 2.35 mV, tt 100 °C samples 1 / 2 2.235 / 0.955 mV, slow 0 °C samples 1 / 2
2.414 / 2.012 mV, trim_lsb_mv 0.37 to 0.60; in the CI rehearsal of commit d6961ca tt 0 °C sample
3's E_e ended at the rail with 9.94 mV (docs/notes/trim-dac-clocked-range.md).

The whole set of the rows, 30 runs, in the clean-clone CI rehearsal of commit a0ab753
(`.ci/run`, 2026-12-20 05:52 to 07:02 UTC, schematic): `residual_mv` 0.90 to 3.21 mV at tt (20
runs, 0 and 100 °C) and 1.20 to 4.21 mV at slow (10 runs); `untrimmed_mv` (extrapolated) 2.65 to
36.6 mV; `fixed_cm_residual_mv` 0.12 to 2.32 mV; `summer_offset_mv` 0.02 to 5.63 mV; `band_mv`
1.38 to 5.81 mV; `trim_lsb_mv` 0.89 to 1.23; `mon_disagree` and `decision_mismatch` 0 in every
run; `search_at_rail` 2 in sample 3 at tt 100 °C and at slow (E_e at +31, trimmed to 1.6 and
0.4 mV there: that slicer's offset uses the whole trim range); 421 to 580 CPU s a run, 242 CPU
minutes in all.

The whole set again in the clean-clone CI rehearsal of commit 50eb828 (`.ci/run`, 2026-12-20
11:17 to 12:25 UTC, schematic), on lat_in1 with the rotation's late short (the cal steps wait
CAL_LATE = 3 ns more): `residual_mv` 1.16 to 3.00 mV at tt (20 runs) and 1.15 to 3.43 mV at slow
(10 runs); `untrimmed_mv` (extrapolated) 6.9 to 24.7 mV at tt, 10.2 to 25.6 at slow;
`fixed_cm_residual_mv` 0.42 to 3.65 mV; `summer_offset_mv` 0.01 to 5.53 mV; `band_mv` 1.79 to
4.81 mV; `trim_lsb_mv` 0.86 to 1.19; `mon_disagree`, `decision_mismatch` and `search_at_rail` 0
in every run; `unresolved_decisions` up to 2; 487 to 706 CPU s a run, 306 CPU minutes in all.
Sample 3's E_e trims at −10 here (8.1 mV untrimmed at tt 100 °C) against +31 (36.6 mV) above: no
change to the cal path moves a latch's offset that far, so the sample numbers most likely name
other chips (lat_in1's new devices, the cal delay's inverters and capacitors and the series
pull-down, shift the mismatch draws, which follow the netlist; not checked), and these figures
are best read as another 30 chips.

The whole set again in the clean-clone CI rehearsal of commit 823df1a (`.ci/run`, 2026-12-20
16:35 to 17:58 UTC, schematic), with the monitors' stream-edge capture on each simulated position
and a largest time step of 4 ps: `residual_mv` 1.54 to 3.42 mV at tt (20 runs) and 1.80 to 4.01 mV
at slow (10 runs); `untrimmed_mv` (extrapolated) 6.3 to 25.8 mV at tt, 8.2 to 24.3 at slow;
`fixed_cm_residual_mv` 0.89 to 4.01 mV; `summer_offset_mv` 0.01 to 5.53 mV; `band_mv` 5.05 to
7.96 mV (1.79 to 4.81 in the run of 50eb828, with the first monitors; 5.05 to 5.26 in the 2 ps
and 4 ps runs of docs/notes/offset-bench-cost.md, so the time step is not its cause: the new
monitor's first latch on each first-latch output is the likely one, not isolated); `trim_lsb_mv`
0.98 to 1.16; `mon_disagree`, `decision_mismatch` and `search_at_rail` 0 in every run;
`unresolved_decisions` up to 3; 643 to 910 CPU s a run, 388 CPU minutes in all.

What the figures say:
- With the cal short of lat_in1 and lat_in (docs/notes/calibration-clocked-kick.md) and two
  units a trim code the trimmed residual is 1.5 to 3.2 mV in the runs above, and at most 4.21 mV
  in the 30 runs of a CI rehearsal (4.01 mV in that of 823df1a). A first version of this bench (its search on mon's
  samples), on the earlier cells with the hv cal switches, gave 6.03 mV at slow, 100 °C, sample 1
  (a hand run of 2026-12-20 with signoff's header and seed); there the shorted decision
  alternated over about 19 codes (az_sweep, no mismatch).
- What is left is the latch's own memory, whose sign depends on the first latch's load
  (benches/blocks/latch_memory.py, the previous decision forced, tt, no mismatch, 2026-12-20,
  schematic; memory = threshold after a 1 minus after a 0, negative sticky): the latch alone
  +0.25 mV; with the monitor alone (E_e before its dummy L2) −2.75 mV, sticky; D_e's load (L2,
  tap_sel, mon) −1.00 mV; S's (L2, mon) +1.00 mV, favouring the opposite of the last decision.
  The review of 2026-12-20 measured, on the offset bench's circuit with mismatch, E_e sticky by
  3.4 mV (3.8 with 7-bit runs) and D_e and S 0.35 / 0.37 mV the other way. A sticky latch's ramps
  put the first flip up above the first flip down; where the latch favours the opposite the
  decisions alternate and up falls below down. `band_mv` (1.4 to 5.8 mV in the ramps before the
  monitors' stream-edge capture, 5.05 to 7.96 mV with it: its latch A made E_e sticky) is the
  widest of these; 3 to 5 trim codes with cal high in az_sweep. With slicer_e's dummy L2,
  latch_memory gives E_e +0.25 / −0.75 / +0.75 mV at tt / slow / fast and 0.0 mV at the trained
  dlev 14 (tt, 1 mV steps); the offset bench with it gave band_mv 1.50 / 2.31 and residual_mv
  0.88 / 1.71 at tt 0 °C, samples 1 / 2 (docs/notes/error-slicer-memory.md). Where the search ends inside the band is set by the last decision (as a single mon
  sample's would be); the residual is bounded by about half the band and a step.
- What E's memory costs the training, on the model (benches/model/memory_cost.py, `make
  memory-cost`; tt, seeds 1 to 5, 2026-12-21, commit 5929beb; an estimate with 1 mV rms noise and
  1 ps rms jitter; docs/notes/error-slicer-memory.md): with E_e's and E_o's −2.75 mV (sticky)
  of the error slicer without its dummy L2, dlev stays 14, tap1 8.6 and tap2 −1.0 against 8.0 / −1.6 without memory, the training
  1.9 µs longer (11.55 against 9.69 µs), h_margin_ui 0.690 to 0.695 against 0.695; no training failed.
- mon read what the latch decided at every steady confirming period in those runs; inside the
  band mon was not checked (`mon_in_band`). mon's check over the short has moved to the lane
  bench (since 2026-12-22; the offset bench keeps mon's input stage as each latch's load).
- The clocked trim step is about 1.0 to 1.15 mV a code (mean over positions), against 1.77 mV in
  track mode (trim_lsb): the trim current enters only while the latch tracks, and the decision
  is taken as it stops. The range of ±32 codes covers about ±28 to ±39 mV of clocked offset; the
  clocked offsets reached 36.6 mV in the run of a0ab753 (extrapolated, E_e of sample 3 at tt
  100 °C, trimmed at +31) and 25.6 mV in that of 50eb828: a wider range (three units a code) is
  the next step for margin (the 7-bit DAC since: the trim range, below).
- The summer's own offset (`summer_offset_mv`, 0.8 to 5.3 mV here) adds to every position of
  that summer in operation and escapes the auto-zero at lat_in; no row covers it (signoff/pending:
  summer_offset).
- The replica against a fixed common mode: `fixed_cm_residual_mv` (trimmed at 0/0, measured at
  +31/+31) is 0.9 to 2.9 mV against `residual_mv` 1.5 to 3.2 mV: at this cut the replica shows no
  measurable benefit over a trim at one common mode; the slicer's offset moves little with its
  common mode over the 50 to 55 mV that the taps give.

- In the 30 runs of the clean-clone CI rehearsal of commit a4c17fe (2026-12-21, this tree's
  cells: tap_sel's cascodes, the follower cal-gate rail, the error slicers' dummy L2, the 7-bit
  trim; schematic with the kit's mismatch): residual_mv 0.99 to 3.26 mV at tt (20 runs: 0 and
  100 °C) and 1.41 to 4.83 mV at slow 100 °C (limit 6); untrimmed_mv 3.3 to 27.5 mV; the clocked
  trim step 0.86 to 1.71 mV a code (E_e the smallest, S the largest); fixed_cm_residual_mv 0.79 to
  3.08 mV (tt); summer_offset_mv 0.01 to 5.50 mV; band_mv 1.34 to 4.80 mV at tt and 1.52 to
  8.54 mV at slow; the memory (memory_P_mv, threshold after a 1 minus after a 0: negative where
  the last decision is favoured, sticky) D_e −2.34 to +1.99, E_e −2.22 to +0.71, S −3.57 to
  +0.64 mV at tt and D_e −5.12 to +0.52, E_e −4.48 to +0.12, S −7.78 to −0.98 mV at slow: sticky
  at every position at slow, by more than the dummy L2's bench (latch_memory, no mismatch) shows
  (signoff/pending: slicer_memory). mon_disagree, decision_mismatch and search_at_rail 0 in every
  run.

Cost: 525 to 821 CPU s a run in that rehearsal (the start included; 8 ngspice at once), the 30
runs 346 CPU minutes (signoff/pending: ci_budget; docs/attempts/ci_budget-3.md).

### The bench without mon's capture chain, before and after (2026-12-22)

The bench of commit d848d0e (before: mon on each position, its capture clocks, the confirming
period and mon's read, the pausing loop, PULSE and trapezoid clocks, 4 ps, the search 4.35 ns after
the release) against that of commit ba4242e (after: each first latch's load is mon's input stage,
mon's latches A and B, the kit's mismatch draws kept device by device so that a sample is the same
chip; no confirming period; the smooth 5 GHz source; the search right after the cal gates'
settling; each position's own step to start the shift ramp; SETTLE_FINE 0.2 ns; the loop beside
one uninterrupted transient, benches/offset/offset_ctl.py; the largest step 5 ps at tt 0 °C and
6 ps at slow 100 °C; Gear in both). Runs, schematic with the kit's mismatch: before, `signoff sim
signoff/crestrx.toml offset --corner tt --samples 2 -j 2 --at temp=0 --out
build/signoff/offset_before_tt0` and `--corner slow --samples 2 -j 2 --out
build/signoff/offset_before_slow` side by side (4 runs at once, 23:49 to 23:57 UTC; without
`--at` the slow command adds the corner's 0 °C runs, which stop at once: cal_waits has no slow
0 °C figures); after, samples 1 and 2 of `signoff sim signoff/crestrx.toml offset --corner tt
--samples 10 -j 2 --at temp=0` and `--corner slow --samples 10 -j 2 --at temp=100` (01:04 to
01:27 UTC, with CRESTRX_OFFSET_TMAX=5e-12 and 6e-12 on the bench of commit c973bca, which commit
ba4242e makes its defaults). mon's check over the short has moved to the lane bench (its rotation
step's short; the lane bench's own figures say what it covers). Figures before / after (one
figure where they are equal; mV at the latch input, codes in LSB; pair 0 taps 0/0, pair 1
+31/+31; at slow no fixed-cm ramp):

| run | position | pair 0: code | residual | untrimmed | trim step | memory | pair 1: code | residual | fixed-cm |
|---|---|---|---|---|---|---|---|---|---|
| tt 0 °C, sample 1 | D_e | -10 | 0.60 | 10.70 / 10.94 | 1.129 / 1.154 | 0.59 / 0.60 | -10 | 0.58 / 0.16 | 0.48 / 0.65 |
| tt 0 °C, sample 1 | E_e | 9 | 1.28 / 1.29 | -12.79 / -12.70 | 1.278 / 1.268 | -0.83 / -0.82 | 8 | 2.01 / 2.34 | 0.39 / 0.96 |
| tt 0 °C, sample 1 | S | -5 | 0.95 | 5.44 / 5.40 | 1.278 / 1.270 | -0.14 / -0.13 | -5 / -4 | 0.54 / -0.20 | 0.80 / 0.96 |
| tt 0 °C, sample 2 | D_e | 12 | -0.04 / -0.05 | -15.26 / -15.55 | 1.275 / 1.299 | -0.06 | 9 | 2.06 / 1.77 | -0.38 / -0.50 |
| tt 0 °C, sample 2 | E_e | 8 | 0.35 | -8.60 / -8.78 | 1.031 / 1.055 | 0.68 | 7 | 0.91 / 1.29 | 0.72 / 0.61 |
| tt 0 °C, sample 2 | S | 0 | 0.32 / 0.31 | -0.32 / -0.31 | 1.307 / 1.332 | 2.12 / 2.13 | -1 / 1 | 2.80 / 0.94 | 1.50 / 1.05 |
| slow 100 °C, sample 1 | D_e | -12 | -0.51 / -0.71 | 15.64 / 16.24 | 1.261 / 1.294 | -2.96 / -2.54 | -13 | 0.62 / 0.56 | - |
| slow 100 °C, sample 1 | E_e | 11 | 2.55 / 2.90 | -17.43 / -18.30 | 1.353 / 1.400 | -3.63 / -2.93 | 10 / 11 | 3.53 / 2.47 | - |
| slow 100 °C, sample 1 | S | -3 / -4 | -1.98 / -0.70 | 6.22 / 6.16 | 1.414 / 1.365 | -3.74 / -3.79 | -5 | 0.56 / 0.48 | - |
| slow 100 °C, sample 2 | D_e | 14 | 0.70 / 0.44 | -20.96 / -20.74 | 1.447 / 1.450 | 0.16 / 1.01 | 13 | 0.90 | - |
| slow 100 °C, sample 2 | E_e | 8 | 1.28 / 1.31 | -10.37 / -10.14 | 1.137 / 1.104 | -0.84 / -0.81 | 8 | 0.68 / 0.65 | - |
| slow 100 °C, sample 2 | S | 0 | 0.70 / 0.51 | -0.70 / -0.51 | 1.448 / 1.455 | 0.26 / -0.23 | 0 | 0.79 / 0.77 | - |

| run | residual_mv | untrimmed_mv | fixed_cm_residual_mv | band_mv | summer_offset_mv | replica_cm_err_mv | start_drift_mv | cpu_s | sim_ns |
|---|---|---|---|---|---|---|---|---|---|
| tt 0 °C, sample 1 | 2.007 / 2.342 | 12.79 / 12.7 | 0.7986 / 0.964 | 1.543 / 1.891 | 0.83 / 0.8272 | 1.407 / 1.698 | 0.6379 / 0.6395 | 266.6 / 110.1 | 28.55 / 25.35 |
| tt 0 °C, sample 2 | 2.797 / 1.768 | 15.26 / 15.55 | 1.501 / 1.05 | 1.394 / 2.282 | 3.759 / 3.822 | 1.192 / 0.9918 | 0.995 / 0.9965 | 286.5 / 112.3 | 30.15 / 25.55 |
| slow 100 °C, sample 1 | 3.531 / 2.901 | 17.43 / 18.3 | - | 4.904 / 4.4 | 0.9178 / 0.9159 | 0.09943 / 0.09517 | 0.8968 / 0.8706 | 386.7 / 131.3 | 40.35 / 34.36 |
| slow 100 °C, sample 2 | 1.28 / 1.309 | 20.96 / 20.74 | - | 1.79 / 1.734 | 4.371 / 4.403 | 4.003 / 3.978 | 0.9771 / 1.001 | 251.7 / 105.5 | 28.95 / 26.96 |

Every pair-0 code is the same but S's at slow sample 1, and every pair-0 figure within 0.5 mV but
these: at slow sample 1 S's search trial at −3 read 1, 1 before (its confirming decisions right
after read 0, 0, 0: the code is on S's flip, inside its memory band, band_mv 4.9 mV, memory −3.7 mV)
and 0, 0 after, so S trims at −4 (residual −0.70 against −1.98 mV at −3: both trims of the same
chip); there E_e's residual is 2.90 against 2.55 mV, its untrimmed offset −18.30 against −17.43
(its trim step 1.400 against 1.353 mV a code, times 11 codes) and its memory −2.93 against −3.63,
D_e's untrimmed offset 16.24 against 15.64 mV (its step 1.294 against 1.261, times 12); at slow
sample 2 D_e's memory 1.01 against 0.16 mV. Each is a ramp's flip one step (0.7 mV at the latch
input) away, or a decision at a code in a latch's memory band: the after bench's pair-0 ramps
start 3.2 ns earlier after the release at tt and 2.0 ns at slow (the search 2.0 / 1.0 ns earlier;
no confirming period and mon wait, 1.24 ns), on a latch whose input pair's temperature has drifted
less (start_drift_mv 0.6 to 1.0 mV between the search and the ramps, equal before and after).
Pair 1's ramps start 2.0 to 5.2 ns earlier and read on another part of the summer's thermal tail
after the taps' step: its residuals and fixed-cm residuals move by up to 0.57 mV at an unchanged
code; its sign-sign ended elsewhere where a trial read at a code in the latch's band: S at tt 0 °C
(sample 1: the trial at −4 read 0, 0 before and 1, 1 after, ending at −4 against −5; sample 2:
at 0 the trial read 1, 0 before and 0, 1 after, S's memory +2.1 mV, alternating, ending at 1
against −1) and E_e at slow sample 1 (at 11, its pair-0 code, 0 before and 1 after, ending at 11
against 10). residual_mv (the rows' figure) 2.007 / 2.797 / 3.531 / 1.280 before and 2.342 /
1.768 / 2.901 / 1.309 mV after (tt 0 °C samples 1 and 2, slow 100 °C samples 1 and 2); the
largest change is sample 2's at tt, S's pair-1 residual at the sign-sign's other code (2.80 mV at
−1 before, 0.94 at 1 after). decision_mismatch 0 and search_at_rail 0 in every run,
unresolved_decisions 0 but 1 in each slow run after. The same bench at 4 ps throughout (commit
c973bca, the same commands at 00:47 to 00:53 UTC) found every pair-0 code of the 5 / 6 ps runs
and pair-0 figures within 0.37 mV of them (D_e's untrimmed offset, its step's extrapolation); the loop beside one transient against the pausing loop on the same bench (tt 0 °C
samples 1 and 2, 4 ps, SETTLE_FINE 0.5 ns, offset.py by hand with signoff's headers): the same
codes and decisions, pair 0's figures within 0.04 mV and pair 1's within 0.48 mV. All 30 of the
rows' runs at these steps (samples 1 to 10 at tt 0 °C, tt 100 °C and slow 100 °C, 01:04 to 01:27
UTC): residual_mv 0.87 to 2.40 mV at tt 0 °C, 1.54 to 3.11 at tt 100 °C, 1.31 to 4.26 at slow
(limit 6), every run through without a retry.

Cost: those 30 runs took 62.0 CPU minutes, 97 to 168 CPU s a run (tt 0 °C 108 to 144, tt 100 °C
97 to 139, slow 106 to 168), on this machine (a KVM guest of 8 vCPUs) with 4 of them at once, wall
time at most 2.8 minutes a run. The machine's speed itself moved by a factor of 1.6 within
minutes (the same deck at 00:45 and at 00:50 UTC), so the before's and after's signoff runs above
are not compared for cost; side by side instead, each sample's before and after started
together (offset.py by hand with signoff's headers, 4 at once, 01:16 to 01:32 UTC): tt 0 °C
sample 1 234.9 / 104.6, tt 100 °C sample 1 275.4 / 134.4, slow 100 °C sample 1 319.8 / 128.0,
sample 2 222.8 / 98.6 CPU s (cpu_s; sim_ns 28.55 / 25.35, 33.15 / 28.56, 40.35 / 34.36, 28.95 /
26.96): after / before 0.44 over the four (0.44 to 0.49 each). At that ratio the rows' 30 runs,
346 and 379 CPU minutes in the clean-clone rehearsals of commits a4c17fe and 0e37317, would take
about 153 to 168 CPU minutes in CI, over the 150 it is to take: docs/attempts/ci_budget-4.md.

## The trim range (cells/trim_dac.sch: signed 7 bits, −64..+63)

The review of 2026-12-20 (schematic, the offset bench with the kit's mismatch) fitted the
clocked untrimmed offsets of the CI runs (the worst of three positions a run) with σ ≈ 11 to
12.5 mV (14.7 mV on the draws of commit a0ab753; 9.0 mV rms over six per-position figures of two
tt samples). The 6-bit trim's +31 codes reached +24.5 mV on E_e (0.79 mV a code, clocked) to
+38 mV elsewhere: 2.2 to 3.4 σ, so that about 7 % of lanes would have a slicer at a rail. What is
asked: at least ±4 σ (50 mV at σ = 12.5 mV) at the smallest clocked step of any position, at tt
and at slow, with the residual after trim (offset_trimmed, offset_trimmed_slow: at most 6 mV)
kept.

What sets the range: the number of codes times the smallest CLOCKED step. A code's current moves
the threshold by I × RE only while the latch tracks; with the 5 GHz clock running a code moves
the decision by about 0.6 of its track-mode step, and by different amounts at different
positions (E_e's smallest, S's largest, in every run so far). The DAC now has a seventh bit and
sinks of 9/8 of the reference unit (two sinks, 13.4 uA, a code; the cell's comment gives the
choice's figures).

Clocked steps (mV a code) from the bench's per-position lines (`# pair 0 ...: code/residual/
untrimmed/trim step`), and the range they give (+63 / −64 codes), schematic, 2026-12-20:

| run | D_e | E_e | S | smallest | range at the smallest step | in σ of 12.5 mV | residual_mv |
|---|---|---|---|---|---|---|---|
| tt 0 °C, sample 1 | 1.326 | 1.196 | 1.544 | 1.196 (E_e) | +75.3 / −76.5 mV | 6.0 | 2.339 |
| tt 0 °C, sample 2 | 1.204 | 0.925 | 1.291 | 0.925 (E_e) | +58.3 / −59.2 mV | 4.7 | 1.825 |
| slow 0 °C, sample 1 | 1.388 | 1.227 | 1.565 | 1.227 (E_e) | +77.3 / −78.5 mV | 6.2 | 3.348 |
| slow 0 °C, sample 2 | 1.295 | 0.975 | 1.371 | 0.975 (E_e) | +61.4 / −62.4 mV | 4.9 | 2.187 |
| slow 100 °C, sample 1 | 1.394 | 1.296 | 1.522 | 1.296 (E_e) | +81.6 / −82.9 mV | 6.5 | 3.989 |

Commands: `signoff sim signoff/crestrx.toml offset --corner tt --samples 2 -j 1 --at temp=0` and
`signoff sim signoff/crestrx.toml offset --corner slow --samples 2 -j 1` (its 0 °C runs and its
first 100 °C run; the second 100 °C run was stopped unfinished). Every run: search_at_rail 0, mon_disagree 0, decision_mismatch 0;
band_mv 4.43 / 5.91 (tt), 5.89 / 5.93 / 5.75 (slow); 777 to 905 CPU s a run. Track mode for comparison (`tools/rundeck.sh
benches/blocks/trim_lsb.sp C`): 2.01 mV a code at tt, 2.07 at slow (10 of 14 codes; the other
four had no operating point there), 1.94 at fast.

Each per-position step comes from one ramp 12 codes away, so the latch's memory band (`band_mv`,
4.4 to 5.9 mV at tt in these runs) enters it by up to band / 12 ≈ 0.4 mV a code: the spread
between positions and samples is partly that. The review's smallest step (E_e 0.79 mV) on this
DAC (× 9/8) would give +56 / −57 mV. In these five runs the smallest step of any position is
0.925 mV (E_e, tt sample 2): +58.3 / −59.2 mV, 4.7 σ at σ = 12.5 mV; at slow 0.975 mV, 4.9 σ.
The largest step is S's, 1.29 to 1.57 mV (1.30 at most in the review): the residual after trim
stays 1.8 to 4.0 mV (at most 6; 3.99 mV at slow 100 °C, against 4.02 worst in the CI rehearsal of
commit 823df1a on the 6-bit DAC).

Per position, from the 30 runs of the clean-clone CI rehearsal of commit a4c17fe (2026-12-21
10:59 to 12:27 UTC, `.ci/run`, schematic with the kit's mismatch, 10 samples a row's corner and
temperature; `python3 tools/trim_range.py build/signoff/crestrx`): the clocked untrimmed offset
(extrapolated to code 0 with each run's own clocked step), its σ over the samples, and the range
that the smallest clocked step of the position gives (+63 / −64 codes):

| corner, temp | position | samples | mean mV | sigma mV | worst mV | step min / max mV | range at the smallest step mV | range / sigma |
|---|---|---|---|---|---|---|---|---|
| slow | D_e | 10 | +1.32 | 11.57 | 20.59 | 1.141 / 1.475 | +71.9 / -73.0 | 6.2 |
| slow | E_e | 10 | -1.30 | 10.82 | 18.02 | 0.967 / 1.380 | +60.9 / -61.9 | 5.6 |
| slow | S | 10 | -1.94 | 10.87 | 26.16 | 1.340 / 1.600 | +84.4 / -85.8 | 7.8 |
| slow | all three | 30 | -0.64 | 10.80 | 26.16 | 0.967 / 1.600 | +60.9 / -61.9 | 5.6 |
| tt_temp_0 | D_e | 10 | +0.56 | 8.31 | 14.69 | 0.979 / 1.273 | +61.7 / -62.7 | 7.4 |
| tt_temp_0 | E_e | 10 | -0.86 | 7.87 | 12.23 | 0.861 / 1.219 | +54.2 / -55.1 | 6.9 |
| tt_temp_0 | S | 10 | -1.76 | 8.02 | 20.35 | 1.303 / 1.707 | +82.1 / -83.4 | 10.2 |
| tt_temp_0 | all three | 30 | -0.68 | 7.85 | 20.35 | 0.861 / 1.707 | +54.2 / -55.1 | 6.9 |
| tt_temp_100 | D_e | 10 | +1.32 | 11.36 | 20.10 | 1.052 / 1.372 | +66.3 / -67.3 | 5.8 |
| tt_temp_100 | E_e | 10 | -1.62 | 10.90 | 18.78 | 0.889 / 1.372 | +56.0 / -56.9 | 5.1 |
| tt_temp_100 | S | 10 | -2.46 | 11.06 | 27.52 | 1.296 / 1.652 | +81.6 / -82.9 | 7.4 |
| tt_temp_100 | all three | 30 | -0.92 | 10.84 | 27.52 | 0.889 / 1.652 | +56.0 / -56.9 | 5.2 |

The smallest step of any position is E_e's, 0.861 mV a code (tt 0 °C): +54.2 / −55.1 mV. The
range in σ of the chip's spread (all three positions together) is 6.9 at tt 0 °C, 5.2 at tt
100 °C and 5.6 at slow 100 °C: at least ±4 σ at every corner and temperature the rows run. No
search ended at a rail (search_at_rail 0 in every run). These σ (7.9 to 10.8 mV) are below the
review's 11 to 12.5 mV, which were fitted to the worst of three positions a run.

The model takes the clocked step (model/blocks.py, TRIM_CLOCKED_PER_TRACK: the offset bench's
mean clocked step over trim_lsb's track-mode step, 1.248 / 2.010 at tt), one step for all
positions: 1.307 mV a code in tests/cases/model_params_tt.json (`make model-params`,
2026-12-20, 10 min 25 s wall).

## In the lane (spice/crestrx_lane.sp)
xcre/xcro (cm_replica, ib33/ib34 and ib35/ib36, fed tap1/tap2 and pd_tap2) drive the cm pins of
half e's and half o's lat_in1 (in dfe_half); the spare's lat_in takes summer e's replica (cme)
whichever summer it listens to: both replicas carry the same codes, so their outputs differ by the
mismatch only (2 to 4 mV above), which moves a slicer's offset by much less than that (the offset
bench's fixed-cm figures). xmon0..xmon4 (mon) read the first-latch outputs of D_e, D_o, E_e, E_o
and S; mon0..mon4 follow ck312 in the port list; the monitors take ckb, demux8's buffered mci /
mcq / mck, ck125m (their own cml2cmos_l) and ckl. The lane parses with them (ngspice, every
subcircuit expanded); the lane bench's run has one step of the rotation, with cal0 high while S
holds D_e's place (benches/lane/lane.py, ROTATION).

## Not done
- The logic's own search on mon's samples on transistors (too long to simulate: the bench's
  search reads the decisions and checks mon at the code found), and the bench's mon-fed design
  option run on transistors.
- The latch's memory band itself: band_mv 1.34 to 4.80 mV at tt and 1.52 to 8.54 mV at slow in
  the 30 runs of the rehearsal of commit a4c17fe (with slicer_e's dummy L2; 5.05 to 7.96 mV before
  it), every position sticky at slow (S down to −7.8 mV; signoff/pending: slicer_memory); its cost
  on SS-LMS is shown on the model for E_e's −2.75 mV at tt only. Exact neutralisation in cml_latch (QN1/QN2 at Nx = 1) gave 6.3 mV of
  hysteresis in operation (docs/notes/calibration-clocked-kick.md).
- The model's trim step is one clocked step for all five positions, derived from its track-mode
  trim bench with the offset bench's ratio (the trim range, above); the per-position spread
  (E_e's step the smallest) is not modelled.
- D_o and E_o in the CI run (budget); a cm selector for the spare when it listens to summer o.
