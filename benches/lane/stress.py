#!/usr/bin/env python3
"""The lane's lv MOS rating bench: every lv MOS of the lane's cells read at the LANE'S operating
point, and the worst terminal-pair voltage printed (docs/architecture.md: lv devices keep every
terminal pair within 1.32 V; the kit allows 1.5 V).

The operating point is the lane bench's own start, reused (benches/lane/lane.py and
benches/lane/start.py, nothing copied): the lane's deck on the hand codes of lane.HAND_CODES at
the corner (lane.write_deck, analysis "op"), its partitions solved by lane.start_hold, and then
the whole lane held by them (start.hold_lines: HOLD_G / 2 on every node while time = 0) through
its own `op`, self-heating on, written as an ascii raw file. The lane sits at spare_pos 0 with
every cal low (lane.ROTATION's first state): the spare is parked, tap_sel o and data_sel e take
the regular latch (pair A selected, pair B off) and the other selectors the state their select
nets hold; the bench prints each tap_sel's select level (info lines) so that the state the figure
covers is named.

The measurement: the deck and every file it includes (.include, recursively: the corner's
header with the kit's standard cells, the leaf cells' netlist, spice/*.sp) are parsed into
subcircuits; the hierarchy below the lane's instance (xlane) is walked down to the kit's MOS
(sg13_lv_nmos / sg13_lv_pmos, and sg13_hv_* for information), each with its four terminal nodes as
ngspice names them (xlane.xhe.xsum.n1); each terminal pair's voltage |V(a) - V(b)| over the pairs
ds, gs, gd, db, sb, gb is read from the raw file. It prints

  lv_worst_v = 1.23          the worst pair of any lv MOS (V)
  lv_devices = N             how many lv MOS were read
  # lines naming the worst devices, their pair and their cell

A missing node voltage, an instance of an unknown subcircuit, an instance whose node count does not
match its subcircuit's ports, or a garbled line raises (StressError): never a silent pass.

Run by signoff as a command bench (bench "stress" of signoff/crestrx.toml, $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_DIR), or by hand at a corner with tools/rundeck.sh's header:
  python3 benches/lane/stress.py --corner slow
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import lane  # noqa: E402

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
MOS_PORTS = ("d", "g", "s", "b")        # the kit's subcircuit port order (sg13g2_mos*_mod.lib)
PAIRS = (("ds", "d", "s"), ("gs", "g", "s"), ("gd", "g", "d"),
         ("db", "d", "b"), ("sb", "s", "b"), ("gb", "g", "b"))
# The kit's other devices (defined in its model libraries, which are not parsed): no MOS inside.
KIT_OTHER = re.compile(r"^(npn13g2\w*|pnpmpa|rppd|rhigh|rsil|cap_cmim|cap_rfcmim|sg13_hv_svaricap|"
                       r"diodevdd_\w+|diodevss_\w+|dantenna|dpantenna|schottky_nbl1|bondpad)$")
GROUND = ("0", "gnd")
LIMIT_V = 1.32
TOP = ("xlane",)                         # the lane's instance in the lane bench's deck
SHOW = 8                                 # devices named in the info lines


class StressError(Exception):
    """The rating bench cannot read or judge the lane's operating point."""


def _logical_lines(text, where):
    """(line, number, as written): lines with '+' continuations joined, comments dropped, in
    lower case (SPICE names are case-blind) and as written (a file path keeps its case)."""
    out = []
    for k, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$ ")[0].rstrip() if "$ " in raw else raw.rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise StressError(f"{where}:{k}: a continuation line with nothing before it")
            out[-1] = (out[-1][0] + " " + s[1:], out[-1][1])
        else:
            out.append((s, k))
    return [(l.lower(), k, l) for l, k in out]


