#!/usr/bin/env python3
"""crestrx_ctrl's static timing at the kit's corners: make logic-sta.

Runs OpenSTA (rtl/sta/sta.tcl) on the synthesised netlist once a corner, each with its Liberty,
the SDC and the Liberty's wire-load model, reads each log and prints the worst setup and the
worst hold slack of each corner (one line each, `setup_slack_<corner>_ns = ...`), the derate and
the wire load in force, the worst path of each, the worst paths overall (PATHS a corner), the
clock edges of a given crossing's setup and hold checks, and the count of unconstrained endpoints.

It fails (exit status 1) on a negative slack, an unconstrained endpoint or any other warning of
OpenSTA's check_setup (an input without a delay, an unclocked flip-flop, a loop ...), a warning
while the SDC is read (a statement that matched nothing), no derate in force, a crossing whose
checks are not on the edges expected, a missing Liberty, netlist or SDC, a netlist older than its
sources, and a log it can't read (a missing part, a number that is not one, OpenSTA's own error).

    sta_report.py --netlist N.v --sdc S.sdc --corner slow=LIB --corner fast=LIB [--out DIR]
                  [--wire-load 1k] [--newer-than FILE ...]
                  [--edges FROM TO --edge-setup NS --edge-hold NS]

--edge-setup / --edge-hold: capture edge minus launch edge (ns) that the setup / hold check
between the cells FROM and TO must be made on.
"""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
STA_TCL = HERE / "sta.tcl"
MARK = "crestrx_sta: "
PATHS = 10
TOL_NS = 0.0015          # the two readings of one worst slack (4 and 6 digits) agree to this


class ReportError(Exception):
    """A log that can't be read, or inputs that are missing."""


def sections(text):
    """{part: its text} of the parts between "crestrx_sta: <part> begin" and "... end"."""
    out, cur, buf = {}, None, []
    for line in text.splitlines():
        if line.startswith(MARK):
            rest = line[len(MARK):].strip()
            if rest.endswith(" begin") and cur is None:
                cur, buf = rest[:-len(" begin")], []
                continue
            if rest.endswith(" end") and cur == rest[:-len(" end")]:
                out[cur] = "\n".join(buf)
                cur = None
                continue
        if cur is not None:
            buf.append(line)
    if cur is not None:
        raise ReportError(f"the log's part '{cur}' never ends")
    return out


def _num(s, what):
    try:
        v = float(s)
    except (TypeError, ValueError):
        raise ReportError(f"{what}: '{s}' is not a number") from None
    if v != v or v in (float("inf"), float("-inf")):
        raise ReportError(f"{what}: '{s}' is not a finite number")
    return v


def _paths(text, what):
    """The paths of a report_checks -format json part, slack in ns, worst first."""
    try:
        data = json.loads(text)
    except ValueError as e:
        raise ReportError(f"{what}: not JSON ({e})") from None
    checks = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(checks, list):
        raise ReportError(f"{what}: no list of checks")
    rows = []
    for c in checks:
        try:
            rows.append(dict(group=c["path_group"], start=c["startpoint"], end=c["endpoint"],
                             slack_ns=_num(c["slack"], what) * 1e9,
                             source_clock=c.get("source_clock"),
                             target_clock=c.get("target_clock")))
        except (KeyError, TypeError):
            raise ReportError(f"{what}: a check without group, ends or slack") from None
    if not rows:
        raise ReportError(f"{what}: no constrained path")
    return sorted(rows, key=lambda r: r["slack_ns"])


EDGE_RE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+clock (\S+) \((rise|fall) edge\)")


def edges_of(text, what):
    """(launch clock, launch edge, launch time, capture clock, capture edge, capture time) of
    a full_clock_expanded path: its two 'clock X (rise edge)' lines."""
    found = [m.groups() for m in map(EDGE_RE.match, text.splitlines()) if m]
    if len(found) < 2:
        raise ReportError(f"{what}: no path with a launch and a capture edge")
    (_, t0, c0, e0), (_, t1, c1, e1) = found[0], found[1]
    return c0, e0, _num(t0, what), c1, e1, _num(t1, what)


