#!/usr/bin/env python3
"""The lane bench: the whole receiver on transistors carrying PRBS7 through the channel.

Run by signoff as a command bench (`signoff run` / `signoff sim ... lane`): it writes its own
ngspice deck around $SIGNOFF_HEADER (the corner's kit models, .temp, vdd and vcc) and
$SIGNOFF_NETLIST (every leaf cell's netlist), with the hand-written SPICE levels of spice/, the
channel of channel/ and the bench's own sources:

  transmitter: PRBS7, 800 mVppd into a matched load (Thevenin +-0.4 V per side behind 50 ohm),
               30 ps edges, AC-coupled (board capacitors) into the channel
  clock:       5 GHz differential, 50 ohm per side, AC-coupled into clk_buf: a smooth square
               (tx.smooth_square, tanh of a sine) with a 30 ps edge's slope at its crossings and
               no breakpoints (PULSE's held half the time steps), the rising crossing of
               ck_p - ck_n 15 ps after the clock delay, as the trapezoid's was
  iref:        100 uA into the pin, with 1 Mohm of source resistance
  codes:       static 0 / vdd levels through 1 kohm each; pd_tap2 and pd_err too (0 in full mode,
               vdd in low-power mode)
  rotation:    one step of the spare's background rotation into D_e (ROTATION): spare_pos = 1,
               then cal0 high, cal0 low, spare_pos = 0 (make-before-break, the order of
               rtl/crestrx_seq.sv's R_POS, R_TAKE, R_BACK), CMOS steps 0 / vdd through 1 kohm
               with 50 ps ramps, inside the compared bits
  outputs:     d[31:0] and ck312 as the lane's cells load them; each mon output (once the lane
               has them) into 2 fF, a CMOS input of the logic
  supplies:    vcc = {vcc}, vdd = {vdd}; their currents give the energy per bit

The codes and the bench clock's delay come from the model's pipeline (model/pipeline.py, `run`),
which trains the logic on the model of this corner; `--hand-codes` runs the lane on the hand
codes of HAND_CODES instead (a design run, never a figure of the trained lane). If the pipeline
is asked for and missing or failing, the bench fails: it never falls back to the hand codes.

`--low-power` runs the lane_lp bench: the same pipeline, whose training step is
benches/lane/lp_switch.py's (the logic trained on the model in full mode, then its mode register
written to low power; the codes and pd_tap2 / pd_err it drives on the first cycle of its first
low-power rotation step: tap 2 and the error slicers parked, the trained codes kept), and the lane
on those codes with pd_tap2 = pd_err = vdd, the same rotation step into D_e. It prints
bit_errors, bits_checked, energy_pj_per_bit and the monitors' figures; its eye and the model's
eye with tap 2 parked are info lines (no row reads them).

The operating point is found by the start of benches/lane/start.py: the lane in twelve
partitions, each solved with self-heating off, joined and held (start.hold_lines: a current
source a node, on only at t = 0) while the lane's own run (self-heating on) solves its operating
point; the whole lane's own operating point does not converge
(docs/notes/lane-partitioned-start.md).

It runs ngspice (one thread) and writes its progress to progress.log in the run folder (the
path is printed first), recovers the bits from d[31:0] at ck312, aligns them with those sent
and prints `name = number` figures: bit_errors, bits_checked, eye_height_mv, eye_width_ui
(summer outputs, worse half), energy_pj_per_bit and, on the pipeline's codes,
eye_height_error_pct (the model's eye against the transistor lane's); the monitors against d
(mon_even_mismatches, mon_odd_mismatches) and mon0 against D_e's own decisions over its short
(mon0_short_compared, mon0_short_mismatches, mon0_short_alternating, mon0_short_unresolved:
mon0_short_figures). It exits non-zero when
the simulation ends before its stop time, on an unknown corner, or when a measurement fails.

The rotation step is time-compressed against the logic's own schedule: the logic holds each
phase for SETTLE = 8 word cycles (25.6 ns) at least and auto-zeroes the spare (R_SAZ, cal4) and
then the freed slicer (R_TAKE) for up to TMO_AZ = 512 word cycles each; here R_POS and the gap
after R_BACK last one word (3.2 ns), R_SAZ / R_SREL are left out (cal4 stays low, the spare
keeps its trim code) and cal0 is high for four words (12.8 ns). While cal0 is high D_e is
shorted at cme and its monitor mon0 reads its auto-zero decisions, not data: mon_figures leaves
mon0 out over that window and prints what it read there as an info line, and mon0_short_figures
compares each of those words with D_e's own first-latch decision (q_p - q_n) at the instant that
the word carries, found along mon0's capture chain in the waveform (the words whose instant lies
in the short; those where D_e's decisions around the instant are not all equal, its memory band
or flip, are counted apart as alternating). D_e keeps its code here (no search runs), so the
check covers mon0's capture of D_e's shorted decisions, not the logic's search on them.

`--op-check CORNER` (make lane-op CORNER=...) runs the start's partitions at a corner on the
hand codes, with tools/rundeck.sh's header, and prints lane_start_converged = 1 or 0; then the
whole lane held by them through its operating point and the first START_CHECK_S of its
transient: lane_held_start = 1 or 0, with the operating point's iterations and time.
"""
import argparse
import datetime
import numbers
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import measure  # noqa: E402
import start  # noqa: E402
import tx  # noqa: E402

UI = 100e-12
# 38.0 ns: 12 words at ck312 at tt, the first three settling (pipeline fill). The run of
# 2026-12-20 at tt (schematic, docs/notes/lane-simulation-cost.md) compared 288 bits (the 12th
# ck312 edge at 37.655 ns, the compared edges 5.90 to 34.60 ns, 5.75 ns of them after the
# rotation's last step); at 412 bits it compared 320. 350 bits would keep 256 at tt (the 11th
# edge at 34.451 ns), but at slow the morning's 412-bit run held 12 words, not 13, which puts
# slow's 11th edge after 34.8 ns and at or before 38.0 ns: 380 is the fewest that keeps 11 words
# (256 bits, bits' least count 254) there on what was measured.
NBITS = 380
# A shorter run while designing only (never in CI): CRESTRX_LANE_BITS=96 signoff sim ...
NBITS = int(os.environ.get("CRESTRX_LANE_BITS", NBITS))
SETTLE_WORDS = 3       # words skipped before counting (start-up, pipeline fill)
T_CK = 200e-12         # the bench clock's period (5 GHz)
CK_EDGE = 30e-12       # its 0-100 % edge (the smooth clock: the slope at the crossings)
# The bench clock: the PULSE trapezoids, whose breakpoints hold the step, unless
# CRESTRX_LANE_SMOOTH is set (design runs only, never in CI: the smooth clock,
# docs/notes/lane-simulation-cost.md). With the smooth clock the transient stopped at 0.399 ns
# at tt on the cells of commit 5b34b80 (docs/notes/lane-trapezoidal-nan-tt.md); the PULSE clock
# is the one with which every corner ran through in the CI runs of commits 823df1a and b37067f.
PULSE_CLOCK = not os.environ.get("CRESTRX_LANE_SMOOTH")
SEED = 0x7F            # PRBS7 start state
BIT_RATE = 10e9
# PRBS7 repeats every 127 bits, so lags a period apart compare the same bits: the search covers
# one period of latency (0 to 12.6 ns from the transmitter to the word), where the lane's own
# latency lies (about 9 ns), and so finds the one alignment that compares the most bits.
LAGS = range(-126, 1)
CORNERS = ("tt", "slow", "fast")
LANE_SP = ROOT / "spice" / "crestrx_lane.sp"
MON_LOAD = "2f"        # a CMOS input of the logic on each mon output
# One rotation step into D_e (p = 1), time-compressed (module docstring): (control, time s,
# level) in order. The edges sit on word boundaries (3.2 ns) inside the compared bits' edges
# (5.90 to 34.60 ns at tt at 380 bits, 2026-12-20, NBITS' comment);
# run_lane prints where they fall against the compared window and how long the compared edges
# run on after the last step's ramp (info_rotation).
ROTATION = (("spare_pos0", 9.6e-9, 1), ("cal0", 12.8e-9, 1), ("cal0", 25.6e-9, 0),
            ("spare_pos0", 28.8e-9, 0))