def parse_subckts(text, where="netlist", found=None, includes=None):
    """{subckt: (ports, [(instance, nets, cell)])} of a netlist's text; `.include` paths are
    appended to includes (a list) if given. An X line's nets are its tokens up to the first
    name=value, the last of them its cell. Raises on a garbled or nested .subckt, an .ends without
    .subckt, an X line without a cell, an unclosed .subckt, or a subckt defined twice differently."""
    found = {} if found is None else found
    cur = None
    for line, k, raw in _logical_lines(text, where):
        tok = line.split()
        head = tok[0]
        if head == ".subckt":
            if cur is not None:
                raise StressError(f"{where}:{k}: .subckt inside .subckt {cur[0]}")
            names = [t for t in tok[1:] if "=" not in t]
            if not names:
                raise StressError(f"{where}:{k}: .subckt without a name")
            cur = (names[0], names[1:], [])
        elif head.startswith(".ends"):
            if cur is None:
                raise StressError(f"{where}:{k}: .ends without .subckt")
            name, ports, insts = cur
            if name in found and found[name] != (ports, insts):
                raise StressError(f"{where}: subckt {name} defined twice, differently")
            found[name] = (ports, insts)
            cur = None
        elif head == ".include" and includes is not None:
            if len(tok) < 2:
                raise StressError(f"{where}:{k}: .include without a file")
            includes.append(raw.split()[1].strip("'\""))
        elif head[0] == "x" and cur is not None:
            cur[2].append(_instance(tok, f"{where}:{k}"))
    if cur is not None:
        raise StressError(f"{where}: .subckt {cur[0]} has no .ends")
    return found


def _instance(tok, where):
    """(instance, nets, cell) of an X line's tokens: the nets up to the first parameter, the last
    of them the cell; fewer than a net and a cell raises."""
    nets = []
    for t in tok[1:]:
        if "=" in t:
            break
        nets.append(t)
    if len(nets) < 2:
        raise StressError(f"{where}: instance {tok[0]} has no nets and cell")
    return tok[0], nets[:-1], nets[-1]


def top_instances(text, names=TOP, where="deck"):
    """[(instance, nets, cell)] of the deck's top level (outside any .subckt) named in names
    (names None: every top-level X instance)."""
    out, depth = [], 0
    for line, k, _ in _logical_lines(text, where):
        tok = line.split()
        if tok[0] == ".subckt":
            depth += 1
        elif tok[0].startswith(".ends"):
            depth -= 1
        elif depth == 0 and tok[0][0] == "x" and (names is None or tok[0] in names):
            out.append(_instance(tok, f"{where}:{k}"))
    missing = set(names or ()) - {i for i, _, _ in out}
    if missing:
        raise StressError(f"{where}: no top-level instance {sorted(missing)}")
    return out


def read_deck(path):
    """(subckts, top-level text) of a deck and every file it includes, recursively."""
    found, seen = {}, set()

    def read(p):
        p = Path(p).resolve()
        if p in seen:
            return
        seen.add(p)
        if not p.exists():
            raise StressError(f"included file {p} does not exist")
        incs = []
        parse_subckts(p.read_text(errors="replace"), str(p), found, incs)
        for inc in incs:
            q = Path(inc)
            read(q if q.is_absolute() else p.parent / q)

    read(path)
    return found


def _net(path, net, portmap):
    if net in GROUND:
        return "0"
    if net in portmap:
        return portmap[net]
    return f"{path}.{net}"


def mos_devices(subckts, tops):
    """[(path, model, {d, g, s, b: node})] of every kit MOS (lv and hv) under the top instances
    [(instance, nets, cell)], nodes named as ngspice names them (lower case, '0' for ground)."""
    out = []

    def walk(path, nets, cell, depth):
        if depth > 30:
            raise StressError(f"{path}: hierarchy deeper than 30 (a loop?)")
        if cell in LV_MODELS or cell in HV_MODELS:
            if len(nets) != 4:
                raise StressError(f"{path}: {cell} with {len(nets)} nodes, not 4")
            out.append((path, cell, dict(zip(MOS_PORTS, nets))))
            return
        if KIT_OTHER.match(cell):
            return
        if cell not in subckts:
            raise StressError(f"{path}: subckt {cell} not found in the deck's files")
        ports, insts = subckts[cell]
        if len(ports) != len(nets):
            raise StressError(f"{path}: {len(nets)} nodes for subckt {cell}'s {len(ports)} ports")
        portmap = dict(zip(ports, nets))
        for inst, inets, icell in insts:
            walk(f"{path}.{inst}", [_net(path, n, portmap) for n in inets], icell, depth + 1)

    for inst, nets, cell in tops:
        walk(inst, [("0" if n in GROUND else n) for n in nets], cell, 0)
    return out


def node_volts(raw_values):
    """{node: V} from a raw file's {name: value}: the v(...) entries, lower case."""
    out = {}
    for k, v in raw_values.items():
        kl = k.lower()
        if kl.startswith("v(") and kl.endswith(")"):
            out[kl[2:-1]] = v
    if not out:
        raise StressError("no node voltage in the operating point")
    return out


