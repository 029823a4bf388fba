"""Measurements of the offset bench (benches/offset/offset.py), kept apart from the simulation so
that tests/test_offset_measure.py can check them on records with a known answer.

The bench clocks its latches: a decision is the sign of a first latch's output late in its hold
phase, taken at the instant its clock differential crosses zero upwards. Sign convention (the
logic's contract): a decision is 1 when v_in + v_offset - v_trim > 0, so the threshold on the
input is v_trim - v_offset, and the residual offset after trim is minus the threshold.
"""
import numpy as np


class MeasureError(Exception):
    """A record that can't give a figure: no flip, a garbled or missing input."""


def worst_abs(values):
    """Largest magnitude of a list of figures; an empty list or a non-finite value raises."""
    v = np.asarray(list(values), dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("no figure to take the worst of")
    return float(np.max(np.abs(v)))


# ---- the clocked bench (offset.py): decision instants, ramps, the search on mon's samples ----

def rising_crossings(t, x, t0=-np.inf, t1=np.inf):
    """Times in [t0, t1] at which x crosses zero upwards (linear interpolation): the instants at
    which a latch whose clock differential is x goes into hold (its decisions)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or len(t) < 2 or not np.all(np.isfinite(x)):
        raise MeasureError("clock record: time and values must be two equal finite 1-D series")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("clock record: time not rising")
    k = np.nonzero((x[:-1] <= 0) & (x[1:] > 0))[0]
    tc = t[k] - x[k] * (t[k + 1] - t[k]) / (x[k + 1] - x[k])
    return tc[(tc >= t0) & (tc <= t1)]


def ramp_threshold(u, d, phase):
    """Threshold of a clocked ramp: u the latch input (V) at each decision instant, d the
    decision (0/1), phase 1 on the way up and 2 on the way down (0 before: the walk down to a
    start where the position decides 0). The threshold is the mean of u at the first 1 on the way
    up (after a 0) and at the first 0 on the way down (after a 1); returns (threshold, up, down).
    A ramp with no flip either way, or a garbled record, raises."""
    u = np.asarray(u, dtype=float)
    d = np.asarray(d)
    phase = np.asarray(phase)
    if not (u.ndim == 1 and u.shape == d.shape == phase.shape and len(u) >= 2):
        raise MeasureError("ramp record: three equal 1-D series expected")
    if not np.all(np.isfinite(u)) or not set(np.unique(d)) <= {0, 1} or not set(np.unique(phase)) <= {0, 1, 2}:
        raise MeasureError("ramp record: non-finite input or a decision/phase out of range")
    if np.any(np.diff(phase) < 0):
        raise MeasureError("ramp record: phases out of order")
    k_up, k_dn = _flips(d, phase)
    up, down = u[k_up], u[k_dn]
    return float(0.5 * (up + down)), float(up), float(down)


def _flips(d, phase):
    """Indices of a ramp's first 1 on the way up (after a 0) and its first 0 on the way down (the
    way down starts above the flip to 1, a 1); a ramp without either flip raises."""
    k_up = k_dn = None
    seen0 = False
    for k in np.nonzero(phase <= 1)[0]:
        if d[k] == 0:
            seen0 = True
        elif seen0 and phase[k] == 1:
            k_up = k
            break
    if k_up is None:
        raise MeasureError("ramp: no flip to 1 on the way up")
    for k in np.nonzero(phase == 2)[0]:
        if d[k] == 0:
            k_dn = k
            break
    if k_dn is None:
        raise MeasureError("ramp: no flip to 0 on the way down")
    return int(k_up), int(k_dn)


def ramp_memory(u, d, phase):
    """The latch's memory from one clocked ramp (ramp_threshold's record and flips): the threshold
    after a run of 1s (the way down: the mean of u at the first 0 and at the last 1 before it) minus
    the threshold after a run of 0s (the way up: the mean of u at the first 1 and at the last 0
    before it). Negative: hysteresis (after 1s the latch keeps deciding 1 down to a lower input
    than the one at which, after 0s, it starts deciding 1: the last decision is favoured);
    positive: the last decision's opposite is favoured (the band where decisions alternate).
    A ramp without memory reads 0 within a ramp step. Returns (memory, after_1, after_0); a record
    that ramp_threshold refuses raises."""
    u = np.asarray(u, dtype=float)
    d = np.asarray(d)
    phase = np.asarray(phase)
    ramp_threshold(u, d, phase)                   # the same checks; raises on a garbled record
    k_up, k_dn = _flips(d, phase)
    last0 = max(k for k in range(k_up) if d[k] == 0)
    last1 = max(k for k in range(k_dn) if d[k] == 1)
    after_0 = 0.5 * (u[k_up] + u[last0])
    after_1 = 0.5 * (u[k_dn] + u[last1])
    return float(after_1 - after_0), float(after_1), float(after_0)


def sar_search(decide, bits=7, lo=-64):
    """The bench's search (a successive approximation on mon's samples): for each bit from the
    top, the trial code (the accepted bits plus this one) is set and mon read once; 1 (offset
    above trim) keeps the bit. Returns (code, trials): the largest code whose decision was 1 (lo
    when none), and the list of (code, decision). decide(code) -> 0/1."""
    u, trials = 0, []
    for b in range(bits - 1, -1, -1):
        trial = u + (1 << b)
        m = decide(trial + lo)
        if m not in (0, 1):
            raise MeasureError(f"search: decision {m!r} at code {trial + lo}")
        trials.append((trial + lo, m))
        if m == 1:
            u = trial
    return u + lo, trials


def thermal_to_offset(dk, tc=1.8e-3):
    """An input pair's temperature difference dk (K) as an input-referred offset (V): its VBE at
    a fixed current falls by about tc (V/K); a non-finite value raises."""
    if not np.isfinite(dk):
        raise MeasureError("thermal drift: non-finite reading")
    return float(abs(dk) * tc)


def sign_sign(decide, start, max_trials=4, lo=-64, hi=63):
    """The logic's sign-sign step from `start` on decisions: a 1 (offset above trim) moves the
    code up, a 0 down, until the decision reverses or a rail stops it. Returns (code, trials,
    closed): the code is the largest code that read 1 on the boundary found (walking up: the code
    below the first 0; walking down: the first code that read 1; at a rail: the rail), trials
    the list of (code, decision), closed False when max_trials went by without a reversal (the
    code is then the last one tried). decide(code) -> 0/1."""
    if not lo <= start <= hi:
        raise MeasureError(f"sign-sign: start code {start} outside {lo}..{hi}")
    code, trials, direction = start, [], 0
    for _ in range(max_trials):
        d = decide(code)
        if d not in (0, 1):
            raise MeasureError(f"sign-sign: decision {d!r} at code {code}")
        trials.append((code, d))
        step = 1 if d == 1 else -1
        if direction and step != direction:
            return (code - 1 if direction == 1 else code), trials, True
        direction = step
        if not lo <= code + step <= hi:
            return code, trials, True
        code += step
    return trials[-1][0], trials, False


def mon_check(decisions, mon):
    """mon at the confirming period against the loop's decisions of that period (the word mon
    was read from carries one of them: offset.mon_timing): (disagree, band). With the decisions
    steady a different mon is a disagreement (1, 0); with them alternating (the latch's memory
    band) mon is not checked (0, 1). Garbled input raises."""
    d = list(decisions)
    if not d or any(x not in (0, 1) for x in d) or mon not in (0, 1):
        raise MeasureError(f"mon check: decisions {d!r}, mon {mon!r}")
    if len(set(d)) > 1:
        return 0, 1
    return int(mon != d[0]), 0


def extrapolate_untrimmed(thr_c, thr_s, c, s):
    """The clocked trim step and the untrimmed threshold from the thresholds thr_c at code c and
    thr_s at code s (V): lsb = (thr_s - thr_c) / (s - c) (a positive code raises the threshold),
    the threshold at code 0 extrapolated as thr_c - c x lsb. Returns (lsb, thr0)."""
    if s == c or not (np.isfinite(thr_c) and np.isfinite(thr_s)):
        raise MeasureError(f"trim step: thresholds {thr_c!r} at {c}, {thr_s!r} at {s}")
    lsb = (thr_s - thr_c) / (s - c)
    return float(lsb), float(thr_c - c * lsb)
