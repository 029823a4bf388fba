"""The model's block benches: they measure its parameters (model/params.py) at one corner.

Each bench is a short ngspice deck on the project's leaf cells and SPICE levels (spice/), with
the lane's wiring and loads: both dfe_half (summer, tap DACs, tap_sel, the D and E positions'
lat_in1, data latch and L2), both data_sel, both error slicers and the spare on its two-input
lat_in, as in the lane; the clock from the lane bench's source through clk_buf, with demux8's
first divider on ckb. Before the first deck the ports of every cell wired here are read and
compared (check_ports). Where a bench needs a controlled input it drives a summer's main input
from a stand-in of the CTLE output (differential PWL around the CTLE's measured output common
mode, through R_CTLE a side, 30 ps edges). One ngspice process at a time, one thread. Every
deck runs in two steps, as the lane starts (Runner.run; docs/notes/model-bench-operating-point.md):
its operating point with the HBTs' self-heating off, solved in partitions (START_PARTITIONS,
each trying START_ATTEMPTS in order until one converges), then the deck itself on the corner's
real models (self-heating on, `.option rshunt=1e9 klu`) with every node so found held by `.ic`
(a transient) or given as `.nodeset` (`.dc`), and every HBT found off there flagged `off` for
the operating point's first iterations (off_hints; docs/notes/model-bench-cost.md). The pulse
bench's `.ac` instead holds the start and releases it in a DC sweep, then holds each code's
released point through inductors for the `.ac`'s own operating point (Runner.run_ac_released;
docs/notes/model-pulse-released-start.md). A step that fails is the bench's failure; there is
no retry of a deck. The bias block's outputs that no block of a deck takes are loaded with
BIAS_DUMMY_OHM (a bench load).

  pulse   (.ac, one sweep per CTLE code of AC_CODES) transmitter 50 ohm a side, channel, board
          capacitors, pads, termination, CTLE, both halves with the tap DACs at code 0 and every
          first latch held transparent (static_clock). H(f) from the EMF difference to D_e's latch
          input (and to the summer output); the pulse of one symbol is
              h(t) = IFFT(H(f) P(f)),  P the spectrum of one symbol's EMF difference (0.8 V,
              one UI, 30 ps edges), as channel/pulse.py computes the channel's pulse.
  clock   the lane's clock source (+-0.25 V a side behind 50 ohm, 30 ps edges, AC-coupled, at 0
          for the operating point); D_e's and D_o's summers are driven by stand-ins whose edges
          drift by DRIFT a period against the clock: a latch decides the new bit while the edge
          (its zero crossing at the latch input) comes before its sampling instant, the old bit
          after it; the instant is the middle of the phases that fit every decision.
              clk_delay_s = t_s(D_e) - ck_delay  (mod 200 ps)
  latch   the same set-up; D_e's summer alternates a large +-A cycle with a small x cycle, x from
          X_LIST_MV (the x used is the latch input read at the instant): the threshold after a 1
          (th_hi) and after a 0 (th_lo) lie between the x deciding 0 and those deciding 1;
              latch_hyst_mv = th_lo - th_hi  (> 0 favours the previous decision)
          the sensitivity is the largest |x - threshold| whose output has not reached half its
          full swing at the end of the hold (0 when every x resolved: below the list's step);
          the latch's own offset is -(th_hi + th_lo) / 2, taken for every position.
  taps    front end at rest into summer e, real tap DACs at +TAP_CODE, tap_sel, data_sel and
          clocked slicers; D_o's summer is driven by a stand-in toggling with its zero crossing
          UI/2 before D_o's sampling instant (the middle of a centred eye), so that D_o's output
          steps as in the lane; data_sel e's input is a stand-in of L2 (CML-H through R_L2).
              G = |v(q = +1) - v(q = -1)| / (2 TAP_CODE)   at D_e's latch input, settled
              sign = +1 if a previous 1 pulls D_e's input down under a positive code
              tap1_settled = (v(t_s(D_o) + T) - v_before) / (v_after - v_before)
          and the steps' shapes at the summer output (tap_steps, for the model's summer eye).
  trim    a DC sweep of E_e's latch alone (a stand-in of summer e's output at its measured
          common mode, through R_SUM a side, into slicer_e; lat_in1, a switch without DC current,
          is left out: its operating point failed in this small deck), from TRIM_V0 = -0.45 V
          to +0.45 V in TRIM_DV steps (vd = 0 had no operating point at slow, level 48); the
          latch held transparent; the threshold is the latch-input voltage where q_p = q_n, for
          trim codes -8, +8, +16 and level codes 8..63:
              trim_track_mv_per_lsb = |th(+8) - th(-8)| / 16, sign +1 if th(+8) > th(-8)
              trim_mv_per_lsb = TRIM_CLOCKED_PER_TRACK x trim_track_mv_per_lsb: the CLOCKED
              step (the trim current enters only while the latch tracks; the ratio is the
              offset bench's clocked step over trim_lsb's track-mode step, see below)
              dlev_mv_per_lsb = (th(lev 16) - th(lev 8)) / 8, dlev_lin_max = the highest level
              code measured whose threshold is within 10 % of code x step from the level-0
              threshold extrapolated (no case has every code bit 0: see TRIM_CASES)

usage: python3 -m model.blocks --corner tt --out tests/cases/model_params_tt.json
  (by hand: tools/rundeck.sh's header and every netlist in build/cells; `make cells` first).
Under signoff (a command bench) the decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""
import argparse
import datetime
import functools
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import params as P

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import measure  # noqa: E402
import start as START  # noqa: E402

UI = 100e-12
TCK = 200e-12
AMP = 0.4                     # transmitter EMF a side (800 mVppd into a matched load)
TR = 30e-12                   # transmitter and clock edges, 0-100 %
R_SUM = 110.0                 # stand-in for a summer output: dfe_sum's load (2 rppd in parallel)
R_CTLE = 200.0                # stand-in for the CTLE's output (its load resistors, about)
R_L2 = 250.0                  # stand-in for a latch output (cml_latch's load)
PULSE_CODES = [0, 3, 6, 9, 12, 15]
STEP_W = 5.0e-9               # each step's window (the next step is sent STEP_W later)
WIN0 = 1.4e-9                 # a step's window starts WIN0 after it is sent (before it arrives)
DRIFT = 5e-12                 # clock bench: edge drift per clock period
N_DRIFT = 24                  # 120 ps of drift from the clock source's edge on
# at the summer's main input (the latch sees them through the summer's gain, about 0.4 at
# tt, and the latch input is read back): large enough that the latch's own thermal memory
# (docs/notes/cml_latch-self-heating-memory.md) does not hold it one way
X_LIST_MV = [0.0, 2.0, -2.0, 5.0, -5.0, 10.0, -10.0, 20.0, -20.0]
A_BIG_MV = 100.0
TAPS_DRIVE_MV = 200.0
TAP_CODE = 16
# the tap-1 fraction settled at the next latch's instant that the taps bench accepts, each edge
# (params.SCALARS holds a parameter set to the same): 0 is a loop that has not moved by the
# instant, 1 settled, above 1 an overshoot still ringing there (1.116 to 1.143 at slow on the
# drawn half, the lane bench's pipeline, 2026-12-21); the loop's largest peak measured anywhere
# was 1.52 of its step, about 30 ps after the decision, not at the instant (dfe_loop, schematic,
# 2026-12-20). Below 0 (the wrong way) or at twice the step or more, the read took a wrong edge
# or level: the bench fails rather than the model taking it
TAP1_SETTLED_RANGE = (0.0, 2.0)


class BenchError(RuntimeError):
    """A block bench that did not run, or whose waveform gives no figure."""


# ---------------------------------------------------------------- running decks
class Runner:
    """Runs decks one at a time, each in two steps (start_lines): under signoff with its header
    and netlist, else at a named corner with a header written as tools/rundeck.sh writes it and
    every netlist of build/cells."""

    def __init__(self, run_dir, corner=None):
        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        self.signoff = bool(self.header and self.netlist) and corner is None
        self.corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
        self.pdk_root = os.environ.get("PDK_ROOT", "")
        if not self.pdk_root or not Path(self.pdk_root, "ihp-sg13g2").is_dir():
            raise BenchError("PDK_ROOT is not set to a folder holding ihp-sg13g2")
        if self.signoff:
            for f in (self.header, self.netlist):
                if not Path(f).is_file():
                    raise BenchError(f"missing {f}")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.includes = [self.header, self.netlist]
        else:
            if self.corner not in VDD:
                raise BenchError(f"unknown corner {self.corner}")
            self.vdd = VDD[self.corner]
            self.header = str(hand_header(self.run_dir, self.corner, self.pdk_root))
            self.includes = [self.header] + self.netlists()
        self.cpu_s = {}                  # each deck's CPU seconds (ngspice, all its runs)
        self.wall_s = {}
        self.attempts = {}
        self.last_log = ""
        self.reusing = False
        self.start_attempts = {}         # {deck: [its partitions that needed a later attempt]}
        self.powers = {}                 # {HBT path: W} at the last start's partitions

    def netlists(self):
        if self.signoff:
            return [self.netlist]
        found = sorted(str(f) for f in (ROOT / "build" / "cells").glob("*.spice"))
        if not found:
            raise BenchError("no netlists in build/cells: run `make cells` first")
        return found

    def reuse(self, name):
        """The folder of an earlier run of deck `name` under run_dir, for re-extracting its
        figures without simulating again (--reuse, never under signoff)."""
        if self.signoff:
            raise BenchError("--reuse is not for a signoff run")
        d = self.run_dir / name
        if not (d / f"{name}.log").is_file():
            raise BenchError(f"no earlier run of {name} in {d}")
        self.last_log = (d / f"{name}.log").read_text(errors="replace")
        self.cpu_s[name] = self.wall_s[name] = 0.0
        # every deck's entry, the .ac ones (run_ac_released) included: measure_all logs it
        self.attempts[name] = f"reused: the earlier run in {d}, not simulated again"
        return d

    def run(self, name, title, body, nodeset=True):
        """Runs a deck in two steps (docs/notes/model-bench-operating-point.md), the recipe of
        the lane's start (benches/lane/start.py): (1) its operating point with the HBTs'
        self-heating off (start.no_selfheat_header: the kit's VBIC cards with selft = 0, rth
        kept), each HBT's rise p x rth printed; (2) the deck itself on the corner's real header
        (self-heating on) with every node of (1), thermal nodes at their rise, held by .ic (a
        transient: released at t = 0) or started by .nodeset (.dc; none with nodeset=False),
        and every HBT that (1) found off (below OFF_W) flagged `off` for the operating point's
        first iterations (off_hints). Its wrdata files land in the returned folder. Either
        step failing is the bench's failure: no retry. An .ac deck runs through
        run_ac_released instead."""
        if self.reusing:
            return self.reuse(name)
        d = self.run_dir / name
        d.mkdir(parents=True, exist_ok=True)
        t0, c0 = time.time(), _child_cpu()
        circuit, control = self._split(name, body)
        tran = any(ln.startswith("tran ") for ln in control)
        if any(ln.startswith("ac ") for ln in control):
            raise BenchError(f"{name}: an .ac deck runs through run_ac_released")
        held, off = self.start_lines(d, name, title, circuit, ".ic" if tran else ".nodeset")
        if not tran and not nodeset:
            held = []
        cwd = self._exec(d, name, title, [*circuit, *held, *off_hints(control, off)])
        self.attempts[name] = "as started"
        self._cost(name, t0, c0)
        return cwd

    def _split(self, name, body):
        """(circuit, control) of a bench deck: the lines before its first .option line and the
        rest; the circuit gets BIAS_DUMMY_OHM on every bias output that no block takes."""
        i = next((k for k, ln in enumerate(body) if ln.startswith(".option")), None)
        if i is None or ".control" not in body[i:]:
            raise BenchError(f"{name}: the deck has no .option line before its .control block")
        circuit, control = body[:i], body[i:]
        circuit = circuit + ["* the bias block's outputs that no block here takes: a load each",
                             *[f"rbias_unused_{n} {n} 0 {BIAS_DUMMY_OHM:g}"
                               for n in unused_bias_outputs(circuit)]]
        return circuit, control

    def _cost(self, name, t0, c0):
        self.wall_s[name] = time.time() - t0
        self.cpu_s[name] = _child_cpu() - c0

    def run_ac_released(self, name, title, circuit, cases, option=".option rshunt=1e9 klu"):
        """An .ac bench whose operating points are found by a held start released in DC
        (docs/notes/model-pulse-released-start.md; the .ac's own operating point from the
        start's nodeset took 11 to 16 minutes a case at slow, from the off hints alone it had
        none: docs/notes/model-pulse-op-slow.md):
        (1) the start (start_solution: partitions, self-heating off); (2) the release run
        (NAME_release), on the corner's real header: every node of (1) held by a current
        source of release_lines, HOLD_G at full strength, released by a DC sweep of its
        strength to 0 in HOLD_STEPS steps over HOLD_DECADES decades, each point Newton from the
        last, once for each case; the last point of each sweep (no hold left) is the deck's own
        operating point for that case, written to NAME_release_K.raw; (3) the .ac, a run a
        case (NAME_acK): every held node held at that case's point by ac_hold_lines (HOLD_G_AC
        through HOLD_L: in DC a short, in the .ac 1 / (2 pi f HOLD_L), 1.6e-11 S at 100 MHz,
        under rshunt's 1e-9 S), so that the operating point converges at once to that point;
        every hold's current there is checked (hold_limit: the held point must be the deck's
        own). The cases' logs are joined in NAME.log.
        cases: [(lines that set the case, e.g. alters; the lines that measure it: the ac and
        its wrdata)]. Every HBT found off by (1) is flagged off in (2) and (3). Any step
        failing fails the bench; self.attempts[name] says how it ran."""
        if self.reusing:
            return self.reuse(name)
        d = self.run_dir / name
        d.mkdir(parents=True, exist_ok=True)
        t0, c0 = time.time(), _child_cpu()
        circuit, _ = self._split(name, [*circuit, option, ".control", ".endc"])
        self.powers = {}
        joined, off = self.start_solution(d, name, title, circuit)
        values = {k: v for k, v in joined.items() if k not in source_nodes(circuit)}
        # (2) the release, every case from the start
        raws = [d / f"{name}_release_{k}.raw" for k in range(len(cases))]
        for f in raws:
            if f.exists():
                f.unlink()
        ctl = [option, ".control", "set num_threads=1", "set filetype=ascii"]
        for (setup, _), raw in zip(cases, raws):
            ctl += [*setup, f"dc vhold_ctl 0 1 {1.0 / HOLD_STEPS:.6g}", f"write {raw}"]
        ctl += [".endc", ".end"]
        self._exec(d, f"{name}_release", f"{title} (start released in DC)",
                   [*circuit, *release_lines(values), *off_hints(ctl, off)])
        points = [release_point(f, list(values), HOLD_STEPS) for f in raws]
        # (3) the .ac, each case in a run of its own, held at its own point (one run for all,
        # the holds moved by alter, cost 8 s for the first case and 67 s for the sixth at tt)
        ops = [d / f"{name}_op_{k}.raw" for k in range(len(cases))]
        logs = []
        for k, ((setup, measure_lines), pt, op) in enumerate(zip(cases, points, ops)):
            if op.exists():
                op.unlink()
            ctl = [option + " keepopinfo", ".control", "set num_threads=1", "set wr_singlescale",
                   "set wr_vecnames", "option numdgt=12", *setup, *measure_lines,
                   "setplot op1", "set filetype=ascii", f"write {op}", ".endc", ".end"]
            self._exec(d, f"{name}_ac{k}", f"{title} (case {k + 1} of {len(cases)})",
                       [*circuit, *ac_hold_lines(pt), *off_hints(ctl, off)])
            logs.append(self.last_log)
        # the cases' logs in one (the bench's figures and --reuse read it)
        self.last_log = "".join(logs)
        (d / f"{name}.log").write_text(self.last_log)
        worst = [hold_check(f, list(values), self.powers) for f in ops]
        bad = [w for w in worst if w[0] > 1.0]
        if bad:
            raise BenchError(f"{name}: the held operating point is not the deck's own: the hold "
                             f"at {bad[0][1]} carries {bad[0][2]:.3g} (limit {bad[0][3]:.3g})")
        w = max(worst)
        self.attempts[name] = (f"start released in DC, .ac held there (the largest hold "
                               f"current {w[0]:.2g} of its limit, {w[2]:.2g} at {w[1]})")
        self._cost(name, t0, c0)
        return d

    def start_lines(self, d, name, title, circuit, kind):
        """Step (1) of run(): `kind` lines (.ic or .nodeset) for every node of start_solution.
        Returns (those lines, the HBTs found off: off_hbts)."""
        joined, off = self.start_solution(d, name, title, circuit)
        items = [f"v({k})={v:.6g}" for k, v in joined.items()]
        return [f"{kind} " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)], off

    def start_solution(self, d, name, title, circuit):
        """The deck's operating point with self-heating off, solved in partitions
        (START_PARTITIONS, in signal order, as benches/lane/start.py solves the lane): each
        partition is the deck's own sources and loads, the bias block and the partition's
        instances; its inputs from earlier partitions are driven at their solved values behind
        100 ohm, feedback inputs from later ones at a CML guess below vcc. The HBTs' thermal
        nodes are given at p x rth. The deck as a whole has no operating point even with
        self-heating off (the clock bench: singular matrix in clk_buf). A partition tries
        START_ATTEMPTS in order until one converges (partition_attempts), and fails the bench
        when none does. Returns ({node: V}, the HBTs found off: off_hbts)."""
        noheat = START.no_selfheat_header(self.header, d)
        inc = [f".include {noheat}", *[f".include {f}" for f in self.includes[1:]]]
        found = START.subckts("\n".join([title, *inc, *circuit]), self.pdk_root)
        insts, bench = deck_instances(circuit)
        parts = assign_partitions(insts)
        unused = set(unused_bias_outputs(circuit))
        solved, joined, notes, vcc, off = {}, {}, [], None, []
        own = {}                         # each partition's own solution (for its mirror)
        first = True
        for pname, mine, outputs in parts:
            nets = set(n for i in mine for n in insts[i][0]) - DECK_SUPPLIES
            lines = [*bench, *[insts[i][1] for i in insts if i in mine or i in START_ALWAYS]]
            # the bias outputs into the other partitions' blocks: a temporary load each (an
            # unloaded output made the half_e partition singular at ib8 at slow)
            mine_nets = set(n for i in mine for n in insts[i][0])
            lines += [f"rstartld_{n} {n} 0 {BIAS_DUMMY_OHM:g}" for n in bias_outputs(insts)
                      if n not in mine_nets and n not in unused]
            paths = hbt_paths_top([insts[i][1] for i in insts
                                   if i in mine or (first and i in START_ALWAYS)], found)
            raw = d / f"{name}_start_{pname}.raw"
            mirror = START_MIRRORS.get(pname)
            mirror_ns = []
            if mirror and mirror[0] in own:
                mirror_ns = mirror_nodeset(own[mirror[0]], mirror[1], mirror[2])

            def deck_for(guess, solver, extra, nets=nets, outputs=outputs, lines=lines,
                         mine_nets=mine_nets, mine=mine, raw=raw, paths=paths,
                         mirror_ns=mirror_ns):
                drive = {}
                for n in sorted(nets - set(outputs)):
                    if n in solved:
                        drive[n] = solved[n]
                    elif n in START_GUESS_BELOW_VCC and vcc is not None:
                        drive[n] = vcc - guess
                out = list(lines)
                # the other partitions' pins that only the bench's own elements reach here: a
                # DC path each (the clock bench's ck_p, behind its coupling capacitor, made the
                # half_e partition singular at slow)
                others = set(n for i in insts if i not in mine and i not in START_ALWAYS
                             for n in insts[i][0])
                out += [f"rstartfl_{n} {n} 0 {START_FLOAT_OHM:g}" for n in sorted(
                    others - mine_nets - DECK_SUPPLIES - set(bias_outputs(insts)) - set(drive))]
                for n, v in sorted(drive.items()):
                    out += [f"vstart_{n} {n}_start 0 {v:.9g}", f"rstart_{n} {n}_start {n} 100"]
                if extra == "mirror":
                    out += ["* the mirror partition's solution as a first guess", *mirror_ns]
                # no KLU by default, as in the lane's start: with KLU the half_e partition of
                # the pulse deck found no operating point at slow; without it, 7 s
                opt = ".option rshunt=1e9" + (" klu" if solver == "klu" else "")
                return drive, [*out, opt, ".control", "set num_threads=1", "op",
                               "set filetype=ascii", f"write {raw}", START.thermal_prints(paths),
                               ".endc", ".end"]

            k, (guess, solver, extra), drive = self.partition_attempts(
                d, f"{name}_start_{pname}",
                f"{title} (start, partition {pname}: operating point, self-heating off)",
                deck_for, raw, inc, bool(mirror_ns))
            vals = {key[2:-1]: v for key, v in read_raw_op(raw).items()
                    if key.startswith("v(") and "#" not in key and not START.hbt_internal(key[2:-1])}
            own[pname] = vals
            if vcc is None:
                if "vcc" not in vals:
                    raise BenchError(f"{name}: partition {pname} has no vcc in its solution")
                vcc = vals["vcc"]
            rise = START.thermal_rise(self.last_log, paths)
            joined.update(rise)
            mine_off = off_hbts(self.last_log, paths)
            self.powers.update(hbt_powers(self.last_log, paths))
            off += [q for q in mine_off if q not in off]
            for node, v in vals.items():
                top = node.split(".")[0]
                if "." in node:
                    if top in mine or (first and top in START_ALWAYS
                                       and not node.startswith(START_BIAS_OUTPUTS)):
                        joined[node] = v
                elif node in outputs or (node in nets and node not in solved
                                         and node not in drive):
                    joined[node] = v           # its outputs, and the nets it touches first
                    solved[node] = v
                elif first and node not in joined and not any(node in insts[i][0] for i in insts):
                    joined[node] = v           # the bench's own nodes (sources, stand-ins)
            if first:
                for i in START_ALWAYS:          # the bias block's own nets (its ib pins, vtt)
                    for n in insts.get(i, ((), ""))[0]:
                        if n in vals and n not in DECK_SUPPLIES and not any(
                                n in insts[j][0] for j in insts if j not in START_ALWAYS):
                            joined[n] = vals[n]
            how = "" if k == 1 else (f", attempt {k} ({solver}, guess vcc - {guess:g} V"
                                     + (", the mirror's nodeset" if extra == "mirror" else "") + ")")
            notes.append(f"{pname}: {len(mine)} instances, {len(drive)} inputs driven, "
                         f"{len(paths)} HBTs, hottest {max(rise.values(), default=0.0):.2f} K, "
                         f"{len(mine_off)} off{how}")
            if k > 1:
                self.start_attempts.setdefault(name, []).append(f"{pname} at attempt {k}")
            first = False
        (d / f"{name}_start.txt").write_text("\n".join(notes) + "\n")
        return joined, off

    def partition_attempts(self, d, name, title, deck_for, raw, includes, have_mirror):
        """One start partition's operating point, tried with each of START_ATTEMPTS in order
        until one converges (deck_for(guess, solver, extra) -> (drive, body)); an attempt with
        the mirror's nodeset is skipped when the partition has no solved mirror. A failed
        attempt's log is kept as NAME.attemptK.failed.log. Returns (attempt number from 1, the
        attempt, its drive); BenchError when every attempt fails."""
        errors = []
        for k, att in enumerate(START_ATTEMPTS, 1):
            guess, solver, extra = att
            if extra == "mirror" and not have_mirror:
                continue
            drive, body = deck_for(guess, solver, extra)
            if raw.exists():
                raw.unlink()
            try:
                self._exec(d, name, title, body, includes=includes)
                if not raw.is_file():
                    raise BenchError(f"{name} wrote no {raw.name}")
                return k, att, drive
            except BenchError as e:
                errors.append(f"attempt {k}: {e}")
                if (d / f"{name}.log").is_file():
                    shutil.move(d / f"{name}.log", d / f"{name}.attempt{k}.failed.log")
        raise BenchError(f"partition {name} found no operating point in {len(errors)} attempts: "
                         + " || ".join(errors))

    def _exec(self, d, name, title, body, includes=None):
        includes = self.includes if includes is None else includes
        deck = d / f"{name}.sp"
        deck.write_text("\n".join([title, *[ln if ln.startswith(".include") else f".include {ln}"
                                             for ln in includes], *body]) + "\n")
        if not self.signoff:
            shutil.copy(Path(self.pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit",
                        d / ".spiceinit")
        with open(d / f"{name}.log", "w") as fh:
            r = subprocess.run(["ngspice", "-b", str(deck)], cwd=d, stdout=fh, stderr=subprocess.STDOUT,
                               env=dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2"))
        log = (d / f"{name}.log").read_text(errors="replace")
        self.last_log = log
        bad = log_failures(log)
        if r.returncode != 0 or bad:
            raise BenchError(f"{name}: ngspice failed (exit {r.returncode}) in {d}: "
                             + " | ".join(bad[:4]))
        return d


def _child_cpu():
    """CPU seconds (user + system) of this process's finished children (the ngspice runs)."""
    t = os.times()
    return t.children_user + t.children_system