ROT_RAMP = 50e-12      # the controls' 0-100 % ramps
# mon0 is left out of the monitors' figures while D_e is shorted or coming off the short: its
# words read (ck312 rising edges) from cal0's rise to MON_OFF_AFTER after its fall (the short
# releases within about 0.3 ns of cal falling, benches/blocks/handover.py, and a word read at
# ck312's rising edge carries a decision taken about 3 ns before it: 1.5 ns from the decision to
# the ckl edge that loads mon, benches/blocks/mon_tb.sp, and 1.5 to 1.6 ns from ckl to ck312's
# rise, benches/blocks/deserlean_tb.sp)
MON_OFF_AFTER = 3.5e-9

# Hand codes for design runs (`--hand-codes`): the codes and the bench clock's delay that the
# model's pipeline found at the typical corner on the committed typical-corner parameter set
# (tests/cases/model_params_tt.json, docs/model.md: CTLE 14, taps 7 / -3, dlev 14, trims 0,
# 73.4 ps), for every corner until the model bench runs at each corner. There is no CDR: the
# delay puts the samplers' edge where the model puts the eye's centre. These are never the
# figures of the trained lane, which runs on the pipeline's codes of its own corner.
_TRIMS = dict(trim_de=0, trim_do=0, trim_ee=0, trim_eo=0, trim_s=0)
HAND_CODES = {
    "tt":   dict(codes=dict(ctle=14, tap1=7, tap2=-3, dlev=14, **_TRIMS), ck_delay_s=73.4e-12),
    "slow": dict(codes=dict(ctle=14, tap1=7, tap2=-3, dlev=14, **_TRIMS), ck_delay_s=73.4e-12),
    "fast": dict(codes=dict(ctle=14, tap1=7, tap2=-3, dlev=14, **_TRIMS), ck_delay_s=73.4e-12),
}
CODE_KEYS = ("ctle", "tap1", "tap2", "dlev", "trim_de", "trim_do", "trim_ee", "trim_eo", "trim_s")
# (code, bench net prefix, bits, signed)
CODE_PINS = (("ctle", "ctle", 4, False), ("tap1", "tap1_", 6, True), ("tap2", "tap2_", 6, True),
             ("dlev", "dlev", 6, False), ("trim_de", "trim_de", 7, True),
             ("trim_do", "trim_do", 7, True), ("trim_ee", "trim_ee", 7, True),
             ("trim_eo", "trim_eo", 7, True), ("trim_s", "trim_s", 7, True))

# pd_tap2 and pd_err: 0 in full mode; in low-power mode (--low-power, the lane_lp bench) the
# levels the logic drives after its switch to low power (both 1: benches/lane/lp_switch.py)
PD_PINS = ("pd_tap2", "pd_err")
FULL_PD = dict(pd_tap2=0, pd_err=0)
HAND_LP_PD = dict(pd_tap2=1, pd_err=1)      # --hand-codes --low-power (design runs only)
# mon0's capture chain and D_e's own first-latch output, for the check of mon0 against D_e's
# decisions over the short (mon0_short_figures): D_e's latch output is dfe_half's port q_p/q_n
# (the data latch's q, the same net in the drawn half's flat extraction), the lane's qde_p/qde_n;
# mon0's clocks at its pins (spice/crestrx_lane.sp xmon0): ckb (latch A), mci (c2), mck (c4),
# ck125m (the shift flip-flop) and ckl (the output flip-flop); the decision instant is cka's
# rising crossing (VECTORS' clock, saved already)
MON0_CHAIN = dict(q=("v(xlane.qde_p)", "v(xlane.qde_n)"), ckb=("v(xlane.ckb_p)", "v(xlane.ckb_n)"),
                  c2=("v(xlane.mci_p)", "v(xlane.mci_n)"), c4=("v(xlane.mck_p)", "v(xlane.mck_n)"),
                  ck125="v(xlane.ck125m)", ckl="v(xlane.ckl)")
MON0_CHAIN_VECTORS = (*MON0_CHAIN["q"], *MON0_CHAIN["ckb"], *MON0_CHAIN["c2"], *MON0_CHAIN["c4"],
                      MON0_CHAIN["ck125"], MON0_CHAIN["ckl"])

# The samplers' clock is cka at clk_buf's output: the even summer is sampled on its rising
# edge, the odd one on its falling edge.
VECTORS = dict(measure.LANE_VECTORS, clock=("v(xlane.cka_p)", "v(xlane.cka_n)"))


class LaneError(Exception):
    """The lane bench cannot run or cannot judge its run."""


def bits_of(value, n):
    """Two's complement bits, LSB first."""
    return [(value >> k) & 1 for k in range(n)]


def code_sources(name, value, n, vdd_node="vdd_b"):
    """One 1 kohm-fed static source a bit: NAMEk at 0 or vdd."""
    lines = []
    for k, b in enumerate(bits_of(value & ((1 << n) - 1), n)):
        src = vdd_node if b else "0"
        lines.append(f"r_{name}{k} {src} {name}{k} 1k")
    return lines


def rotation_sources(steps=ROTATION, vdd_node="vdd_b"):
    """spare_pos[2:0] and cal[4:0], each 1 kohm-fed: the bits that the rotation step moves from a
    PWL source of 0 / {vdd} with ROT_RAMP ramps (node NAME_s), the others static at 0."""
    lines, moved = [], {}
    for name, t, lev in steps:
        moved.setdefault(name, []).append((t, lev))
    for name in [f"spare_pos{k}" for k in range(3)] + [f"cal{k}" for k in range(5)]:
        if name not in moved:
            lines.append(f"r_{name} 0 {name} 1k")
            continue
        pts, lev = ["0 0"], 0
        for t, new in moved[name]:
            pts += [f"{t:.4e} {{vdd}}" if lev else f"{t:.4e} 0",
                    f"{t + ROT_RAMP:.4e} {{vdd}}" if new else f"{t + ROT_RAMP:.4e} 0"]
            lev = new
        lines += [f"v_{name} {name}_s 0 pwl({' '.join(pts)})", f"r_{name} {name}_s {name} 1k"]
    return lines


def shorted_windows(steps=ROTATION):
    """{monitor index: (t_from, t_to)} the freed slicer's short in the rotation step (cal[i]
    high, and MON_OFF_AFTER after), mon i of the position cal[i] shorts."""
    out, t_on = {}, {}
    for name, t, lev in steps:
        if name.startswith("cal"):
            i = int(name[3:])
            if lev:
                t_on[i] = t
            elif i in t_on:
                out[i] = (t_on.pop(i), t + ROT_RAMP + MON_OFF_AFTER)
    return out


