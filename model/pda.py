"""Peak-distortion analysis of the lane's data latch: eye, voltage and timing budget, bathtub,
and the choice of CTLE code, sampling instant and starting tap codes.

Cursors (model/pulse.py) at a sampling instant t: h_k(t) = h(t + k T), at the latch input.
The two taps, trained at the centre instant t_c, subtract (sg = the tap's sign, G its step)
    tap 1:  sg1 G1 c1 (f1 q(n-1) + (1 - f1) q(n-3))       (f1 = tap1_settled)
    tap 2:  sg2 G2 c2 q(n-2)
so with correct decisions the residual cursors are
    r_1 = h_1 - sg1 G1 c1 f1,  r_3 = h_3 - sg1 G1 c1 (1 - f1),  r_2 = h_2 - sg2 G2 c2,
    r_k = h_k otherwise,  with  c1 = round(h_1(t_c) / (sg1 G1 f1)),  c2 = round(h_2(t_c) / (sg2 G2))
(clipped to -32..31). The worst-case (peak-distortion) half opening at instant t is
    a(t) = r_0(t) - sum_{k != 0} |r_k(t)|
and the eye height 2 a (mV, differential peak to peak, at the latch input).
Voltage budget: the latch needs
    b = latch_sens_mv + |latch_hyst_mv| / 2 + trim_mv_per_lsb / 2   (sensitivity, hysteresis
        either way, the trim's residual offset; with latch_hyst_mv given per position, the
        largest |H| of the positions that carry data: D_e, D_o and S)
Bathtub (an estimate, from the worst-case pattern, so pessimistic): with Gaussian input noise
sigma_v (noise_mv_rms, 1 mV) and sampling jitter sigma_t (jitter_s_rms, 1 ps),
    BER(t) = E_d[ Q((a(t + d) - b) / sigma_v) ],   d ~ N(0, sigma_t^2),   Q(x) = erfc(x / sqrt 2) / 2
and h_margin_ui = the width of the span around t_c where BER(t) <= 1e-12, in UI.
The choice: for every CTLE code 0..15 and every centre t_c (1 ps steps within UI/2 of the
pulse's peak) the taps are set at t_c, and the (code, t_c) with the widest bathtub wins (ties:
the larger a(t_c)). The bench clock's delay then puts the even latches' sampling instant there:
    ck_delay_s = (t_c - clk_delay_s) mod T.
"""
import numpy as np
from scipy.special import erfc

from . import pulse as PU

BER = 1e-12
STEP = 0.5e-12
DATA_POSITIONS = (0, 1, 4)      # D_e, D_o, S (S stands in for a data slicer)


def q_func(x):
    return 0.5 * erfc(np.asarray(x, float) / np.sqrt(2.0))


def tap_codes(h_c, params):
    """Tap codes (c1, c2) that cancel h_1 and h_2 of the cursor array h_c (index k + PRE)."""
    p = params
    k0 = PU.PRE
    g1 = p["tap1_sign"] * p["tap1_mv_per_lsb"] * p["tap1_settled"]
    g2 = p["tap2_sign"] * p["tap2_mv_per_lsb"]
    c1 = int(np.clip(np.round(h_c[k0 + 1] / g1), -32, 31)) if g1 != 0 else 0
    c2 = int(np.clip(np.round(h_c[k0 + 2] / g2), -32, 31))
    return c1, c2


def residual(h, c1, c2, params):
    """Residual cursors after the taps (h: array of cursor arrays, last axis k + PRE)."""
    p = params
    r = np.array(h, float, copy=True)
    k0 = PU.PRE
    a1 = p["tap1_sign"] * p["tap1_mv_per_lsb"] * c1
    r[..., k0 + 1] -= a1 * p["tap1_settled"]
    r[..., k0 + 3] -= a1 * (1 - p["tap1_settled"])
    r[..., k0 + 2] -= p["tap2_sign"] * p["tap2_mv_per_lsb"] * c2
    return r


def half_opening(r):
    """a = r_0 - sum_{k != 0} |r_k| (mV), over the last axis."""
    k0 = PU.PRE
    return r[..., k0] - (np.sum(np.abs(r), axis=-1) - np.abs(r[..., k0]))


