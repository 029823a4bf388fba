#!/usr/bin/env python3
"""The offset bench: the slicers' offset before and after the trim, CLOCKED: the 5 GHz clock runs
through clk_buf during the auto-zero and during the operating measurement, and the figure is the
clocked decision threshold at the code the search found (transistors, schematic, fixed-seed
mismatch, at the summer common mode of each tap code).

Run by signoff as a command bench (`signoff sim signoff/crestrx.toml offset --samples N`): one run
is one mismatch sample at one corner and temperature. One ngspice deck around $SIGNOFF_HEADER (the
kit's models with their mismatch sections, .temp, vdd and vcc, the sample's seed) and
$SIGNOFF_NETLIST (the leaf cells), with the lane's own levels (spice/slicers.sp, which includes
spice/dfe_half.sp). One operating point, then ONE transient (largest step TMAX: 5 ps at tt 0 C, 6 ps
at tt 100 C and slow 100 C, 4 ps elsewhere, tmax_at; KLU, Gear: GEAR), so the sample keeps its
mismatch; the searches and the ramps run in the control loop,
which changes codes, cal and the summer input as the transient runs. The loop runs beside the
uninterrupted transient in ngspice's shared library (PAUSE_FREE, benches/offset/offset_ctl.py:
the loop's sources EXTERNAL, each read interpolated at its time between the accepted points
around it, each change a ramp of TMAX starting 2 x TMAX after the read it answers); with
CRESTRX_OFFSET_PAUSES (design runs) the same loop in the deck's control section, which changes
them by `alter` at pauses (`stop when time > t` / `resume`, control_part) and reads the first
point after each read time. A run that fails at its TMAX or under KLU (a "timestep too small", an
operating point) is run again, whole, at 2 ps under Sparse (printed, with ngspice's message;
cpu_s counts both, the loop's own Python included).
Under signoff such a run is void (its output carries an ngspice error):
docs/notes/offset-bench-trapezoidal-retries.md, docs/notes/offset-bench-resume-trapezoidal.md,
docs/notes/offset-bench-larger-step.md.

Circuit, wired as in spice/crestrx_lane.sp: dfe_half e (dfe_sum, its two tap_dac, tap_sel, the
lat_in1 of D_e and E_e, D_e's latch with its trim_dac and L2), slicer_e E_e, the spare S (slicer_s,
its two-input lat_in listening to summer e, edge1 = s_even high, edge2 = s_odd low), cm_replica e on
the cm pins; clk_buf (ib 100 uA) from a 5 GHz clock of +-0.25 V a side behind 50 ohm and 100 nF
(500 mVppd at its pins, clk_buf's 100 ohm), a smooth square (smooth_square: tanh of a sine, the
slope at its crossings a trapezoid's of 40 ps edges, no kinks; with CRESTRX_OFFSET_PULSE, design
runs only, the trapezoid of 40 ps edges, a B-source whose kinks cut the step), its cka into the
three first latches (D_e and E_e with cka swapped, as the lane), ckb into D_e's L2; D_e's output
loads: half o's tap_sel a input (sel low, as at spare_pos 0) and mon0's input stage. Each
simulated first latch's output carries the input stage of its monitor as in the lane (mon0 D_e,
mon2 E_e, mon4 S; mon_input_stage): cells/mon.sch's latch A on clk_buf's ckb (the L2's phase) and
latch B, A's load, on c2 (demux8's buffered first-divider phase mci, 2.5 GHz, a CML-L clock at
cml_cbuf's level, vcc - 1.12 V +- 0.12 V a side behind 100 ohm, timed after ckb as
benches/blocks/mon_tb.sp times it, at its mid level until its first crossing after T_EN), their
devices taken from the mon subckt of the run's netlist. mon's later stages (latches C to E, the
level shifter, the CMOS flip-flops), their clocks c4, ck125 and ckl and the logic's inverter are
not in the deck: mon's check over the short is the lane bench's. The kit's mismatch draws follow
the order of the devices in the netlist: the two kit inverters that drove ck125 and ckl stay at
their place with static inputs (draw_keepers) and mismatch_draws takes the draws of mon0's and
mon2's later stages, so that every device has the draws it had with mon in the deck (a sample is
the same chip). Tap inputs: static decisions (CML-H levels behind 250 ohm) into tap_sel a and tap
2. Summer input: the CTLE's common mode vcc - 0.2 V behind 200 ohm a side. Codes and controls: a
0/1 source times {vdd} through 1 kohm. Bias: 100 uA each (every ib, each mon input stage's
included: a current source from vdd). Half o is not simulated (S's b input and cmo at fixed
levels). Positions simulated: POS (D_e, E_e and S; all three are searched and ramped at once).

The start (solve_start, docs/notes/offset-bench-operating-point.md): a DC session with the kit's
HBT self-heating off finds the starting point in partitions (PARTS), with the clock source at its
mid level (clk_buf's inputs balanced; the source is AC-coupled, so its static level is the mid
level in any case); the bench's run (self-heating on) holds every node there by .ic, solves its own
operating point and releases them at t = 0. The clock starts at T_EN (a zero crossing of the
source waveform), cal goes high with it. Waits after a cal edge (CAL_GATES_PS, cal_waits): the
bench searches and ramps only where every cal gate is within 10 mV of its final value, per corner
and temperature; the search's first code is set at the first read after that settling
(CAL_SETTLE). The thermal nodes do not settle within the run: the first latches' input-pair
temperature difference follows the decisions (the search's, the ramps') for tens of ns. What is
left is printed: start_drift_mk, the largest change of a simulated first latch's input-pair
temperature difference from the search's fourth trial to the end of pair 0's ramps, and
start_drift_mv = that times 1.8 mV/K (VBE at a fixed current): how far the drift can move an
input-referred figure between the search and the ramps.

Decisions: the loop reads a decision as the sign of the latch output DREAD after the source's
rising crossing (at slow 89 ps after the latch's instant, near the end of its hold); every
decision it reads is checked against the waveform at that time (decision_mismatch must be 0: the
run exits non-zero otherwise), and those whose output is still under Q_RESOLVED there are counted
(unresolved_decisions). A trial (search or sign-sign) is TRIAL_N = 4 clock periods: the code is set
at a read, the decisions of the instants 0.51 and 0.71 ns later are read (the trim DAC is within
0.8 mV after 0.3 ns and 0.06 mV after 0.6 ns) and the LAST one counts; a trial whose two
decisions differ is counted (search_alternating: the code is in the latch's memory band, where
a latch that favours the opposite of its last decision alternates and the phase of the last one
decides the trial, as a single mon sample's would; a sticky latch, E_e before slicer_e's dummy
L2, holds its last decision there instead: docs/notes/error-slicer-memory.md).

Pair 0 (taps 0/0):
1. Search (cal high: each position shorted at the replica cm; the clock running): a 7-bit
   successive approximation on the decisions read in the loop, all positions at once, one trial a
   bit (offset_measure.sar_search, replayed on the loop's own reads): 1 keeps the bit. The code
   found is the largest code whose decision was 1 (-64 when none: the rail); it is set at the last
   trial's last read (FND). This is not the logic's search (rtl/crestrx_search.sv: a majority of 2
   mon samples a word, 8 words a step, one LSB a step), which is far too long to simulate; both
   find the same flip when the decision is the sign of (offset - trim). Whether mon carries the
   shorted latch's decision to the logic is the lane bench's check (its rotation step's short).
2. Operation (cal low, the clock running, the codes found; the summer input centred for zero
   output from the cal-high reading; SETTLE_OP after cal's fall): the summer input is ramped in
   steps of RAMP_STEP (about 0.7 mV of latch input) a decision (200 ps), first down until every
   position decides 0, then up until each has decided 1 and then RAMP_OVER more steps, then down
   until each has decided 0 (the walks make the range as wide as the thresholds need: a ramp
   starts RAMP_PRE below its expected threshold and has RAMP_MAX steps, by count). Threshold =
   the mean of the latch input at the first flip on the way up and at the first on the way down,
   the latch input being the summer's output differential (dse) at the decision instant (the
   rising zero crossing of cka_p - cka_n at clk_buf's output, from the run's waveform), so the
   summer's own offset and drift do not enter; residual = -threshold (a decision is 1 when v_in +
   v_offset - v_trim > 0).
3. One ramp at the codes found + SHIFT (12 codes; - 12 for all when a code is above 51), all
   positions at once, started from each position's own clocked step (LSB_EST):
   the clocked trim step of each position, (thr(s) - thr(c)) / (s - c); the untrimmed offset is
   thr(c) EXTRAPOLATED to code 0 with that step (offset_measure.extrapolate_untrimmed), not a
   ramp at code 0. A threshold moved by the latch's memory (band_mv) or by the ramp's step
   enters the step divided by SHIFT, and the untrimmed figure times c / SHIFT (up to 5.3).
Each other pair (+31/+31): the taps step with cal high and the codes of pair 0; after TAP_SETTLE
(the cal gates' settling after cal rises, with a margin: CAL_GATES_PS, cal_waits)
the logic's own sign-sign step from pair 0's codes on the decisions (offset_measure.sign_sign:
up on 1, down on 0, until the decision reverses or a rail; SS_MAX trials, by count; a walk not
reversed is counted, signsign_open, and keeps its last code). Then cal low at pair 0's codes,
centred twice (the taps move the summer output by about 90 mV and it drifts for several ns
after the step: its thermal tail; the ramp reads the latch input at each instant, so the drift
enters only as an uneven step): the fixed-cm ramp; then, only if the sign-sign changed a code, a
ramp at its codes. The residual at this pair is that ramp's, else the fixed-cm ramp's. The
fixed-cm ramp is read by the row offset_fixed_cm alone (typical corner): at the slow corner
(FIXED_CM) cal goes low at the sign-sign's codes, centred twice in the same way, and the one
ramp there gives the residual (the fixed-cm figure is not printed).

Figures (mV at the latch input but start_drift_mk and the counts): residual_mv (worst |residual|
at the found codes over positions and pairs: rows offset_trimmed, offset_trimmed_slow),
untrimmed_mv (worst |clocked threshold at trim 0| at pair 0, extrapolated from the found codes
with the measured trim step), fixed_cm_residual_mv (worst |residual| at the other pairs with pair
0's codes), residual_dither_mv (also at the code above, residual - trim step), summer_offset_mv
(summer e's output differential at zero input, codes 0/0, mean over the last ns of pair 0's
search, cal high), replica_cm_err_mv (worst |replica cm - summer cm| at the end of each pair's
cal-high phase: at pair 1 about 3 ns after the taps' step, its tail included), trim_lsb_mv (the
clocked trim step, mean over positions), search_at_rail (positions and pairs whose code is -64 or
63), search_alternating, signsign_open, signsign_moved (the largest code change of the
sign-sign), band_mv (widest |up - down| flip difference of a ramp: the latch's memory; up above
down for a sticky latch, up below down where the latch favours the opposite of its last decision
and the decisions alternate on the way up), and for each simulated position P (de, ee, s) at
pair 0: untrimmed_P_mv (its clocked threshold at code 0, extrapolated), trim_step_P_mv (its
clocked trim step) and memory_P_mv (from the ramp at the code found: the threshold after a run
of 1s, the way down, minus the one after a run of 0s, the way up, each the mean of the flip's
input and the input of the read before it, offset_measure.ramp_memory: negative where the last
decision is favoured, positive in the band where decisions alternate), unresolved_decisions,
decision_mismatch, start_drift_mk/_mv, cpu_s (the CPU seconds of the run's child processes:
the start's ngspice, the transient's with its loop, any retry),
runtime_s (wall), sim_ns (the transient's length). A search at a rail is a figure (the residual
there); a ramp without a flip, a search or sign-sign the replay does not reproduce, a code found
that the replay does not give, a netlist without mon's input stage, a mismatch between the
loop's and the waveform's decisions, or an ngspice error (after the retry) exits non-zero.
"""
import hashlib
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "offset"))
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import offset_measure as measure  # noqa: E402
import start as lane_start  # noqa: E402  (the lane's start: the HBT library without self-heating)
import partstart  # noqa: E402  (the partitioned start of the half-e decks)
from tx import smooth_a, smooth_square  # noqa: E402,F401  (the smooth bench clock, shared with the lane)
from monclocks import cml_clock_lines, mon_latch_nodeset  # noqa: E402  (mon's c2; its latches' start)
from partstart import (flatten, hbt_paths, instance_nets, joined_lines, node_values,  # noqa: E402,F401
                       read_raw_op, source_nodes, start_ics, subckt_body, take_nodes, top_instances)