def rotation_inside(window, steps=ROTATION):
    """(every step inside, s of compared edges after the last step): each step's time and the
    end of its ROT_RAMP strictly inside the compared edges' window (t0, t1)."""
    t0, t1 = window
    inside = all(t0 < t and t + ROT_RAMP < t1 for _, t, _ in steps)
    return inside, t1 - max(t + ROT_RAMP for _, t, _ in steps)


def check_codes(codes):
    """The codes dict has every code, each an int inside its pins' range."""
    missing = [k for k in CODE_KEYS if k not in codes]
    if missing:
        raise LaneError(f"codes without {missing}: {codes}")
    for key, _, n, signed in CODE_PINS:
        v = codes[key]
        lo, hi = (-(1 << (n - 1)), (1 << (n - 1)) - 1) if signed else (0, (1 << n) - 1)
        if not isinstance(v, int) or isinstance(v, bool) or not lo <= v <= hi:
            raise LaneError(f"code {key} = {v!r} is not an int in {lo}..{hi}")


def settings(environ):
    """The run's corner, supplies, files and folder from signoff's environment."""
    corner = environ.get("SIGNOFF_CORNER")
    if corner not in CORNERS:
        raise LaneError(f"unknown corner {corner!r} (SIGNOFF_CORNER): the lane knows {CORNERS}")
    try:
        vcc = float(environ["SIGNOFF_VCC"])
        vdd = float(environ["SIGNOFF_VDD"])
        header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
    except KeyError as e:
        raise LaneError(f"{e.args[0]} is not set: run the lane through signoff") from None
    run = Path(environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "lane" / corner))
    return dict(corner=corner, vcc=vcc, vdd=vdd, header=header, netlist=netlist, run=run)


def hand_codes(corner):
    """The hand codes and clock delay of a corner (design runs only)."""
    if corner not in HAND_CODES:
        raise LaneError(f"unknown corner {corner!r}: hand codes exist for {sorted(HAND_CODES)}")
    h = HAND_CODES[corner]
    return dict(codes=dict(h["codes"]), ck_delay_s=h["ck_delay_s"], source="hand codes")


def pipeline_codes(run_dir, importer=None, log=None, train=None):
    """model.pipeline.run(run_dir): the trained codes, the clock delay and the model's eye.
    train: the pipeline's training step in place of rtl/bench/train.py's (the lane_lp bench's
    lp_switch.LowPowerSwitch); None: the pipeline's own.

    Fails (LaneError) when model/pipeline.py is missing, when it raises, or when its answer
    lacks a key: the bench never falls back to the hand codes.
    """
    if importer is None:
        def importer():
            sys.path.insert(0, str(ROOT))
            import model.pipeline as p
            return p
    try:
        pipeline = importer()
    except ImportError as e:
        raise LaneError(f"the model's pipeline (model/pipeline.py) is missing: {e}; "
                        "run with --hand-codes for a design run on the hand codes") from None
    Path(run_dir).mkdir(parents=True, exist_ok=True)
    try:
        res = pipeline.run(run_dir, log=log) if train is None else pipeline.run(run_dir, log=log,
                                                                                train=train)
    except Exception as e:
        raise LaneError(f"model.pipeline.run failed: {type(e).__name__}: {e}") from e
    for key in ("codes", "ck_delay_s", "model_eye_mv"):
        if not isinstance(res, dict) or key not in res:
            raise LaneError(f"model.pipeline.run returned no {key!r}")
    codes = {k: res["codes"][k] for k in CODE_KEYS if k in res["codes"]}
    codes = {k: int(v) if isinstance(v, numbers.Integral) and not isinstance(v, bool) else v
             for k, v in codes.items()}
    check_codes(codes)
    ck_delay = float(res["ck_delay_s"])
    if not 0 <= ck_delay < 200e-12:
        raise LaneError(f"clock delay {ck_delay:g} s is outside one 5 GHz period")
    return dict(codes=codes, ck_delay_s=ck_delay, model_eye_mv=float(res["model_eye_mv"]),
                train_fail=res.get("train_fail"), source="model pipeline",
                params=res.get("params"), t_sample_s=res.get("t_sample_s"))


def low_power_codes(run_dir, importer=None, log=None, switch=None):
    """The lane_lp bench's codes: the model's pipeline with its training step replaced by
    lp_switch.LowPowerSwitch (the logic trained in full mode, then switched to low power; the
    codes and pd_tap2 / pd_err it drives on the first cycle of low power). Adds `pd` and `lp`
    (the switch's record) to pipeline_codes' answer; fails as it does, and when the switch
    gives no pd_tap2 = pd_err = 1."""
    if switch is None:
        import lp_switch
        switch = lp_switch.LowPowerSwitch()
    chosen = pipeline_codes(run_dir, importer, log=log, train=switch)
    r = getattr(switch, "result", None)
    if not r or r.get("pd") != HAND_LP_PD:
        raise LaneError(f"the low-power switch gave no pd_tap2 = pd_err = 1: {r and r.get('pd')}")
    if any(chosen["codes"][k] != r["codes"][k] for k in CODE_KEYS):
        raise LaneError("the pipeline's codes are not the low-power switch's")
    return dict(chosen, pd=dict(r["pd"]), lp=r, source="model pipeline, then low power")


def model_eye_lp(chosen, eye_fn=None):
    """The model's eye at the summer output with tap 2 parked (its code at 0, as the plant parks
    it: model/plant.py), on the pipeline's parameters, instant and codes; None without them (hand
    codes). Taken before the lane's run, so a failure shows before the transient."""
    if not chosen.get("params") or chosen.get("t_sample_s") is None:
        return None
    if eye_fn is None:
        sys.path.insert(0, str(ROOT))
        from model.eye import summer_eye as eye_fn
    c = chosen["codes"]
    return float(eye_fn(chosen["params"], c["ctle"], chosen["t_sample_s"], c["tap1"], 0)["height_mv"])


def low_power_info(chosen, pd, res):
    """Info lines of the lane_lp bench: the levels of pd_tap2 / pd_err, the low-power switch's
    record (lp_switch) and the model's eye with tap 2 parked (model_eye_lp, in chosen as
    model_eye_lp_mv) against the transistors' (an estimate, never a row)."""
    out = [f"# info_low_power: pd_tap2 {pd['pd_tap2']}, pd_err {pd['pd_err']} (through 1 kohm)"]
    lp = chosen.get("lp")
    if lp:
        full = lp["codes_full"]
        out.append(f"# info_low_power_switch: trained in full mode, train_done at "
                   f"{lp['train_time_us']:.3f} us; low power written at {lp['t_switch_us']:.3f} us, "
                   f"first low-power step at {lp['t_lp_us']:.3f} us (spare_pos {lp['codes_lp']['spare_pos']}); "
                   "codes at train_done " + ", ".join(f"{k} {full[k]}" for k in CODE_KEYS)
                   + f"; then spare_pos {lp['spare_seen']}, (pd_tap2, pd_err) {lp['pd_seen']}")
    m = chosen.get("model_eye_lp_mv")
    if m is not None:
        err = (f", {100 * abs(m - res['eye_height_mv']) / res['eye_height_mv']:.1f} % from the "
               "transistors'" if res["eye_height_mv"] > 0 else "")
        out.append(f"# info_model_eye_lp_mv: {m:.1f} (the model, tap 2 parked{err})")
    return out