def _v(volts, node, path):
    if node == "0":
        return 0.0
    if node not in volts:
        raise StressError(f"{path}: no voltage for node {node}")
    v = volts[node]
    if not isinstance(v, float) or v != v:
        raise StressError(f"{path}: node {node} has no number ({v!r})")
    return v


def device_worst(nodes, volts, path=""):
    """(|V|, pair) of a device's worst terminal pair; nodes {d, g, s, b: node}."""
    best = None
    for pair, a, b in PAIRS:
        v = abs(_v(volts, nodes[a], path) - _v(volts, nodes[b], path))
        if best is None or v > best[0]:
            best = (v, pair)
    return best


def ranking(devices, volts, models=LV_MODELS):
    """[(|V|, pair, path, model)] of the devices of the given models, worst first."""
    rows = []
    for path, model, nodes in devices:
        if model in models:
            v, pair = device_worst(nodes, volts, path)
            rows.append((v, pair, path, model))
    if not rows:
        raise StressError(f"no device of {models} found")
    rows.sort(key=lambda r: (-r[0], r[2]))
    return rows


def cell_of(path, subckts_tops):
    """The cell (subckt) of the instance that holds a device path, for the info lines."""
    return subckts_tops.get(path.rsplit(".", 1)[0], "?")


def cells_by_path(subckts, tops):
    """{instance path: its subckt} for every subckt instance under the tops."""
    out = {}

    def walk(path, cell):
        out[path] = cell
        if cell in subckts:
            for inst, _, icell in subckts[cell][1]:
                if icell in subckts:
                    walk(f"{path}.{inst}", icell)

    for inst, _, cell in tops:
        walk(inst, cell)
    return out


def report(devices, volts, cellmap, show=SHOW):
    """The bench's lines: lv_worst_v, lv_devices, hv_worst_v and info lines."""
    lv = ranking(devices, volts, LV_MODELS)
    out = [f"lv_worst_v = {lv[0][0]:.4f}", f"lv_devices = {len(lv)}"]
    for v, pair, path, model in lv[:show]:
        out.append(f"# lv {path} ({model} in {cell_of(path, cellmap)}): |V{pair}| = {v:.4f} V")
    over = [r for r in lv if r[0] > LIMIT_V]
    out.append(f"# {len(over)} lv MOS above {LIMIT_V} V")
    # the pairs that a CMOS rail does not explain: above vdd, where a vcc-domain node reaches an
    # lv device (the tap_sel failure of the review of 2026-12-20 was one)
    vdd = volts.get("vdd")
    if vdd is not None:
        above = [r for r in lv if r[0] > vdd + 0.005]
        out.append(f"# {len(above)} lv MOS above vdd ({vdd:.3f} V) + 5 mV"
                   + (": " + ", ".join(f"{p} |V{pr}| {v:.4f}" for v, pr, p, _ in above[:show])
                      if above else ""))
        below = [r for r in lv if r[0] < vdd - 0.005]
        if below:
            v, pr, p, m = below[0]
            out.append(f"# worst lv pair off the rails' difference: {p} ({m} in "
                       f"{cell_of(p, cellmap)}) |V{pr}| = {v:.4f} V")
    hv = [d for d in devices if d[1] in HV_MODELS]
    if hv:
        h = ranking(devices, volts, HV_MODELS)
        out.append(f"hv_worst_v = {h[0][0]:.4f}")
        out.append(f"# hv {h[0][2]} ({h[0][3]} in {cell_of(h[0][2], cellmap)}): "
                   f"|V{h[0][1]}| = {h[0][0]:.4f} V ({len(h)} hv MOS; the kit rates them 3.3 V)")
    sels = sorted(p for p, c in cellmap.items() if c == "tap_sel")
    for p in sels:
        sel = volts.get(f"{p}.selb")      # the select inverter's output: pair A's switch gate
        if sel is None:
            out.append(f"# tap_sel {p}: no selb node")
            continue
        on = vdd is not None and sel > vdd / 2
        out.append(f"# tap_sel {p}: selb at {sel:.3f} V (pair A {'on, pair B off' if on else 'off, pair B on'})")
    return out


