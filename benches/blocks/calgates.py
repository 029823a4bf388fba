#!/usr/bin/env python3
"""Cal gates bench: how fast lat_in1's and lat_in's switch gates settle after the cal edges.

Runs benches/blocks/latin1_cal.sp (lat_in1) or benches/blocks/latin_cal.sp (lat_in, selb low and
high) through tools/rundeck.sh at one corner and reads the calgates.dat they write. Prints, for
each gate that a cal edge moves (lat_in1: sa, sc; lat_in: sa, sc with selb low, sb, sc with selb
high), the time from the cal edge (cal through vdd / 2) to the last instant the gate is more than
10 mV from its final value (`<gate>_settle_after_cal_rise_ps`, `..._fall_ps`), and the same less
the gate's own crossing halfway to its final value (`..._tail_ps`: the settling after the gate
has switched, which for the late short is the whole of its own transition). Finals: the cal-held-
high copy X2 of the deck (after cal rises) and the cell's own operating point at 0 (after cal
falls). Also prints the deck's own crossings (series_off_ps ...) and static currents, the gate
rail vg at the operating point (vg_v, vcc_minus_vg_v) and `lv_mos_max_v`, the largest
voltage between any two terminals of any lv MOS of the cell over the run (the name of that
device and terminal pair on a comment line); every lv MOS terminal must be a saved node.

usage: python3 benches/blocks/calgates.py [--cell lat_in1|lat_in] [--corner tt|slow|fast] [--out DIR]
"""
import argparse
import itertools
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import measure  # noqa: E402

TOL = 0.010               # the settling band (V)
T_RISE, T_FALL = 1.0e-9, 5.0e-9      # cal's source steps (the decks' PWL)
DECKS = {"lat_in1": "latin1_cal.sp", "lat_in": "latin_cal.sp"}
# (printed name, instance whose gate moves, gate node): the finals of cal high come from X2
GATES = {"lat_in1": [("sa", "x1", "sa"), ("sc", "x1", "sc")],
         "lat_in": [("sa", "x1", "sa"), ("sc", "x1", "sc"), ("sb_selb_high", "x3", "sb"),
                    ("sc_selb_high", "x3", "sc")]}
INSTANCES = {"lat_in1": ["x1"], "lat_in": ["x1", "x3"]}
# the cell ports as the decks connect them, per instance
PORTS = {"x1": {"a_p": "a_p", "a_n": "a_n", "b_p": "a_p", "b_n": "a_n", "out_p": "o_p", "out_n": "o_n",
                "cal": "cal", "selb": "sel0", "vcc": "vcc", "vdd": "vdd", "vss": "0", "cm": None},
         "x3": {"a_p": "a_p", "a_n": "a_n", "b_p": "a_p", "b_n": "a_n", "out_p": "r_p", "out_n": "r_n",
                "cal": "cal", "selb": "sel1", "vcc": "vcc3", "vdd": "vdd", "vss": "0", "cm": None}}


class CalGateError(ValueError):
    pass


def settle_time(t, v, t_edge, t_end, final, tol=TOL):
    """Time from t_edge to the last instant in (t_edge, t_end] at which |v - final| > tol,
    linearly interpolated onto the band's edge. Raises CalGateError when the wave is still
    outside the band at t_end (not settled in the window), when it never leaves the band (the
    edge did not move the gate), or when the window holds fewer than two samples."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1:
        raise CalGateError("time and wave differ in shape")
    if not np.all(np.isfinite(v)) or not np.isfinite(final):
        raise CalGateError("non-finite wave or final value")
    m = (t > t_edge) & (t <= t_end)
    if np.count_nonzero(m) < 2:
        raise CalGateError("fewer than two samples in the window")
    tt, e = t[m], np.abs(v[m] - final) - tol
    if e[-1] > 0:
        raise CalGateError(f"not within {tol * 1e3:g} mV of {final:.4f} V by {(t_end - t_edge) * 1e12:.0f} ps")
    out = np.nonzero(e > 0)[0]
    if not len(out):
        raise CalGateError("the gate never left the band: the edge did not move it")
    k = out[-1]
    # e[k] > 0 >= e[k + 1]: the band's edge between the two samples
    return tt[k] + e[k] * (tt[k + 1] - tt[k]) / (e[k] - e[k + 1]) - t_edge


def half_time(t, v, t_edge, t_end, start, final):
    """Time from t_edge to the first crossing, in (t_edge, t_end], of halfway from start to final
    in the direction of final. Raises CalGateError when there is none or start == final."""
    if start == final:
        raise CalGateError("start and final are equal")
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    m = (t > t_edge) & (t <= t_end)
    c = measure.crossings(t[m], v[m], (start + final) / 2, rising=final > start)
    if not len(c):
        raise CalGateError("the gate never crossed halfway")
    return c[0] - t_edge


def lv_devices(netlist, subckt):
    """[(device, [drain, gate, source, body])] of the lv MOS (sg13_lv_nmos / pmos) in subckt."""
    m = re.search(rf"^\.subckt {subckt}\b.*?^\.ends", netlist, re.S | re.M | re.I)
    if not m:
        raise CalGateError(f"no subcircuit {subckt}")
    out = []
    for ln in m.group(0).splitlines():
        tok = ln.split()
        if len(tok) >= 6 and tok[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            out.append((tok[0], tok[1:5]))
    if not out:
        raise CalGateError(f"{subckt}: no lv MOS")
    return out


def lv_stress(devices, wave):
    """(largest voltage across any two terminals of any device, device, pair) over the run.
    wave(node) returns the node's wave (a cell node, a port net or 0); a missing node raises."""
    best = (-1.0, None, None)
    for name, nodes in devices:
        for (ia, a), (ib, b) in itertools.combinations(enumerate(nodes), 2):
            if a == b:
                continue
            d = float(np.max(np.abs(wave(a) - wave(b))))
            if d > best[0]:
                best = (d, name, "dgsb"[ia] + "dgsb"[ib])
    if best[1] is None:
        raise CalGateError("no terminal pair measured")
    return best