ALL = ["de", "do", "ee", "eo", "s"]           # position index i = 0..4 (the logic's order)
HALF = {"de": "e", "do": "o", "ee": "e", "eo": "o", "s": "e"}
POS = ["de", "ee", "s"]                       # simulated: D_e, E_e, the spare S on summer e
if os.environ.get("CRESTRX_OFFSET_POS"):      # while designing only ("de,ee")
    POS = [p for p in ALL if p in os.environ["CRESTRX_OFFSET_POS"].split(",")]
MON = {p: ALL.index(p) for p in ALL}          # mon index = position index (its bias ib40 + i)
PAIRS = [(0, 0), (31, 31)]    # pair 0 is searched; every other pair starts from pair 0's codes
if os.environ.get("CRESTRX_OFFSET_PAIRS"):    # while designing only ("t1:t2,...")
    PAIRS = [tuple(int(x) for x in p.split(":")) for p in os.environ["CRESTRX_OFFSET_PAIRS"].split(",")]
G_NOM = 0.42           # the summer's gain (tt), only to centre its output and size the ramp step
# the transient's largest step, solver and integration: tmax_at (5 ps at tt 0 C, 6 ps at tt
# 100 C and slow 100 C, 4 ps elsewhere), KLU and Gear, on the smooth 5 GHz source. At 2 ps (17.5 CPU s a
# simulated ns at slow against 41 at 1 ps under Sparse, a 3 ns cost run; 1 ps gave the same
# figures) the monitors' capture made a run 1.4 times as long; at 4 ps two tt 0 C samples
# (2026-12-20) found the same codes and decisions as at 2 ps, their residuals within 0.37 mV (half
# a ramp step). Larger steps failed: with mon's capture chain in the deck an 8 ps cap on the PULSE
# clocks ("timestep too small"), 7 and 8 ps on the smooth clocks, and 6 ps in 3 of the rows' 30
# runs of the clean-clone run of commit a566538, at mon4's level-shifter HBT xq2n
# (docs/notes/offset-bench-trapezoidal-retries.md, offset-bench-cost.md); without it (mon's input
# stage only, 2026-12-22, docs/notes/offset-bench-larger-step.md) 6 ps at tt 0 C samples 1 and 2
# at 0.47 ns, at mon4's input stage (xmi4.xqbc2), with the pausing loop and beside one
# transient; 5 ps, pausing, at slow 100 C sample 2 at 4.95 ns (tap_sel's xhe.xts.xq1). Beside one
# transient every one of the rows' 10 samples at tt 100 C and at slow 100 C ran through at 6 ps
# (slow samples 1 and 2: the same codes as at 4 ps, figures within 0.05 mV but band_mv 0.2 mV),
# and at tt 0 C at 5 ps.
# Gear, not the trapezoidal rule: on this tree's cells the trapezoidal rule failed to resume from
# the bench's pauses (every tt 0 C run at 4 ps, at its first read after 4.95 ns; a resume there
# failed at 7 of 11 pause times tried between 4.86 and 5.10 ns); Gear resumed where it had failed,
# and on the cells before (commit 5b34b80) gave tt 0 C samples 1 and 2 the same codes, their
# residuals within 0.33 mV and memories within 0.7 mV (one ramp step) of the trapezoidal run's
# (docs/notes/offset-bench-resume-trapezoidal.md). A run that fails is run again, whole, at
# TMAX_RETRY under Sparse (under signoff it is void: its output carries ngspice's error). The
# variables are for design runs only.
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
TEMP = float(os.environ.get("SIGNOFF_TEMP", {"slow": 100, "fast": 0}.get(CORNER, 27)))
TMAX_AT = {("tt", 0): 5e-12, ("tt", 100): 6e-12, ("slow", 100): 6e-12}   # the largest step where
#                        every one of the rows' 10 samples ran through at it (the loop beside one
#                        transient, 2026-12-22, signoff sim --samples 10; at tt 0 C 6 ps stopped
#                        samples 1 and 2 at 0.47 ns: docs/notes/offset-bench-larger-step.md)
TMAX_DEFAULT = 4e-12   # at any other corner and temperature


def tmax_at(corner, temp):
    """The largest step at a corner and temperature: TMAX_AT's within 0.5 C, else TMAX_DEFAULT."""
    for (c, t), v in TMAX_AT.items():
        if c == corner and abs(t - float(temp)) <= 0.5:
            return v
    return TMAX_DEFAULT


TMAX = float(os.environ["CRESTRX_OFFSET_TMAX"]) if os.environ.get("CRESTRX_OFFSET_TMAX") else tmax_at(CORNER, TEMP)
TMAX_RETRY = 2e-12
GEAR = not os.environ.get("CRESTRX_OFFSET_TRAP")   # `.option method=gear` (design runs: the trapezoidal rule)
KLU = not os.environ.get("CRESTRX_OFFSET_SPARSE")    # `.option klu` in the run (not in the start)
T_CK = 200e-12         # the 5 GHz period; the source's rising zero crossings at T_R0 + k T_CK
T_R0 = 50e-12
EDGE = 40e-12          # the bench clocks' edges (0 to 100 % of a trapezoid): their slope at the
#                        crossings, 2 / EDGE of the full swing (smooth_square)
SMOOTH = not os.environ.get("CRESTRX_OFFSET_PULSE")   # the 5 GHz source a smooth square
#                        (smooth_square) unless set (design runs: the trapezoid of 40 ps edges)
# ---- the waits after the cal edges: the cal gates' settling ----
# The bench searches (cal high) and ramps (cal low) only where every cal gate of lat_in1 (D_e,
# E_e) and lat_in (S) is within 10 mV of its final value. CAL_GATES_PS: the slowest gate's
# settling after each cal edge, ps, at the bench's corners and temperatures (python3
# benches/blocks/calgates.py --cell lat_in1|lat_in --corner C, schematic, 2026-12-20; tt at
# 0 and 100 C, where the rows' mismatch samples run: the same decks and calgates.analyse with
# only tools/rundeck.sh's tt header's .temp changed, 2026-12-20, schematic; lat_in there: rise
# 894 / 816, fall 1050 / 1033 ps at 0 / 100 C):
#   corner, temp C: (after cal rises, gate; after cal falls, gate)
CAL_GATES_PS = {
    ("tt", 0): (1890, "lat_in1 sc", 1204, "lat_in1 sa"),
    ("tt", 27): (1865, "lat_in1 sc", 1001, "lat_in1 sa"),
    ("tt", 100): (1878, "lat_in1 sa", 1110, "lat_in1 sa"),
    ("slow", 100): (2779, "lat_in1 sa", 1494, "lat_in sa/sb"),
    ("fast", 0): (1281, "lat_in1 sc", 788, "lat_in1 sa"),
}
CAL_MARGIN = 0.15e-9   # added to each settling figure (then up to the next 50 ps)


def cal_waits(corner, temp):
    """(wait after cal rises, wait after cal falls), s, at a corner and temperature: the slowest
    cal gate's settling (CAL_GATES_PS) plus CAL_MARGIN, up to the next 50 ps. At a temperature
    between two of the corner's table entries the larger of the two; outside them, or at a corner
    not in the table, it raises (a wait not backed by a settling figure is not guessed)."""
    temps = sorted(t for c, t in CAL_GATES_PS if c == corner)
    if not temps:
        raise ValueError(f"cal_waits: no cal gate settling figures at corner {corner!r}")
    temp = float(temp)
    if not temps[0] - 0.5 <= temp <= temps[-1] + 0.5:
        raise ValueError(f"cal_waits: {temp:g} C is outside the figures at {corner} ({temps} C)")
    near = [t for t in temps if abs(t - temp) <= 0.5]
    if not near:
        near = [max(t for t in temps if t < temp), min(t for t in temps if t > temp)]
    rise = max(CAL_GATES_PS[(corner, t)][0] for t in near) * 1e-12
    fall = max(CAL_GATES_PS[(corner, t)][2] for t in near) * 1e-12
    up = lambda x: np.ceil(round((x + CAL_MARGIN) / 50e-12, 6)) * 50e-12
    return float(up(rise)), float(up(fall))