# ---------------------------------------------------------------- a held start, released in DC
# (Runner.run_ac_released, docs/notes/model-pulse-released-start.md)
HOLD_G = 1e4          # S: the release run's hold at full strength (the lane's, start.HOLD_G)
HOLD_STEPS = 20       # the release: its control from 0 to 1 in this many DC steps ...
HOLD_DECADES = 8      # ... the hold's conductance falling over this many decades (2.5 x a step)
                      # and to 0 at the last point
HOLD_G_AC = 100.0     # S: the .ac run's hold (its current, a difference of two 1e2 A terms,
                      # is then resolved to 1e-14 A, below ngspice's abstol on a branch current)
HOLD_L = 100.0        # H: the .ac run's hold in series: 1 / (2 pi 100 MHz 100 H) = 1.6e-11 S
# the largest current a hold may carry at the .ac's operating point (hold_limit): 0.1 uA, ngspice's
# reltol (1e-3) on a 100 uA branch, at an electrical node; at a thermal node (its current is a
# power) reltol on the HBT's power. At tt the electrical holds carried 0.19 nA at most, the
# thermal ones 0.28 uW (the CTLE's pair, 3.0 mW each: 9e-5 of it)
HOLD_I_MAX = 1e-7
HOLD_P_REL = 1e-3