def lane_ports(text):
    """The port list of `.subckt crestrx_lane` in spice/crestrx_lane.sp (continuations joined)."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == "crestrx_lane":
            ports = tok[2:]
            for cont in lines[k + 1:]:
                if cont.startswith("+"):
                    ports += cont[1:].split()
                elif cont.strip() and not cont.lstrip().startswith("*"):
                    break
            return ports
    raise LaneError("no .subckt crestrx_lane line")


def lane_instance(ports):
    """The xlane line and the lines that load its monitor outputs, from the lane's port list.

    Every port is connected to the bench net of its own name (vss to ground); an input the bench
    does not drive, or an output it does not know, is an error.
    """
    driven = {"rxp", "rxn", "ck_p", "ck_n", "iref", "vcc", "vdd", "pd_tap2", "pd_err"}
    for _, prefix, n, _ in CODE_PINS:
        driven |= {f"{prefix}{k}" for k in range(n)}
    driven |= {f"spare_pos{k}" for k in range(3)} | {f"cal{k}" for k in range(5)}
    outputs = {f"d{k}" for k in range(32)} | {"ck312"}
    mons = {f"mon{k}" for k in range(5)}
    nets, loads = [], []
    for p in ports:
        if p == "vss":
            nets.append("0")
        elif p in driven or p in outputs:
            nets.append(p)
        elif p in mons:
            nets.append(p)
            loads.append(f"c_{p} {p} 0 {MON_LOAD}")
        else:
            raise LaneError(f"crestrx_lane port {p!r} is not known to the lane bench")
    missing = (driven | outputs) - set(ports)
    if missing:
        raise LaneError(f"crestrx_lane has no port {sorted(missing)}")
    return [f"xlane {' '.join(nets)} crestrx_lane"] + loads


def clock_sources(ck_delay_s, pulse=None):
    """The bench clock's two EMFs (nodes ckp_s, ckn_s), +-0.25 V a side, period T_CK.

    The smooth clock (tx.smooth_square: tanh of a sine, no breakpoints, no kinks, the slope of a
    CK_EDGE 0-100 % edge at its crossings) has its rising crossing of ck_p - ck_n where the
    trapezoid's is: CK_EDGE / 2 after the delay, at which the model's clock delay (model/blocks.py
    _clock, model/pda.py) starts the edge. With `pulse` (default: PULSE_CLOCK, which CI
    takes) the PULSE trapezoids, whose breakpoints hold the step."""
    if pulse is None:
        pulse = PULSE_CLOCK
    d = ck_delay_s
    if pulse:
        hi = T_CK / 2 - CK_EDGE
        return [f"vckp ckp_s 0 pulse(-0.25 0.25 {d:.4e} {CK_EDGE:g} {CK_EDGE:g} {hi:g} {T_CK:g})",
                f"vckn ckn_s 0 pulse(0.25 -0.25 {d:.4e} {CK_EDGE:g} {CK_EDGE:g} {hi:g} {T_CK:g})"]
    sq = tx.smooth_square(d + CK_EDGE / 2, T_CK, CK_EDGE)
    return [f"bckp ckp_s 0 V = 0.25*{sq}", f"bckn ckn_s 0 V = -0.25*{sq}"]


def pd_sources(pd, vdd_node="vdd_b"):
    """pd_tap2 and pd_err, each 1 kohm-fed from 0 or vdd: pd = {"pd_tap2": 0/1, "pd_err": 0/1}
    (full mode both 0; low-power mode both 1, as the logic drives them after the switch)."""
    lines = []
    for name in PD_PINS:
        v = pd.get(name) if isinstance(pd, dict) else None
        if v not in (0, 1) or isinstance(v, bool):
            raise LaneError(f"{name} = {v!r}: 0 or 1")
        lines.append(f"r_{name} {vdd_node if v else '0'} {name} 1k")
    return lines


def write_deck(run, header, netlist, corner, codes, ck_delay_s, analysis="tran", lane_text=None,
               pd=None):
    """The lane deck in run/lane.sp (or run/lane_op.sp); returns the bits sent. pd: the levels of
    pd_tap2 and pd_err (pd_sources; default FULL_PD, both 0).

    analysis "tran": the transient that the figures come from; "op": the operating point alone
    (header and netlist None: tools/rundeck.sh puts its own header after the title); "start"
    (run/lane_start.sp): the first START_CHECK_S of the transient, for the start's check.
    """
    check_codes(codes)
    if corner not in CORNERS:
        raise LaneError(f"unknown corner {corner!r}")
    bits = tx.prbs7(NBITS, SEED)
    (run / "tx_prbs7.sp").write_text("\n".join(tx.pwl_lines(bits, ui=UI, name="tx_prbs7")) + "\n")
    t_stop = NBITS * UI
    lines = [f"crestrx lane ({corner}): PRBS7 through the channel, every block on transistors"]
    lines += [f".include {f}" for f in (header, netlist) if f]
    # the schematic dfe_half, or the drawn half's extraction where the netlist has it
    lines.append(start.slicers_include(netlist, run, ROOT))
    for f in ["spare_dec.sp", "demux8.sp", "bias.sp", "crestrx_lane.sp"]:
        lines.append(f".include {ROOT / 'spice' / f}")
    lines.append(f".include {ROOT / 'channel' / 'channel.sp'}")
    d = ck_delay_s
    lines += [
        "* supplies of the IP (their currents give the energy) and the bench's own supply",
        "vvcc vcc 0 {vcc}",
        "vvdd vdd 0 {vdd}",
        "vvdd_b vdd_b 0 {vdd}",
        "* transmitter: Thevenin +-0.4 V per side behind 50 ohm; the channel; board AC-coupling capacitors",
        f".include {run / 'tx_prbs7.sp'}",
        "xtx txp txn tx_prbs7",
        "xch txp txn chp chn channel",
        "ccp chp rxp 100n",
        "ccn chn rxn 100n",
        "* 5 GHz clock: +-0.25 V a side behind 50 ohm (500 mVppd into clk_buf's 100 ohm), AC-coupled;",
        "* ck_p - ck_n rises (the even half's sampling edge) through 0 at the delay + 15 ps (the 50 %",
        "* point of a 30 ps edge starting at the delay), then every 200 ps",
        *clock_sources(d),
        "rckp ckp_s ckp_r 50",
        "rckn ckn_s ckn_r 50",
        "cckp ckp_r ck_p 100n",
        "cckn ckn_r ck_n 100n",
        "* reference current into the pin",
        "iiref vdd_b iref 100u",
        "riref vdd_b iref 1meg",
        "* codes: " + ", ".join(f"{k} {codes[k]}" for k in CODE_KEYS),
    ]
    for key, prefix, n, _ in CODE_PINS:
        lines += code_sources(prefix, codes[key], n)
    lines += rotation_sources()
    lines += pd_sources(FULL_PD if pd is None else pd)
    lane_text = LANE_SP.read_text() if lane_text is None else lane_text
    lines += lane_instance(lane_ports(lane_text))
    vecs = ([f"v(d{k})" for k in range(32)] + ["v(ck312)",
            "v(xlane.se_p)", "v(xlane.se_n)", "v(xlane.so_p)", "v(xlane.so_n)",
            "v(xlane.cka_p)", "v(xlane.cka_n)", "i(vvcc)", "i(vvdd)"]
            + [f"v(mon{k})" for k in range(5)] + list(MON0_CHAIN_VECTORS))
    lines += [
        "* 1 Gohm from every node to ground (nA at these voltages) keeps no node floating, and KLU",
        "* solves the large matrix faster (docs/notes/lane-simulation-cost.md)",
        ".option rshunt=1e9 klu",
        ".control",
        "set num_threads=1",
    ]
    if analysis in ("tran", "start"):
        stop, name = (t_stop, "lane") if analysis == "tran" else (START_CHECK_S, "lane_start")
        wr = f"wrdata {run / (name + '.dat')} " + " ".join(vecs)
        lines += [
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            "save " + " ".join(vecs),
        ]
        # the start's check runs the run's own control lines, progress marks and all
        lines += progress_tran_lines(stop, run / SIM_TIME, wr)
        lines.append(wr)
        if analysis == "start":
            lines.append("rusage everything")
        name += ".sp"
    elif analysis == "op":
        lines += ["op", "set filetype=ascii", f"write {run / 'lane_op.raw'}"]
        name = "lane_op.sp"
    else:
        raise LaneError(f"unknown analysis {analysis!r}")
    lines += [".endc", ".end"]
    (run / name).write_text("\n".join(lines) + "\n")
    return bits


# ---- the start: the lane's operating point solved in partitions (benches/lane/start.py) ----
# (docs/notes/lane-partitioned-start.md). The whole lane's own operating point does not
# converge at any corner; each partition of start.PARTITIONS does, with self-heating off, and
# the lane's transient holds the joined solution (start.hold_lines) while it solves its own
# operating point.
# The lane's outputs (d[31:0], ck312, the monitors) are bench nodes that only the front
# partition sees, unloaded there: they are left to the lane's own operating point.
START_SKIP = {f"d{k}" for k in range(32)} | {"ck312"} | {f"mon{k}" for k in range(5)}
# Nor are the nodes that the bench's ideal sources set (its supplies, the clock sources' own
# nodes, which the preop deck has at 0 V and the run at its first level): a hold there only
# fights the source (1,250 A through vckp at tt) and moves no node.
START_SKIP |= {"vcc", "vdd", "vdd_b", "ckp_s", "ckn_s"}
START_SKIP |= {f"{name}_s" for name, _, _ in ROTATION}
# The start's check (op_check) runs the whole lane held by the start and the first 0.5 ns of its
# transient: the held operating point converges and the lane runs on from its release.
START_CHECK_S = 0.5e-9


def start_hold(run, deck_text, header, lane_path=LANE_SP):
    """The lines of the lane's start: start.solve's partitions of the whole lane (each
    partition deck made from the preop deck), the thermal nodes at each HBT's rise, held by
    start.hold_lines. The full run holds every node so found (but the channel's inner nodes)
    while it solves its own operating point (the devices' internal nodes and the lane's outputs
    of START_SKIP), and releases them at t = 0."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LaneError("PDK_ROOT is not set: the start needs the kit's HBT library")
    pre = preop_deck(run, deck_text, lane_path)
    (run / "preop.sp").write_text(pre)
    try:
        joined = start.solve(run, pre, Path(lane_path).read_text(), header, read_raw_op, pdk)
    except start.StartError as e:
        raise LaneError(f"the start: {e}") from e
    try:
        holds = start.hold_lines(joined, START_SKIP)
    except start.StartError as e:
        raise LaneError(f"the start: {e}") from e
    if len(holds) < 800:
        raise LaneError(f"{len(holds)} node voltages from the start's partitions: too few")
    return holds


def preop_deck(run, deck_text, lane_path=LANE_SP):
    """The first step's deck (writes run/lane_preop.sp, the lane without its deserialiser)."""
    lines = []
    for line in Path(lane_path).read_text().splitlines():
        tok = line.split()
        if tok and tok[0].startswith("xdes"):
            lines += [f"r_{tok[0]}_{q} {q} vss 1k" for q in tok[4:8]]
        elif tok and tok[0].startswith("xwck"):
            lines += ["r_xwck_ckl ckl vss 1k", "r_xwck_ck312 ck312 vss 1k"]
        else:
            lines.append(line)
    (run / "lane_preop.sp").write_text("\n".join(lines) + "\n")
    pre = deck_text.replace(f".include {lane_path}", f".include {run / 'lane_preop.sp'}")
    if pre == deck_text:
        raise LaneError(f"the deck does not include {lane_path}")
    a, b = pre.index(".control"), pre.index(".endc")
    pre = pre[:a] + (".control\nset num_threads=1\nop\nset filetype=ascii\n"
                     f"write {run / 'preop.raw'}\n") + pre[b:]
    # The AC-coupling capacitors must hold the sources' mean (0 V), not their level at t = 0
    # (the first bit, the clock's low level): here the transmitter and the clock are at 0 V.
    keep = []
    for line in pre.splitlines():
        if line.startswith(".ic "):
            continue
        if line.startswith("xtx "):
            keep += ["rtx0p txp 0 50", "rtx0n txn 0 50"]
        elif line.startswith(("vckp ", "vckn ", "bckp ", "bckn ")):
            keep.append("v" + " ".join(line.split()[:3])[1:] + " 0")   # a V source at 0 V
        else:
            keep.append(line)
    return "\n".join(keep) + "\n"


# The simulated time while the transient runs: ngspice -b prints none (no "Reference value"
# lines for this deck), so the deck stops the transient at PROGRESS_MARKS evenly spaced times
# (`stop when time > t`, then `resume`: the time points are those of one uninterrupted run),
# and at each writes the last time point it reached to SIM_TIME in the run folder. A transient
# that ended short of its mark (it aborted) writes its waveform and quits, and check_complete
# then fails on it; without that check a `resume` would start the whole transient again.
PROGRESS_MARKS = 10
SIM_TIME = "sim_time.log"
# The transient's largest step: 5 ps with the PULSE clock and the trapezoidal rule, with which
# every corner ran through in the CI runs of commits 823df1a and b37067f. With the smooth clock
# at 5 ps the transient stopped at 0.399 ns at tt (the cells of commit 5b34b80) and, under Gear,
# at 4.09 ns at fast (this tree's cells), each time on xc2cm.xq2n, cml2cmos_l's follower (NaN in
# its thermal limiting); both smooth-clock decks ran through at 4 ps; this tree's fast deck on the
# PULSE clock at 5 ps ran past 4.09 ns to 12 ns (120 bits, 2026-12-21; docs/notes/lane-trapezoidal-nan-tt.md)
TMAX = os.environ.get("CRESTRX_LANE_TMAX", "5p")   # the variable: design runs only


def progress_tran_lines(t_stop, sim_time, wrdata):
    """The .control lines of the lane's transient with its progress marks."""
    marks = [t_stop * k / PROGRESS_MARKS for k in range(1, PROGRESS_MARKS)]
    out = []
    for k, tk in enumerate(marks):
        out.append(f"stop when time > {tk:.4e}")
        out.append(f"tran 1p {t_stop:.4e} 0 {TMAX}" if k == 0 else "resume")
        out += ["let tnow = time[length(time)-1]",
                f"echo $&tnow >> {sim_time}",
                f"if tnow < {tk:.4e}",
                "  echo the transient ended before its progress mark",
                f"  {wrdata}",
                "  quit",
                "end",
                "delete all"]
    out.append("resume")
    return out


def last_sim_time(text):
    """The last simulated time in SIM_TIME's text (one number a line), or None when there is
    none yet; a line that is not a number is an error."""
    last = None
    for ln in text.splitlines():
        if not ln.strip():
            continue
        try:
            last = float(ln.strip())
        except ValueError:
            raise LaneError(f"{SIM_TIME}: unparsed line {ln!r}") from None
    return last


OP_DONE = "Initial Transient Solution"   # ngspice prints it once the operating point is solved


def run_ngspice(deck, log, progress, t_stop, poll_s=20.0):
    """ngspice -b DECK into LOG; a line in PROGRESS every poll_s with the simulated time."""
    t0, t_op = time.time(), None
    (deck.parent / SIM_TIME).unlink(missing_ok=True)      # a past run's marks
    with open(log, "w") as fh, open(progress, "a") as pr:
        proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=fh,
                                stderr=subprocess.STDOUT)
        while True:
            try:
                rc = proc.wait(timeout=poll_s)
                break
            except subprocess.TimeoutExpired:
                pass
            with open(log, errors="replace") as lf:
                text = lf.read()
            st = deck.parent / SIM_TIME
            ts = last_sim_time(st.read_text()) if st.exists() else None
            el = time.time() - t0
            if ts:
                left = el * (t_stop - ts) / ts
                pr.write(f"{_now()} tran at {ts * 1e9:.2f} of {t_stop * 1e9:.1f} ns "
                         f"({100 * ts / t_stop:.0f} %), {el / 60:.1f} min, about {left / 60:.0f} min to go\n")
            elif t_op is not None or OP_DONE in text:
                t_op = t_op if t_op is not None else el
                pr.write(f"{_now()} {el / 60:.1f} min, transient since {t_op / 60:.1f} min (its "
                         f"first progress mark at {t_stop / PROGRESS_MARKS * 1e9:.1f} ns)\n")
            else:
                pr.write(f"{_now()} {el / 60:.1f} min, operating point\n")
            pr.flush()
    return rc