T_EN = 0.25e-9         # the clock starts (a rising zero crossing of the source: no step) with cal
CAL_RISE, CAL_FALL = cal_waits(CORNER, TEMP)   # after cal rises / falls: tt 0 C 2.05 / 1.4 ns,
#                        tt 27 C 2.05 / 1.2, tt 100 C 2.05 / 1.3, slow 100 C 2.95 / 1.65, fast 0 C
#                        1.45 / 0.95
CAL_SETTLE = CAL_RISE  # from the clock's start and cal high to trial 0's code (TRD0 = 2.35 ns at
#                        tt, 3.35 at slow, 1.75 at fast): the cal gates' settling, no more. It was
#                        4.0 ns (TRD0 4.35 ns) for the thermal nodes, which do not settle in that
#                        time in any case: their input-pair temperature difference follows the
#                        decisions (the search's, the ramps') for tens of ns. What the cut can add:
#                        on the bench of commit d848d0e (tt 0 C and slow 100 C samples 1 and 2,
#                        2026-12-21) that difference moved by at most 104 mK (0.19 mV at 1.8 mV/K)
#                        at any first latch over the 2.0 ns (tt) and 1.0 ns (slow) cut, against
#                        354 to 553 mK (start_drift_mk) from the search's fourth trial to the end
#                        of pair 0's ramps; start_drift_mv stays printed
if CAL_SETTLE < CAL_RISE:
    raise ValueError(f"CAL_SETTLE {CAL_SETTLE:g} s is below the cal gates' settling {CAL_RISE:g} s")
TRIM_BITS = 7          # the trim code: signed, TRIM_LO .. TRIM_HI (cells/trim_dac.sch)
TRIM_LO, TRIM_HI = -(1 << (TRIM_BITS - 1)), (1 << (TRIM_BITS - 1)) - 1
SAR_BITS = TRIM_BITS
TRIAL_N = 4            # clock periods a search or sign-sign trial: the code set at a read, its
#                        decisions read 3 and 4 periods later (instants 0.51 / 0.71 ns after the
#                        code: the trim DAC within 0.8 mV after 0.3 ns, 0.06 mV after 0.6 ns,
#                        docs/notes/offset-bench-cost.md); the LAST decides
SS_MAX = 4             # sign-sign trials at most (by count); a walk not reversed is counted
TAP_SETTLE = CAL_RISE   # after the taps' step (cal high with it), before the sign-sign's first
#                        trial (its code, pair 0's, set at the first read after it; its decisions
#                        0.51 and 0.71 ns later): every cal gate settled (CAL_GATES_PS); it was
#                        3.6 ns (lat_in1's late short then, 3.0 ns, plus 0.6 ns)
SHIFT = 12             # the clocked trim step: a ramp at the codes found + SHIFT (- SHIFT above
#                        TRIM_HI - SHIFT); 12 codes keep the ramps' 0.7 mV steps to about 0.06 mV a code
# the fixed-cm ramp (pair 0's codes at the other pairs) is read by the row offset_fixed_cm alone,
# at the typical corner: at the slow corner (SIGNOFF_CORNER slow) each other pair has one ramp, at
# the sign-sign's codes (its residual); CRESTRX_OFFSET_FIXED_CM=1 or 0 sets it (design runs only)
FIXED_CM = (os.environ.get("CRESTRX_OFFSET_FIXED_CM", "") == "1" if os.environ.get("CRESTRX_OFFSET_FIXED_CM")
            else os.environ.get("SIGNOFF_CORNER", "tt") != "slow")
SETTLE_OP = CAL_FALL   # after cal low (lat_in back on the summer), before a second centring and
#                        before pair 0's first ramp: every cal gate settled
#                        (CAL_GATES_PS); it was 1.2 ns at every corner, below lat_in1 sa's 1353 and
#                        lat_in sa/sb's 1494 ps at slow 100 C and lat_in1 sa's 1204 ps at tt 0 C
SETTLE_FINE = 0.2e-9   # after the second centring, and after a trim step before a ramp. The
#                        ramp's first read is the first after that (0.4 ns after the step), its
#                        first decision in the walk down (phase 0), so its first step up is
#                        decided 0.5 ns after a trim step, where the trim DAC is within about
#                        0.14 mV (0.8 mV after 0.3 ns, 0.06 after 0.6: docs/notes/
#                        offset-bench-cost.md; an exponential between them), within 0.03 mV at
#                        the second. What the cut from 0.5 ns can add: up to 0.14 mV to a
#                        threshold that lies within one ramp step above the ramp's start (RAMP_PRE
#                        below its estimate), nothing measurable to the others
RAMP_STEP = 0.7e-3     # latch input a decision (V), through G_NOM
RAMP_PRE = 2.0e-3      # a ramp starts this far below its estimated threshold (V, latch input)
RAMP_OVER = 1          # steps up after the last position's first 1
RAMP_MAX = 60          # steps a ramp at most (by count): a ramp without both flips fails
LSB_EST = {"de": 0.97e-3, "ee": 0.86e-3, "s": 1.29e-3, "do": 0.97e-3, "eo": 0.86e-3}
#                        the clocked trim step of each position (V a code), only to start the
#                        later ramps near their thresholds: each position's smallest measured step
#                        (D_e 0.979, E_e 0.861, S 1.296 mV a code in the 30 runs of the clean-clone
#                        rehearsal of commit a4c17fe, 2026-12-21, schematic with mismatch: the 7-bit
#                        trim, docs/calibration.md; D_o and E_o taken as D_e and E_e), so that the
#                        ramp at the codes + SHIFT starts about RAMP_PRE below its lowest threshold.
#                        A position whose step is below its figure is found all the same: a ramp's
#                        first phase walks down until every position decides 0. It was one 0.78
#                        mV for all, which started that ramp up to 6 mV (9 steps) below S's
#                        threshold; the track-mode 0.63 before that
#                        (docs/notes/offset-bench-cost.md)
DREAD = 100e-12        # the loop reads a decision this long after the source's rising crossing
Q_RESOLVED = 10e-3     # a decision whose latch output is below this at the read has not resolved
#                        by the end of its hold (counted: unresolved; at slow the read falls
#                        89 ps after the instant, 11 ps before the end of the hold)
VBE_TC = 1.8e-3        # V/K, for start_drift_mv
COST_NS = float(os.environ.get("CRESTRX_OFFSET_COST_NS", "0"))   # while designing only: a cost run
PAUSE_FREE = not (os.environ.get("CRESTRX_OFFSET_PAUSES") or COST_NS)   # the loop beside one
#                        uninterrupted transient (benches/offset/offset_ctl.py, ngspice's shared
#                        library); with CRESTRX_OFFSET_PAUSES (design runs, and cost runs) the
#                        loop in the deck's control section, pausing the transient (control_part)
# the schedule (by count): the first read after the clock starts, where trial 0's code is set
TRD0 = T_R0 + DREAD + T_CK * (int((T_EN + CAL_SETTLE - T_R0 - DREAD) / T_CK - 1e-6) + 1)

def bits(v, n=6):
    u = v & ((1 << n) - 1)
    return [(u >> k) & 1 for k in range(n)]


def code_src(name, value, n=6):
    """A 0/1 source times {vdd}, through 1 kohm into NAMEk (k = 0..n-1)."""
    out = []
    for k, b in enumerate(bits(value, n)):
        out += [f"Vb_{name}{k} b_{name}{k} 0 {b}", f"Eb_{name}{k} x_{name}{k} 0 b_{name}{k} 0 {{vdd}}",
                f"Rb_{name}{k} x_{name}{k} {name}{k} 1k"]
    return out


LATCH = {"de": "xhe.xd.xl1", "ee": "xee.xl1", "s": "xsp.xl1"}    # each first latch (input pair xq1/xq2)

# ---- mon's input stage: each first latch's load where mon was ----
# The first latch's output in the lane drives mon's latch A (cells/mon.sch: the data pair XQAD1/2
# on in_p/in_n, its hold pair, its clock pair on ckb, its tail XMTA from the bias diode XMD, its
# loads XRA1/2 and the input wires Cwin1/2), whose outputs n1 drive latch B's data pair. The bench
# keeps exactly those devices, taken from the mon subckt of the run's own netlist
# ($SIGNOFF_NETLIST, so as cells/mon.sch is netlisted): latch A clocked by ckb and latch B (its
# data pair A's load) by c2, as in the lane (an even monitor: c2 is demux8's buffered mci, 2.5
# GHz; its source as benches/blocks/mon_tb.sp times it after a ckb edge, C2_REF). B with c2 held
# static (B holding or transparent) left one of its emitter nodes (be or bh) without a path, and
# the 6 ps run stopped at once ("timestep too small" at xmi4.xqbc2, tt 0 C samples 1 and 2,
# 2026-12-22). B's outputs n2 and mon's later stages (latches C to E, the level shifter, the CMOS
# flip-flops) and their clocks c4, ck125, ckl are left out: they load only B. mon's check over
# the short is the lane bench's.
MON_IN_A = ("XMD", "XRA1", "XRA2", "XQAD1", "XQAD2", "XQAL1", "XQAL2", "XQAC1", "XQAC2", "XMTA",
            "Cwin1", "Cwin2")
MON_IN_B = ("XRB1", "XRB2", "XQBD1", "XQBD2", "XQBL1", "XQBL2", "XQBC1", "XQBC2", "XMTB")
MON_IN_PORTS = ("in_p", "in_n", "ck_p", "ck_n", "c2_p", "c2_n", "ib", "vcc", "vss")
MON_IN_NODES = ("n1_p", "n1_n", "ae", "ah", "at", "n2_p", "n2_n", "be", "bh", "bt")   # its own
D_BUF = 10e-12         # the 5 GHz source's rising crossing to clk_buf's outputs' (at slow 11 ps)
C2_REF = T_R0 + T_CK + D_BUF   # mon_tb's t = 0 for c2 (a ckb rising edge): the phase the bench's
#                        mon clocks had (their reference then an odd number of periods after T_R0)


def draw_keepers():
    """The two kit inverters that drove mon's ck125 and ckl when the capture chain was in the
    deck (xdrk, xdrl), kept at their place in the netlist with their inputs static (ck125 high, ckl
    low, behind the same 100 ohm) and their outputs unloaded: the kit's mismatch draws follow the
    order in which the netlist instantiates its devices (a gauss() a parameter, in turn), and
    every device after them (clk_buf, the half, the slicers, the replica, tap_sel, mon0's input
    stage) keeps the draws it had, so that a sample is the same chip as on the bench with mon's
    capture chain. The draws of mon0's and mon2's later stages and output inverters, which came
    before mon2's and mon4's input stages, are taken by mismatch_draws."""
    return ["Vck125 ck125s 0 {vdd}", "Rck125 ck125s ck125a 100", "xdrk ck125 ck125a vdd vss sg13g2_inv_1",
            "Vckl ckls 0 0", "Rckl ckls ckla 100", "xdrl ckl ckla vdd vss sg13g2_inv_1"]