def source_nodes(circuit):
    """The nets that the deck's own ideal sources set (V, E, H and B voltage sources at the top
    level) and the supplies: the held start leaves them to their sources."""
    out = set(DECK_SUPPLIES)
    for ln in circuit:
        tok = ln.split()
        if len(tok) < 3 or ln.startswith(("*", "+", ".")):
            continue
        c = tok[0][0].lower()
        if c in "veh" or (c == "b" and re.match(r"\s*v\s*=", " ".join(tok[3:]), re.I)):
            out.update(t.lower() for t in tok[1:3])
    return out


def release_lines(values, g=HOLD_G, decades=HOLD_DECADES):
    """The release run's holds: each node of values ({node: V}) pulled to its value by a
    current source s(h) x (v(node) - V), s(h) = g (e^(a (1 - h)) - 1) / (e^a - 1), a = decades
    x ln 10, of the control h = v(hold_ctl) that the release sweeps from 0 to 1: g at h = 0,
    g / 10^decades near h = 1 and exactly 0 at h = 1 (no hold left: the deck's own circuit).
    The strength is written into each source (no node of its own) and is full at h = 0, the
    sweep's first point, where ngspice's first iteration starts every node at 0: each node is
    pulled to its value from the first iteration on (a strength that is itself a node, or that
    is full at h = 1, is 0 in that iteration and the held start then had no operating point:
    singular matrix at xhe.xts.xrta at tt)."""
    a = decades * np.log(10.0)
    s_h = f"{g:g}*(exp({a:.9g}*(1-v(hold_ctl)))-1)/{np.expm1(a):.9g}"
    out = ["* the start's hold: released by a DC sweep of vhold_ctl from 0 (held) to 1 (free)",
           "vhold_ctl hold_ctl 0 dc 0"]
    for k, (node, v) in enumerate(values.items()):
        if not np.isfinite(v) or abs(v) > 1e3:
            raise BenchError(f"the start's value of {node} is {v!r}")
        out.append(f"bhold{k} {node} 0 i = {s_h}*(v({node})-({v:.9g}))")
    return out


def ac_hold_lines(values, g=HOLD_G_AC, ind=HOLD_L):
    """The .ac run's holds: each node of values ({node: V}) to a Norton source of V behind
    1 / g (a current g V into 1 / g), through an inductor ind: in DC the node is held at V, in
    the .ac it sees 1 / (j w ind) to ground."""
    out = ["* the released start's point held for the .ac's operating point; in the .ac itself",
           f"* each hold is {ind:g} H to ground"]
    for k, (node, v) in enumerate(values.items()):
        out += [f"lhold{k} {node} nhold{k} {ind:g}", f"rhold{k} nhold{k} 0 {1 / g:g}",
                f"ihold{k} 0 nhold{k} dc {g * v:.15g}"]
    return out


def read_raw_points(path):
    """(names, rows) of an ascii raw file of a real analysis with one or more points (rows: a
    list of value lists in names' order). BenchError if garbled."""
    if not Path(path).is_file():
        raise BenchError(f"missing {path}")
    names, tokens, part, npts = [], [], None, None
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            part = "vars"
        elif line.startswith("Values:"):
            part = "vals"
        elif part == "vars" and len(line.split()) >= 3:
            names.append(line.split()[1])
        elif part == "vals":
            tokens += line.split()
    n = len(names)
    if not n or npts is None or len(tokens) != npts * (n + 1):
        raise BenchError(f"{path}: garbled raw file ({n} names, {npts} points, "
                         f"{len(tokens)} values)")
    try:
        rows = [[float(x) for x in tokens[p * (n + 1) + 1:(p + 1) * (n + 1)]] for p in range(npts)]
    except ValueError as e:
        raise BenchError(f"{path}: garbled value ({e})") from None
    return names, rows


def release_point(path, nodes, steps=HOLD_STEPS):
    """{node: V} for nodes at the last point of a release sweep (the raw file of its DC sweep
    from 0 to 1 in `steps` steps): BenchError unless the sweep is whole, ends at 1 and every
    node has a finite value there."""
    names, rows = read_raw_points(path)
    if len(rows) != steps + 1 or abs(rows[0][0]) > 1e-9 or abs(rows[-1][0] - 1.0) > 1e-9:
        raise BenchError(f"{path}: the release sweep is not 0 to 1 in {steps + 1} points "
                         f"({len(rows)} points, last {rows[-1][0]:g})")
    last = dict(zip(names, rows[-1]))
    out = {}
    for n in nodes:
        v = last.get(f"v({n})", last.get(n))
        if v is None or not np.isfinite(v):
            raise BenchError(f"{path}: no value of {n} at the released point")
        out[n] = v
    return out


def hold_limit(node, powers):
    """The largest current that the .ac run's hold at node may carry (HOLD_I_MAX; at an HBT's
    thermal node PATH.t, a power: HOLD_P_REL of the HBT's power at the start, powers = {PATH:
    W}, and at least HOLD_I_MAX)."""
    if node.endswith(".t") and node[:-2] in powers:
        return max(HOLD_P_REL * abs(powers[node[:-2]]), HOLD_I_MAX)
    return HOLD_I_MAX


def hold_check(path, nodes, powers):
    """(the largest |current| / hold_limit of the .ac run's holds at its operating point, its
    node, its current, its limit): the raw file of that operating point, hold k on nodes[k].
    BenchError if a hold's current is missing or not a number."""
    vals = START.read_raw_op(path, BenchError)
    worst = (-1.0, None, 0.0, 0.0)
    for k, n in enumerate(nodes):
        i = vals.get(f"i(lhold{k})", vals.get(f"lhold{k}#branch"))
        if i is None or not np.isfinite(i):
            raise BenchError(f"{path}: no current of hold {k} ({n})")
        lim = hold_limit(n, powers)
        if abs(i) / lim > worst[0]:
            worst = (abs(i) / lim, n, abs(i), lim)
    return worst


# An HBT whose power at the start's operating point is below this is off (the gap at tt: the
# off ones, the latches' neutralising dummies with base and emitter on one net and the L2s'
# idle trim steering, 5e-15 to 1.2e-14 W; the least of the others 1.1e-6 W; at slow the
# dummies reach 6e-10 W)
OFF_W = 1e-9
_POWER = re.compile(r"^@q\.(\S+)\.qnpn13g2\[p\]\s*=\s*(\S+)\s*$", re.M)


def hbt_powers(log_text, paths):
    """{path: W} of each HBT's power printed in a start partition's log (start.thermal_prints).
    BenchError if a path has no power printed or it is not a number."""
    power = {}
    for m in _POWER.finditer(log_text):
        try:
            power[m.group(1)] = float(m.group(2))
        except ValueError:
            power[m.group(1)] = float("nan")
        if not np.isfinite(power[m.group(1)]):
            raise BenchError(f"power {m.group(2)!r} of HBT {m.group(1)} is not a number")
    missing = [q for q in paths if q not in power]
    if missing:
        raise BenchError(f"no power printed for {len(missing)} HBTs, first {missing[0]}")
    return {q: power[q] for q in paths}


def off_hbts(log_text, paths, below=OFF_W):
    """The HBT paths whose power printed in a start partition's log (start.thermal_prints) is
    below `below` W. BenchError if a path has no power printed or it is not a number."""
    power = hbt_powers(log_text, paths)
    return [q for q in paths if abs(power[q]) < below]


def off_hints(control, off):
    """The deck's .control block with an `alter @q.PATH.qnpn13g2[off] = 1` for every HBT of
    `off` first, before any analysis. VBIC's `off` flag is an initial guess only: the device
    starts its operating point's first (INITJCT and INITFIX) iterations with every junction
    at 0 V, and is free from then on; it changes no element of the circuit. Without it, no
    operating point of these decks converged by Newton, even from the exact solution given as
    .nodeset (the latches' neutralising dummies, base and emitter on one net, were found to
    stop it; our reading: their internal nodes start far off), and every solve went through
    gmin stepping
    (docs/notes/model-bench-cost.md: the pulse bench's operating point in 26 iterations and
    24 s with the hint, 227 s without at tt)."""
    if ".control" not in control:
        raise BenchError("the deck has no .control block for the off hints")
    i = control.index(".control") + 1
    return [*control[:i], *[f"alter @q.{q}.qnpn13g2[off] = 1" for q in off], *control[i:]]


def log_failures(log):
    """The lines of an ngspice log that mean a failed run: errors, fatal lines, a transient
    that stopped or an operating point not found. A singular matrix or a failed stepping is a
    failure unless a later stepping of the same solve completed (ngspice goes on to the next
    method: dynamic gmin, true gmin, source stepping)."""
    hard = ("timestep too small", "no convergence", "doanalyses:", "simulation(s) aborted",
            "op failed")
    soft = ("singular matrix", "stepping failed")
    out, pending = [], []
    for ln in log.splitlines():
        low = ln.strip().lower()
        if low.startswith("error") or "fatal" in low or any(k in low for k in hard):
            out.append(ln.strip())
        elif any(k in low for k in soft):
            pending.append(ln.strip())
        elif "stepping completed" in low:
            pending = []
    return out + pending


def read_raw_op(path):
    """{name: value} of an ascii raw file of one operating point (START.read_raw_op; BenchError
    if garbled, or with fewer than 20 names or a non-finite value: no operating point)."""
    vals = START.read_raw_op(path, BenchError)
    if len(vals) < 20 or not all(np.isfinite(list(vals.values()))):
        raise BenchError(f"{path}: no operating point ({len(vals)} values)")
    return vals