def _now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%H:%M:%S")


def check_complete(dat, t_stop, log_text=""):
    """The waveform must reach the stop time: a transient that aborted is a failure."""
    last = None
    with open(dat, "rb") as f:
        f.seek(0, os.SEEK_END)
        size = f.tell()
        f.seek(max(0, size - 20000))
        rows = [r.split() for r in f.read().decode(errors="replace").splitlines() if r.strip()]
    for r in reversed(rows):
        try:
            last = float(r[0])
            break
        except (ValueError, IndexError):
            continue
    if last is None:
        raise LaneError(f"{dat}: no data rows")
    if last < t_stop * (1 - 1e-6):
        why = "timestep too small" if "timestep too small" in log_text.lower() else "see lane.log"
        raise LaneError(f"the waveform ends at {last * 1e9:.3f} ns, before the stop time "
                        f"{t_stop * 1e9:.3f} ns ({why})")
    return last


# The monitors on transistors: which bit of d each carries, and how many words disagree. Each
# monitor (cells/mon.sch) takes its position's decision on the edges on which the demultiplexer
# takes the bit of one stream (a latch on the L2's phase of ckb, flip-flops on demux8's buffered
# first-divider phase and ck1g25, deser4's shift and output flip-flops): an even monitor follows
# stream s6's path, an odd one s7's, so mon changes with d and carries bit 30 (even) / 31 (odd)
# of the same word (lag 0) at every corner, whatever state the dividers start in
# (docs/notes/mon-capture-corner.md). mon0 (D_e) and mon4 (the spare, at spare_pos 0 a data
# slicer on summer e, clocked as an even position) decide the even half's data and are searched
# together among the even bits; mon1 (D_o) among the odd bits. mon2 and mon3 (E_e, E_o at +dlev)
# take the same capture, so they carry sign(v - dlev) of bit 30 / 31; they are not judged here.
MON_GROUPS = (("even", (0, 4), 0), ("odd", (1,), 1))


