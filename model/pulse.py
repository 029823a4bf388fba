"""Pulse responses of the parameter set: per CTLE code, and their cursors.

h(t) is the response at the latch input to one symbol s = +1 that leaves the transmitter at
t = 0 (params["pulse"], model/params.py). A lane carrying symbols s(m) sees, by superposition,
    v(t) = sum_m s(m) h(t - m T)                                    (T = one UI)
so the latch deciding symbol n at t = n T + t_s sees the cursors
    h_k = h(t_s + k T),   v(n T + t_s) = sum_k h_k s(n - k).
A CTLE code between two measured codes takes the linear interpolation of their responses:
    h_c(t) = (1 - a) h_c0(t) + a h_c1(t),   a = (c - c0) / (c1 - c0).
"""
import numpy as np

PRE = 2        # precursors kept: h_-2, h_-1
POST = 32      # postcursors kept: h_1 .. h_32


def waveform(params, ctle, which="h_mv"):
    """(t, h) of CTLE code ctle: t in s after the symbol leaves the transmitter, h in mV."""
    pu = params["pulse"]
    codes = pu["codes"]
    rows = np.asarray(pu[which], float)
    t = pu["t0_s"] + pu["dt_s"] * np.arange(rows.shape[1])
    c = min(max(int(ctle), 0), 15)
    if c <= codes[0]:
        return t, rows[0]
    if c >= codes[-1]:
        return t, rows[-1]
    j = int(np.searchsorted(codes, c))
    if codes[j] == c:
        return t, rows[j]
    a = (c - codes[j - 1]) / (codes[j] - codes[j - 1])
    return t, (1 - a) * rows[j - 1] + a * rows[j]


def peak_time(t, h):
    """Time of the largest h (parabola through three samples)."""
    i = int(np.argmax(h))
    if 0 < i < len(h) - 1:
        y0, y1, y2 = h[i - 1:i + 2]
        den = y0 - 2 * y1 + y2
        p = 0.5 * (y0 - y2) / den if den != 0 else 0.0
        return float(t[i] + p * (t[1] - t[0]))
    return float(t[i])


def cursors(t, h, t_s, ui, pre=PRE, post=POST):
    """h_k = h(t_s + k ui) for k = -pre..post (0 outside the measured span), as an array
    whose index k + pre is cursor k."""
    ks = np.arange(-pre, post + 1)
    return np.interp(t_s + ks * ui, t, h, left=0.0, right=0.0)


def slopes(t, h, t_s, ui, pre=PRE, post=POST):
    """dh/dt at the cursors (mV/s): a sampling instant late by dt sees h_k + dt h'_k."""
    dh = np.gradient(h, t)
    ks = np.arange(-pre, post + 1)
    return np.interp(t_s + ks * ui, t, dh, left=0.0, right=0.0)