MON_REST_DRAWS = 1135  # the kit's mismatch draws (gauss() calls) of one mon's devices after latch
#                        B (XRC1 on) and of its output inverter (sg13g2_inv_1) on this tree's
#                        cells, counted 2026-12-22 from ngspice's expanded listing (`listing e`)
#                        of the bench's deck with a probe of one agauss() a resistor after xmi0:
#                        mon2's first draw came 1135 + 96 (mon's latches A and B) after mon0's
#                        latch B; with it every device of xmi2 and xmi4 has the values it had as
#                        xmon2 / xmon4 (docs/notes/offset-bench-mon-input-stage.md). A change of mon.sch or
#                        of the kit's mismatch models changes the count: the samples are then
#                        other chips, as with any change of the cells.


def mismatch_draws_subckt(n=MON_REST_DRAWS, per=100):
    """A subckt that takes n of the kit's mismatch draws and does nothing: resistors of 1 Gohm
    from its one port to ground (the deck ties it to vss, a source), each value 1e9 + 0 x (a sum
    of up to `per` agauss() terms), evaluated once as the netlist is expanded."""
    if n < 0:
        raise ValueError(f"mismatch_draws: {n} draws")
    L = [".subckt mismatch_draws a"]
    k = 0
    while n > 0:
        m = min(per, n)
        L.append(f"rd{k} a 0 {{1e9+0*(" + "+".join(["agauss(0,1,1)"] * m) + ")}")
        n -= m
        k += 1
    return L + [".ends mismatch_draws"]


def netlist_text(path, seen=None):
    """A netlist's text with the files it .includes (recursively, relative to each file's
    folder) in their places: signoff's netlist holds the cells' subckts, a test's may include
    them."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return ""
    seen.add(path.resolve())
    out = []
    for line in path.read_text(errors="replace").splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".include":
            inc = Path(tok[1].strip("'\""))
            out.append(netlist_text(inc if inc.is_absolute() else path.parent / inc, seen))
        else:
            out.append(line)
    return "\n".join(out)


def mon_input_stage(text):
    """The subckt mon_in (ports MON_IN_PORTS): the devices MON_IN_A + MON_IN_B of the subckt mon
    in a netlist's text, each as the netlist has it. Raises ValueError when mon or one of those
    ports is missing, a device is missing or repeated, or a kept device touches a net outside
    mon_in's ports and own nodes (a device of mon's later stages renamed into it)."""
    lines = joined_lines(text.splitlines())
    body, ports, inside = [], None, False
    for line in lines:
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == "mon":
            ports, inside = [t.lower() for t in tok[2:]], True
        elif inside and tok[0].lower().startswith(".ends"):
            break
        elif inside and not tok[0].startswith("*"):
            body.append(line)
    if ports is None:
        raise ValueError("mon_input_stage: no subckt mon in the netlist")
    missing = [p for p in MON_IN_PORTS if p not in ports]
    if missing:
        raise ValueError(f"mon_input_stage: mon has no port {missing}")
    want = {d.lower(): d for d in MON_IN_A + MON_IN_B}
    kept, seen = [], {}
    allowed = set(MON_IN_PORTS) | set(MON_IN_NODES)
    for line in body:
        tok = line.split()
        name = tok[0].lower()
        if name not in want:
            continue
        seen[name] = seen.get(name, 0) + 1
        if name[0] == "x":
            nodes = [t for t in tok[1:] if "=" not in t][:-1]
        elif name[0] == "c":
            nodes = tok[1:3]
        else:
            raise ValueError(f"mon_input_stage: {tok[0]} is neither an instance nor a capacitor")
        outside = [n for n in nodes if n.lower() not in allowed]
        if outside:
            raise ValueError(f"mon_input_stage: {tok[0]} touches {outside}, outside mon's input stage")
        kept.append(line)
    bad = sorted(d for d in want if seen.get(d, 0) != 1)
    if bad:
        raise ValueError(f"mon_input_stage: devices {bad} not found once each in mon")
    return ([f".subckt mon_in {' '.join(MON_IN_PORTS)}",
             "* mon's latch A and latch B (cells/mon.sch), from the run's netlist: benches/offset/offset.py"]
            + kept + [".ends mon_in"])


def netlist_part():
    L = ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Vvss vss 0 0"]
    # 5 GHz clock, +-0.25 V a side times v(cken) (0: the mid level, 1: running), behind 50 ohm
    # and 100 nF into clk_buf: smooth_square (SMOOTH), the slope at its crossings a trapezoid's of
    # 40 ps edges, no kinks; with CRESTRX_OFFSET_PULSE (design runs only) the trapezoid of 40 ps
    # edges (rising zero crossings at T_R0 + k T_CK), whose kinks cut the step
    if SMOOTH:
        wave = smooth_square(T_R0, T_CK)
    else:
        ph = f"(time/{T_CK:g} - floor(time/{T_CK:g}))"
        wave = f"min(1, max(-1, 2.5*(1 - 4*abs({ph} - 0.5))))"
    L += ["Vcken cken 0 0",
          f"Bckp ckp_s 0 V = 0.25*v(cken)*{wave}", f"Bckn ckn_s 0 V = -0.25*v(cken)*{wave}",
          "Rckp ckp_s ckp_r 50", "Rckn ckn_s ckn_r 50", "Cckp ckp_r ck_p 100n", "Cckn ckn_r ck_n 100n"]
    # mon's latch B (latch A's load, mon_input_stage) on c2 as in the lane (2.5 GHz, demux8's
    # buffered first-divider phase, timed after ckb as benches/blocks/mon_tb.sp times it), at its
    # mid level until its first crossing after T_EN, as the 5 GHz clock is until T_EN (with
    # CRESTRX_OFFSET_PULSE a PULSE from t = 0)
    L += cml_clock_lines("c2", C2_REF, smooth=SMOOTH, start=T_EN if SMOOTH else None)
    L += draw_keepers()
    L += code_src("t1_", PAIRS[0][0]) + code_src("t2_", PAIRS[0][1])
    for p in ALL:
        L += code_src(f"tr{p}", 0, TRIM_BITS) if p in POS else []
    L += ["Vb_cal b_cal 0 0", "Eb_cal x_cal 0 b_cal 0 {vdd}"] + [f"Rcal{i} x_cal cal{i} 1k" for i in (0, 2, 4)]
    L += ["Vine vine 0 0",
          "Biep iep0 0 V = {vcc-0.2} + 0.5*v(vine)", "Bien ien0 0 V = {vcc-0.2} - 0.5*v(vine)",
          "Riep iep0 ine_p 200", "Rien ien0 ine_n 200"]
    for t in ("f", "t2"):
        L += [f"R{t}ep vcc {t}e_p 250", f"V{t}en {t}enx 0 {{vcc-0.25}}", f"R{t}en {t}enx {t}e_n 250"]
    L += ["Rsodd 0 sodd 1k", "Rseven vdd seven 1k", "Rselx 0 selx 1k", "Rpdt2 0 pdt2 1k", "Rpd 0 pdl 1k"]
    for k in [1, 3, 5, 7, 8, 11, 12, 15, 17, 18, 19, 21, 23, 24, 33, 34] + [40 + MON[p] for p in POS]:
        L.append(f"Iib{k} vdd ib{k} 100u")
    t1 = " ".join(f"t1_{k}" for k in range(6))
    t2 = " ".join(f"t2_{k}" for k in range(6))
    z6 = " ".join(["vss"] * 6)
    tr = {p: (" ".join(f"tr{p}{k}" for k in range(TRIM_BITS)) if p in POS else " ".join(["vss"] * TRIM_BITS))
          for p in ALL}
    L += [
        "xckb ck_p ck_n cka_p cka_n ckb_p ckb_n ib24 vcc vss clk_buf",
        # half e as in spice/crestrx_lane.sp: D_e samples on the rising edge (cka swapped)
        "xhe ine_p ine_n t2e_p t2e_n se_p se_n fe_p fe_n qs_p qs_n selx",
        f"+ cka_n cka_p ckb_p ckb_n qde_p qde_n q2de_p q2de_n cme cal0 cal2 lee_p lee_n",
        f"+ {t1} {t2} pdt2 {tr['de']} pdl ib1 ib3 ib5 ib7 ib11 ib12 ib19 vcc vdd vss dfe_half",
        f"xee lee_p lee_n cka_n cka_p qee_p qee_n {tr['ee']} {z6} pdl ib15 ib21 vcc vdd vss slicer_e",
        "xsp se_p se_n so_p so_n cme sodd cal4 cka_p cka_n seven sodd qs_p qs_n q2s_p q2s_n",
        f"+ {tr['s']} {z6} pdl ib17 ib18 ib23 vcc vdd vss slicer_s",
        f"xre {t1} {t2} pdt2 cme ib33 ib34 vcc vdd vss cm_replica",
        # D_e's next stages in the lane: half o's tap_sel a input (sel low) and mon0's input stage
        "xlts qde_p qde_n qs_p qs_n selx t1o_p t1o_n ib8 vcc vdd vss tap_sel"]
    qn = {"de": "qde", "ee": "qee", "s": "qs"}
    # each simulated position's mon input stage (mon_input_stage: mon's latch A as in the lane, an
    # even monitor's, on ckb_p/ckb_n, with latch B, held, as its load), bias ib40 + i as mon's
    for k, p in enumerate(POS):
        i = MON[p]
        L += [f"xmi{i} {qn[p]}_p {qn[p]}_n ckb_p ckb_n c2_p c2_n ib{40 + i} vcc vss mon_in"]
        if k < len(POS) - 1:      # the draws of this mon's later stages and output inverter
            L += [f"xdraw{i} vss mismatch_draws"]
    # S's lat_in b input (summer o) and the o half's cm: the o summer's output level, fixed
    L += ["Rsop vcc so_p 1k", "Rson vcc so_n 1k", "Rcmo vcc cmo 1k"]
    # the differences the control loop reads (bench-side probes, no load on the circuit)
    L += ["Bdse dse 0 V = v(se_p)-v(se_n)", "Bdck dck 0 V = v(cka_p)-v(cka_n)"]
    L += [f"Bd{p} d{p} 0 V = v({qn[p]}_p)-v({qn[p]}_n)" for p in POS]
    L += [f"Bdt{p} dt{p} 0 V = v({LATCH[p]}.xq1.t)-v({LATCH[p]}.xq2.t)" for p in POS]
    L += ["Bcme dcme 0 V = v(cme)-0.5*(v(se_p)+v(se_n))"]
    return L


def set_code_lines(src, vec):
    """Control lines that put the signed code in vector `vec` on sources Vb_SRC0..n-1 (a trim
    code, src tr*, TRIM_BITS bits; a tap code 6)."""
    n = TRIM_BITS if src.startswith("tr") else 6
    out = [f"let uu = {vec}", "if uu lt 0", f"  let uu = uu + {1 << n}", "end"]
    for k in range(n):
        out += [f"let bb = floor(uu/{2 ** k}) - 2*floor(uu/{2 ** (k + 1)})", f"alter vb_{src}{k} dc = $&bb"]
    return out


def until(expr):
    """Pause the transient at the first point after the time `expr` (a control expression)."""
    return [f"let tnow = {expr}", "delete all", "stop when time > $&tnow", "resume",
            "let nl = length(time) - 1"]


def next_rise():
    """The next decision read (DREAD after a source rising crossing) after tnow."""
    off = T_R0 + DREAD
    return [f"let kk = floor((tnow - {off:g})/{T_CK:g}) + 1", f"let trd = {off:g} + kk*{T_CK:g}"]


def decisions_lines(n, names):
    """Wait n clock periods from the read time trd, reading each position's decision into
    NAME{p} at the last len(names) reads (the last name at the n-th)."""
    C = []
    first = n - len(names) + 1
    C += [f"let trd = trd + {first * T_CK:g}"] + until("trd")
    for k, nm in enumerate(names):
        if k:
            C += [f"let trd = trd + {T_CK:g}"] + until("trd")
        C += [f"let {nm}{p} = v(d{p})[nl] gt 0" for p in POS]
    return C


def search_lines(j):
    """The TRIM_BITS-bit successive approximation of pair j for every position at once, on the
    decisions read in the loop (TRIAL_N periods a trial, the last decision counts); the code
    found is set at the last trial's last read and echoed (FND)."""
    C = [f"let u{p} = 0" for p in POS] + [f"let trd = {TRD0:g}"]
    for k, b in enumerate(range(SAR_BITS - 1, -1, -1)):
        for p in POS:
            C += [f"let x{p} = u{p} + {1 << b} - {-TRIM_LO}"] + set_code_lines(f"tr{p}", f"x{p}")
        C += decisions_lines(TRIAL_N, ["a", "m"])
        C += [x for p in POS for x in (f"if m{p} gt 0", f"  let u{p} = u{p} + {1 << b}", "end")]
        C.append(f'echo "TRL {j} {k} $&tnow ' + " ".join(f"$&x{p} $&a{p} $&m{p}" for p in POS) + '"')
    C += [f"let c{p} = u{p} - {-TRIM_LO}" for p in POS]
    C += [x for p in POS for x in set_code_lines(f"tr{p}", f"c{p}")]
    C.append(f'echo "FND {j} $&tnow ' + " ".join(f"$&c{p}" for p in POS) + '"')
    return C


