"""Measurements on the lane bench's ngspice waveform table (numpy only).

The lane bench writes its transient with `set wr_singlescale`, `set wr_vecnames` and
`wrdata FILE vec ...`: one header line of names (the first is `time`), then rows of numbers.
From it this module recovers the 32-bit words at ck312, aligns their bits with the sent
PRBS, folds the eyes of the two half-rate summers and computes the energy per bit.

Conventions (docs/architecture.md): d[j] is bit j of the word and d[0] the earliest bit, so a
word's bits are already in time order; the even summer is sampled at the rising edge of
ckp - ckn, the odd one at the falling edge, and bit j of the word is the even half's decision
for even j (demux8: streams s0, s2, s4, s6 come from the even half); UI = period / 2 for a
half-rate summer. ngspice gives a source's current into its + terminal, so a supply that
delivers power shows i < 0.

The figures (lane_figures) are taken on the compared bits only: the eye of each summer is
folded on the edges that decide its half's compared bits at the alignment found, and the
energy is averaged from the first of those edges to the last, so a start-up transient among
the compared bits shows in the eye and the energy as it does in the error count.
"""
import warnings
from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    """A waveform table or an argument that cannot be measured (the message says why)."""


class Alignment(NamedTuple):
    lag: int          # received[k] is compared with sent[k + lag]
    compared: int     # bits compared after the skipped words
    errors: int       # bit errors among them
    ties: int         # lags in the range with the same error rate (1 = unambiguous)


class Eye(NamedTuple):
    height_mv: float        # max over phases of (min over ones - max over zeros), mV
    width_ui: float         # contiguous open span around the best phase, in UI
    best_phase: float       # phase offset (s) from the sampling edge with the largest height
    phases: np.ndarray      # phase offsets (s)
    heights_mv: np.ndarray  # height at each phase (mV, differential)
    n_edges: int            # sampling edges folded


class WorseHalf(NamedTuple):
    height_mv: float
    height_half: str        # "e" or "o": the half with the smaller height
    width_ui: float
    width_half: str         # the half with the smaller width


def read_wrdata(path, names=None):
    """Read an ngspice `wrdata` table written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name (lower case, as in the header) to a float array; the
    first column is under "time". If `names` is given, each must be present (a node may be
    asked as `v(x)` or `x`, a branch current as `i(v1)` or `v1#branch`) and the dict holds
    "time" and those names as asked. Raises FileNotFoundError for a missing file and
    MeasureError for an empty file, a header/column mismatch, a non-numeric or non-finite
    field, a time column that does not strictly increase, or a missing requested vector.
    """
    with open(path) as f:
        first, header = next(((n, line.lower().split()) for n, line in enumerate(f) if line.strip()),
                             (None, None))
    if first is None:
        raise MeasureError(f"{path}: empty file")
    if header[0] != "time":
        raise MeasureError(f"{path}: header must start with 'time' (set wr_vecnames), got {header[0]!r}")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column names (set wr_singlescale?): {header}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")   # a header without rows is reported below
            table = np.loadtxt(path, skiprows=first + 1, comments=None, ndmin=2)
    except ValueError:
        _raise_bad_row(path, len(header))
        raise
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    if table.shape[1] != len(header):
        raise MeasureError(f"{path}: rows have {table.shape[1]} fields, header has {len(header)}")
    if not np.all(np.isfinite(table)):
        row = int(np.argmax(~np.all(np.isfinite(table), axis=1)))
        raise MeasureError(f"{path}: non-finite value (nan or inf) in data row {row + 1}")
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise MeasureError(f"{path}: time does not increase at data row {row} ({table[row - 1, 0]:.9e} s; "
                           "equal stamps need more digits: set numdgt=12 before wrdata)")
    columns = {h: table[:, k] for k, h in enumerate(header)}
    if names is None:
        return columns
    out = {"time": columns["time"]}
    for name in names:
        key = _column_name(name, columns)
        if key is None:
            raise MeasureError(f"{path}: no vector {name!r}; the table has {header[1:]}")
        out[name] = columns[key]
    return out