def mon_figures(dat, vdd, shorted=None):
    """Lines for the lane's output: the data monitors' best (lag, bit) against d, each mon read
    with d at each rising edge of ck312 (mid-word: mon changes with d, on the ckl edge that loads
    deser4's output register, and ck312 rises about 1.5 ns after it).
    shorted: {monitor: (t_from, t_to)} (shorted_windows): a monitor's words read (the ck312
    rising edge) in its window are left out of its group's figures: the group's (lag, bit) is
    searched on its other monitors, and the shorted one is compared at that (lag, bit) over its
    other words; what it read in the window is an info line."""
    shorted = {} if shorted is None else shorted
    names = [f"v(d{j})" for j in range(32)] + ["v(ck312)"] + [f"v(mon{k})" for k in range(5)]
    w = measure.read_wrdata(dat, names)
    t = w["time"]
    t_words, words = measure.recover_words(t, [w[f"v(d{j})"] for j in range(32)], w["v(ck312)"],
                                           vdd / 2)
    out, lags = [], range(-4, 5)
    for name, ks, parity in MON_GROUPS:
        mons = {k: (np.interp(t_words, t, w[f"v(mon{k})"]) > vdd / 2).astype(int) for k in ks}
        off = {k: (t_words >= shorted[k][0]) & (t_words <= shorted[k][1]) for k in ks if k in shorted}
        off = {k: m for k, m in off.items() if m.any()}
        free = [k for k in ks if k not in off]
        if not free:
            raise LaneError(f"mon_{name}: every monitor of the group is shorted in the run")
        a = measure.mon_alignment(words, [mons[k] for k in free], SETTLE_WORDS, parity, lags=lags)
        unique = a["next_mismatches"] > a["mismatches"]
        mis, comp = a["mismatches"], a["compared"]
        for k, m in off.items():
            mk, nk = measure.mon_mismatches(words, mons[k], SETTLE_WORDS, a["lag"], a["bit"],
                                            keep=~m)
            mis += mk
            comp += nk
            out.append(f"# info_mon{k}_shorted: read {shorted[k][0] * 1e9:.2f} to "
                       f"{shorted[k][1] * 1e9:.2f} ns (D_e's auto-zero decisions, left out): "
                       + " ".join(str(v) for v in mons[k][m]) + f" ({int(m.sum())} words, "
                       f"{int(mons[k][m].sum())} ones); compared over its {nk} other words")
        out.append(f"mon_{name}_mismatches = {mis}")
        out.append(f"# mon_{name} (mon{', mon'.join(map(str, ks))}): bit {a['bit']} of d, "
                   f"leading d by {a['lag']} words; {mis} of {comp} bits disagree"
                   + (f" (the alignment searched on mon{', mon'.join(map(str, free))})" if off else "")
                   + f", next best (lag, bit) {a['next_mismatches']} of {a['next_compared']}"
                   + ("" if unique else " (not unique: too few words)"))
        if name == "even" and unique:
            lags = [a["lag"]]      # the odd monitor is loaded on the same ckl edge as the even
    return out