def signsign_lines(j):
    """The logic's sign-sign step of pair j from pair 0's codes c{p}, on the decisions read in
    the loop (TRIAL_N periods a trial, the last counts; up on 1, down on 0, until the decision
    reverses or a rail stops it; SS_MAX trials at most): the final code g{p} (the largest that
    read 1 on the boundary; the last tried when not reversed)."""
    C = [f"let x{p} = c{p}" for p in POS] + [f"let dr{p} = 0" for p in POS]
    C += [f"let ok{p} = 0" for p in POS] + [f"let g{p} = c{p}" for p in POS]
    C += until(f"tnow + {TAP_SETTLE:g}") + next_rise() + ["let n = 0", f"while n < {SS_MAX}"]
    body = [x for p in POS for x in set_code_lines(f"tr{p}", f"x{p}")]
    body += decisions_lines(TRIAL_N, ["a", "m"])
    body.append(f'echo "SSG {j} $&n $&tnow ' + " ".join(f"$&x{p} $&a{p} $&m{p}" for p in POS) + '"')
    for p in POS:
        body += [f"if ok{p} eq 0",
                 f"  let st = 2*m{p} - 1",
                 f"  let rv = 0",
                 f"  if dr{p} ne 0", f"    if st ne dr{p}", "      let rv = 1", "    end", "  end",
                 "  if rv gt 0",
                 f"    let ok{p} = 1",
                 f"    if dr{p} gt 0", f"      let x{p} = x{p} - 1", "    end",
                 f"    let g{p} = x{p}",
                 "  else",
                 f"    let dr{p} = st",
                 f"    let nx = x{p} + st",
                 "    let rl = 0",
                 f"    if nx gt {TRIM_HI}", "      let rl = 1", "    end",
                 f"    if nx lt {TRIM_LO}", "      let rl = 1", "    end",
                 "    if rl gt 0",
                 f"      let ok{p} = 1", f"      let g{p} = x{p}",
                 "    else",
                 f"      let x{p} = nx", f"      let g{p} = nx - st",
                 "    end",
                 "  end",
                 "end"]
    alldone = " + ".join(f"ok{p}" for p in POS)
    body += ["let n = n + 1", f"if ({alldone}) eq {len(POS)}", "  break", "end"]
    C += ["  " + x for x in body] + ["end"]
    C.append(f'echo "SSE {j} $&tnow ' + " ".join(f"$&g{p} $&ok{p}" for p in POS) + '"')
    return C


def ramp_lines(j, tag, start, pos=None):
    """One ramp of the summer input (see the docstring) from the latch input `start` (control
    expression, V) relative to the centred input vxe, for the positions `pos` (all by default);
    each step echoes 'RMP j tag n phase time vin decisions' (every position's); the loop's flips
    (in vin) are kept in vu{p} / vd{p}."""
    step = RAMP_STEP / G_NOM
    pos = POS if pos is None else pos
    C = [f"let vr = vxe + ({start})/{G_NOM:g}", "alter vine dc = $&vr"] + next_rise()
    C += ["let ph = 0", "let n = 0", "let over = 0", "let done = 0"]
    C += [f"let up{p} = 0" for p in pos] + [f"let dn{p} = 0" for p in pos]
    C += [f"while n < {RAMP_MAX}"] + ["  " + x for x in until("trd")]
    C += [f"  let k{p} = v(d{p})[nl] gt 0" for p in POS]
    C.append(f'  echo "RMP {j} {tag} $&n $&ph $&tnow $&vr ' + " ".join(f"$&k{p}" for p in POS) + '"')
    anyone = " + ".join(f"k{p}" for p in pos)
    allup = " + ".join(f"up{p}" for p in pos)
    alldn = " + ".join(f"dn{p}" for p in pos)
    body = ["if ph eq 1"]
    for p in pos:
        body += [f"  if up{p} eq 0", f"    if k{p} gt 0", f"      let up{p} = 1", f"      let vu{p} = vr",
                 "    end", "  end"]
    body += [f"  if ({allup}) eq {len(pos)}", "    let over = over + 1", "  end", "end",
             "if ph eq 2"]
    for p in pos:
        body += [f"  if dn{p} eq 0", f"    if k{p} eq 0", f"      let dn{p} = 1", f"      let vd{p} = vr",
                 "    end", "  end"]
    body += [f"  if ({alldn}) eq {len(pos)}", "    let done = 1", "  end", "end",
             "if done gt 0", "  break", "end",
             # the phase of the next step: 0 -> 1 once every position decides 0; 1 -> 2 RAMP_OVER
             # steps after every position has decided 1
             "let nph = ph",
             "if ph eq 0",
             f"  if ({anyone}) eq 0",
             "    let nph = 1",
             "  end",
             "end",
             "if ph eq 1",
             f"  if over gt {RAMP_OVER}",
             "    let nph = 2",
             "  end",
             "end",
             "let ph = nph",
             "if ph eq 1", f"  let vr = vr + {step:g}", "else", f"  let vr = vr - {step:g}", "end",
             "alter vine dc = $&vr", f"let trd = trd + {T_CK:g}", "let n = n + 1"]
    C += ["  " + x for x in body] + ["end"]
    C.append(f'echo "RME {j} {tag} $&tnow $&done $&n"')
    C += [f"let th{p} = 0.5*(vu{p} + vd{p}) - vxe" for p in pos]      # vin units, for the next start
    return C


def min_start(expr_of):
    """Control lines: let st = min over POS of expr_of(p) (a control expression, V)."""
    C = [f"let st = {expr_of(POS[0])}"]
    for p in POS[1:]:
        C += [f"let sx = {expr_of(p)}", "if sx lt st", "  let st = sx", "end"]
    return C