def parse_log(text):
    """What one corner's log says: a dict, or ReportError if the log can't be read."""
    lines = text.splitlines()
    err = [l for l in lines if l.startswith(MARK + "error")]
    if err:
        raise ReportError(err[0][len(MARK):])
    sta_err = [l for l in lines if re.match(r"^Error( \d+)?:", l)]
    if sta_err:
        raise ReportError(f"OpenSTA: {sta_err[0]}")
    if not any(l.strip() == MARK + "done" for l in lines):
        raise ReportError("the log does not end (no 'crestrx_sta: done')")
    parts = sections(text)
    for p in ("sdc", "check_setup", "worst", "setup_json", "hold_json", "setup_full",
              "hold_full"):
        if p not in parts:
            raise ReportError(f"the log has no part '{p}'")
    r = {}
    for l in lines:
        if l.startswith(MARK + "begin corner "):
            r["corner"] = l[len(MARK + "begin corner "):].strip()
        m = re.match(re.escape(MARK) + r"wire_load (\S+) mode (\S+)", l)
        if m:
            r["wire_load"], r["wire_load_mode"] = m.groups()
        m = re.match(re.escape(MARK) + r"cells (\d+) area (\S+)", l)
        if m:
            r["cells"], r["area_um2"] = int(m.group(1)), _num(m.group(2), "area")
    r["derate"] = [l[len(MARK + "derate "):].strip() for l in lines
                   if l.startswith(MARK + "derate ")]
    for k in ("corner", "wire_load", "cells"):
        if k not in r:
            raise ReportError(f"the log does not say its {k}")
    r["sdc_warnings"] = [l for l in parts["sdc"].splitlines()
                         if re.match(r"^(Warning|Error)", l)]
    cs = parts["check_setup"].splitlines()
    r["check_setup"] = [l for l in cs if re.match(r"^Warning( \d+)?:", l)]
    n = 0
    for l in r["check_setup"]:
        m = re.search(r"There (?:is|are) (\d+) unconstrained endpoints?", l)
        if m:
            n += int(m.group(1))
    r["unconstrained_endpoints"] = n
    worst = {}
    for l in parts["worst"].splitlines():
        m = re.match(r"^worst slack (max|min) (\S+)", l.strip())
        if m:
            worst[m.group(1)] = _num(m.group(2), f"worst slack {m.group(1)}")
    if set(worst) != {"max", "min"}:
        raise ReportError("the log has no worst slack max and min")
    r["setup_paths"] = _paths(parts["setup_json"], "setup paths")
    r["hold_paths"] = _paths(parts["hold_json"], "hold paths")
    r["setup_slack_ns"] = r["setup_paths"][0]["slack_ns"]
    r["hold_slack_ns"] = r["hold_paths"][0]["slack_ns"]
    for k, pd in (("setup_slack_ns", "max"), ("hold_slack_ns", "min")):
        if abs(r[k] - worst[pd]) > TOL_NS:
            raise ReportError(f"worst slack {pd} {worst[pd]} but the worst path's {r[k]:.6f}")
    r["setup_full"], r["hold_full"] = parts["setup_full"], parts["hold_full"]
    if "edges_setup" in parts and "edges_hold" in parts:
        r["edges"] = {"setup": edges_of(parts["edges_setup"], "crossing setup"),
                      "hold": edges_of(parts["edges_hold"], "crossing hold")}
    return r


def judge(r, edge_setup=None, edge_hold=None):
    """What fails in a corner's result: a list of reasons (empty: it passes)."""
    bad = []
    c = r["corner"]
    if r["setup_slack_ns"] < 0:
        p = r["setup_paths"][0]
        bad.append(f"{c}: setup slack {r['setup_slack_ns']:.3f} ns ({p['start']} -> {p['end']})")
    if r["hold_slack_ns"] < 0:
        p = r["hold_paths"][0]
        bad.append(f"{c}: hold slack {r['hold_slack_ns']:.3f} ns ({p['start']} -> {p['end']})")
    if r["unconstrained_endpoints"] > 0:
        bad.append(f"{c}: {r['unconstrained_endpoints']} unconstrained endpoints")
    bad += [f"{c}: check_setup: {w}" for w in r["check_setup"]
            if "unconstrained endpoint" not in w]
    bad += [f"{c}: reading the SDC: {w}" for w in r["sdc_warnings"]]
    if not r["derate"]:
        bad.append(f"{c}: no derate in force")
    for kind, want in (("setup", edge_setup), ("hold", edge_hold)):
        if want is None:
            continue
        if "edges" not in r:
            bad.append(f"{c}: no crossing {kind} check in the log")
            continue
        e = r["edges"][kind]
        got = e[5] - e[2]
        if abs(got - want) > 1e-3:
            bad.append(f"{c}: crossing {kind} check on {e[0]} {e[1]} {e[2]:.3f} -> {e[3]} {e[4]} "
                       f"{e[5]:.3f} ({got:+.3f} ns, expected {want:+.3f})")
    return bad