def _raise_bad_row(path, n_fields):
    """Raise MeasureError naming the first data row that is not n_fields numbers."""
    with open(path) as f:
        rows = [line.split() for line in f if line.strip()][1:]
    for n, fields in enumerate(rows, start=1):
        if len(fields) != n_fields:
            raise MeasureError(f"{path}: data row {n} has {len(fields)} fields, header has {n_fields}")
        try:
            [float(x) for x in fields]
        except ValueError:
            raise MeasureError(f"{path}: data row {n} has a non-numeric field: {' '.join(fields)}") from None


def _column_name(name, columns):
    """The header name under which vector `name` is stored, or None (v(x) = x, i(v) = v#branch)."""
    n = name.lower()
    candidates = [n]
    if n.startswith("v(") and n.endswith(")"):
        candidates.append(n[2:-1])
    elif n.startswith("i(") and n.endswith(")"):
        candidates.append(n[2:-1] + "#branch")
    elif n.endswith("#branch"):
        candidates.append("i(" + n[:-7] + ")")
    else:
        candidates.append("v(" + n + ")")
    return next((c for c in candidates if c in columns), None)


def crossings(t, v, level, rising=True):
    """Times at which v crosses `level` upward (rising) or downward, linearly interpolated.

    An upward crossing is a step with v[k] < level <= v[k+1]; a downward one v[k] > level >= v[k+1].
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if rising:
        k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        k = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def clock_edges(t, ckp, ckn, rising=True):
    """Sampling edges of a differential clock: times where ckp - ckn crosses 0 up (rising) or down."""
    return crossings(t, np.asarray(ckp, float) - np.asarray(ckn, float), 0.0, rising)


def recover_words(t, d_vectors, ck312, vth):
    """Sample the word at each rising edge of ck312 (its crossing of vth, interpolated).

    d_vectors: 32 arrays (d[0]..d[31]) on the time base t, or an array of shape (32, len(t)).
    Returns (t_edges, words): the edge times and a uint8 array of shape (edges, 32) with
    words[m, j] = 1 where d[j] > vth at edge m.
    """
    d = np.asarray(d_vectors, float)
    if d.ndim != 2 or d.shape[0] != 32 or d.shape[1] != len(t):
        raise MeasureError(f"d_vectors must be 32 vectors of len(t) = {len(t)}, got shape {d.shape}")
    t_edges = crossings(t, ck312, vth, rising=True)
    if len(t_edges) == 0:
        raise MeasureError("ck312 has no rising edge through vth")
    words = np.array([np.interp(t_edges, t, dj) > vth for dj in d]).T.astype(np.uint8)
    return t_edges, words


def serialize(words):
    """Bits of the words in time order: word by word, d[0] (the earliest) first within each."""
    return np.asarray(words, np.uint8).reshape(-1)


def align(received, sent, min_bits, skip_words=0, lags=None, word_bits=32):
    """Find the lag between the received serial bits and the sent sequence, and count errors.

    received[k] is compared with sent[k + lag] for every k >= skip_words * word_bits (the
    words before are settling) with 0 <= k + lag < len(sent). Every lag in `lags` (an
    iterable of ints; None: every lag that compares at least min_bits) is tried; lags that
    compare fewer than min_bits bits are left out. The best lag has the lowest error rate
    (then the most bits compared, then the first in the range). It is returned with its
    errors whatever they are: a high count means no lag fits (a wrong bit order, a dead
    lane). Bits are never re-ordered. Raises MeasureError if no lag compares min_bits.
    """
    rx = np.asarray(received, np.uint8)
    tx = np.asarray(sent, np.uint8)
    start = skip_words * word_bits
    if lags is None:
        lags = range(-(len(rx) - min_bits), len(tx) - start - min_bits + 1)
    results = []
    for lag in lags:
        k0 = max(start, -lag)
        k1 = min(len(rx), len(tx) - lag)
        if k1 - k0 >= max(min_bits, 1):
            errors = int(np.count_nonzero(rx[k0:k1] != tx[k0 + lag:k1 + lag]))
            results.append((errors / (k1 - k0), -(k1 - k0), lag, errors))
    if not results:
        raise MeasureError(f"no lag compares {min_bits} bits ({len(rx)} received, {len(tx)} sent, "
                           f"{skip_words} words skipped)")
    rate, neg_n, lag, errors = min(results, key=lambda r: r[:2])
    ties = sum(1 for r in results if r[0] == rate)
    return Alignment(int(lag), -neg_n, errors, ties)


def sent_bits_at(t_edges, sent, t0, ui, delay):
    """The sent bit in flight at each edge: sent[n] with n = floor((t_edge - delay - t0) / ui).

    delay is the transmitter-to-sampler delay; -1 marks an edge outside the sent sequence.
    """
    n = np.floor((np.asarray(t_edges, float) - delay - t0) / ui).astype(int)
    inside = (n >= 0) & (n < len(sent))
    bits = np.full(len(n), -1)
    bits[inside] = np.asarray(sent)[n[inside]]
    return bits


def eye(t, vp, vn, t_edges, period, bits_at_edges, n_phases=201):
    """Eye of a half-rate summer output, folded on its sampling edges.

    v = vp - vn is sampled at t_edge + phase for n_phases phases from -period/2 to +period/2
    (edges whose window leaves the data, and edges whose bit is negative, are dropped). For
    each phase, height = min of v over edges deciding 1 - max over edges deciding 0, in mV
    (differential peak-to-peak opening). Eye height = the largest height; eye width = the
    contiguous span around that phase where height > 0 (ends interpolated, clipped at the
    phase range), in UI = period / 2. The best phase is the middle of a flat maximum.
    """
    t = np.asarray(t, float)
    v = np.asarray(vp, float) - np.asarray(vn, float)
    t_edges = np.asarray(t_edges, float)
    bits = np.asarray(bits_at_edges)
    if len(bits) != len(t_edges):
        raise MeasureError(f"{len(t_edges)} edges but {len(bits)} bits")
    keep = (t_edges - period / 2 >= t[0]) & (t_edges + period / 2 <= t[-1]) & (bits >= 0)
    t_edges, bits = t_edges[keep], bits[keep]
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise MeasureError("the eye needs edges deciding 1 and edges deciding 0")
    phases = np.linspace(-period / 2, period / 2, n_phases)
    samples = np.interp(t_edges[:, None] + phases[None, :], t, v)
    heights = 1e3 * (samples[bits == 1].min(axis=0) - samples[bits == 0].max(axis=0))
    best = _plateau_centre(heights)
    width = 0.0
    if heights[best] > 0:
        lo = best
        while lo > 0 and heights[lo - 1] > 0:
            lo -= 1
        hi = best
        while hi < n_phases - 1 and heights[hi + 1] > 0:
            hi += 1
        left = phases[lo] if lo == 0 else _zero(phases[lo - 1], phases[lo], heights[lo - 1], heights[lo])
        right = phases[hi] if hi == n_phases - 1 else _zero(phases[hi], phases[hi + 1], heights[hi], heights[hi + 1])
        width = (right - left) / (period / 2)
    return Eye(float(heights[best]), float(width), float(phases[best]), phases, heights, len(t_edges))


def _plateau_centre(y, tol=1e-6):
    """Index of the middle of the first run of values within tol of the largest one."""
    lo = hi = int(np.argmax(y))
    while hi + 1 < len(y) and y[hi + 1] >= y[lo] - tol:
        hi += 1
    return (lo + hi) // 2


def _zero(x0, x1, y0, y1):
    """Where the line through (x0, y0) and (x1, y1) crosses zero."""
    return x0 - y0 * (x1 - x0) / (y1 - y0)


def worse_half(eye_e, eye_o):
    """The smaller eye height and the smaller eye width of the two halves, each with its half.

    Each figure is chosen on its own ("e" for eye_e, "o" for eye_o; a tie goes to "e").
    """
    h = ("e", eye_e.height_mv) if eye_e.height_mv <= eye_o.height_mv else ("o", eye_o.height_mv)
    w = ("e", eye_e.width_ui) if eye_e.width_ui <= eye_o.width_ui else ("o", eye_o.width_ui)
    return WorseHalf(h[1], h[0], w[1], w[0])


def supply_power(t, i, v, t_start, t_stop):
    """Average power (W) that a supply of voltage v delivers over [t_start, t_stop].

    i is ngspice's source current (into the + terminal), so delivered power is -v * i;
    trapezoidal over the non-uniform steps, the window's ends interpolated. Raises
    MeasureError for a window that is empty or leaves the data.
    """
    t = np.asarray(t, float)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise MeasureError(f"window [{t_start:g}, {t_stop:g}] s is not inside the data "
                           f"[{t[0]:g}, {t[-1]:g}] s (or is empty)")
    inner = t[(t > t_start) & (t < t_stop)]
    x = np.concatenate(([t_start], inner, [t_stop]))
    p = -v * np.interp(x, t, np.asarray(i, float))
    return float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(x)) / (t_stop - t_start))


def energy_pj_per_bit(t, i_vcc, i_vdd, vcc, vdd, t_start, t_stop, bit_rate):
    """Energy per bit (pJ): the power both supplies deliver over [t_start, t_stop] / bit_rate.

    Raises MeasureError if the window leaves the data, or if the supplies together absorb
    power (a sign error: ngspice shows a delivering supply's current as negative).
    """
    power = supply_power(t, i_vcc, vcc, t_start, t_stop) + supply_power(t, i_vdd, vdd, t_start, t_stop)
    if power <= 0:
        raise MeasureError(f"the supplies deliver {power:g} W: expected > 0 "
                           "(ngspice gives a delivering supply's current as negative)")
    return power / bit_rate * 1e12


def best_eye(t, vp, vn, t_edges, period, sent, ui, max_delay_bits=127):
    """Eye of a summer whose delay from the transmitter is unknown: (delay in UI, Eye).

    For each whole-UI delay j < max_delay_bits, the edges are classified by
    sent_bits_at(t_edges, sent, 0, ui, j * ui); among the eyes whose best phase lies within
    ui/2 of the edge (so the whole eye fits the fold), the highest is returned (if none
    does, the highest of all). The fractional delay shows as the best phase.
    It knows neither the alignment nor which half decides which bit: where a summer shows the
    other half's bit too (a short channel), the eye it returns can be that bit's. The lane's
    figures come from decided_eye (lane_figures); this stays for a quick look at a run.
    """
    found = []
    for j in range(max_delay_bits):
        try:
            e = eye(t, vp, vn, t_edges, period, sent_bits_at(t_edges, sent, 0.0, ui, j * ui))
        except MeasureError:
            continue
        found.append((abs(e.best_phase) > ui / 2 + 1e-15, -e.height_mv, j, e))
    if not found:
        raise MeasureError("no delay gives an eye with both bits")
    return min(found, key=lambda f: f[:3])[2:]


def edge_grid(t_edges, ui):
    """Index m of each edge on the transmitter's bit grid, and the edges' common phase in it.

    The edges sit at t = (m + phase) ui with phase in [0, 1) the circular mean of t / ui mod 1,
    and m = round(t / ui - phase): an edge's jitter cannot move it across a boundary of the
    grid, however close to a bit boundary the clock sits. With delay j (whole UI) an edge
    decides sent bit n = m - j, sent (j + phase) UI before the edge.
    """
    x = np.asarray(t_edges, float) / ui
    if len(x) == 0:
        raise MeasureError("no sampling edges")
    phase = float(np.angle(np.mean(np.exp(2j * np.pi * x))) / (2 * np.pi)) % 1.0
    return np.rint(x - phase).astype(int), phase


def decided_eye(t, vp, vn, t_edges, period, sent, ui, parity, n_range, deadline=None,
                max_delay_bits=127):
    """Eye of one summer on the bits its half decides: (delay in UI, Eye).

    The half decides the sent bits n of the given parity inside n_range = (n_lo, n_hi), the
    compared bits at the alignment found (lane_figures). Each whole-UI delay j < max_delay_bits
    that gives the edges bits of that parity is a candidate (edge_grid: n = m - j); it must give
    every compared bit of the parity exactly one edge, each decided before deadline[n - n_lo]
    (the ck312 edge of the word holding it; None: no bound), and only those edges are folded.
    The best candidate has an open eye whose best phase lies within ui/2 of the edge (the
    whole eye fits the fold), then an open eye, then the largest height. Returns the delay from
    the start of sending a bit to the edge that decides it, (j + phase) UI, and the Eye.
    Raises MeasureError if no delay gives every compared bit an edge.
    """
    t_edges = np.asarray(t_edges, float)
    sent = np.asarray(sent)
    n_lo, n_hi = n_range
    if not 0 <= n_lo < n_hi <= len(sent):
        raise MeasureError(f"compared bits {n_lo}..{n_hi} are not inside the {len(sent)} sent")
    want = np.arange(n_lo, n_hi)
    want = want[want % 2 == parity]
    m, phase = edge_grid(t_edges, ui)
    m_parity = int(np.round(np.mean(m % 2)))     # edges 2 UI apart share it (a stray one aside)
    found = []
    for j in range(max_delay_bits):
        if (m_parity - j) % 2 != parity:
            continue
        n = m - j
        keep = (n >= n_lo) & (n < n_hi)
        if not np.array_equal(n[keep], want):
            continue          # a compared bit without its edge, or a stray edge among them
        if deadline is not None and np.any(t_edges[keep] >= np.asarray(deadline)[n[keep] - n_lo]):
            continue          # decided after the word that holds it: not this delay
        try:
            e = eye(t, vp, vn, t_edges[keep], period, sent[n[keep]])
        except MeasureError:
            continue
        if e.n_edges != len(want):
            continue          # an edge whose fold leaves the table
        fits = e.height_mv > 0 and abs(e.best_phase) <= ui / 2 + 1e-15
        found.append((not fits, not e.height_mv > 0, -e.height_mv, j, e))
    if not found:
        dup = np.nonzero(np.diff(m) == 0)[0]
        why = (f"; two edges on one bit at {t_edges[dup[0]] * 1e9:.3f} ns (a clock glitch)" if len(dup)
               else "")
        raise MeasureError(f"no delay gives each of the {len(want)} compared bits of parity "
                           f"{parity} (sent {n_lo}..{n_hi - 1}) one edge inside the table "
                           f"({len(t_edges)} edges, {t_edges[0] * 1e9:.3f} to {t_edges[-1] * 1e9:.3f} ns)"
                           + why)
    best = min(found, key=lambda f: f[:4])
    return best[3] + phase, best[4]


LANE_VECTORS = dict(ck312="v(ck312)", sum_e=("v(xlane.se_p)", "v(xlane.se_n)"),
                    sum_o=("v(xlane.so_p)", "v(xlane.so_n)"), clock=("v(ck_p)", "v(ck_n)"),
                    supplies=("i(vvcc)", "i(vvdd)"))


def lane_figures(path, sent, vcc, vdd, ui, settle_words, bit_rate, min_bits=128, vectors=LANE_VECTORS,
                 lags=None, t_stop=None, word_bits=32):
    """The lane bench's figures from its wrdata table, as a dict (see benches/lane/lane.py).

    Words at ck312 (threshold vdd/2) are aligned with `sent` over `lags` (every lag if None),
    skipping settle_words words. The compared bits are received[k0:k1] against sent[k0 + lag:
    k1 + lag]. Bit j of a word is decided by the even half (rising clock edges, summer e) for
    even j and by the odd half (falling edges, summer o) for odd j (demux8: s0, s2, s4, s6 come
    from the even half), so at the alignment the even half decides the sent bits of the lag's
    parity. Each summer's eye is folded on the edges that decide its compared bits, and on
    those only (decided_eye); the energy is the supplies' power from the first of those edges
    to the last, over bit_rate. If t_stop is given, a table whose last time is short of it (a
    cut file) raises MeasureError. Keys: bit_errors, bits_checked, eye_height_mv,
    eye_width_ui (each the worse half on its own), energy_pj_per_bit, eyes (the two Eye
    tuples, by half), window_s (the window's ends), and info_* strings.
    """
    dn = [f"v(d{j})" for j in range(word_bits)]
    names = dn + [vectors["ck312"], *vectors["sum_e"], *vectors["sum_o"], *vectors["clock"], *vectors["supplies"]]
    w = read_wrdata(path, names)
    t = w["time"]
    if t_stop is not None and t[-1] < t_stop * (1 - 1e-9):
        raise MeasureError(f"{path}: the table ends at {t[-1] * 1e9:.4f} ns, short of the run's stop "
                           f"{t_stop * 1e9:.4f} ns (a cut or aborted file)")
    t_words, words = recover_words(t, [w[n] for n in dn], w[vectors["ck312"]], vdd / 2)
    if len(words) <= settle_words:
        raise MeasureError(f"{len(words)} words at ck312, {settle_words} to skip")
    a = align(serialize(words), sent, min_bits, skip_words=settle_words, lags=lags, word_bits=word_bits)
    k0 = max(settle_words * word_bits, -a.lag)
    k1 = k0 + a.compared
    n_range = (k0 + a.lag, k1 + a.lag)
    deadline = t_words[np.arange(k0, k1) // word_bits]
    eyes, info, decided = {}, {}, []
    for half, rising, parity in (("e", True, a.lag % 2), ("o", False, (a.lag + 1) % 2)):
        edges = clock_edges(t, *(w[n] for n in vectors["clock"]), rising)
        p, n = vectors["sum_" + half]
        delay, eyes[half] = decided_eye(t, w[p], w[n], edges, 2 * ui, sent, ui, parity, n_range,
                                        deadline)
        m, _ = edge_grid(edges, ui)
        nb = m - int(np.floor(delay))
        decided.append(edges[(nb >= n_range[0]) & (nb < n_range[1])])
        info[f"info_eye_{half}"] = (f"{eyes[half].height_mv:.1f} mV, {eyes[half].width_ui:.3f} UI at "
                                    f"{eyes[half].best_phase * 1e12:+.1f} ps from the clock edge, "
                                    f"deciding the sent bits of parity {parity} {delay:.2f} UI after "
                                    f"sending, {eyes[half].n_edges} edges")
    t_start = min(d[0] for d in decided)
    t_end = max(d[-1] for d in decided)
    worst = worse_half(eyes["e"], eyes["o"])
    i_vcc, i_vdd = (w[n] for n in vectors["supplies"])
    energy = energy_pj_per_bit(t, i_vcc, i_vdd, vcc, vdd, t_start, t_end, bit_rate)
    info.update(info_lag=f"{a.lag} ({a.ties} lags alike)", info_words=len(words),
                info_worse=f"height {worst.height_half}, width {worst.width_half}",
                info_window=(f"{t_start * 1e9:.3f} to {t_end * 1e9:.3f} ns (the edges deciding the "
                             f"compared bits, sent bits {n_range[0]} to {n_range[1] - 1})"))
    return dict(bit_errors=a.errors, bits_checked=a.compared, eye_height_mv=worst.height_mv,
                eye_width_ui=worst.width_ui, energy_pj_per_bit=energy, eyes=eyes,
                window_s=(t_start, t_end), **info)


def mon_mismatches(words, mon, skip_words, lag, bit, keep=None):
    """(mismatches, compared) of one monitor's samples `mon` (0/1, one a word) against bit `bit`
    of d at `lag` words later (as mon_alignment), over the words from skip_words on where both
    exist; keep (bools, one a word) leaves out the words where it is False."""
    m0 = max(skip_words, skip_words - lag)
    m1 = min(len(words), len(words) - lag)
    use = np.arange(m0, max(m0, m1))
    if keep is not None:
        use = use[np.asarray(keep, dtype=bool)[use]]
    return int(np.sum(np.asarray(mon)[use] != np.asarray(words)[use + lag, bit])), len(use)


def mon_alignment(words, mons, skip_words, parity, lags=range(-4, 5)):
    """Which bit of which word of d the monitors `mons` carry (a list of arrays, each a monitor's
    output sampled once a word, 0/1, m as in words; monitors that decide the same bit, such as
    D_e's and the spare's at spare_pos 0, are searched together). Every lag in lags and every
    bit j of the given parity (0: even bits, the even half; 1: odd) is tried, over the words
    from skip_words on where both exist. Returns a dict: lag, bit, mismatches and compared (bits,
    all monitors together) at the best (lag, bit); next_mismatches / next_compared, the best of
    any other (lag, bit), which shows whether the best is unique (about half disagree for a
    random pattern). lag is mon_lag_words: the bit that the monitors carry at word m comes out
    in d at word m + lag.
    Ranking: the lowest mismatch rate, then the most bits compared (a lag far from 0 compares
    fewer words, and a short window fits by chance more often), then the lag and the bit. The
    next best is the best other (lag, bit) among those that compare at least as many bits as
    the best (all others if none does): the best is unique when the next best's rate is
    higher."""
    words = np.asarray(words)
    mons = [np.asarray(m).astype(int) for m in mons]
    if words.ndim != 2 or not mons or any(len(m) != len(words) for m in mons):
        raise MeasureError(f"monitor samples {[len(m) for m in mons]} for {len(words)} words")
    if any(set(np.unique(m)) - {0, 1} for m in mons):
        raise MeasureError("monitor samples must be 0 or 1")
    if parity not in (0, 1):
        raise MeasureError(f"parity {parity!r}: 0 or 1")
    rows = []
    for lag in lags:
        m0 = max(skip_words, skip_words - lag)
        m1 = min(len(words), len(words) - lag)
        if m1 - m0 < 4:
            continue
        for j in range(parity, words.shape[1], 2):
            counts = [mon_mismatches(words, m, skip_words, lag, j) for m in mons]
            mis, n = sum(c[0] for c in counts), sum(c[1] for c in counts)
            rows.append((mis / n, -n, mis, lag, j))
    if len(rows) < 2:
        raise MeasureError("too few words to align the monitors")
    rows.sort()
    best = rows[0]
    others = [r for r in rows[1:] if -r[1] >= -best[1]] or rows[1:]
    nxt = others[0]
    return dict(lag=best[3], bit=best[4], mismatches=best[2], compared=-best[1],
                next_mismatches=nxt[2], next_compared=-nxt[1])


# ---- mon's capture of a latch's decision (cells/mon.sch), and the check over a short ----

MON_LATE = 0.4e-9      # a mon read at least this long after the ckl edge that loaded it (the
                       # output flip-flop's clock to mon: 121 to 274 ps, cells/mon.sch)
Q_READ = 90e-12        # a latch's decision: the sign of q_p - q_n this long after its instant
                       # (near the end of its 100 ps hold, as benches/offset/offset.py reads it),
                       # or when mon's latch A closes, if that is earlier
Q_RESOLVED = 10e-3     # a decision whose |q_p - q_n| is below this there has not resolved


def _last_before(edges, t, what):
    k = np.searchsorted(edges, t, side="left") - 1
    if k < 0:
        raise MeasureError(f"mon capture: no {what} before {t * 1e9:.4f} ns")
    return float(edges[k])


def mon_capture_instants(t, t_reads, ckl, ck125, c4, c2, ckb, ck, vdd, late=MON_LATE):
    """The decision instant that each mon read carries, mon's capture chain (cells/mon.sch)
    followed back from the read as benches/offset/offset.py's mon_capture does: the rising edge
    of ckl (CMOS, through vdd/2) before the read, which must be `late` or more before it; the
    falling edge of ck125 (CMOS) before that (deser4's shift flip-flop); the rising zero crossing
    of c4 (differential) before that, of c2 before that; the falling crossing of ckb (latch A
    closes) before that, with no rising crossing of ckb between it and c2's edge (A holds while
    c2's flip-flop takes it); and the rising crossing of ck (the latch's clock: its decision
    instant) before that. ckb, c2, c4, ck are differential (p - n) arrays on t.
    Returns an array (reads, 6): instant, A's close, c2, c4, ck125, ckl edge times. Raises
    MeasureError when an edge is missing or the order breaks."""
    t = np.asarray(t, float)
    e_l = crossings(t, ckl, vdd / 2, rising=True)
    e_k = crossings(t, ck125, vdd / 2, rising=False)
    e_4 = crossings(t, c4, 0.0, rising=True)
    e_2 = crossings(t, c2, 0.0, rising=True)
    e_af = crossings(t, ckb, 0.0, rising=False)
    e_ar = crossings(t, ckb, 0.0, rising=True)
    e_d = crossings(t, ck, 0.0, rising=True)
    rows = []
    for tr in np.atleast_1d(np.asarray(t_reads, float)):
        l_ = _last_before(e_l, tr, "rising edge of ckl")
        if tr < l_ + late:
            raise MeasureError(f"mon capture: read at {tr * 1e9:.4f} ns, {(tr - l_) * 1e12:.0f} ps "
                               f"after ckl's edge (at least {late * 1e12:.0f} ps)")
        k_ = _last_before(e_k, l_, "falling edge of ck125")
        c4_ = _last_before(e_4, k_, "rising crossing of c4")
        c2_ = _last_before(e_2, c4_, "rising crossing of c2")
        a_ = _last_before(e_af, c2_, "falling crossing of ckb")
        if np.any((e_ar > a_) & (e_ar < c2_)):
            raise MeasureError(f"mon capture: c2's edge at {c2_ * 1e9:.4f} ns after ckb rose again "
                               "(latch A open)")
        d_ = _last_before(e_d, a_, "decision instant (rising crossing of ck)")
        rows.append((d_, a_, c2_, c4_, k_, l_))
    return np.array(rows, float).reshape(-1, 6)


def mon_short_check(t, q, ck, ckb, t_reads, mons, instants, window, read_after=Q_READ,
                    resolved=Q_RESOLVED):
    """mon's words against the latch's own decisions over a window (a short): the words whose
    decision instant (mon_capture_instants' first column, one a read) lies inside window =
    (t0, t1). The latch decides at each rising crossing of ck (differential, on t); its decision
    is q > 0 (q = q_p - q_n) read_after the crossing, or at the next falling crossing of ckb
    (mon's latch A closes) if that is earlier. A word is
      alternating  when the decisions at its instant and at the instants before and after it
                   are not all equal (the latch's memory band or its flip: one instant's error in
                   the chain would read another value), counted apart;
      unresolved   when |q| < resolved at its read (not alternating), counted apart;
      compared     otherwise: a mismatch where mon differs from the decision at its instant.
    mons: mon's value at each read (0/1). Returns dict(compared, mismatches, alternating,
    unresolved, alternating_agree (the alternating words where mon equals the decision at its
    instant: where both neighbours differ from it, only that instant's decision gives that
    value), words: [(t_read, instant, mon, (d_before, d, d_after), kind)]). Raises
    MeasureError when no word's instant lies in the window, when an instant is not a crossing of
    ck or lacks a neighbour, or on inputs of unequal length."""
    t = np.asarray(t, float)
    q = np.asarray(q, float)
    t_reads = np.asarray(t_reads, float)
    mons = np.asarray(mons)
    instants = np.asarray(instants, float)
    if not (len(q) == len(t) == len(np.asarray(ck)) == len(np.asarray(ckb))):
        raise MeasureError("q, ck and ckb must be on the time base t")
    if not len(t_reads) == len(mons) == len(instants):
        raise MeasureError(f"{len(t_reads)} reads, {len(mons)} mon values, {len(instants)} instants")
    if set(np.unique(mons)) - {0, 1}:
        raise MeasureError("mon values must be 0 or 1")
    t0, t1 = window
    inside = (instants > t0) & (instants < t1)
    if not inside.any():
        raise MeasureError(f"no mon word carries a decision inside {t0 * 1e9:.3f} to "
                           f"{t1 * 1e9:.3f} ns")
    inst = crossings(t, ck, 0.0, rising=True)
    falls = crossings(t, ckb, 0.0, rising=False)

    def decision(k):
        ti = inst[k]
        j = np.searchsorted(falls, ti, side="right")
        tq = min(ti + read_after, falls[j]) if j < len(falls) else ti + read_after
        v = float(np.interp(tq, t, q))
        return int(v > 0), abs(v) >= resolved

    out = dict(compared=0, mismatches=0, alternating=0, unresolved=0, alternating_agree=0,
               words=[])
    for tr, m, ti in zip(t_reads[inside], mons[inside], instants[inside]):
        k = int(np.argmin(np.abs(inst - ti)))
        if abs(inst[k] - ti) > 1e-13:
            raise MeasureError(f"the instant {ti * 1e9:.4f} ns is not a rising crossing of ck")
        if k == 0 or k + 1 >= len(inst):
            raise MeasureError(f"the instant {ti * 1e9:.4f} ns has no decision before or after it")
        (db, _), (d, ok), (da, _) = decision(k - 1), decision(k), decision(k + 1)
        if not db == d == da:
            kind = "alternating"
            out["alternating_agree"] += int(int(m) == d)
        elif not ok:
            kind = "unresolved"
        else:
            kind = "compared"
            out["mismatches"] += int(int(m) != d)
        out[kind] += 1
        out["words"].append((float(tr), float(ti), int(m), (db, d, da), kind))
    return out