def control_part(vdd):
    C = [".control", "set num_threads=1", "option numdgt=8"]
    vecs = ["uu", "bb", "tnow", "nl", "kk", "trd", "vr", "ph", "n", "over", "done", "st", "sx",
            "vxe", "vx0", "rcs", "rcm", "t1", "t2", "nph", "nx", "rl", "rv", "chg", "sh"]
    for p in POS:
        vecs += [f"{x}{p}" for x in ("u", "x", "m", "a", "b", "c", "s", "g", "h", "dr", "ok", "k", "up",
                                     "dn", "vu", "vd", "th")]
    C += [f"let {v} = 0" for v in dict.fromkeys(vecs)]
    C.append("save v(dse) v(dck) v(dcme) " + " ".join(f"v(d{p}) v(dt{p})" for p in POS))
    C += [f"let tnow = {T_EN:g}", "stop when time > $&tnow", f"tran {TMAX:g} 10u 0 {TMAX:g}",
          "let nl = length(time) - 1", "alter vcken dc = 1", "alter vb_cal dc = 1"]
    if COST_NS:
        C += ['echo "COST start"', "rusage cputime"]
        for k in range(1, int(COST_NS) + 1):
            C += until(f"{T_EN + k * 1e-9:g}") + ['echo "COST $&tnow"', "rusage cputime"]
        C += ['echo "END"', ".endc", ".end"]
        return C
    # ---- pair 0: the search (cal high), then the ramps (cal low) ----
    C.append(f"* ---- pair 0: tap1 {PAIRS[0][0]}, tap2 {PAIRS[0][1]}: the search ----")
    C += search_lines(0)
    C += ["let rcs = v(dse)[nl]", "let rcm = v(dcme)[nl]", 'echo "CAL 0 $&tnow $&rcs $&rcm"']
    C += [f"let vxe = -rcs/{G_NOM:g}", "let vx0 = vxe", "alter vine dc = $&vxe", "alter vb_cal dc = 0"]
    # the ramps start once every cal gate has settled after cal's fall (SETTLE_OP)
    C += until(f"tnow + {SETTLE_OP:g}")
    C += ramp_lines(0, "found", f"-{RAMP_PRE:g}")
    C += [f"let h{p} = th{p}" for p in POS]
    # the ramp at the codes found + SHIFT, one direction for all (one narrow ramp): - SHIFT when
    # a code is above TRIM_HI - SHIFT; a code the common shift would take past a rail shifts the other way
    C += ["let sh = " + str(SHIFT)] + [x for p in POS for x in (f"if c{p} gt {TRIM_HI - SHIFT}", f"  let sh = -{SHIFT}", "end")]
    for p in POS:
        C += [f"let s{p} = c{p} + sh", f"if s{p} gt {TRIM_HI}", f"  let s{p} = c{p} - {SHIFT}", "end",
              f"if s{p} lt {TRIM_LO}", f"  let s{p} = c{p} + {SHIFT}", "end"]
        C += set_code_lines(f"tr{p}", f"s{p}")
    C += until(f"tnow + {SETTLE_FINE:g}")
    C += min_start(lambda p: f"h{p}*{G_NOM:g} + (s{p} - c{p})*{LSB_EST[p]:g} - {RAMP_PRE:g}")
    C += ramp_lines(0, "shift", "st")
    # ---- the other pairs: the taps' step, the sign-sign (cal high), the ramps (cal low) ----
    for j, (a, b) in enumerate(PAIRS[1:], start=1):
        C.append(f"* ---- pair {j}: tap1 {a}, tap2 {b} ----")
        C += [f"let t1 = {a}", f"let t2 = {b}"] + set_code_lines("t1_", "t1") + set_code_lines("t2_", "t2")
        C += [x for p in POS for x in set_code_lines(f"tr{p}", f"c{p}")]
        C += ["alter vine dc = $&vx0", "alter vb_cal dc = 1"]
        C += signsign_lines(j)
        C += ["let rcs = v(dse)[nl]", "let rcm = v(dcme)[nl]", f'echo "CAL {j} $&tnow $&rcs $&rcm"']
        def centred_ramp(codes, start, tag):
            """cal low at the codes (vector prefix: c pair 0's, g the sign-sign's), the summer
            input centred twice (the gain is not known), then a ramp from start."""
            R = [x for p in POS for x in set_code_lines(f"tr{p}", f"{codes}{p}")]
            R += [f"let vxe = vx0 - rcs/{G_NOM:g}", "alter vine dc = $&vxe", "alter vb_cal dc = 0"]
            R += until(f"tnow + {SETTLE_OP:g}")
            R += [f"let vxe = vxe - v(dse)[nl]/{G_NOM:g}", "alter vine dc = $&vxe"]
            R += until(f"tnow + {SETTLE_FINE:g}")
            return R + min_start(start) + ramp_lines(j, tag, "st")
        if not FIXED_CM:
            # no fixed-cm ramp (no row reads it at this corner): one ramp at the sign-sign's
            # codes, centred twice as the fixed-cm ramp is
            C += centred_ramp("g", lambda p: f"h{p}*{G_NOM:g} + (g{p} - c{p})*{LSB_EST[p]:g} - {RAMP_PRE:g}",
                              "found")
            continue
        # the fixed-cm ramp at pair 0's codes
        C += centred_ramp("c", lambda p: f"h{p}*{G_NOM:g} - {RAMP_PRE:g}", "fixed")
        # the ramp at the sign-sign's codes, where any changed
        C += ["let chg = 0"] + [x for p in POS for x in (f"if g{p} ne c{p}", "  let chg = chg + 1", "end")]
        C += ["if chg gt 0"]
        C += ["  " + x for p in POS for x in set_code_lines(f"tr{p}", f"g{p}")]
        C += ["  " + x for x in until(f"tnow + {SETTLE_FINE:g}")]
        C += ["  " + x for x in min_start(lambda p: f"th{p}*{G_NOM:g} + (g{p} - c{p})*{LSB_EST[p]:g} - {RAMP_PRE:g}")]
        C += ["  " + x for x in ramp_lines(j, "found", "st")]
        C += ["end"]
    C += ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
          "wrdata {RUN}/wave.txt v(dck) v(dse) v(dcme) " + " ".join(f"v(d{p}) v(dt{p})" for p in POS),
          'echo "END"', ".endc", ".end"]
    return C


RSHUNT = 1e9   # a 1 Gohm shunt from every node to ground (as the lane's deck has): 2.5 nA at most
if os.environ.get("CRESTRX_OFFSET_RSHUNT"):      # while designing only
    RSHUNT = float(os.environ["CRESTRX_OFFSET_RSHUNT"])


def deck_head(title, header, netlist):
    """The deck's first lines: the title, the header, the netlist, the lane's slicer levels and
    mon's input stage from the netlist's mon (mon_input_stage)."""
    try:
        mon_in = mon_input_stage(netlist_text(netlist))
    except (OSError, ValueError) as e:
        raise lane_start.StartError(f"offset: mon's input stage: {e}") from None
    return [title, f".include {header}", f".include {netlist}",
            f".include {ROOT / 'spice' / 'slicers.sp'}",
            "* rshunt: a shunt from every node to ground (as in the lane's deck)",
            f".option rshunt={RSHUNT:g}"] + mon_in + mismatch_draws_subckt()


def write_deck(run, header, netlist, ics=()):
    """The bench's deck: the corner's real header (self-heating on), every node held at the
    start's solution by `ics` (.ic lines) while the transient solves its operating point."""
    lines = deck_head("offset bench: clocked slicer offsets before and after the trim at the replica "
                      "common mode", header, netlist)
    lines += [".option klu"] if KLU else []
    lines += [".option method=gear"] if GEAR else []
    lines += external_sources(netlist_part()) if PAUSE_FREE else netlist_part()
    lines += ["* the start's solution (self-heating off, start_deck), held for the operating point only"]
    lines += list(ics)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    if PAUSE_FREE:
        if COST_NS:
            raise ValueError("a cost run needs the pausing loop")
        lines += [".control", "set num_threads=1", "option numdgt=8",
                  "save v(dse) v(dck) v(dcme) " + " ".join(f"v(d{p}) v(dt{p})" for p in POS), ".endc",
                  f".tran {TMAX:g} 10u 0 {TMAX:g}", ".end"]
    else:
        lines += [x.replace("{RUN}", str(run)) for x in control_part(vdd)]
    (run / "offset.sp").write_text("\n".join(lines) + "\n")


CONTROLLED = re.compile(r"^(Vb_\S+|Vcken|Vine) (\S+) 0 (\S+)$")


def external_sources(lines):
    """The loop's sources (every code bit Vb_*, the clock's enable Vcken, the summer input Vine)
    as EXTERNAL sources of the shared library (offset_ctl.py), each at its deck value until the
    loop changes it."""
    out, n = [], 0
    for line in lines:
        m = CONTROLLED.match(line)
        if m:
            out.append(f"{m.group(1)} {m.group(2)} 0 dc {m.group(3)} external")
            n += 1
        else:
            out.append(line)
    if not n:
        raise ValueError("external_sources: no source of the loop in the deck")
    return out


# ---- the start (docs/notes/offset-bench-operating-point.md, benches/lane/start.py) ----
# With the kit's self-heating on the deck has no reliable operating point (a second NaN in an off
# HBT's temperature passes ngspice's thermal limiting); with self-heating off the whole deck has
# one in some samples only, each part of it in all. The start solves the bench's circuit in its
# t = 0 state (pair 0's codes, cal low, trims 0, input 0) with the header's HBT library at
# `selft = 0`, in partitions in signal order, each partition's inputs from earlier ones driven by
# sources behind 100 ohm at their solved values (the spare's outputs into tap_sel, a feedback, at
# a CML guess). The bench's own run (the real header, self-heating on) holds every node so found
# by .ic, the thermal nodes at each HBT's rise p x rth, while it solves its own operating point;
# all are released at t = 0, and every figure comes from that run.
# The partitions, in signal order, of the bench's circuit with dfe_half and its slicer_d
# flattened (FLATTEN: the instances keep their hierarchical names, xhe.xsum, xhe.xd.xl1, ...,
# so that the nodes are those of the bench's own run): the whole dfe_half as one partition had
# no operating point at 100 C (typical, and 0 C sample 5), the whole slicer_s none at 100 C in
# three samples of ten; their pieces have.
FLATTEN = (("xhe", "dfe_half"), ("xho", "dfe_half"), ("xhe.xd", "slicer_d"), ("xho.xd", "slicer_d"),
           ("xsp", "slicer_s"))
PARTS = (("clock", ("xckb",)),
         ("replica", ("xre", "xro")),
         ("summer", ("xhe.xsum", "xhe.xt1", "xhe.xt2", "xhe.xts",
                     "xho.xsum", "xho.xt1", "xho.xt2", "xho.xts")),
         ("lat_in", ("xhe.xswd", "xhe.xswe", "xho.xswd", "xho.xswe")),
         ("data", ("xhe.xd.xl1", "xhe.xd.xtrim", "xho.xd.xl1", "xho.xd.xtrim")),
         ("l2", ("xhe.xd.xl2", "xho.xd.xl2")),
         ("error", ("xee", "xeo")),
         ("spare_in", ("xsp.xsw",)),
         ("spare", ("xsp.xl1", "xsp.xtrim")),
         ("spare_l2", ("xsp.xl2",)),
         ("load", ("xlts",)),
         ("keepers", ("xdrk", "xdrl")),
         ("mon", tuple(f"{x}{i}" for i in range(5) for x in ("xmi", "xdraw"))))
# feedback from a later partition: net -> (the partition that drives it, guess below vcc): the
# spare's outputs into tap_sel's fbs input (the off input: sel is low)
GUESS_BELOW_VCC = {"qs_p": ("spare", 0.12), "qs_n": ("spare", 0.12)}
PROBES_B = ("bd", "bcm")                            # the control loop's probes: not in the start
# mon's input stage's two CML latches (A, B: outputs n1, n2) at t = 0: A's clock (ckb, the 5 GHz
# clock at its mid level) and input (the first latch's output) are balanced, B holds; with all five
# of mon's latches the mon partition found no operating point from there at tt 27 C (samples 1 and
# 2, `make offset CORNER=tt` of 2026-12-20, commit 7b9cbb6), with every latch output .nodeset one
# way (p at vcc, n 0.24 V below: CML-H) it did (docs/notes/offset-bench-operating-point.md). Only
# where the partition fails at once.
NODESET_BELOW_VCC = {"mon": mon_latch_nodeset([f"xmi{MON[p]}" for p in POS], latches=2)}


# The start's machinery is benches/offset/partstart.py (shared with benches/offset/az_sweep.py);
# here only this bench's plan, and the names its tests use.
START_TITLE = "offset bench start: operating point with self-heating off"
SUBCKT_TEXTS = ("dfe_half.sp", "slicers.sp")