def short_window(steps=ROTATION, cal=0):
    """(t_from, t_to): cal[cal] high in the rotation step, from the end of its rising ramp to the
    start of its fall (the freed slicer's inputs shorted at its replica common mode)."""
    t_on = t_off = None
    for name, t, lev in steps:
        if name == f"cal{cal}":
            if lev and t_on is None:
                t_on = t + ROT_RAMP
            elif not lev and t_on is not None:
                t_off = t
                break
    if t_on is None or t_off is None:
        raise LaneError(f"the rotation step has no cal{cal} rise and fall")
    return t_on, t_off


def mon0_short_figures(dat, vdd, steps=ROTATION):
    """Lines for the lane's output: mon0's words read over D_e's short (cal0 high, short_window)
    against D_e's own first-latch decisions. Each word read at a rising edge of ck312 (as
    mon_figures reads mon) is followed back along mon0's capture chain to the decision instant it
    carries (measure.mon_capture_instants on mon0's own clocks, MON0_CHAIN); the words whose
    instant lies inside the short are compared with the sign of D_e's q_p - q_n at that instant
    (measure.mon_short_check), those in D_e's memory band or flip (the decisions around the
    instant not all equal) and those unresolved counted apart. Prints mon0_short_compared,
    mon0_short_mismatches, mon0_short_alternating, mon0_short_unresolved and an info line a word.
    A missing column, a broken chain or no word inside the short fails (MeasureError)."""
    ch = MON0_CHAIN
    names = (["v(ck312)", "v(mon0)", *VECTORS["clock"]] + list(MON0_CHAIN_VECTORS))
    w = measure.read_wrdata(dat, names)
    t = w["time"]
    w0, w1 = short_window(steps, 0)
    t_reads = measure.crossings(t, w["v(ck312)"], vdd / 2, rising=True)
    # the words that may carry a decision of the short: read after it starts, and within two
    # words of its end (a word carries a decision about 2.5 to 3 ns before its read)
    cand = t_reads[(t_reads > w0) & (t_reads < w1 + 6.4e-9)]
    diff = lambda pn: w[pn[0]] - w[pn[1]]                       # noqa: E731
    ck = diff(VECTORS["clock"])
    chain = measure.mon_capture_instants(t, cand, w[ch["ckl"]], w[ch["ck125"]], diff(ch["c4"]),
                                         diff(ch["c2"]), diff(ch["ckb"]), ck, vdd)
    mons = (np.interp(cand, t, w["v(mon0)"]) > vdd / 2).astype(int)
    r = measure.mon_short_check(t, diff(ch["q"]), ck, diff(ch["ckb"]), cand, mons, chain[:, 0],
                                (w0, w1))
    out = [f"mon0_short_compared = {r['compared']}", f"mon0_short_mismatches = {r['mismatches']}",
           f"mon0_short_alternating = {r['alternating']}",
           f"mon0_short_unresolved = {r['unresolved']}"]
    lag = np.median([tr - ti for tr, ti, *_ in r["words"]])
    out.append(f"# info_mon0_short: cal0 high {w0 * 1e9:.2f} to {w1 * 1e9:.2f} ns (D_e shorted at "
               f"cme); mon0's words whose decision instant lies inside, against D_e's first latch "
               f"(q_p - q_n {measure.Q_READ * 1e12:.0f} ps after the instant, or at mon's latch A "
               f"closing): {len(r['words'])} words, each read {lag * 1e9:.2f} ns after its instant; "
               f"{r['alternating_agree']} of the {r['alternating']} alternating words read D_e's "
               "decision at their own instant")
    for tr, ti, m, (db, d, da), kind in r["words"]:
        out.append(f"# info_mon0_short_word: read {tr * 1e9:.3f} ns, instant {ti * 1e9:.3f} ns, "
                   f"mon0 {m}, D_e {db} {d} {da} (before, at, after): {kind}"
                   + (" MISMATCH" if kind == "compared" and m != d else ""))
    return out


def lane_figures(dat, sent, vcc, vdd, t_stop):
    """measure.lane_figures on this bench's settings; it too fails on a table short of t_stop."""
    return measure.lane_figures(dat, sent, vcc=vcc, vdd=vdd, ui=UI, settle_words=SETTLE_WORDS,
                                bit_rate=BIT_RATE, vectors=VECTORS, lags=LAGS, t_stop=t_stop)


def run_lane(env, use_pipeline=True, importer=None, low_power=False, switch=None):
    """The lane bench (low_power: the lane_lp bench, module docstring); switch stands in for
    lp_switch.LowPowerSwitch (tests only)."""
    s = settings(env)
    run = s["run"]
    run.mkdir(parents=True, exist_ok=True)
    progress = run / "progress.log"
    progress.write_text(f"{_now()} lane bench{' (low power)' if low_power else ''}, corner "
                        f"{s['corner']}, {NBITS} bits\n")
    print(f"# progress: {progress}", flush=True)
    if use_pipeline:
        with open(progress, "a") as pr:
            pr.write(f"{_now()} the model's pipeline: block benches, pick, training (model/model.log)\n")
        (run / "model").mkdir(parents=True, exist_ok=True)
        with open(run / "model" / "model.log", "w") as ml:
            def mlog(line):
                ml.write(line + "\n")
                ml.flush()
            if low_power:
                chosen = low_power_codes(run / "model", importer, log=mlog, switch=switch)
            else:
                chosen = pipeline_codes(run / "model", importer, log=mlog)
    else:
        chosen = hand_codes(s["corner"])
        if low_power:
            chosen.update(pd=dict(HAND_LP_PD), source="hand codes, low power")
    codes, ck_delay = chosen["codes"], chosen["ck_delay_s"]
    pd = chosen.get("pd", FULL_PD)
    if low_power:
        chosen["model_eye_lp_mv"] = model_eye_lp(chosen)
    with open(progress, "a") as pr:
        pr.write(f"{_now()} codes ({chosen['source']}): {codes}, {pd}, clock delay "
                 f"{ck_delay * 1e12:.1f} ps\n")
    sent = write_deck(run, s["header"], s["netlist"], s["corner"], codes, ck_delay, pd=pd)
    deck = (run / "lane.sp").read_text()
    with open(progress, "a") as pr:
        pr.write(f"{_now()} the start: operating point in partitions (start.log)\n")
    holds = start_hold(run, deck, s["header"])
    (run / "lane.sp").write_text(deck.replace(".control", "\n".join(holds) + "\n.control", 1))
    t_stop = NBITS * UI
    log = run / "lane.log"
    rc = run_ngspice(run / "lane.sp", log, progress, t_stop)
    text = log.read_text(errors="replace")
    if rc != 0 or "\nError" in text or text.startswith("Error"):
        sys.stderr.write(text[-3000:])
        raise LaneError(f"ngspice failed (exit {rc}), see {log}")
    if not (run / "lane.dat").exists():
        raise LaneError(f"ngspice wrote no lane.dat, see {log}")
    check_complete(run / "lane.dat", t_stop, text)
    res = lane_figures(run / "lane.dat", sent, s["vcc"], s["vdd"], t_stop)
    # lane_lp: no row reads its eye, printed as info (the same fold as the lane's)
    eyes = ["eye_height_mv", "eye_width_ui"]
    out = [f"{k} = {res[k]:.6g}" for k in ["bit_errors", "bits_checked"]
           + ([] if low_power else eyes) + ["energy_pj_per_bit"]]
    if low_power:
        out.append(f"# info_eye (summer outputs, worse half; no row reads it in low power): "
                   f"{res['eye_height_mv']:.1f} mVppd, {res['eye_width_ui']:.3f} UI")
    out += mon_figures(run / "lane.dat", s["vdd"], shorted_windows())
    out += mon0_short_figures(run / "lane.dat", s["vdd"])
    t0, t1 = res.get("window_s", (float("nan"), float("nan")))
    inside, after = rotation_inside((t0, t1))
    out.append("# info_rotation: " + ", ".join(f"{n} = {v} at {t * 1e9:.1f} ns" for n, t, v in ROTATION)
               + f"; compared edges {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns: "
               + ("every step inside" if inside else "NOT every step inside")
               + f", {after * 1e9:.2f} ns of compared edges after the last step")
    closed = False
    if low_power:
        out += low_power_info(chosen, pd, res)
    elif "model_eye_mv" in chosen:
        out.append(f"# model_eye_mv: {chosen['model_eye_mv']:.6g}, train_fail: {chosen['train_fail']}")
        if res["eye_height_mv"] > 0:
            err = 100 * abs(chosen["model_eye_mv"] - res["eye_height_mv"]) / res["eye_height_mv"]
            out.append(f"eye_height_error_pct = {err:.6g}")
        else:
            closed = True
    out.append(f"# corner {s['corner']}, {NBITS} bits, codes ({chosen['source']}): "
               + ", ".join(f"{k} {codes[k]}" for k in CODE_KEYS)
               + f", pd_tap2 {pd['pd_tap2']}, pd_err {pd['pd_err']}"
               + f", clock delay {ck_delay * 1e12:.1f} ps")
    out += [f"# {k}: {v}" for k, v in res.items() if k.startswith("info_")]
    with open(progress, "a") as pr:
        pr.write(f"{_now()} done\n" + "\n".join(out) + "\n")
    print("\n".join(out), flush=True)
    if closed:
        raise LaneError("the transistor lane's eye is closed: its error against the model's "
                        "eye is not defined")