def run_corner(name, liberty, netlist, sdc, out_dir, wire_load="1k", top="crestrx_ctrl",
               edges=None, paths=PATHS):
    """Run sta.tcl at one corner; returns (parsed result, log path)."""
    for what, p in (("Liberty", liberty), ("netlist", netlist), ("SDC", sdc)):
        if not Path(p).is_file():
            raise ReportError(f"{name}: no {what} at {p}")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, STA_LIBERTY=str(liberty), STA_NETLIST=str(netlist), STA_SDC=str(sdc),
               STA_TOP=top, STA_CORNER=name, STA_WIRE_LOAD=wire_load, STA_PATHS=str(paths))
    if edges:
        env["STA_EDGES_FROM"], env["STA_EDGES_TO"] = edges
    log = out_dir / f"sta_{name}.log"
    try:
        p = subprocess.run(["sta", "-no_splash", "-exit", str(STA_TCL)], env=env,
                           capture_output=True, text=True, timeout=1800)
    except FileNotFoundError:
        raise ReportError("no sta (OpenSTA) on PATH") from None
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        tail = (p.stdout + p.stderr).strip().splitlines()[-3:]
        raise ReportError(f"{name}: sta exit status {p.returncode}: {' | '.join(tail)}")
    return parse_log(p.stdout + p.stderr), log


def _fmt_path(p):
    return f"{p['slack_ns']:8.3f}  {p['group']:<12} {p['start']} -> {p['end']}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--sdc", required=True)
    ap.add_argument("--corner", action="append", required=True, metavar="NAME=LIBERTY")
    ap.add_argument("--out", default="build/runs/logic")
    ap.add_argument("--top", default="crestrx_ctrl")
    ap.add_argument("--wire-load", default="1k")
    ap.add_argument("--newer-than", nargs="*", default=[], metavar="FILE")
    ap.add_argument("--edges", nargs=2, metavar=("FROM", "TO"))
    ap.add_argument("--edge-setup", type=float)
    ap.add_argument("--edge-hold", type=float)
    ap.add_argument("--paths", type=int, default=PATHS)
    a = ap.parse_args(argv)
    try:
        corners = []
        for c in a.corner:
            if "=" not in c:
                raise ReportError(f"--corner {c}: NAME=LIBERTY")
            corners.append(tuple(c.split("=", 1)))
        net = Path(a.netlist)
        if not net.is_file():
            raise ReportError(f"no netlist at {net}: make logic-synth first")
        for s in a.newer_than:
            if Path(s).is_file() and Path(s).stat().st_mtime > net.stat().st_mtime:
                raise ReportError(f"the netlist {net} is older than {s}: make logic-synth first")
        results = []
        for name, lib in corners:
            r, log = run_corner(name, lib, net, a.sdc, a.out, a.wire_load, a.top, a.edges,
                                a.paths)
            results.append((r, log))
    except ReportError as e:
        print(f"logic-sta: FAIL: {e}", file=sys.stderr)
        return 1

    r0 = results[0][0]
    print(f"logic-sta: {net}: synthesised netlist, no placement; {r0['cells']} cells, "
          f"{r0['area_um2']:.0f} um2")
    print(f"logic-sta: wire load: the Liberty's model {r0['wire_load']} (mode "
          f"{r0['wire_load_mode']}); SDC {a.sdc}")
    print(f"logic-sta: derate: {'; '.join(r0['derate']) or 'none'}")
    for r, _ in results:
        print(f"setup_slack_{r['corner']}_ns = {r['setup_slack_ns']:.3f}")
        print(f"hold_slack_{r['corner']}_ns = {r['hold_slack_ns']:.3f}")
    bad = []
    for r, log in results:
        c = r["corner"]
        print(f"unconstrained_endpoints_{c} = {r['unconstrained_endpoints']}")
        print(f"worst setup path at {c}: {_fmt_path(r['setup_paths'][0])}")
        print(f"worst hold path at {c}:  {_fmt_path(r['hold_paths'][0])}")
        if "edges" in r:
            for kind in ("setup", "hold"):
                e = r["edges"][kind]
                print(f"crossing {kind} check at {c}: launch {e[0]} {e[1]} {e[2]:.3f} ns, "
                      f"capture {e[3]} {e[4]} {e[5]:.3f} ns ({e[5] - e[2]:+.3f} ns)")
        for kind in ("setup", "hold"):
            print(f"worst {a.paths} {kind} paths at {c} (slack ns, group, start -> end):")
            for p in r[f"{kind}_paths"][:a.paths]:
                print("   " + _fmt_path(p))
        print(f"  (full paths: {log})")
        bad += judge(r, a.edge_setup, a.edge_hold)
    if bad:
        for b in bad:
            print(f"logic-sta: FAIL: {b}")
        return 1
    print("logic-sta: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
