#!/usr/bin/env python3
"""Measures the tap-1 loop of the dfe_loop bench from the waveforms it wrote (loop.txt).

loop.txt (ngspice wrdata, one time column, vector names in the first line) holds at least:
  vck   D_o's clock at its pins, cka_p - cka_n: D_o is transparent while it is positive and
        decides at each falling zero crossing (the 50 % point of the differential clock)
  vde   D_e's latch input behind lat_in1, differential: where the summer's tap-1 step arrives
  vdo   D_o's latch input, differential: the input D_o resolves
  vqdo  D_o's output, differential: the sign of each decision

The clock runs, then stops (stays negative: D_o holds) twice, once after a decision of each sign.
The reference of "settled" is the value vde reaches while a decision is held: the mean of vde
over the last 40 % of each stop (ending 10 ps before the stop ends), one for each sign; the tap-1
step is the difference of the two. While the clock runs D_e samples UI = 100 ps after each D_o
decision, and D_o's next transparent phase begins then, so a decision is judged from its clock
crossing t0 to t0 + UI:
  settle = the last instant in [t0, t0 + UI] at which |vde - ref(sign)| > 5 % of |step|, minus t0
           (interpolated at the band's edge); UI itself when vde is still outside at t0 + UI.
Figures: tap1_loop_ps (the worst settle over every decision after START, both signs),
tap1_loop_rise_ps / tap1_loop_fall_ps (the worst for each sign of the step in vde),
tap1_step_mv (|step|), do_input_mv (the smallest |vdo| at a decision: the input D_o resolved),
unsettled (decisions still outside the band at t0 + UI), edges (decisions measured).
Exits non-zero when the file is missing or garbled, when no stop of each sign is found, when
fewer than two decisions of each sign are measured, or when the step is under 5 mV (no loop).
"""
import math
import os
import sys
from pathlib import Path

UI = 100e-12
START = 0.5e-9          # decisions before this are start-up
BAND = 0.05
MIN_STEP = 5e-3
MIN_STOP = 300e-12      # a stop: the clock negative for longer than this
STOP_LEVEL = -0.05


def read_table(path):
    text = Path(path).read_text()
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: too few lines")
    names = lines[0].split()
    cols = {n: [] for n in names}
    for ln in lines[1:]:
        parts = ln.split()
        if len(parts) != len(names):
            raise ValueError(f"{path}: line with {len(parts)} fields, header has {len(names)}")
        for n, p in zip(names, parts):
            v = float(p)
            if not math.isfinite(v):
                raise ValueError(f"{path}: non-finite value")
            cols[n].append(v)
    for need in ("time", "vck", "vde", "vdo", "vqdo"):
        if need not in cols:
            raise ValueError(f"{path}: no column {need}")
    t = cols["time"]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise ValueError(f"{path}: time is not increasing")
    return cols


def crossings(t, v, falling=True):
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if (falling and a > 0 >= b) or (not falling and a < 0 <= b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    return out


def interp(t, v, x):
    if x < t[0] or x > t[-1]:
        raise ValueError("instant outside the run")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    f = (x - t[lo]) / (t[hi] - t[lo])
    return v[lo] + f * (v[hi] - v[lo])


def mean(t, v, a, b):
    """Time-weighted mean of v over [a, b] (trapezoids, ends interpolated)."""
    if a < t[0] or b > t[-1] or b <= a:
        raise ValueError("window outside the run")
    pts = [(a, interp(t, v, a))] + [(x, y) for x, y in zip(t, v) if a < x < b] + [(b, interp(t, v, b))]
    return sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(pts, pts[1:])) / (b - a)


def stops(t, vck):
    """Intervals [a, b] over which the clock stays below STOP_LEVEL for longer than MIN_STOP."""
    out, a = [], None
    for x, y in zip(t, vck):
        if y < STOP_LEVEL:
            if a is None:
                a = x
        else:
            if a is not None and x - a > MIN_STOP:
                out.append((a, x))
            a = None
    if a is not None and t[-1] - a > MIN_STOP:
        out.append((a, t[-1]))
    return out


def settle_time(t, v, t0, ref, band, t_end):
    """Last instant in [t0, t_end] at which |v - ref| > band (interpolated at the band's edge)."""
    last = t0
    prev = None
    for x, y in zip(t, v):
        if x < t0:
            continue
        if x > t_end:
            break
        if abs(y - ref) > band:
            last = x
        elif prev is not None and abs(prev[1] - ref) > band:
            e0, e1 = abs(prev[1] - ref), abs(y - ref)
            last = prev[0] + (x - prev[0]) * (e0 - band) / (e0 - e1)
        prev = (x, y)
    if abs(interp(t, v, t_end) - ref) > band:
        last = t_end
    return last - t0


def measure(cols, start=START):
    t, vck, vde, vdo, vq = cols["time"], cols["vck"], cols["vde"], cols["vdo"], cols["vqdo"]
    ref = {}
    held = stops(t, vck)
    for a, b in held:
        w0, w1 = b - 0.4 * (b - a), b - 10e-12
        s = 1 if mean(t, vq, w0, w1) > 0 else -1
        ref.setdefault(s, mean(t, vde, w0, w1))
    if set(ref) != {1, -1}:
        raise ValueError(f"need a clock stop after a decision of each sign, found {sorted(ref)}")
    step = ref[1] - ref[-1]
    if abs(step) < MIN_STEP:
        raise ValueError(f"tap-1 step of {step*1e3:.2f} mV: no tap-1 loop")
    band = BAND * abs(step)
    settle = {1: [], -1: []}
    ins, unsettled = [], 0
    for t0 in crossings(t, vck, falling=True):
        if t0 < start or t0 + UI > t[-1]:
            continue
        s = 1 if interp(t, vq, t0 + 0.6 * UI) > 0 else -1
        d = settle_time(t, vde, t0, ref[s], band, t0 + UI)
        if d >= UI:
            unsettled += 1
        # the direction of the step that vde makes for a decision of sign s
        direction = 1 if (ref[s] - ref[-s]) > 0 else -1
        settle[direction].append(d)
        ins.append(abs(interp(t, vdo, t0)))
    if len(settle[1]) < 2 or len(settle[-1]) < 2:
        raise ValueError(f"too few decisions measured ({len(settle[1])} rising, {len(settle[-1])} falling steps)")
    return dict(tap1_loop_ps=max(settle[1] + settle[-1]) * 1e12, tap1_loop_rise_ps=max(settle[1]) * 1e12,
                tap1_loop_fall_ps=max(settle[-1]) * 1e12, tap1_step_mv=abs(step) * 1e3,
                do_input_mv=min(ins) * 1e3, unsettled=unsettled, edges=len(settle[1]) + len(settle[-1]))


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        res = measure(read_table(run / "loop.txt"))
    except (OSError, ValueError) as e:
        print(f"loop_measure: {e}", file=sys.stderr)
        return 1
    for k, v in res.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