# The start's partitions (Runner.start_lines), in signal order: (name, instances, the nets the
# partition drives). A partition with none of its instances in a deck is skipped.
START_PARTITIONS = (
    ("front", ("xch", "xpadp", "xpadn", "xterm", "xctle", "xckb", "xdiv1"),
     ("in_p", "in_n", "ct_p", "ct_n", "cka_p", "cka_n", "ckb_p", "ckb_n")),
    ("half_e", ("xhe",), ("se_p", "se_n", "qde_p", "qde_n", "q2de_p", "q2de_n", "lee_p", "lee_n")),
    ("half_o", ("xho",), ("so_p", "so_n", "qdo_p", "qdo_n", "q2do_p", "q2do_n", "leo_p", "leo_n")),
    ("data_sel", ("xdse", "xdso"), ("de_p", "de_n", "do_p", "do_n")),
    ("error", ("xee", "xeo"), ("qee_p", "qee_n", "qeo_p", "qeo_n")),
    ("spare", ("xsp",), ("qs_p", "qs_n", "q2s_p", "q2s_n")),
)
START_ALWAYS = ("xbias",)          # the current references: in every partition
START_BIAS_OUTPUTS = ("xbias.xo",)  # bias_out8's inner nodes: left to the real run's own start
# feedback from a later partition, driven at vcc minus this (a CML level) in an earlier one
START_GUESS_BELOW_VCC = {n: 0.12 for n in ("qdo_p", "qdo_n", "de_p", "de_n", "do_p", "do_n",
                                            "qs_p", "qs_n", "q2s_p", "q2s_n")}
# The attempts a start partition makes, in order, until one converges (Runner.
# partition_attempts): (the feedback guess's depth below vcc in V, the linear solver, extra).
# extra "mirror": the solution of the partition's mirror (START_MIRRORS), solved before it, given
# as .nodeset on its own instance's nodes. The lane's start (benches/lane/start.py ATTEMPTS)
# found at slow a half_o that failed at the 0.12 V guess and converged at 0.10 or 0.20 V, and a
# half_e that failed under KLU and converged under Sparse, or the other way round.
START_ATTEMPTS = ((0.12, "sparse", None), (0.12, "sparse", "mirror"), (0.10, "sparse", None),
                  (0.20, "sparse", None), (0.12, "klu", None))
# a partition that is another's copy: {partition: (the one solved before it, its instance, this
# partition's instance)}: dfe_half o is dfe_half e with the other clock phase and inputs
START_MIRRORS = {"half_o": ("half_e", "xhe", "xho")}
DECK_SUPPLIES = {"0", "vcc", "vdd", "vdd_b", "gnd"}
START_FLOAT_OHM = 1e6              # a DC path for another partition's pin, in the start only


BIAS_DUMMY_OHM = 6.2e3     # about a block's diode-connected NMOS at 100 uA (spice/bias.sp)


def mirror_nodeset(vals, src, dst):
    """.nodeset lines (eight nodes a line) giving instance dst's nodes the values that a solved
    partition found for the same nodes of instance src ({node: V}; src's own nodes only)."""
    items = [f"v({dst}{k[len(src):]})={v:.6g}" for k, v in vals.items() if k.startswith(src + ".")]
    return [".nodeset " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)]


def bias_outputs(insts):
    """The bias block's output pins (ib0 ...) in the deck."""
    return [n for i in START_ALWAYS if i in insts for n in insts[i][0] if re.fullmatch(r"ib\d+", n)]


def unused_bias_outputs(circuit):
    """The bias block's outputs that no other instance of the deck takes: the bench loads each
    with BIAS_DUMMY_OHM to ground (Runner.run), as an unloaded current output has no DC path."""
    insts, _ = deck_instances(circuit)
    used = set(n for i in insts if i not in START_ALWAYS for n in insts[i][0])
    return [n for n in bias_outputs(insts) if n not in used]


def deck_instances(circuit):
    """({instance: (nets, line)} of the deck's subcircuit instances, [its other lines])."""
    insts, bench = {}, []
    for ln in circuit:
        tok = ln.split()
        if tok and tok[0][0] in "xX":
            words = [t for t in tok[1:] if "=" not in t and t != "+"]
            insts[tok[0].lower()] = ([w.lower() for w in words[:-1]], ln)
        else:
            bench.append(ln)
    return insts, bench


def assign_partitions(insts):
    """[(name, instances, outputs)] of START_PARTITIONS present in the deck; every instance is
    in exactly one partition or in START_ALWAYS (BenchError otherwise)."""
    for i in insts:
        owners = [n for n, members, _ in START_PARTITIONS if i in members]
        owners += ["always"] if i in START_ALWAYS else []
        if len(owners) != 1:
            raise BenchError(f"instance {i} is in {owners or 'no partition'} of the start")
    out = [(n, [i for i in members if i in insts], outs) for n, members, outs in START_PARTITIONS]
    out = [p for p in out if p[1]]
    if not out:
        raise BenchError("the deck has no instance of the start's partitions")
    return out


def hbt_paths_top(circuit, found):
    """Hierarchical paths (xhe.xsum.xq1, ...) of every npn13G2 under the deck's own instances
    (circuit lines starting with x), found = start.subckts() of the files the deck includes."""
    out = []

    def walk(path, cell, depth=0):
        if depth > 20:
            raise BenchError(f"{path}: subcircuits nested deeper than 20")
        for inst, sub in found.get(cell, ()):
            if sub == "npn13g2":
                out.append(f"{path}.{inst}")
            elif sub.startswith(("npn13g2", "pnp")):
                raise BenchError(f"{path}.{inst}: HBT {sub} is not handled by the start")
            elif sub in found:
                walk(f"{path}.{inst}", sub, depth + 1)

    for ln in circuit:
        tok = ln.split("\n")[0].split()
        if tok and tok[0][0] in "xX":
            cell = [t for t in tok[1:] if "=" not in t][-1].lower()
            if cell == "npn13g2":
                out.append(tok[0].lower())
            elif cell.startswith(("npn13g2", "pnp")):
                raise BenchError(f"{tok[0]}: HBT {cell} is not handled by the start")
            elif cell in found:
                walk(tok[0].lower(), cell)
    return out


def hand_header(run_dir, corner, pdk_root):
    """The corner's header by hand, as tools/rundeck.sh writes it (the kit's corner libraries,
    .temp and {vdd}/{vcc}) with the kit's standard cells; the cells come from build/cells."""
    m = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    c = HAND_CORNERS[corner]
    lines = [f"* header for corner {corner} (by hand)",
             *[f".lib {m / f} {c[k]}" for f, k in (("cornerMOSlv.lib", "mos"), ("cornerMOShv.lib", "mos"),
                                                   ("cornerRES.lib", "res"), ("cornerCAP.lib", "cap"),
                                                   ("cornerHBT.lib", "hbt"), ("cornerDIO.lib", "dio"))],
             f".temp {c['temp']}", f".param vdd={c['vdd']}", f".param vcc={c['vcc']}",
             f".include {Path(pdk_root) / 'ihp-sg13g2' / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}"]
    p = Path(run_dir) / "header.spice"
    p.write_text("\n".join(lines) + "\n")
    return p


# tools/rundeck.sh's corners
HAND_CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", vdd=1.2,
               vcc=2.5, temp=27),
    "slow": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=1.14,
                 vcc=2.375, temp=100),
    "fast": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", vdd=1.26,
                 vcc=2.625, temp=0),
}


def _includes():
    """The hand-written levels: bias.sp and slicers.sp, whose dfe_half is the schematic half, or,
    under a signoff netlist that holds the drawn half's extraction (the lane bench's), a copy of
    slicers.sp without it in $SIGNOFF_DIR (benches/lane/start.py slicers_include)."""
    net = os.environ.get("SIGNOFF_NETLIST")
    run = os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "runs" / "model"))
    return [f".include {ROOT / 'spice' / 'bias.sp'}", _slicers_line(net, run)]


@functools.lru_cache(maxsize=None)
def _slicers_line(net, run):
    """slicers.sp's include line for this netlist, once a process: every deck builder asks for it,
    and the netlist is read (and the copy written) only the first time."""
    Path(run).mkdir(parents=True, exist_ok=True)
    return START.slicers_include(net, Path(run), ROOT)


def _supplies():
    return ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vvdd_b vdd_b 0 {vdd}",
            "iiref vdd_b iref 100u", "riref vdd_b iref 1meg",
            "xbias iref " + " ".join(f"ib{k}" for k in range(48)) + " vtt vcc vdd 0 bias",
            "* a CMOS high for static selects, through 1 kohm as the lane's codes",
            "rhi vdd_b hi 1k"]


def _codes(name, value, n):
    return [f"r_{name}{k} {'vdd_b' if (value >> k) & 1 else '0'} {name}{k} 1k" for k in range(n)]


def _pwl(points):
    items = [f"{t:.6g} {v:.6g}" for t, v in points]
    rows = ["  ".join(items[i:i + 6]) for i in range(0, len(items), 6)]
    return "pwl(" + rows[0] + "".join("\n+ " + r for r in rows[1:]) + ")"


def _levels_pwl(times, levels, v0, tr=TR):
    """PWL of a level that starts at v0 and moves to levels[i] at times[i] with linear edges."""
    pts, cur = [(0.0, v0)], v0
    for t, v in zip(times, levels):
        if v != cur:
            pts += [(t, cur), (t + tr, v)]
            cur = v
    return pts


def _frontend(ct="ct"):
    return ["xpadp rxp in_p vcc 0 rx_pad", "xpadn rxn in_n vcc 0 rx_pad",
            "xterm in_p in_n vtt 0 rx_term",
            f"xctle in_p in_n ct_p ct_n {ct}0 {ct}1 {ct}2 {ct}3 ib0 vcc vdd 0 ctle"]


# the ports this module wires, as the cells and levels declare them (checked before each run)
PORTS = {
    "dfe_half": "in_p in_n t2_p t2_n s_p s_n fb_p fb_n fbs_p fbs_n sel ckl_p ckl_n ck2_p ck2_n "
                "q_p q_n q2_p q2_n cm cal_d cal_e le_p le_n tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 "
                "tap1_5 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap2_5 pd_tap2 trim0 trim1 trim2 trim3 "
                "trim4 trim5 trim6 pd ib_sum ib_t1 ib_t2 ib_ts ib_l1 ib_l2 ib_tr vcc vdd vss",
    "slicer_e": "li_p li_n ckl_p ckl_n q_p q_n t0 t1 t2 t3 t4 t5 t6 l0 l1 l2 l3 l4 l5 pd ibl ibt "
                "vcc vdd vss",
    "slicer_s": "a_p a_n b_p b_n cm selb cal ck_p ck_n edge1 edge2 q_p q_n q2_p q2_n t0 t1 t2 t3 "
                "t4 t5 t6 l0 l1 l2 l3 l4 l5 pd ibl ib2 ibt vcc vdd vss",
    "tap_sel": "a_p a_n b_p b_n sel out_p out_n ib vcc vdd vss",
    "ctle": "in_p in_n out_p out_n ctle0 ctle1 ctle2 ctle3 ib vcc vdd vss",
    "rx_pad": "pad core vcc vss",
    "rx_term": "in_p in_n vtt vss",
    "clk_buf": "ck_p ck_n cka_p cka_n ckb_p ckb_n ib vcc vss",
    "cml_div2": "ck_p ck_n q_p q_n qb_p qb_n ib vcc vss",
    "lat_in1": "a_p a_n cm cal out_p out_n vcc vdd vss",
}


def subckt_ports(files):
    """{name: port list} of every .subckt in the files (continuation lines joined)."""
    out = {}
    for f in files:
        lines = Path(f).read_text(errors="replace").splitlines()
        for i, ln in enumerate(lines):
            tok = ln.split()
            if len(tok) >= 2 and tok[0].lower() == ".subckt":
                ports = tok[2:]
                j = i + 1
                while j < len(lines) and lines[j].startswith("+"):
                    ports += lines[j][1:].split()
                    j += 1
                out[tok[1]] = [p for p in ports if "=" not in p]
    return out


def check_ports(netlist_files):
    """Raises BenchError unless every cell this module wires has the ports it expects."""
    files = [ROOT / "spice" / f for f in ("slicers.sp", "dfe_half.sp", "bias.sp")]
    files += [Path(f) for f in netlist_files]
    found = subckt_ports([f for f in files if Path(f).is_file()])
    bad = []
    for name, want in PORTS.items():
        got = found.get(name)
        if got != want.split():
            bad.append(f"{name}: expected ({want}), found ({' '.join(got) if got else 'none'})")
    if bad:
        raise BenchError("the cells' ports changed; the model's benches must follow: " + "; ".join(bad))


