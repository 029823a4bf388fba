"""Measurements of the offset bench (benches/offset/offset.py), kept apart from the simulation so
that tests/test_offset_measure.py can check them on signals with a known answer.

The bench holds each latch in track mode: its output q = q_p - q_n is a gain times
(v_in + v_offset - v_trim) near balance, with v_in the summer's output differential. Sign convention (the logic's contract): a decision is 1 when v_in + v_offset - v_trim > 0, so the
threshold on the input is v_trim - v_offset, and the residual offset after trim is minus the
threshold.
"""
import numpy as np


class MeasureError(Exception):
    """A record that can't give a figure: no flip, more than one flip, or a garbled input."""


def crossing(vin, q):
    """Threshold of a DC sweep: the input vin (V) at which the latch output q (V, q_p - q_n)
    crosses zero upwards, interpolated linearly between the two points around it. vin must
    rise and q must cross exactly once (a track-mode latch is monotonic); anything else raises."""
    vin = np.asarray(vin, dtype=float)
    q = np.asarray(q, dtype=float)
    if vin.ndim != 1 or vin.shape != q.shape or len(vin) < 2:
        raise MeasureError("sweep record: inputs and outputs must be two equal 1-D series")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(q))):
        raise MeasureError("sweep record: non-finite value")
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("sweep record: input not rising")
    pos = q > 0
    if pos[0] or not pos[-1]:
        raise MeasureError("sweep record: no crossing in range")
    ks = np.nonzero(np.diff(pos.astype(int)) != 0)[0]
    if len(ks) != 1:
        raise MeasureError(f"sweep record: {len(ks)} crossings, expected one")
    k = ks[0]
    return float(vin[k] + (vin[k + 1] - vin[k]) * (-q[k]) / (q[k + 1] - q[k]))


def track_gain(q0, vo0, q1, vo1):
    """Gain of a track-mode latch output q (q_p - q_n) against its input vo (the summer's output
    differential), from two readings at inputs vo0 and vo1 (V). Must be positive and finite."""
    vals = [q0, vo0, q1, vo1]
    if not all(np.isfinite(v) for v in vals):
        raise MeasureError("track gain: non-finite reading")
    if abs(vo1 - vo0) < 1e-4:
        raise MeasureError("track gain: the two inputs are too close")
    g = (q1 - q0) / (vo1 - vo0)
    if not g > 0.1:
        raise MeasureError(f"track gain {g:.3g}: not a latch in track mode (or swapped)")
    return g


def track_residual(q, vo, gain):
    """Residual offset (V, the contract's v_offset - v_trim) of a track-mode latch whose output
    is q = gain * (vo + v_offset - v_trim) at input vo."""
    if not (np.isfinite(q) and np.isfinite(vo) and gain > 0):
        raise MeasureError("track residual: bad reading")
    return q / gain - vo


def trim_step(r_c, r_w, dcode):
    """Input-referred trim step (V per code) from the residuals (track_residual) at code c and at
    code c + dcode. A positive code raises the threshold, so the residual falls as it rises."""
    if dcode == 0 or not (np.isfinite(r_c) and np.isfinite(r_w)):
        raise MeasureError("trim step: bad reading")
    return (r_c - r_w) / dcode


def worst_abs(values):
    """Largest magnitude of a list of figures; an empty list or a non-finite value raises."""
    v = np.asarray(list(values), dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("no figure to take the worst of")
    return float(np.max(np.abs(v)))


def sign_sign_search(decide, start=0, lo=-32, hi=31, max_steps=70):
    """The logic's trim search (a model of what the ngspice control loop does, for the tests and
    for reading the deck's log): from `start`, a decision of 1 raises the code by one and 0
    lowers it; the search stops at the first code whose decision differs from the first one
    (the flip), or at the end of the range. decide(code) -> 0/1. Returns (code, steps)."""
    code = start
    d0 = decide(code)
    steps = 1
    while steps < max_steps:
        nxt = code + (1 if d0 == 1 else -1)
        if nxt < lo or nxt > hi:
            return code, steps
        code = nxt
        steps += 1
        if decide(code) != d0:
            return code, steps
    raise MeasureError("trim search did not stop")