def analyse(dat, cell, netlist):
    w = measure.read_wrdata(dat)
    t = w["time"]

    def g(n):
        k = f"v({n})"
        if k not in w:
            raise CalGateError(f"{dat}: no wave {k}")
        return w[k]
    vdd = g("vdd")[0]
    cal = g("cal")
    tr = measure.crossings(t, cal, vdd / 2, rising=True)
    tf = measure.crossings(t, cal, vdd / 2, rising=False)
    if len(tr) != 1 or len(tf) != 1:
        raise CalGateError("expected one cal pulse")
    tr, tf = tr[0], tf[0]
    if not (T_RISE < tr < T_FALL < tf):
        raise CalGateError("cal's edges are not where the decks put them")
    out = []
    for name, inst, node in GATES[cell]:
        v = g(f"{inst}.{node}")
        low_final, high_final = v[0], g(f"x2.{node}")[0]
        # the window after cal rises ends where cal's source starts to fall (its edge couples
        # into the gates before cal's own halfway point)
        for edge, te, tend, start, fin in (("rise", tr, T_FALL, low_final, high_final),
                                           ("fall", tf, t[-1], high_final, low_final)):
            s = settle_time(t, v, te, tend, fin)
            h = half_time(t, v, te, tend, start, fin)
            out += [f"{name}_settle_after_cal_{edge}_ps = {s * 1e12:.1f}",
                    f"{name}_tail_after_cal_{edge}_ps = {(s - h) * 1e12:.1f}"]
    vg = g("x1.vg")[0]
    out += [f"vg_v = {vg:.4f}", f"vcc_minus_vg_v = {g('vcc')[0] - vg:.4f}"]
    devs = lv_devices(netlist, cell)
    for inst in INSTANCES[cell]:
        def wave(n, inst=inst):
            p = PORTS[inst]
            if n in p:
                if p[n] is None:
                    raise CalGateError(f"port {n} not saved")
                return np.zeros_like(t) if p[n] == "0" else g(p[n])
            return g(f"{inst}.{n}")
        d, dev, pair = lv_stress(devs, wave)
        out += [f"# {inst}: largest lv MOS terminal voltage at {dev} ({pair})",
                f"lv_mos_max_v_{inst} = {d:.4f}"]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cell", default="lat_in1", choices=tuple(DECKS))
    ap.add_argument("--corner", default="tt", choices=("tt", "slow", "fast"))
    ap.add_argument("--out", type=Path)
    a = ap.parse_args(argv)
    run = (a.out or ROOT / "build" / "runs" / f"calgates-{a.cell}-{a.corner}").resolve()
    run.mkdir(parents=True, exist_ok=True)
    r = subprocess.run([str(ROOT / "tools" / "rundeck.sh"), str(ROOT / "benches" / "blocks" / DECKS[a.cell]),
                        a.corner, str(run)], capture_output=True, text=True)
    if r.returncode != 0:
        sys.stderr.write(r.stderr)
        return 1
    print(f"# calgates, {a.cell}, corner {a.corner}, run {run}")
    print("\n".join(ln for ln in r.stdout.splitlines() if re.match(r"^[a-z0-9_]+_(ps|ua) = [-+0-9.eE]+$", ln)))
    net = (ROOT / "build" / "cells" / f"{a.cell}.spice").read_text()
    print("\n".join(analyse(run / "calgates.dat", a.cell, net)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