def static_clock(open_at_dc=False):
    """A static CML-L clock that holds the first latches transparent and the L2s holding. It
    starts balanced (both pins at vcc - 1.0 V, as the lane's AC-coupled clock is at its
    operating point) and opens by +-0.1 V a pin from 50 to 150 ps: with the latches held in
    their bistable state from the start, the operating point did not converge
    (docs/notes/model-bench-operating-point.md)."""
    if open_at_dc:
        return ["* static CML-L clock: first latches transparent, L2s holding",
                "vckh ckhx 0 {vcc-0.9}", "vckl cklx 0 {vcc-1.1}", "rckh ckhx ckh 50", "rckl cklx ckl 50"]
    return ["* static CML-L clock: first latches transparent, L2s holding (balanced at t = 0)",
            "vckh ckhx 0 pwl(0 {vcc-1.0} 50p {vcc-1.0} 150p {vcc-0.9})",
            "vckl cklx 0 pwl(0 {vcc-1.0} 50p {vcc-1.0} 150p {vcc-1.1})",
            "rckh ckhx ckh 50", "rckl cklx ckl 50"]


def _dfe(ine="ct", ino="ct", static=False, de_t2="q2de", spare=True, open_at_dc=False):
    """Both halves as in the lane: dfe_half e and o (summer, tap DACs, tap_sel, the D and E
    positions' lat_in1, the data slicer and its L2), data_sel e and o, the error slicers and the
    spare S (on summer e, even edge: spare_pos 0). ine / ino: the net stem of each half's main
    input (the CTLE output ct in the lane). Tap codes on nets tap1_k / tap2_k, pd_tap2 on pdt2,
    trims 0, every cal low, cm at vcc. static: first latches held transparent by a static CML-L
    clock (their load while sampling), else cka/ckb of clk_buf. de_t2: the net stem that
    data_sel e takes (q2de in the lane, or a stand-in)."""
    z6 = " ".join(["0"] * 6)
    z7 = " ".join(["0"] * 7)          # a trim code (7 bits)
    t1 = " ".join(f"tap1_{k}" for k in range(6))
    t2 = " ".join(f"tap2_{k}" for k in range(6))
    if static:
        ce, co, sp = "ckh ckl ckl ckh", "ckh ckl ckl ckh", "ckl ckh"
        lines = static_clock(open_at_dc)
    else:
        # even positions sample on the rising edge of ck: transparent while it is low
        ce, co, sp = "cka_n cka_p ckb_p ckb_n", "cka_p cka_n ckb_n ckb_p", "cka_p cka_n"
        lines = []
    cle, clo = ce.split()[:2], co.split()[:2]
    lines += [
        f"xhe {ine}_p {ine}_n de_p de_n se_p se_n qdo_p qdo_n qs_p qs_n 0 {ce} qde_p qde_n"
        f" q2de_p q2de_n vcc 0 0 lee_p lee_n {t1} {t2} pdt2 {z7} 0"
        " ib1 ib3 ib5 ib7 ib11 ib12 ib19 vcc vdd 0 dfe_half",
        f"xho {ino}_p {ino}_n do_p do_n so_p so_n qde_p qde_n qs_p qs_n 0 {co} qdo_p qdo_n"
        f" q2do_p q2do_n vcc 0 0 leo_p leo_n {t1} {t2} pdt2 {z7} 0"
        " ib2 ib4 ib6 ib8 ib13 ib14 ib20 vcc vdd 0 dfe_half",
        f"xdse {de_t2}_p {de_t2}_n q2s_p q2s_n 0 de_p de_n ib9 vcc vdd 0 tap_sel",
        "xdso q2do_p q2do_n q2s_p q2s_n 0 do_p do_n ib10 vcc vdd 0 tap_sel",
        f"xee lee_p lee_n {' '.join(cle)} qee_p qee_n {z7} {z6} 0 ib15 ib21 vcc vdd 0 slicer_e",
        f"xeo leo_p leo_n {' '.join(clo)} qeo_p qeo_n {z7} {z6} 0 ib16 ib22 vcc vdd 0 slicer_e",
        f"xsp se_p se_n so_p so_n vcc 0 0 {sp} hi 0 qs_p qs_n q2s_p q2s_n {z7} {z6}"
        " 0 ib17 ib18 ib23 vcc vdd 0 slicer_s",
    ]
    if not spare:
        # without the spare: its outputs (tap_sel's and data_sel's b inputs) held at a CML-H
        # level; its loads on the summers and on cka are left out
        lines = [ln for ln in lines if not ln.startswith("xsp ")]
        lines += ["* the spare S left out of this bench (its operating point failed here);",
                  "* its outputs, tap_sel's and data_sel's b inputs, held at CML-H levels",
                  "rqsp vcc qs_p 1k", "rqsn vcc qs_n 1k", "rq2sp vcc q2s_p 1k", "rq2sn vcc q2s_n 1k"]
    return lines


# D_e's latch input inside dfe_half e, and D_o's
LI_E = ("v(xhe.ld_p)", "v(xhe.ld_n)")
LI_O = ("v(xho.ld_p)", "v(xho.ld_n)")


def _clock(t_end, ck_delay=0.0):
    """The lane bench's clock source (benches/lane/lane.py): +-0.25 V a side behind 50 ohm,
    30 ps edges, rising edges starting at ck_delay + k 200 ps, AC-coupled; here at 0 V until
    t = 5 ps so that the operating point holds the coupling capacitors at the clock's mean."""
    pts = [(0.0, 0.0), (5e-12, -0.25)]
    k = 0
    while ck_delay + k * TCK < t_end:
        t = ck_delay + k * TCK
        if t > 5e-12:
            pts += [(t, -0.25), (t + TR, 0.25), (t + TR + 70e-12, 0.25), (t + 2 * TR + 70e-12, -0.25)]
        k += 1
    neg = [(t, -v) for t, v in pts]
    return [f"vckp ckp_s 0 {_pwl(pts)}", f"vckn ckn_s 0 {_pwl(neg)}",
            "rckp ckp_s ckp_r 50", "rckn ckn_s ckn_r 50",
            "cckp ckp_r ck_p 100n", "cckn ckn_r ck_n 100n",
            "xckb ck_p ck_n cka_p cka_n ckb_p ckb_n ib24 vcc 0 clk_buf",
            "* ckb's first load in the lane: demux8's first divider (its ck pins swapped)",
            "xdiv1 ckb_n ckb_p ci_p ci_n cq_p cq_n ib25 vcc 0 cml_div2"]


BAL_T0, BAL_T1 = 20e-12, 50e-12


def balanced_start(pts_mv):
    """A stand-in's differential PWL (mV) that starts balanced: 0 at the operating point (as
    the lane's transmitter, at 0 there), moving to its first level from BAL_T0 to BAL_T1. With
    the stand-ins at +-100 mV at t = 0 the clock bench's start found no operating point at slow
    (its half_e partition); balanced, it converged in 3 s."""
    if not pts_mv or pts_mv[0][0] != 0.0:
        raise BenchError("a stand-in's PWL must start at t = 0")
    if len(pts_mv) > 1 and pts_mv[1][0] <= BAL_T1:
        raise BenchError("a stand-in's first change must come after the balanced start")
    return [(0.0, 0.0), (BAL_T0, 0.0), (BAL_T1, pts_mv[0][1]), *pts_mv[1:]]


def _standin(stem, cm, pts_mv, r):
    """A differential stand-in source around cm (V): PWL of the differential voltage (mV) split
    +-1/2 a side, through r a side."""
    pts_mv = balanced_start(pts_mv)
    pp = [(t, cm + 0.5e-3 * v) for t, v in pts_mv]
    pn = [(t, cm - 0.5e-3 * v) for t, v in pts_mv]
    return [f"v{stem}p {stem}s_p 0 {_pwl(pp)}", f"v{stem}n {stem}s_n 0 {_pwl(pn)}",
            f"r{stem}p {stem}s_p {stem}_p {r:g}", f"r{stem}n {stem}s_n {stem}_n {r:g}"]


# the held transients' largest step. 10 ps (30 % less time at tt, the figures within 0.2 ps and
# 0.02 mV) stopped the fast corner's clock bench at 5.2 ns ("timestep too small", clk_buf):
# docs/notes/model-bench-cost.md
TMAX = "5p"


def _control(vecs, t_stop, out, tmax=TMAX):
    return [".option rshunt=1e9 klu", ".control", "set num_threads=1", "set wr_singlescale",
            "set wr_vecnames", "option numdgt=12", "save " + " ".join(vecs),
            f"tran 1p {t_stop:.5e} 0 {tmax}", f"wrdata {out} " + " ".join(vecs), ".endc", ".end"]


def _read(d, name, vecs):
    f = d / name
    if not f.is_file():
        raise BenchError(f"missing waveform {f}")
    try:
        return measure.read_wrdata(f, vecs)
    except (measure.MeasureError, ValueError) as e:
        raise BenchError(str(e)) from None


# ---------------------------------------------------------------- pulse
def pulse_schedule(codes=PULSE_CODES):
    """Times (s) of the transmitter's EMF and of the CTLE code changes: a settling run of
    zeros, then per code an up step and a down step STEP_W apart."""
    t_first = 3e-9
    steps, code_at = [], []
    for i, c in enumerate(codes):
        s = t_first + i * 2 * STEP_W
        steps += [(s, +1, c), (s + STEP_W, -1, c)]
        code_at.append((s + WIN0 - 1.0e-9 if i else 0.0, c))
    t_stop = t_first + len(codes) * 2 * STEP_W + WIN0 + 0.1e-9
    return steps, code_at, t_stop


def pulse_deck(codes=PULSE_CODES):
    steps, code_at, t_stop = pulse_schedule(codes)
    # EMF: 0 for the operating point, -AMP from 0.1 ns, then the steps
    pts = [(0.0, 0.0), (0.1e-9, 0.0), (0.1e-9 + TR, -AMP)]
    for t, sgn, _ in steps:
        pts += [(t, -sgn * AMP), (t + TR, sgn * AMP)]
    neg = [(t, -v) for t, v in pts]
    lines = [f".include {ROOT / 'channel' / 'channel.sp'}", *_includes(), *_supplies(),
             "* bench transmitter: EMF +-0.4 V a side behind 50 ohm, 30 ps edges",
             f"vtxp ep 0 {_pwl(pts)}", f"vtxn en 0 {_pwl(neg)}",
             "rtxp ep txp 50", "rtxn en txn 50",
             "xch txp txn chp chn channel", "ccp chp rxp 100n", "ccn chn rxn 100n",
             *_frontend()]
    # CTLE code bits: PWL levels 0 / vdd through 1 kohm, 50 ps edges
    for k in range(4):
        lv = [(t, 1.0 if (c >> k) & 1 else 0.0) for t, c in code_at]
        p = _levels_pwl([t for t, _ in lv[1:]], [v for _, v in lv[1:]], lv[0][1], tr=50e-12)
        lines += [f"bct{k} ctv{k} 0 V = {{vdd}} * v(ctu{k})", f"vctu{k} ctu{k} 0 {_pwl(p)}",
                  f"rct{k} ctv{k} ct{k} 1k"]
    lines += ["* tap DACs at code 0 (their outputs off); tap inputs as in the lane",
              *_codes("tap1_", 0, 6), *_codes("tap2_", 0, 6), "rpdt2 0 pdt2 1k",
              *_dfe(static=True)]
    vecs = [*LI_E, "v(se_p)", "v(se_n)", "v(ct_p)", "v(ct_n)"]
    return lines + _control(vecs, t_stop, "pulse.dat", "5p"), vecs