def start_plan():
    texts = "\n".join((ROOT / "spice" / f).read_text() for f in SUBCKT_TEXTS)
    return partstart.Plan(netlist_part(), FLATTEN, texts, PARTS, GUESS_BELOW_VCC, PROBES_B,
                          deck_head, START_TITLE, NODESET_BELOW_VCC)


def bench_nets(lines):
    return partstart.bench_nets(lines, PROBES_B)


def partition_plan(lines, parts=PARTS):
    return partstart.partition_plan(lines, parts, GUESS_BELOW_VCC, PROBES_B)


def flat_part(lines=None):
    plan = start_plan()
    return partstart.flat_part(plan.lines if lines is None else lines, FLATTEN, plan.texts)


def partition_lines(lines, keep, drive):
    return partstart.partition_lines(lines, keep, drive, PROBES_B)


def start_deck(path, header_noheat, netlist, body, paths, raw):
    partstart.start_deck(path, deck_head(START_TITLE, header_noheat, netlist), body, paths, raw)


def solve_start(run, header, netlist, env):
    return partstart.solve_start(run, header, netlist, env, start_plan())


TAGS = ("TRL", "FND", "SSG", "SSE", "CAL", "RMP", "RME")
WIDTH = {"TRL": 3, "FND": 1, "SSG": 3, "SSE": 2}    # numbers a position in each record


def parse_log(text):
    """The control loop's echoes: {('TRL'|'SSG', j): [(k, t, {p: (code, first, last)})],
    ('FND', j): (t, {p: code found}), ('SSE', j): (t, {p: (code, reversed)}), ('CAL', j): (t, summer diff, replica cm error), ('RMP', j, tag): [(n, phase, t,
    vin, {p: decision})], ('RME', j, tag): (t, done, n)}. A garbled or missing record raises."""
    rec = {}
    npos = len(POS)
    for line in text.splitlines():
        f = line.split()
        if not f or f[0] not in TAGS:
            continue
        head = f[:3] if f[0] in ("RMP", "RME") else f[:2]
        try:
            vals = [float(x) for x in f[len(head):]]
            j = int(f[1])
        except ValueError:
            raise measure.MeasureError(f"garbled line in offset.log: {line!r}") from None
        tag = f[0]
        if tag in ("TRL", "SSG", "FND", "SSE"):
            lead = 2 if tag in ("TRL", "SSG") else 1
            w = WIDTH[tag]
            if len(vals) != lead + w * npos:
                raise measure.MeasureError(f"garbled line in offset.log: {line!r}")
            per = {p: tuple(int(round(v)) for v in vals[lead + w * i: lead + w * (i + 1)])
                   for i, p in enumerate(POS)}
            if tag in ("TRL", "SSG"):
                rec.setdefault((tag, j), []).append((int(vals[0]), vals[1], per))
            elif tag == "FND":
                rec[(tag, j)] = (vals[0], {p: v[0] for p, v in per.items()})
            else:
                rec[(tag, j)] = (vals[0], per)
        elif tag == "CAL":
            if len(vals) != 3:
                raise measure.MeasureError(f"garbled line in offset.log: {line!r}")
            rec[("CAL", j)] = tuple(vals)
        elif tag == "RMP":
            if len(vals) != 4 + npos:
                raise measure.MeasureError(f"garbled line in offset.log: {line!r}")
            rec.setdefault(("RMP", j, f[2]), []).append(
                (int(vals[0]), int(vals[1]), vals[2], vals[3],
                 {p: int(vals[4 + i] > 0.5) for i, p in enumerate(POS)}))
        else:
            if len(vals) != 3:
                raise measure.MeasureError(f"garbled line in offset.log: {line!r}")
            rec[("RME", j, f[2])] = (vals[0], int(vals[1]), int(vals[2]))
    need = [("TRL", 0), ("FND", 0), ("CAL", 0)]
    need += [(x, 0, tag) for tag in ("found", "shift") for x in ("RMP", "RME")]
    for j in range(1, len(PAIRS)):
        need += [("SSG", j), ("SSE", j), ("CAL", j)]
        need += [(x, j, "fixed" if FIXED_CM else "found") for x in ("RMP", "RME")]
    for key in need:
        if key not in rec:
            raise measure.MeasureError(f"offset.log: no {key} record")
    if len(rec[("TRL", 0)]) != SAR_BITS:
        raise measure.MeasureError(f"offset.log: {len(rec[('TRL', 0)])} search trials")
    return rec


def read_wave(path):
    """The run's saved waveform (wrdata, one time column): {name: array}."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise measure.MeasureError(f"{path}: empty")
    names = [n.lower() for n in lines[0].split()]
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise measure.MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    w = {n.replace("v(", "").replace(")", ""): data[:, k] for k, n in enumerate(names)}
    need = ["time", "dck", "dse", "dcme"] + [x for p in POS for x in (f"d{p}", f"dt{p}")]
    missing = [n for n in need if n not in w]
    if missing:
        raise measure.MeasureError(f"{path}: no {missing}")
    # ngspice's wrdata keeps repeated time points at breakpoints: keep the last of each
    keep = np.append(np.diff(w["time"]) > 0, True)
    return {k: v[keep] for k, v in w.items()}


def ramp_figures(rows, wave, pos=None):
    """Per position of `pos` (all by default): (threshold, up, down, memory) of one ramp (V, latch
    input; memory = the threshold after 1s minus that after 0s, offset_measure.ramp_memory), the
    number of decisions where the waveform at the loop's read disagrees with it (the loop's
    bookkeeping), and the number not resolved at the read (|q| < Q_RESOLVED)."""
    pos = POS if pos is None else pos
    rows = sorted(rows)
    t_read = np.array([r[2] for r in rows])
    inst = measure.rising_crossings(wave["time"], wave["dck"], t_read[0] - T_CK, t_read[-1])
    k = np.searchsorted(inst, t_read) - 1
    if np.any(k < 0) or np.any(np.diff(k) != 1):
        raise measure.MeasureError("ramp: the decision instants do not follow the loop's reads")
    ti = inst[k]
    if np.any(t_read - ti > 0.75 * T_CK):
        raise measure.MeasureError("ramp: a read more than 150 ps after its decision instant")
    u = np.interp(ti, wave["time"], wave["dse"])
    ph = np.array([r[1] for r in rows])
    out, bad, weak = {}, 0, 0
    for p in pos:
        dl = np.array([r[4][p] for r in rows])
        q = np.interp(t_read, wave["time"], wave[f"d{p}"])
        bad += int(np.sum(dl != (q > 0).astype(int)))
        weak += int(np.sum(np.abs(q) < Q_RESOLVED))
        out[p] = measure.ramp_threshold(u, dl, ph) + (measure.ramp_memory(u, dl, ph)[0],)
    return out, bad, weak


def read_checks(t_reads, dec, wave):
    """Decisions the loop read at t_reads ({p: [0/1]}) against the waveform there: (mismatches,
    unresolved)."""
    bad = weak = 0
    for p, ds in dec.items():
        q = np.interp(np.asarray(t_reads), wave["time"], wave[f"d{p}"])
        bad += int(np.sum(np.asarray(ds) != (q > 0).astype(int)))
        weak += int(np.sum(np.abs(q) < Q_RESOLVED))
    return bad, weak


def trial_reads(t_last, n):
    """The loop's read times of a trial whose last read is t_last: the last n reads."""
    return [t_last - k * T_CK for k in range(n - 1, -1, -1)]


def replay(rows, p, what):
    """decide(code) for a replay of the loop's trials of position p (rows of TRL or SSG): the
    next trial's last decision, after checking that the loop tried that code."""
    trials = iter([r[2][p] for r in rows])

    def decide(c):
        try:
            code, _, last = next(trials)
        except StopIteration:
            raise measure.MeasureError(f"{what} {p}: the loop has no trial at {c}") from None
        if code != c:
            raise measure.MeasureError(f"{what} {p}: the loop tried {code}, the replay {c}")
        return last
    return decide


def figures(rec, wave):
    """The bench's figures (V, see the docstring) from the log and the waveform."""
    fig = {"residual": {}, "fixed": {}, "untrimmed": {}, "lsb": {}, "memory": {}, "band": [], "codes": {},
           "mismatch": 0, "unresolved": 0, "rail": 0,
           "alternating": 0, "ss_open": 0, "ss_moved": 0, "changed": {}}
    trl = sorted(rec[("TRL", 0)])
    for p in POS:
        code, _ = measure.sar_search(replay(trl, p, "pair 0 search"), bits=SAR_BITS, lo=TRIM_LO)
        found = rec[("FND", 0)][1][p]
        if found != code:
            raise measure.MeasureError(f"pair 0 {p}: the loop found {found}, the search {code}")
        fig["alternating"] += sum(int(r[2][p][1] != r[2][p][2]) for r in trl)
        fig["codes"][(0, p)] = code
        fig["rail"] += int(code in (TRIM_LO, TRIM_HI))
    # the loop's search decisions against the waveform
    for r in trl:
        bad, weak = read_checks(trial_reads(r[1], 2), {p: r[2][p][1:] for p in POS}, wave)
        fig["mismatch"] += bad
        fig["unresolved"] += weak
    for j in range(1, len(PAIRS)):
        ssg = sorted(rec[("SSG", j)])
        for p in POS:
            code, _, closed = measure.sign_sign(replay(ssg, p, f"pair {j} sign-sign"),
                                                fig["codes"][(0, p)], max_trials=SS_MAX,
                                                lo=TRIM_LO, hi=TRIM_HI)
            if rec[("SSE", j)][1][p] != (code, int(closed)):
                raise measure.MeasureError(f"pair {j} {p}: the loop ended at {rec[('SSE', j)][1][p]}, "
                                           f"the step at {(code, int(closed))}")
            fig["codes"][(j, p)] = code
            fig["rail"] += int(code in (TRIM_LO, TRIM_HI))
            fig["ss_open"] += int(not closed)
            fig["ss_moved"] = max(fig["ss_moved"], abs(code - fig["codes"][(0, p)]))
            fig["alternating"] += sum(int(r[2][p][1] != r[2][p][2]) for r in ssg)
        for r in ssg:
            bad, weak = read_checks(trial_reads(r[1], 2), {p: r[2][p][1:] for p in POS}, wave)
            fig["mismatch"] += bad
            fig["unresolved"] += weak
        fig["changed"][j] = any(fig["codes"][(j, p)] != fig["codes"][(0, p)] for p in POS)
        if FIXED_CM and fig["changed"][j] != (("RME", j, "found") in rec):
            raise measure.MeasureError(f"pair {j}: a ramp at the step's codes "
                                       + ("missing" if fig["changed"][j] else "where no code changed"))
    ramps = [(0, "found"), (0, "shift")] + [(j, t) for j in range(1, len(PAIRS))
                                            for t in ((("fixed", "found") if fig["changed"][j] else ("fixed",))
                                                      if FIXED_CM else ("found",))]
    thr = {}
    for j, tag in ramps:
        if not rec[("RME", j, tag)][1]:
            raise measure.MeasureError(f"pair {j} ramp {tag}: no flip within {RAMP_MAX} steps")
        out, bad, weak = ramp_figures(rec[("RMP", j, tag)], wave)
        fig["mismatch"] += bad
        fig["unresolved"] += weak
        for p in POS:
            fig["band"].append(abs(out[p][1] - out[p][2]))
            thr[(j, tag, p)] = out[p][0]
            if (j, tag) == (0, "found"):
                fig["memory"][p] = out[p][3]
    sh = -SHIFT if any(fig["codes"][(0, p)] > TRIM_HI - SHIFT for p in POS) else SHIFT
    for p in POS:
        c = fig["codes"][(0, p)]
        s = c + sh if TRIM_LO <= c + sh <= TRIM_HI else c - sh
        fig["residual"][(0, p)] = -thr[(0, "found", p)]
        fig["lsb"][p], fig["untrimmed"][p] = measure.extrapolate_untrimmed(
            thr[(0, "found", p)], thr[(0, "shift", p)], c, s)
        for j in range(1, len(PAIRS)):
            if FIXED_CM:
                fig["fixed"][(j, p)] = -thr[(j, "fixed", p)]
            fig["residual"][(j, p)] = -thr[(j, "found" if fig["changed"][j] or not FIXED_CM else "fixed", p)]
    return fig