def budget_mv(params):
    p = params
    hy = p["latch_hyst_mv"]
    if isinstance(hy, (list, tuple, np.ndarray)):
        hy = max(abs(float(hy[i])) for i in DATA_POSITIONS)
    return p["latch_sens_mv"] + abs(hy) / 2 + p["trim_mv_per_lsb"] / 2


def _span(mask, i0, step):
    """Width of the run of True in mask that contains index i0 (0 if mask[i0] is False)."""
    if not mask[i0]:
        return 0.0, i0, i0
    lo = i0
    while lo > 0 and mask[lo - 1]:
        lo -= 1
    hi = i0
    while hi < len(mask) - 1 and mask[hi + 1]:
        hi += 1
    return (hi - lo + 1) * step, lo, hi


def bathtub(a, params, step=STEP):
    """BER(t) on the grid of a(t) (mV, step s)."""
    p = params
    b = budget_mv(params)
    sv = max(p["noise_mv_rms"], 1e-6)
    sj = p["jitter_s_rms"]
    if sj > 0:
        n = int(np.ceil(5 * sj / step))
        d = np.arange(-n, n + 1) * step
        w = np.exp(-0.5 * (d / sj) ** 2)
        w /= w.sum()
    else:
        w = np.array([1.0])
        n = 0
    e = q_func((a - b) / sv)
    ep = np.concatenate([np.full(n, 0.5), e, np.full(n, 0.5)])
    return np.convolve(ep, w[::-1], mode="valid")


def analyse(params, ctle, t_c, taps=None, span_ui=1.0):
    """PDA of CTLE code ctle with the taps set at t_c (or given): dict with the cursors, the
    taps, a(t) over t_c +- span_ui UI, the eye height and width (worst case) and h_margin_ui."""
    p = params
    ui = p["ui_s"]
    t, h = PU.waveform(p, ctle)
    hc = PU.cursors(t, h, t_c, ui)
    c1, c2 = taps if taps is not None else tap_codes(hc, p)
    n = int(round(span_ui * ui / STEP))
    ts = t_c + STEP * np.arange(-n, n + 1)
    H = np.stack([PU.cursors(t, h, x, ui) for x in ts])
    a = half_opening(residual(H, c1, c2, p))
    ber = bathtub(a, p)
    w_pd, _, _ = _span(a > 0, n, STEP)
    w_ber, lo, hi = _span(ber <= BER, n, STEP)
    return dict(ctle=int(ctle), t_c=float(t_c), tap1=c1, tap2=c2, cursors=hc.tolist(),
                residual=residual(hc, c1, c2, p).tolist(), a_mv=float(a[n]),
                eye_mv=float(2 * a[n]), eye_ui=w_pd / ui, h_margin_ui=w_ber / ui,
                margin_mv=float(a[n] - budget_mv(p)), ts=ts, a=a, ber=ber)


def pick(params, codes=range(16), step=1e-12):
    """The CTLE code and centre instant with the widest bathtub (see the module docstring).
    Returns analyse()'s dict of the winner plus ck_delay_s and a table per code."""
    p = params
    ui = p["ui_s"]
    best, table = None, []
    for c in codes:
        t, h = PU.waveform(p, c)
        tp = PU.peak_time(t, h)
        cands = tp + np.arange(-ui / 2, ui / 2 + step / 2, step)
        # a(t_c) with taps at t_c for every candidate: the fast pre-screen
        H = np.stack([PU.cursors(t, h, x, ui) for x in cands])
        scores = []
        for i, x in enumerate(cands):
            c1, c2 = tap_codes(H[i], p)
            scores.append(half_opening(residual(H[i], c1, c2, p)))
        order = np.argsort(scores)[::-1][:15]
        code_best = None
        for i in sorted(order):
            r = analyse(p, c, cands[i])
            key = (r["h_margin_ui"], r["a_mv"])
            if code_best is None or key > code_best[0]:
                code_best = (key, r)
        r = code_best[1]
        table.append(dict(ctle=c, t_c_ps=r["t_c"] * 1e12, tap1=r["tap1"], tap2=r["tap2"],
                          eye_mv=r["eye_mv"], eye_ui=r["eye_ui"], h_margin_ui=r["h_margin_ui"]))
        if best is None or code_best[0] > best[0]:
            best = code_best
    r = dict(best[1])
    r["ck_delay_s"] = float((r["t_c"] - p["clk_delay_s"]) % ui)
    r["table"] = table
    return r