def pulse_extract(w, codes=PULSE_CODES, dt=2e-12):
    """Pulse responses per code from the pulse bench's waveform (see the module docstring).
    Returns dict(codes, t0_s, dt_s, h_mv, hs_mv, lin) with lin the largest up/down
    difference relative to the peak (the even-order part that the average removes)."""
    t = w["time"]
    v_li = 1e3 * (w[LI_E[0]] - w[LI_E[1]])
    v_s = 1e3 * (w["v(se_p)"] - w["v(se_n)"])
    steps, _, _ = pulse_schedule(codes)
    tau = WIN0 + dt * np.arange(int(round((STEP_W - UI) / dt)))   # sigma(tau) and sigma(tau - T)
    out = {"h_mv": [], "hs_mv": []}
    lin = 0.0
    for key, v in (("h_mv", v_li), ("hs_mv", v_s)):
        for c in codes:
            sig = []
            for ts, sgn, cc in steps:
                if cc != c:
                    continue
                if ts + WIN0 + STEP_W > t[-1] + 1e-15:
                    raise BenchError("pulse waveform ends before the last step's window")
                base = float(np.mean(np.interp(ts + WIN0 + np.linspace(0, 0.3e-9, 31), t, v)))
                sig.append(sgn * (np.interp(ts + tau, t, v) - base) / 2)
            if len(sig) != 2:
                raise BenchError(f"pulse: code {c} has {len(sig)} steps")
            hh = [s - np.concatenate([np.zeros(int(round(UI / dt))), s[:-int(round(UI / dt))]])
                  for s in sig]
            pk = max(np.max(hh[0]), 1e-9)
            if key == "h_mv":
                lin = max(lin, float(np.max(np.abs(hh[0] - hh[1])) / pk))
            h = 0.5 * (hh[0] + hh[1])
            if np.max(h) < 5.0:
                raise BenchError(f"pulse: code {c} peak {np.max(h):.2f} mV, no response")
            out[key].append([round(float(x), 4) for x in h])
    # drop the first UI (sigma(tau - T) is not inside the window there)
    n1 = int(round(UI / dt))
    for key in ("h_mv", "hs_mv"):
        out[key] = [r[n1:] for r in out[key]]
    return dict(codes=list(codes), t0_s=float(WIN0 + UI), dt_s=dt, h_mv=out["h_mv"],
                hs_mv=out["hs_mv"], lin=lin)


# ---------------------------------------------------------------- pulse, small-signal
AC_DF = 100e6         # the IFFT's period is 1 / AC_DF = 10 ns (the pulse's tail has decayed)
# above it the 30 ps edges' spectrum and the channel leave nothing: the typical corner's
# pulses from the bench's 40 GHz sweeps cut at 20 GHz moved by 0.005 mV at most
# (docs/notes/model-bench-cost.md)
AC_FMAX = 20e9
AC_CODES = [0, 3, 6, 9, 12, 15]   # the others interpolated (model/pulse.py)


def pulse_ac_circuit(codes=AC_CODES):
    """The pulse bench's circuit (its first code's CTLE bits set), without control lines."""
    return [f".include {ROOT / 'channel' / 'channel.sp'}", *_includes(), *_supplies(),
            "* bench transmitter: 50 ohm a side; ac: EMF difference 1 V",
            "vtxp ep 0 dc 0 ac 0.5", "vtxn en 0 dc 0 ac 0.5 180",
            "rtxp ep txp 50", "rtxn en txn 50",
            "xch txp txn chp chn channel", "ccp chp rxp 100n", "ccn chn rxn 100n",
            *_frontend(),
            "* CTLE code bits: 1 kohm to vdd (a 1) or to 0 (a 0); the other resistor 1 Gohm",
            *[f"rcth{k} vdd_b ct{k} {'1k' if (codes[0] >> k) & 1 else '1e9'}" for k in range(4)],
            *[f"rctl{k} ct{k} 0 {'1e9' if (codes[0] >> k) & 1 else '1k'}" for k in range(4)],
            "* tap DACs at code 0 (their outputs off); tap inputs as in the lane",
            *_codes("tap1_", 0, 6), *_codes("tap2_", 0, 6), "rpdt2 0 pdt2 1k",
            *_dfe(static=True)]


def pulse_ac_cases(codes=AC_CODES):
    """[(the alters that set code c's CTLE bits, the ac and its wrdata)] for each code; the
    first code's also echoes the common modes of its operating point (keepopinfo's op1)."""
    n = int(round(AC_FMAX / AC_DF))
    out = []
    for i, c in enumerate(codes):
        setup = []
        for k in range(4):
            b = (c >> k) & 1
            setup += [f"alter rcth{k} = {'1k' if b else '1e9'}", f"alter rctl{k} = {'1e9' if b else '1k'}"]
        meas = [f"ac lin {n} {AC_DF:g} {n * AC_DF:g}",
                "let hli = v(xhe.ld_p) - v(xhe.ld_n)", "let hs = v(se_p) - v(se_n)",
                f"wrdata ac_c{c}.dat hli hs"]
        if i == 0:
            meas += ["setplot op1", "let ctcm = (v(ct_p) + v(ct_n)) / 2",
                     'echo "ctle_out_cm_v = $&ctcm"', "let secm = (v(se_p) + v(se_n)) / 2",
                     'echo "sum_out_cm_v = $&secm"']
        out.append((setup, meas))
    return out


def pulse_ac_deck(codes=AC_CODES):
    """The pulse bench's circuit in .ac, one sweep per CTLE code (see pulse_ac_extract), as one
    plain deck (each ac's operating point its own; the bench runs pulse_ac_circuit and
    pulse_ac_cases through Runner.run_ac_released)."""
    lines = [*pulse_ac_circuit(codes),
             "* keepopinfo: each ac's operating point kept as a plot (op1 ...): the common modes",
             "* come from the first code's, with no operating point solved for them alone",
             ".option rshunt=1e9 klu keepopinfo", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for setup, meas in pulse_ac_cases(codes):
        lines += [*setup, *meas]
    return lines + [".endc", ".end"]


def pulse_ac_extract(d, codes=AC_CODES, dt=2e-12, t_lo=1.4e-9, span=4.0e-9):
    """h(t) = IFFT(H(f) P(f)): H the transfer from the transmitter's EMF difference to the
    latch input (and the summer output), P the spectrum of one symbol's EMF difference, a
    trapezoid of 2 AMP (0 -> 2 AMP in 30 ps, falling 30 ps from one UI on), as channel/pulse.py
    computes the channel's pulse. The DC bin is |H| at the first frequency (AC_DF) with the
    sign of its real part: far above the board capacitors' corner (about 30 kHz), the response
    is flat there. Kept: t_lo .. t_lo + span after sending."""
    sys.path.insert(0, str(ROOT / "channel"))
    import pulse as CP
    out = {"h_mv": [], "hs_mv": []}
    for c in codes:
        f1 = d / f"ac_c{c}.dat"
        if not f1.is_file():
            raise BenchError(f"missing {f1}")
        try:
            a = np.loadtxt(f1, skiprows=1, ndmin=2)
        except ValueError as e:
            raise BenchError(f"garbled ac data for code {c}: {e}") from None
        if a.shape[1] != 5 or a.shape[0] < 16 or not np.all(np.isfinite(a)):
            raise BenchError(f"ac data of code {c}: shape {a.shape}")
        if not np.allclose(a[:, 0], a[0, 0] * np.arange(1, len(a) + 1), rtol=1e-6):
            raise BenchError(f"ac data of code {c}: the grid is not k * df")
        f = np.concatenate([[0.0], a[:, 0]])
        for key, col in (("h_mv", 1), ("hs_mv", 3)):
            h1 = a[0, col] + 1j * a[0, col + 1]
            H = np.concatenate([[np.sign(h1.real) * abs(h1)], a[:, col] + 1j * a[:, col + 1]])
            t, y = CP.ifft_pulse(f, H, dt=dt, amp=2 * AMP, t0=0.0, tr=TR, width=UI)
            k = (t >= t_lo - 1e-15) & (t < t_lo + span)
            row = 1e3 * y[k]
            if np.max(row) < 5.0:
                raise BenchError(f"pulse: code {c} peak {np.max(row):.2f} mV, no response")
            out[key].append([round(float(x), 4) for x in row])
    return dict(codes=list(codes), t0_s=float(t_lo), dt_s=dt, h_mv=out["h_mv"], hs_mv=out["hs_mv"])


# ---------------------------------------------------------------- clock and latch
def _cm_line(cm):
    return f"* stand-in common mode {cm:.4f} V: the CTLE output's at rest, from the pulse bench"


def clock_deck(cm):
    """D_e and D_o inputs with drifting edges (see the module docstring)."""
    t_a = 1.0e-9 - 40e-12          # the first edge 40 ps before a rising edge starts
    n = N_DRIFT
    tog = [t_a + k * (TCK + DRIFT) for k in range(n)]
    lv = [A_BIG_MV * (1 if k % 2 == 0 else -1) for k in range(n)]
    pe = _levels_pwl(tog, lv, -A_BIG_MV)
    po = _levels_pwl([t + UI for t in tog], lv, -A_BIG_MV)
    t_stop = tog[-1] + 2 * TCK
    lines = [*_includes(), *_supplies(), *_clock(t_stop), _cm_line(cm),
             "* each summer's main input from a stand-in of the CTLE output; taps at code 0",
             *_standin("xe", cm, pe, R_CTLE), *_standin("xo", cm, po, R_CTLE),
             *_codes("tap1_", 0, 6), *_codes("tap2_", 0, 6), "rpdt2 0 pdt2 1k",
             *_dfe(ine="xe", ino="xo")]
    vecs = [*LI_E, *LI_O, "v(qde_p)", "v(qde_n)", "v(qdo_p)", "v(qdo_n)", "v(cka_p)", "v(cka_n)"]
    return lines + _control(vecs, t_stop, "clock.dat"), vecs, tog


def hold_phases(t, ck_p, ck_n, rising):
    """Start times of the holding phases of a latch whose clock pins get (ck_p, ck_n) = cka
    (rising=True: D_e, which holds while cka_p > cka_n) or cka swapped (rising=False: D_o):
    the crossings of cka_p - cka_n, upward or downward."""
    c = np.asarray(ck_p) - np.asarray(ck_n)
    if not rising:
        c = -c
    i = np.nonzero((c[:-1] <= 0) & (c[1:] > 0))[0]
    if len(i) < 4:
        raise BenchError("clock: fewer than four clock edges at the latches")
    return t[i] - c[i] * (t[i + 1] - t[i]) / (c[i + 1] - c[i])


def cycle_decisions(t, q, starts):
    """Each cycle's decision: the sign of q just before the hold phase ends (95 ps after it
    starts, while the latch still holds), and its magnitude."""
    x = np.interp(np.asarray(starts) + 0.095e-9, t, q)
    return x > 0, np.abs(x)


def clock_extract(w, tog, ck_delay=0.0):
    """Sampling instants of D_e (rising clock edge) and D_o. Each clock cycle k of a latch
    holds from the edge e_k at its pins on; it decides the level its input had at
    e_k + delta. The input's levels change at the crossings c_m, so a delta predicts every
    cycle's decision; the delta that fits them all (the middle of the fitting range, one
    DRIFT wide) gives the instant t_s = e_k + delta, and t_s - ck_delay mod 200 ps."""
    t = w["time"]
    res = {}
    lv = np.array([A_BIG_MV * (1 if k % 2 == 0 else -1) for k in range(len(tog))])
    for half, li, q, shift, rising in (("e", LI_E, "qde", 0.0, True), ("o", LI_O, "qdo", UI, False)):
        v = w[li[0]] - w[li[1]]
        qq = w[f"v({q}_p)"] - w[f"v({q}_n)"]
        cr = []
        for tk in tog:
            tk = tk + shift
            m = (t > tk - 20e-12) & (t < tk + 120e-12)
            tt, vv = t[m], v[m]
            s = np.nonzero(np.diff(np.sign(vv)) != 0)[0]
            if len(s) == 0:
                raise BenchError(f"clock: no crossing at the {half} latch input near {tk:.4g}")
            i = s[0]
            cr.append(tt[i] - vv[i] * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i]))
        cr = np.array(cr)
        starts = hold_phases(t, w["v(cka_p)"], w["v(cka_n)"], rising)
        starts = starts[(starts > cr[0] - TCK) & (starts < cr[-1] + TCK) & (starts + 0.1e-9 < t[-1])]
        got, _ = cycle_decisions(t, qq, starts)
        scan = []
        for delta in np.arange(-100e-12, 100e-12, 1e-12):
            ts = starts + delta
            m = np.searchsorted(cr, ts) - 1          # the last change before the instant
            want = np.where(m >= 0, lv[np.clip(m, 0, None)] > 0, False)
            ok = m >= 0
            scan.append((int(np.sum(want[ok] != got[ok])), delta))
        err = min(e for e, _ in scan)
        best = [d for e, d in scan if e == err]
        if len(best) * 1e-12 > 3 * DRIFT or max(best) - min(best) > 3 * DRIFT:
            raise BenchError(f"clock: the {half} latch's sampling instant is outside the edges' "
                             f"drift span ({len(best)} ps of instants fit its decisions)")
        if err > 2:
            raise BenchError(f"clock: the {half} latch's decisions fit no sampling instant "
                             f"({err} of {len(starts)} wrong at the best)")
        delta = float(np.mean(best))
        phase = float(np.median((starts + delta - ck_delay) % TCK))
        res[half] = (phase, err, delta)
    return res


