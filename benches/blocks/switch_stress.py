#!/usr/bin/env python3
"""Switching events of the lv MOS in a block bench: the worst terminal-pair voltage over a
transient, against the kit's 1.5 V (docs/architecture.md keeps lv MOS within 1.32 V at DC; a short
event over 1.32 V is judged against the kit's 1.5 V, and its length is printed).

It runs an existing block bench deck (benches/blocks/mon_tb.sp, mon_chain.sp, deserlean_tb.sp,
...) through tools/rundeck.sh at a corner, unchanged but for `wrdata` lines added after its
transient (`run` or `tran` in .control) that write every node of the named instances' lv MOS, and reads them with
benches/lane/stress.py's measurement (the hierarchy into MOS and their terminal nodes,
stress.tran_ranking). It prints, after --from (default 0):
  sw_worst_v = ...        the worst pair of any lv MOS under the instances (V)
  sw_over_ps = ...        that device's longest stretch above 1.32 V (ps)
  # the worst devices (pair, time of the maximum, longest stretch above 1.32 V)
  # node NODE: min ... max ... V   for each --node asked

usage: python3 benches/blocks/switch_stress.py DECK CORNER --top xdut [--top x2] [--node xdut.os]
       [--from 3n] [--out DIR] [--measure-only]
"""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import measure  # noqa: E402
import stress  # noqa: E402

CHUNK = 40          # vectors a wrdata file


def _seconds(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    t = text.strip().lower()
    if t and t[-1] in units:
        return float(t[:-1]) * units[t[-1]]
    return float(t)


def with_wrdata(deck_text, nodes, run):
    """The deck with wrdata lines (CHUNK vectors a file, run/sw_K.dat) after its transient."""
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    files = []
    nodes = sorted(nodes)
    for k in range(0, len(nodes), CHUNK):
        f = Path(run) / f"sw_{k // CHUNK}.dat"
        files.append(f)
        lines.append(f"wrdata {f} " + " ".join(f"v({n})" for n in nodes[k:k + CHUNK]))
    # right after the transient (`run` or `tran` in .control): a later `linearize` makes a new plot
    out, done, inside = [], False, False
    for line in deck_text.splitlines():
        out.append(line)
        low = line.strip().lower()
        inside = inside or low.startswith(".control")
        if inside and not done and (low == "run" or low.startswith("tran ")):
            out += lines
            done = True
    if not done:
        raise stress.StressError("the deck's .control has no `run` or `tran` line")
    return "\n".join(out) + "\n", files


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("deck")
    ap.add_argument("corner")
    ap.add_argument("--top", action="append", required=True, help="instance(s) whose lv MOS are read; 'all': every top-level instance")
    ap.add_argument("--node", action="append", default=[], help="a node whose range is printed")
    ap.add_argument("--from", dest="t_from", default="0", help="start of the judged window")
    ap.add_argument("--out", help="run folder (default build/runs/switch/DECK-CORNER)")
    ap.add_argument("--measure-only", action="store_true",
                    help="read the run folder's tables again (another --from), without simulating")
    a = ap.parse_args(argv)
    deck = Path(a.deck).resolve()
    run = Path(a.out or ROOT / "build" / "runs" / "switch" / f"{deck.stem}-{a.corner}").resolve()
    run.mkdir(parents=True, exist_ok=True)
    try:
        # the deck as rundeck runs it (header with the leaf cells) gives the hierarchy
        r = subprocess.run([str(ROOT / "tools" / "rundeck.sh"), "/dev/null", a.corner, str(run / "hdr")],
                           capture_output=True, text=True)
        header = run / "hdr" / "header.spice"
        if not header.exists():
            raise stress.StressError(f"tools/rundeck.sh wrote no header: {r.stderr[-300:]}")
        text = deck.read_text().replace("$ROOT", str(ROOT))
        probe = run / "probe.sp"
        probe.write_text(text.splitlines()[0] + f"\n.include {header}\n"
                         + "\n".join(text.splitlines()[1:]) + "\n")
        subs = stress.read_deck(probe)
        names = None if a.top == ["all"] else tuple(t.lower() for t in a.top)
        tops = stress.top_instances(probe.read_text(), names=names)
        devices = stress.mos_devices(subs, tops)
        nodes = {n for _, m, nd in devices if m in stress.LV_MODELS for n in nd.values()} - {"0"}
        nodes |= {n.lower() for n in a.node}
        sw_deck, files = with_wrdata(deck.read_text(), nodes, run)
        (run / "sw_deck.sp").write_text(sw_deck)
        if not a.measure_only:
            for f in files:
                f.unlink(missing_ok=True)
            r = subprocess.run([str(ROOT / "tools" / "rundeck.sh"), str(run / "sw_deck.sp"),
                                a.corner, str(run / "sim")], capture_output=True, text=True)
            if r.returncode != 0:
                raise stress.StressError(f"the bench failed: {r.stderr[-500:]}")
        series, t = {}, None
        for f in files:
            w = measure.read_wrdata(f)
            if t is None:
                t = w["time"]
            elif len(w["time"]) != len(t):
                raise stress.StressError(f"{f}: other time points than the first file's")
            series.update({k[2:-1]: v for k, v in w.items() if k.startswith("v(")})
        t0 = _seconds(a.t_from)
        keep = t >= t0
        t = t[keep]
        series = {k: v[keep] for k, v in series.items()}
        rows = stress.tran_ranking(devices, series, t)
    except (stress.StressError, measure.MeasureError, FileNotFoundError) as e:
        sys.exit(f"switch_stress: {e}")
    v, pair, path, model, over, tk = rows[0]
    out = [f"sw_worst_v = {v:.4f}", f"sw_over_ps = {over * 1e12:.1f}"]
    for v, pair, path, model, over, tk in rows[:8]:
        out.append(f"# {path} ({model}): |V{pair}| = {v:.4f} V at {tk * 1e9:.3f} ns, "
                   f"longest {over * 1e12:.1f} ps above {stress.LIMIT_V} V")
    out.append(f"# {sum(1 for r in rows if r[0] > stress.LIMIT_V)} of {len(rows)} lv MOS above "
               f"{stress.LIMIT_V} V, {sum(1 for r in rows if r[0] > 1.5)} above 1.5 V; corner "
               f"{a.corner}, from {t0 * 1e9:g} ns; {deck.name}")
    for n in a.node:
        w = series[n.lower()]
        out.append(f"# node {n}: min {w.min():.4f} max {w.max():.4f} V")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