# ---- the start's check (make lane-op CORNER=...) ----


def read_raw_op(path):
    """Names and values of an ascii raw file of one operating point (start.read_raw_op)."""
    return start.read_raw_op(path, LaneError)


_RUSAGE = {key: re.compile(rf"^{re.escape(key)}\s*=\s*([0-9.eE+-]+)\s*$", re.M)
           for key in ("Total iterations", "Transient iterations", "Total analysis time (seconds)")}


def held_op_cost(log_text):
    """(operating-point iterations, analysis s) from ngspice's `rusage everything`: the total
    iterations less the transient's, and the total analysis time. A log without them fails."""
    found = {}
    for key, rx in _RUSAGE.items():
        m = rx.search(log_text)
        if not m:
            raise LaneError(f"ngspice's log has no rusage figure {key!r}")
        found[key] = float(m.group(1))
    total, tran = found["Total iterations"], found["Transient iterations"]
    if tran > total:
        raise LaneError(f"rusage: {tran:g} transient iterations of {total:g} in all")
    return int(total - tran), found["Total analysis time (seconds)"]


def op_check(corner, run=None, low_power=False):
    """The lane's start at a corner, alone (make lane-op CORNER=...): the partitions of
    start.PARTITIONS on the hand codes, with tools/rundeck.sh's header, then the whole lane held
    by them through its operating point and the first START_CHECK_S of its transient. Returns 0
    if every partition converged and the held lane ran to START_CHECK_S."""
    if corner not in CORNERS:
        raise LaneError(f"unknown corner {corner!r}: the lane knows {CORNERS}")
    pd = HAND_LP_PD if low_power else FULL_PD
    run = Path(run or ROOT / "build" / "runs" / ("lane_lp" if low_power else "lane") / f"op-{corner}")
    run = run.resolve()      # the start's decks run in their own folder
    run.mkdir(parents=True, exist_ok=True)
    r = subprocess.run([str(ROOT / "tools" / "rundeck.sh"), "/dev/null", corner, str(run / "rd")],
                       capture_output=True, text=True)
    header = run / "rd" / "header.spice"
    if not header.exists():
        raise LaneError(f"tools/rundeck.sh wrote no header: {r.stderr[-500:]}")
    shutil.copy(run / "rd" / ".spiceinit", run / ".spiceinit")
    h = hand_codes(corner)
    write_deck(run, str(header), None, corner, h["codes"], h["ck_delay_s"], pd=pd)
    t0 = time.time()
    try:
        holds = start_hold(run, (run / "lane.sp").read_text(), str(header))
    except LaneError as e:
        print(f"# corner {corner}, {time.time() - t0:.0f} s")
        print("lane_start_converged = 0")
        print(f"# {e}")
        return 1
    print(f"# corner {corner}, {time.time() - t0:.0f} s, {run / 'start.log'}")
    print("lane_start_converged = 1")
    print(f"# {len(holds)} nodes held")
    print("\n".join(f"# {l}" for l in (run / "start.log").read_text().splitlines()))
    # the whole lane from the start: its held operating point, then its release at t = 0
    write_deck(run, str(header), None, corner, h["codes"], h["ck_delay_s"], analysis="start", pd=pd)
    deck = (run / "lane_start.sp").read_text()
    (run / "lane_start.sp").write_text(deck.replace(".control", "\n".join(holds) + "\n.control", 1))
    t1 = time.time()
    rc = run_ngspice(run / "lane_start.sp", run / "lane_start.log", run / "progress.log",
                     START_CHECK_S)
    text = (run / "lane_start.log").read_text(errors="replace")
    try:
        if rc != 0 or "\nError" in text or not (run / "lane_start.dat").exists():
            raise LaneError(f"ngspice failed (exit {rc}), see {run / 'lane_start.log'}")
        check_complete(run / "lane_start.dat", START_CHECK_S, text)
        iters, analysis_s = held_op_cost(text)
        w = measure.read_wrdata(run / "lane_start.dat", ["i(vvcc)"])
    except (LaneError, measure.MeasureError) as e:
        print("lane_held_start = 0")
        print(f"# {e}")
        return 1
    print("lane_held_start = 1")
    print(f"# the whole lane held by the start: {iters} operating-point iterations, "
          f"{analysis_s:.0f} s of analysis, {time.time() - t1:.0f} s in all to "
          f"{START_CHECK_S * 1e9:g} ns; vcc current {-w['i(vvcc)'][0] * 1e3:.2f} mA at t = 0, "
          f"{-w['i(vvcc)'][-1] * 1e3:.2f} mA at {START_CHECK_S * 1e9:g} ns ({run / 'lane_start.log'})")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--hand-codes", action="store_true",
                    help="run on the hand codes of HAND_CODES, not the model pipeline's")
    ap.add_argument("--op-check", metavar="CORNER", help="solve the lane's operating point alone")
    ap.add_argument("--low-power", action="store_true",
                    help="the lane_lp bench: trained in full mode, then switched to low power "
                         "(pd_tap2 and pd_err high, the codes the logic then drives)")
    ap.add_argument("--run", help="the run folder of --op-check (default build/runs/lane[_lp]/op-CORNER)")
    a = ap.parse_args(argv)
    try:
        if a.op_check:
            return op_check(a.op_check, run=a.run, low_power=a.low_power)
        run_lane(os.environ, use_pipeline=not a.hand_codes, low_power=a.low_power)
    except (LaneError, measure.MeasureError) as e:
        sys.exit(f"lane: {e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