def start_drift(rec, wave):
    """Largest change (K) of a first latch's input-pair temperature difference from the search's
    fourth trial to the end of pair 0's ramps."""
    t0 = sorted(rec[("TRL", 0)])[min(3, SAR_BITS - 1)][1]
    t1 = rec[("RME", 0, "shift")][0]
    return max(abs(float(np.interp(t1, wave["time"], wave[f"dt{p}"]) - np.interp(t0, wave["time"], wave[f"dt{p}"])))
               for p in POS)


def cells_state(netlist):
    """The cells' state for the record: `git diff --stat cells/` (empty: as committed) and a
    short md5 of the subckts lat_in1, lat_in and cml_latch in the netlist the run uses."""
    r = subprocess.run(["git", "diff", "--stat", "cells/"], cwd=ROOT, capture_output=True, text=True)
    text = Path(netlist).read_text(errors="replace")
    sums = []
    for c in ("lat_in1", "lat_in", "cml_latch"):
        m = re.search(rf"^\.subckt {c} .*?^\.ends", text, re.M | re.S)
        sums.append(f"{c} {hashlib.md5(m.group(0).encode()).hexdigest()[:8] if m else 'missing'}")
    return (" ".join(r.stdout.split()) or "cells as committed") + "; the run's subckts " + ", ".join(sums)


def run_deck(run, env):
    """Run the bench's deck; returns (ngspice's return code, log text, err text, error lines)."""
    log, err = run / "offset.log", run / "offset.err"
    cmd = ([sys.executable, str(ROOT / "benches" / "offset" / "offset_ctl.py"), str(run)] if PAUSE_FREE
           else ["ngspice", "-b", str(run / "offset.sp")])
    with open(log, "w") as fo, open(err, "w") as fe:
        r = subprocess.run(cmd, cwd=run, stdout=fo, stderr=fe, env=env)
    text = log.read_text(errors="replace")
    etext = err.read_text(errors="replace")
    errs = [l for l in (text + "\n" + etext).splitlines() if re.match(r"^\s*Error", l) or "fatal" in l.lower()
            or "timestep too small" in l.lower()]
    return r.returncode, text, etext, errs


def main():
    global TMAX, KLU
    t0 = time.time()
    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "offset"))
    run.mkdir(parents=True, exist_ok=True)
    # the kit's .spiceinit builds its OSDI paths from $PDK (this machine exports sky130A)
    env = dict(os.environ, PDK="ihp-sg13g2")
    print(f"# cells: {cells_state(os.environ['SIGNOFF_NETLIST'])}")
    try:
        ics, nhbt = solve_start(run, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], env)
    except lane_start.StartError as e:
        sys.exit(f"offset: {e}")
    print(f"# start: {len(ics)} .ic lines, {nhbt} HBTs, {time.time() - t0:.1f} s (start.txt, start_*.log)")
    while True:
        write_deck(run, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ics)
        rc, text, etext, errs = run_deck(run, env)
        ok = rc == 0 and not errs and "\nEND" in text
        if not ok and not COST_NS and (TMAX > TMAX_RETRY or KLU):   # (a cost run is not retried)
            # a run that failed at the larger step or under KLU (its operating point or a
            # "timestep too small") is run again, whole, at TMAX_RETRY under Sparse
            print(f"# tmax {TMAX * 1e12:g} ps {'KLU' if KLU else 'Sparse'} failed "
                  f"({'; '.join(errs[:2]) or 'no END'}): run again at {TMAX_RETRY * 1e12:g} ps, Sparse")
            (run / "offset.log").rename(run / "offset_first.log")
            TMAX, KLU = TMAX_RETRY, False
            continue
        break
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru.ru_utime + ru.ru_stime
    if not ok:
        sys.stderr.write("\n".join(errs[:20]) + "\n" + text[-2000:] + etext[-1000:])
        sys.exit("offset: ngspice failed, see offset.log and offset.err")
    print(f"# tmax {TMAX * 1e12:g} ps, {'KLU' if KLU else 'Sparse'}, "
          + ("smooth" if SMOOTH else "trapezoid") + " bench clock, " + ("Gear" if GEAR else "trapezoidal rule"))
    if COST_NS:
        print(f"cpu_s = {cpu:.4g}")
        return
    report(run, text, cpu, t0)


def report(run, text, cpu, t0):
    """Print the figures of a finished run (its log text and wave.txt); exits non-zero where a
    measurement fails."""
    try:
        rec = parse_log(text)
        wave = read_wave(run / "wave.txt")
        fig = figures(rec, wave)
        drift = start_drift(rec, wave)
    except measure.MeasureError as e:
        sys.exit(f"offset: {e}")
    mv = 1e3
    print(f"residual_mv = {mv * measure.worst_abs(fig['residual'].values()):.4g}")
    print(f"untrimmed_mv = {mv * measure.worst_abs(fig['untrimmed'].values()):.4g}")
    if FIXED_CM:
        print(f"fixed_cm_residual_mv = {mv * measure.worst_abs(fig['fixed'].values()):.4g}")
    else:
        print("# fixed_cm_residual_mv: no fixed-cm ramp at this corner (no row reads it)")
    lsb = float(np.mean(list(fig["lsb"].values())))
    dith = list(fig["residual"].values()) + [r - lsb for r in fig["residual"].values()]
    print(f"residual_dither_mv = {mv * measure.worst_abs(dith):.4g}")
    print(f"trim_lsb_mv = {mv * lsb:.4g}")
    # each simulated position at pair 0: its untrimmed offset (the clocked threshold at code 0,
    # extrapolated), its clocked trim step, its memory (the found codes' ramp: threshold after
    # 1s minus after 0s, with its sign)
    for p in POS:
        print(f"untrimmed_{p}_mv = {mv * fig['untrimmed'][p]:.4g}")
        print(f"trim_step_{p}_mv = {mv * fig['lsb'][p]:.4g}")
        print(f"memory_{p}_mv = {mv * fig['memory'][p]:.4g}")
    # summer e's output differential at zero input, codes 0/0: the last ns of pair 0's search
    tc = rec[("CAL", 0)][0]
    sel = (wave["time"] > tc - 1e-9) & (wave["time"] <= tc)
    tt, yy = wave["time"][sel], wave["dse"][sel]
    mean = float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (tt[-1] - tt[0]))
    print(f"summer_offset_mv = {mv * abs(mean):.4g}")
    print(f"replica_cm_err_mv = {mv * measure.worst_abs([rec[('CAL', j)][2] for j in range(len(PAIRS))]):.4g}")
    print(f"search_at_rail = {fig['rail']}")
    print(f"search_alternating = {fig['alternating']}")
    print(f"signsign_open = {fig['ss_open']}")
    print(f"signsign_moved = {fig['ss_moved']}")
    print(f"band_mv = {mv * max(fig['band']):.4g}")
    print(f"start_drift_mk = {1e3 * drift:.4g}")
    print(f"start_drift_mv = {mv * measure.thermal_to_offset(drift, VBE_TC):.4g}")
    print(f"decision_mismatch = {fig['mismatch']}")
    print(f"unresolved_decisions = {fig['unresolved']}")
    print(f"cpu_s = {cpu:.4g}")
    print(f"runtime_s = {time.time() - t0:.4g}")
    print(f"sim_ns = {1e9 * float(wave['time'][-1]):.4g}")
    for j, (a, b) in enumerate(PAIRS):
        if j == 0:
            print(f"# pair 0 tap1 {a} tap2 {b}: code/residual/untrimmed (extrapolated)/trim step (mV) " + " ".join(
                f"{p}:{fig['codes'][(0, p)]}/{mv * fig['residual'][(0, p)]:.2f}/{mv * fig['untrimmed'][p]:.2f}"
                f"/{mv * fig['lsb'][p]:.3f}" for p in POS))
        else:
            print(f"# pair {j} tap1 {a} tap2 {b}: code/residual/fixed-cm (mV) " + " ".join(
                f"{p}:{fig['codes'][(j, p)]}/{mv * fig['residual'][(j, p)]:.2f}/"
                + (f"{mv * fig['fixed'][(j, p)]:.2f}" if FIXED_CM else "-")
                for p in POS))
    print("# pair 0 search trials (code:first:last decision): " + " | ".join(
        p + " " + " ".join(f"{r[2][p][0]}:{r[2][p][1]}:{r[2][p][2]}" for r in sorted(rec[("TRL", 0)]))
        + f" found {rec[('FND', 0)][1][p]}"
        for p in POS))
    for j in range(1, len(PAIRS)):
        print(f"# pair {j} sign-sign trials (code:first:last): " + " | ".join(
            p + " " + " ".join(f"{r[2][p][0]}:{r[2][p][1]}:{r[2][p][2]}" for r in sorted(rec[("SSG", j)]))
            for p in POS))
    if fig["mismatch"]:
        sys.exit(f"offset: {fig['mismatch']} decisions differ between the loop's read and the waveform")


if __name__ == "__main__":
    main()