def latch_schedule(t_s_e):
    """Cycles of D_e's input: (+A, x), (-A, x) for x in X_LIST_MV; levels change half a
    period before each sampling instant."""
    k0 = int(np.ceil((1.0e-9 - t_s_e) / TCK)) + 1
    seq = []
    for x in X_LIST_MV:
        seq += [A_BIG_MV, x, -A_BIG_MV, x]
    times = [t_s_e + (k0 + i) * TCK - UI for i in range(len(seq))]
    return times, seq


def latch_deck(cm, t_s_e):
    times, seq = latch_schedule(t_s_e)
    pe = _levels_pwl(times, seq, -A_BIG_MV)
    t_stop = times[-1] + 2 * TCK
    lines = [*_includes(), *_supplies(), *_clock(t_stop), _cm_line(cm),
             "* each summer's main input from a stand-in of the CTLE output; taps at code 0",
             *_standin("xe", cm, pe, R_CTLE), *_standin("xo", cm, [(0.0, 2.0)], R_CTLE),
             *_codes("tap1_", 0, 6), *_codes("tap2_", 0, 6), "rpdt2 0 pdt2 1k",
             *_dfe(ine="xe", ino="xo")]
    vecs = [*LI_E, "v(qde_p)", "v(qde_n)", "v(cka_p)", "v(cka_n)"]
    return lines + _control(vecs, t_stop, "latch.dat"), vecs


def latch_extract(w, t_s_e):
    times, seq = latch_schedule(t_s_e)
    t = w["time"]
    v = 1e3 * (w[LI_E[0]] - w[LI_E[1]])
    q = 1e3 * (w["v(qde_p)"] - w["v(qde_n)"])
    ts = np.array(times) + UI                          # each cycle's sampling instant
    x_in = np.interp(ts, t, v)                         # the input the latch really saw
    # the hold phase that starts nearest each instant; its end shows the decision
    starts = hold_phases(t, w["v(cka_p)"], w["v(cka_n)"], True)
    k = np.abs(starts[None, :] - ts[:, None]).argmin(axis=1)
    dec, _ = cycle_decisions(t, q, starts[k])
    q_end = np.interp(starts[k] + 0.095e-9, t, q)
    full = float(np.median(np.abs(q_end[0::2])))       # after the large cycles
    if full < 50.0:
        raise BenchError(f"latch: full swing only {full:.1f} mV")
    res = {}
    for prev, off in (("hi", 1), ("lo", 3)):
        xi, qi = x_in[off::4], q_end[off::4]
        o = np.argsort(xi)
        xi, qi = xi[o], qi[o]
        dec = qi > 0
        if dec[0] or not dec[-1]:
            raise BenchError(f"latch: decisions after a {prev} do not change over the x list")
        # threshold: between the highest x deciding 0 and the lowest deciding 1
        th = 0.5 * (xi[~dec].max() + xi[dec].min())
        res[prev] = (th, xi, qi)
    hyst = res["lo"][0] - res["hi"][0]
    sens = 0.0
    for prev in ("hi", "lo"):
        th, xi, qi = res[prev]
        weak = np.abs(qi) < 0.5 * full
        if np.any(weak):
            sens = max(sens, float(np.max(np.abs(xi[weak] - th))))
    return dict(hyst_mv=float(hyst), sens_mv=sens, th_hi=float(res["hi"][0]),
                th_lo=float(res["lo"][0]), offset_mv=float(-(res["hi"][0] + res["lo"][0]) / 2),
                full_mv=full)


# ---------------------------------------------------------------- taps
def taps_schedule(t_s_o):
    """D_o's input toggles with its zero crossing UI/2 before D_o's sampling instant, every
    800 ps (3 steps); then the L2 stand-in of data_sel e toggles every 800 ps (2 steps)."""
    k0 = int(np.ceil((1.2e-9 - t_s_o) / TCK))
    t1 = [t_s_o + (k0 + 4 * i) * TCK - UI / 2 for i in range(3)]
    t2 = [t1[-1] + 0.8e-9 * (i + 1) for i in range(2)]
    return t1, t2


def taps_deck(cm, t_s_o):
    t1, t2 = taps_schedule(t_s_o)
    # the crossing lands UI/2 before the instant: the ramp's middle is at t - TR/2
    p1 = _levels_pwl([t - TR / 2 for t in t1], [TAPS_DRIVE_MV, -TAPS_DRIVE_MV, TAPS_DRIVE_MV],
                     -TAPS_DRIVE_MV)
    p2 = [(0.0, -250.0)]
    cur = -250.0
    for t in t2:
        p2 += [(t, cur), (t + 25e-12, -cur)]
        cur = -cur
    t_stop = t2[-1] + 0.6e-9
    lines = [*_includes(), *_supplies(), *_clock(t_stop),
             "* front end at rest: the pads from 50 ohm a side through the board capacitors",
             "rsp rxs_p 0 50", "rsn rxs_n 0 50", "ccp rxs_p rxp 100n", "ccn rxs_n rxn 100n",
             *_frontend(), *_codes("ct", 8, 4),
             f"* tap codes +{TAP_CODE}", *_codes("tap1_", TAP_CODE, 6), *_codes("tap2_", TAP_CODE, 6),
             "rpdt2 0 pdt2 1k", _cm_line(cm),
             "* D_o's input: a stand-in of summer o's output; data_sel e's a input: an L2 stand-in",
             *_standin("xo", cm, p1, R_CTLE),
             *_l2_standin(p2),
             *_dfe(ine="ct", ino="xo", de_t2="l2")]
    vecs = [*LI_E, "v(qdo_p)", "v(qdo_n)", *LI_O, "v(se_p)", "v(se_n)"]
    return lines + _control(vecs, t_stop, "taps.dat"), vecs


def _l2_standin(p2_mv):
    """A stand-in of an L2 output: CML-H at vcc / vcc - 0.25 V through R_L2 a side; p2_mv is
    the differential level (+-250 mV)."""
    p2_mv = balanced_start(p2_mv)
    pp = [(t, f"{{vcc - 0.125 + {0.5e-3 * v:.6g}}}") for t, v in p2_mv]
    pn = [(t, f"{{vcc - 0.125 - {0.5e-3 * v:.6g}}}") for t, v in p2_mv]

    def pw(pts):
        return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in pts) + ")"
    return [f"vl2p l2s_p 0 {pw(pp)}", f"vl2n l2s_n 0 {pw(pn)}",
            f"rl2p l2s_p l2_p {R_L2:g}", f"rl2n l2s_n l2_n {R_L2:g}"]


def taps_extract(w, t_s_o):
    t1, t2 = taps_schedule(t_s_o)
    t = w["time"]
    v = 1e3 * (w[LI_E[0]] - w[LI_E[1]])

    def at(x):
        return float(np.interp(x, t, v))
    # tap 1: D_o's sampling instant t_o = t_k + UI/2; D_e samples at t_o - UI, t_o + UI, ...
    fr, lv = [], []
    sgn_in = [+1, -1, +1]
    for tk, si in zip(t1, sgn_in):
        t_o = tk + UI / 2
        before, read, after = at(t_o - UI), at(t_o + UI), at(t_o + 5 * UI)
        if abs(after - before) < 1.0:
            raise BenchError(f"taps: tap-1 step of {after - before:.2f} mV only")
        fr.append((read - before) / (after - before))
        lv.append((si, after - before))
    step1 = np.mean([abs(d) for _, d in lv])
    g1 = step1 / (2 * TAP_CODE)
    # a previous 1 (D_o's input going up) with a positive code must pull D_e's input down
    sign1 = +1 if np.mean([si * d for si, d in lv]) < 0 else -1
    lv2 = []
    sgn2 = [+1, -1]                    # the L2 stand-in goes to +1 first
    for tk, si in zip(t2, sgn2):
        # read at the D_e sampling instants just before and 700 ps after the toggle
        ts_e = t_s_o - UI
        kb = np.floor((tk - ts_e) / TCK)
        before = at(ts_e + kb * TCK)
        after = at(ts_e + (kb + 3) * TCK)
        lv2.append((si, after - before))
    step2 = np.mean([abs(d) for _, d in lv2])
    if step2 < 1.0:
        raise BenchError(f"taps: tap-2 step of {step2:.2f} mV only")
    g2 = step2 / (2 * TAP_CODE)
    sign2 = +1 if np.mean([si * d for si, d in lv2]) < 0 else -1
    # kept as measured: at slow the drawn half's loop overshoots at the instant (1.116 to 1.143
    # read there), and the model must carry that tap 1 feeds back more than its settled weight
    # then; a read outside TAP1_SETTLED_RANGE is a wrong edge or level, not a loop
    bad = [x for x in fr if not TAP1_SETTLED_RANGE[0] <= x <= TAP1_SETTLED_RANGE[1]]
    if bad:
        raise BenchError(f"taps: tap-1 fraction at the instant {bad[0]:.3f} outside "
                         f"{list(TAP1_SETTLED_RANGE)}: a garbled read")
    f1 = float(np.mean(fr))
    # the steps' shapes at the summer output, 0 -> 1 (for the model's summer eye)
    vs = 1e3 * (w["v(se_p)"] - w["v(se_n)"])
    dt = 2e-12

    def shape(t_ref, lo, hi, t_b, t_a):
        tau = lo + dt * np.arange(int(round((hi - lo) / dt)) + 1)
        b, a = np.interp(t_ref + t_b, t, vs), np.interp(t_ref + t_a, t, vs)
        if abs(a - b) < 1.0:
            raise BenchError("taps: no step at the summer output")
        return (np.interp(t_ref + tau, t, vs) - b) / (a - b)
    u1 = np.mean([shape(tk + UI / 2, -UI, 5 * UI, -UI, 5 * UI) for tk in t1], axis=0)
    u2 = np.mean([shape(tk, -UI / 2, 6 * UI, -UI / 2, 7 * UI) for tk in t2], axis=0)
    steps = dict(dt_s=dt, t0_s=-UI, t0_2_s=-UI / 2,
                 u1=[round(float(x), 5) for x in u1], u2=[round(float(x), 5) for x in u2])
    return dict(tap1_mv_per_lsb=float(g1), tap1_sign=sign1, tap1_settled=f1,
                tap2_mv_per_lsb=float(g2), tap2_sign=sign2, f1_each=[float(x) for x in fr],
                tap_steps=steps)


# ---------------------------------------------------------------- trim and level
# no case with a trim code of 0: the trim DAC's outputs then float (its cascodes off) and the
# operating point failed (singular matrix in the latch); the level cases run at trim code 1
TRIM_CASES = [("trim", -8), ("trim", 8), ("trim", 16), ("lev", 8), ("lev", 16),
              ("lev", 24), ("lev", 32), ("lev", 48), ("lev", 63)]


# The model's trim step is the CLOCKED one: this DC bench holds the latch transparent (track
# mode), where a code moves the threshold by I x RE; with the 5 GHz clock running the current
# enters only while the latch tracks, and a code moves the decision threshold by less. The
# ratio, the offset bench's clocked step (its trim_lsb_mv, the mean over D_e, E_e and S) over
# trim_lsb's track-mode step at the same corner, on the 7-bit DAC (cells/trim_dac.sch):
# 1.248 / 2.010 = 0.621 at tt (`signoff sim signoff/crestrx.toml offset --corner tt --samples 2
# -j 1 --at temp=0`: trim_lsb_mv 1.356 and 1.140, samples 1 and 2; `tools/rundeck.sh
# benches/blocks/trim_lsb.sp tt`: trim_lsb_mv 2.010; 2026-12-20, schematic). On the 6-bit DAC
# the review of 2026-12-20 had 1.055 / 1.77 = 0.596. Per position the clocked steps spread
# 0.925 (E_e) to 1.544 (S) mV a code in those two samples: the model takes one step for all
# five positions (docs/calibration.md, trim range).
TRIM_CLOCKED_PER_TRACK = 1.248 / 2.010

VDD = {"tt": 1.2, "slow": 1.14, "fast": 1.26}      # tools/rundeck.sh's corners
# the trim sweep: from TRIM_V0 (its operating point, the start's point) to -TRIM_V0 in steps of
# TRIM_DV; the level cases' thresholds reach 290 mV (level 63). The latch output is linear
# across a step around its crossing: the typical corner's 1 mV sweeps, taken every 5th point,
# gave every threshold to 0.1 uV (docs/notes/model-bench-cost.md)
TRIM_V0, TRIM_DV = -0.45, 5e-3