def _longest_run(t, above):
    """The longest stretch of time (s) in which `above` holds, between sample points."""
    best, start = 0.0, None
    for k in range(len(t)):
        if above[k] and start is None:
            start = t[k]
        if start is not None and (not above[k] or k == len(t) - 1):
            best = max(best, t[k] - start)
            start = None
    return best


def tran_ranking(devices, series, t, limit=LIMIT_V, models=LV_MODELS):
    """The switching events of a transient: [(|V| max, pair, path, model, longest s above limit,
    time of the max)] of the devices of the given models, worst first. series: {node: array over
    the times t} (ground '0' reads 0); a device node without a series raises."""
    import numpy as np
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2 or np.any(np.diff(t) <= 0):
        raise StressError("the transient's time points must be at least two, increasing")
    zero = np.zeros_like(t)
    rows = []
    for path, model, nodes in devices:
        if model not in models:
            continue
        wave = {}
        for term, node in nodes.items():
            if node == "0":
                wave[term] = zero
            elif node in series:
                w = np.asarray(series[node], dtype=float)
                if w.shape != t.shape or not np.all(np.isfinite(w)):
                    raise StressError(f"{path}: node {node}'s series is garbled")
                wave[term] = w
            else:
                raise StressError(f"{path}: no voltage for node {node}")
        best = None
        for pair, a, b in PAIRS:
            v = np.abs(wave[a] - wave[b])
            k = int(np.argmax(v))
            if best is None or v[k] > best[0]:
                best = (float(v[k]), pair, path, model, _longest_run(t, v > limit), float(t[k]))
        rows.append(best)
    if not rows:
        raise StressError(f"no device of {models} found")
    rows.sort(key=lambda r: (-r[0], r[2]))
    return rows


def held_op(run, header, netlist, corner):
    """The lane's deck at the corner on the hand codes, held by its start through its `op`;
    returns the deck's path and the raw file's {name: value}."""
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    h = lane.hand_codes(corner)
    lane.write_deck(run, header, netlist, corner, h["codes"], h["ck_delay_s"], analysis="op")
    deck = run / "lane_op.sp"
    text = deck.read_text()
    holds = lane.start_hold(run, text, header)
    deck.write_text(text.replace(".control", "\n".join(holds) + "\n.control", 1))
    raw = run / "lane_op.raw"
    raw.unlink(missing_ok=True)
    with open(run / "lane_op.log", "w") as fh:
        r = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, stdout=fh, stderr=subprocess.STDOUT)
    log = (run / "lane_op.log").read_text(errors="replace")
    if r.returncode != 0 or re.search(r"^Error", log, re.M) or not raw.exists():
        raise StressError(f"the held lane's op failed (exit {r.returncode}), see {run / 'lane_op.log'}")
    return deck, lane.read_raw_op(raw)


def measure(deck, raw_values):
    subs = read_deck(deck)
    tops = top_instances(Path(deck).read_text(errors="replace"))
    devices = mos_devices(subs, tops)
    return report(devices, node_volts(raw_values), cells_by_path(subs, tops))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", help="a run by hand at this corner, with tools/rundeck.sh's header")
    a = ap.parse_args(argv)
    t0, c0 = time.time(), time.process_time()
    try:
        if a.corner:
            if a.corner not in lane.CORNERS:
                raise StressError(f"unknown corner {a.corner!r}")
            run = ROOT / "build" / "runs" / "stress" / a.corner
            run.mkdir(parents=True, exist_ok=True)
            r = subprocess.run([str(ROOT / "tools" / "rundeck.sh"), "/dev/null", a.corner,
                                str(run / "rd")], capture_output=True, text=True)
            header = run / "rd" / "header.spice"
            if not header.exists():
                raise StressError(f"tools/rundeck.sh wrote no header: {r.stderr[-500:]}")
            shutil.copy(run / "rd" / ".spiceinit", run / ".spiceinit")
            header, netlist, corner = str(header), None, a.corner
        else:
            s = lane.settings(os.environ)
            run, header, netlist, corner = s["run"], s["header"], s["netlist"], s["corner"]
        deck, raw = held_op(run, header, netlist, corner)
        lines = measure(deck, raw)
    except (StressError, lane.LaneError) as e:
        sys.exit(f"stress: {e}")
    ch = os.times().children_user + os.times().children_system
    lines.append(f"# corner {corner}, hand codes, spare_pos 0, cal low; {time.time() - t0:.0f} s "
                 f"wall, {ch + time.process_time() - c0:.0f} CPU s (ngspice and this script)")
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