def trim_deck(cm_sum, vdd, case):
    """E_e's latch alone: a stand-in of summer e's output (R_SUM a side at the summer's
    measured output common mode) -> slicer_e (cml_latch and trim_dac), the latch held
    transparent by static CML-L levels (a DC analysis: no L2, no bistable latch here); one
    deck a case (kind, code) of TRIM_CASES, its codes as static levels."""
    kind, code = case
    trim = code & 127 if kind == "trim" else 1      # level cases at trim code 1 (see TRIM_CASES)
    lev = code & 63 if kind == "lev" else 0
    lines = [*_includes(), *_supplies(),
             f"* stand-in of summer e's output: common mode {cm_sum:.4f} V (pulse bench)",
             f"vd vdx 0 {TRIM_V0:g}",
             f"bdp dps 0 V = {cm_sum:.6g} + 0.5*v(vdx)", f"bdn dns 0 V = {cm_sum:.6g} - 0.5*v(vdx)",
             f"rdp dps lee_p {R_SUM:g}", f"rdn dns lee_n {R_SUM:g}",
             "* static CML-L clock through 50 ohm a pin (clk_buf's followers), as benches/blocks/trim_lsb.sp",
             "vckh ckhx 0 {vcc-0.9}", "vckl cklx 0 {vcc-1.1}", "rckh ckhx ckh 50", "rckl cklx ckl 50",
             f"* {kind} code {code}: trim {trim}, level {lev}",
             *_codes("tc", trim, 7), *_codes("tl", lev, 6)]
    tc = " ".join(f"tc{k}" for k in range(7))
    tl = " ".join(f"tl{k}" for k in range(6))
    lines += ["* lat_in1 (a switch, no DC current) left out: its operating point did not converge",
              "* here (singular gate node in its level shifter); the threshold is read at the latch",
              f"xee lee_p lee_n ckh ckl qee_p qee_n {tc} {tl} 0 ib15 ib21 vcc vdd 0 slicer_e",
              ".option rshunt=1e9 klu", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=12",
              "* one sweep from one end (the start's point) to the other: each point from its",
              "* neighbour's solution (docs/notes/model-bench-cost.md: vd = 0 had none at slow)",
              f"dc vd {TRIM_V0:g} {-TRIM_V0:g} {TRIM_DV:g}",
              "wrdata trim.dat v(lee_p) v(lee_n) v(qee_p) v(qee_n)", ".endc", ".end"]
    return lines


def _read_sweep(f):
    if not Path(f).is_file():
        raise BenchError(f"missing {f}")
    try:
        rows = np.loadtxt(f, skiprows=1, ndmin=2)
    except ValueError as e:
        raise BenchError(f"garbled {f}: {e}") from None
    if rows.shape[0] < 100 or rows.shape[1] != 5 or not np.all(np.isfinite(rows)):
        raise BenchError(f"garbled {f}: shape {rows.shape}")
    n = int(round(2 * abs(TRIM_V0) / TRIM_DV)) + 1
    if rows.shape[0] != n or not np.allclose(rows[[0, -1], 0], [TRIM_V0, -TRIM_V0], atol=1e-6):
        raise BenchError(f"{f}: the sweep is not {TRIM_V0:g} to {-TRIM_V0:g} V in {n} points "
                         f"({rows.shape[0]} rows)")
    return rows


def _trim_threshold(d):
    """The latch-input voltage (mV) where q_p = q_n in one case's sweep (trim.dat, vd from
    TRIM_V0 to -TRIM_V0, in folder d), None if it has no single crossing; BenchError if the
    file is missing, garbled or not the whole sweep."""
    rows = _read_sweep(Path(d) / "trim.dat")
    li = rows[:, 1] - rows[:, 2]
    qd = rows[:, 3] - rows[:, 4]
    s = np.nonzero(np.diff(np.sign(qd)) != 0)[0]
    if len(s) != 1:
        return None
    k = s[0]
    return 1e3 * float(li[k] - qd[k] * (li[k + 1] - li[k]) / (qd[k + 1] - qd[k]))


def trim_extract(files):
    """files: {case: the case's run folder} for every case of TRIM_CASES. A case that is
    missing, or whose sweeps have no single crossing, fails the bench."""
    missing = [c for c in TRIM_CASES if files.get(c) is None]
    if missing:
        raise BenchError(f"trim: no run for {missing}")
    th = {c: _trim_threshold(files[c]) for c in TRIM_CASES}
    if any(v is None for v in th.values()):
        raise BenchError(f"trim: no single threshold crossing for {[c for c, v in th.items() if v is None]}")
    track = abs(th[("trim", 8)] - th[("trim", -8)]) / 16
    step = TRIM_CLOCKED_PER_TRACK * track         # the clocked step (see TRIM_CLOCKED_PER_TRACK)
    sign = 1 if th[("trim", 8)] > th[("trim", -8)] else -1
    lstep = (th[("lev", 16)] - th[("lev", 8)]) / 8
    if lstep <= 0:
        raise BenchError(f"trim: the level code lowers the threshold ({lstep:.3f} mV/LSB)")
    lev0 = th[("lev", 8)] - 8 * lstep            # the threshold at level 0, extrapolated
    lin_max = 16
    for kind, code in TRIM_CASES:
        if kind != "lev" or code <= 16:
            continue
        x = th[(kind, code)]
        if abs((x - lev0) - code * lstep) > 0.1 * code * lstep:
            break
        lin_max = code
    return dict(trim_mv_per_lsb=step, trim_track_mv_per_lsb=track, trim_sign=sign,
                dlev_mv_per_lsb=lstep, dlev_lin_max=lin_max,
                thresholds_mv={f"{k}{c}": v for (k, c), v in th.items()})


def log_figure(log, name):
    """The value of an `echo "name = value"` line of a run's log (BenchError if absent)."""
    for ln in log.splitlines():
        tok = ln.split("=")
        if len(tok) == 2 and tok[0].strip() == name:
            try:
                return float(tok[1])
            except ValueError:
                break
    raise BenchError(f"no figure {name} in the run's log")


# ---------------------------------------------------------------- all of them
def measure_all(run_dir, corner=None, log=print, reuse=False):
    """Runs every block bench at this corner and returns (params, report). reuse: take the
    waveforms of an earlier run in run_dir instead of simulating (never under signoff)."""
    R = Runner(run_dir, corner)
    R.reusing = bool(reuse)
    if not reuse:
        check_ports(R.netlists())
    rep = {}
    d = R.run_ac_released("pulse", "model block bench: pulse responses per CTLE code (small-signal)",
                          pulse_ac_circuit(), pulse_ac_cases())
    log(f"# pulse: operating points {R.attempts['pulse']}")
    pu = pulse_ac_extract(d)
    cm = log_figure(R.last_log, "ctle_out_cm_v")
    cm_sum = log_figure(R.last_log, "sum_out_cm_v")
    rep["ctle_out_cm_v"], rep["sum_out_cm_v"] = cm, cm_sum
    log(f"# pulse: codes {pu['codes']}, peaks " +
        ", ".join(f"{max(r):.1f}" for r in pu["h_mv"]) + f" mV; CTLE output cm {cm:.3f} V")

    body, vecs, tog = clock_deck(cm)
    d = R.run("clock", "model block bench: clock source to the latches' sampling instants", body)
    ck = clock_extract(_read(d, "clock.dat", vecs), tog)
    t_s_e, t_s_o = ck["e"][0], ck["o"][0]
    rep["t_s_e_ps"], rep["t_s_o_ps"] = t_s_e * 1e12, t_s_o * 1e12
    log(f"# clock: sampling instants {t_s_e * 1e12:.1f} ps (D_e), {t_s_o * 1e12:.1f} ps (D_o)")

    body, vecs = latch_deck(cm, t_s_e)
    d = R.run("latch", "model block bench: latch sensitivity and hysteresis", body)
    la = latch_extract(_read(d, "latch.dat", vecs), t_s_e)
    rep["latch"] = la
    log(f"# latch: hysteresis {la['hyst_mv']:.3f} mV, sensitivity {la['sens_mv']:.3f} mV")

    body, vecs = taps_deck(cm, t_s_o)
    d = R.run("taps", "model block bench: tap gains and tap-1 settling at the decision", body)
    ta = taps_extract(_read(d, "taps.dat", vecs), t_s_o)
    rep["taps"] = ta
    log("# taps: " + ", ".join(f"{k} {v}" for k, v in ta.items() if k != "tap_steps"))

    files = {}
    for i, case in enumerate(TRIM_CASES):
        files[case] = R.run(f"trim{i}", f"model block bench: trim and level DAC, {case[0]} {case[1]}",
                            trim_deck(cm_sum, R.vdd, case))
    tr = trim_extract(files)
    rep["trim"] = tr
    log(f"# trim: {tr}")

    p = dict(
        schema=P.SCHEMA, corner=R.corner,
        source=("measured by model.blocks (pulse, clock, latch, taps, trim benches; schematic "
                f"netlists; {'signoff header' if R.signoff else 'tools/rundeck.sh header'}) on "
                + datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")),
        ui_s=UI, pulse=pu,
        tap1_mv_per_lsb=ta["tap1_mv_per_lsb"], tap1_sign=ta["tap1_sign"],
        tap1_settled=ta["tap1_settled"], tap2_mv_per_lsb=ta["tap2_mv_per_lsb"],
        tap2_sign=ta["tap2_sign"], tap_steps=ta["tap_steps"],
        trim_mv_per_lsb=tr["trim_mv_per_lsb"], trim_sign=tr["trim_sign"],
        dlev_mv_per_lsb=tr["dlev_mv_per_lsb"], dlev_lin_max=tr["dlev_lin_max"],
        latch_sens_mv=max(la["sens_mv"], 0.0), latch_hyst_mv=la["hyst_mv"],
        clk_delay_s=t_s_e % TCK,
        # the data latch's own offset at this corner (no mismatch: a systematic one), measured
        # on D_e and taken for every position (the same cells); the logic trims it
        offsets_mv=[la["offset_mv"]] * 5,
    )
    rep["cpu_s"] = R.cpu_s
    rep["wall_s"] = R.wall_s
    rep["attempts"] = R.attempts
    rep["start_attempts"] = R.start_attempts
    return P.validate(p), rep


def main(argv=None):
    ap = argparse.ArgumentParser(description="measure the model's parameters on the block benches")
    ap.add_argument("--corner", default="tt", choices=["tt", "slow", "fast"])
    ap.add_argument("--out", required=True)
    ap.add_argument("--run-dir", default=None)
    ap.add_argument("--reuse", action="store_true",
                    help="re-extract the figures from the waveforms of an earlier run in --run-dir "
                         "(no simulation; the file's source says so)")
    a = ap.parse_args(argv)
    run = Path(a.run_dir or ROOT / "build" / "runs" / "model" / f"blocks-{a.corner}")
    p, rep = measure_all(run, corner=a.corner, reuse=a.reuse)
    p["source"] += "; written by python3 -m model.blocks --corner " + a.corner
    if a.reuse:
        stamps = sorted(f.stat().st_mtime for f in run.glob("*/*/run.log"))
        fmt = "%Y-%m-%d %H:%M UTC"
        when = [datetime.datetime.fromtimestamp(x, datetime.timezone.utc).strftime(fmt)
                for x in (stamps[0], stamps[-1])]
        p["source"] += (f" --reuse: figures re-extracted from the block benches' runs of {when[0]}"
                        f" to {when[1]} in {run.relative_to(ROOT) if run.is_relative_to(ROOT) else run}"
                        " (the cells as they were then), not simulated again")
    from . import pda
    pk = pda.pick(p)
    p["t_sample_s"] = pk["t_c"]            # the sampling instant the model's pipeline picks
    rep["pick"] = {k: v for k, v in pk.items() if k not in ("ts", "a", "ber")}
    p["report"] = rep
    P.dump(p, a.out)
    print(f"wrote {a.out}")
    print("bench CPU seconds (ngspice) " + json.dumps({k: round(v, 1) for k, v in rep["cpu_s"].items()}))
    print("bench wall seconds " + json.dumps({k: round(v, 1) for k, v in rep["wall_s"].items()}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
