"""The model's eye at the summer output, folded as the lane bench folds the transistors' eye.

The lane bench (benches/lane/lane.py) sends NBITS bits of PRBS7 (seed 0x7F) and measures each
summer's eye with benches/lane/measure.py's eye(): v = v(s_p) - v(s_n) sampled at each
sampling edge of its half plus phases from -T to +T (a 200 ps window), edges classified by
the bit in flight; height = the largest (min over 1s - max over 0s), width = the span where it
is positive (UI); the worse half of e and o. Here v is the model's summer output:
    v_e(t) = sum_m s(m) hs(t - m T)
             - sg1 G1 c1 x_o(t) - sg2 G2 c2 x_e2(t)       (summer e; o mirrored)
  hs        the pulse at the summer output (params pulse.hs_mv) of the CTLE code
  x_o(t)    the tap-1 input of summer e: the odd decisions, each step shaped as the measured
            tap-1 step u1 (params tap_steps, from the taps bench: 0 -> 1 around D_o's
            sampling instant): x_o(t) = q(n_0) + sum_{odd n} (q(n) - q(n-2)) u1(t - t(n))
  x_e2(t)   the tap-2 input: the even decisions through L2, shaped as u2 and started UI/2
            after the decision's sampling instant t(n) (L2 opens on it)
with t(n) = n T + t_c the sampling instant of bit n, correct decisions (q = s), and the steps at
the summer output equal to those at the latch input (lat_in carries no DC current). The edges
are the sampling instants t(n) in the lane's measured window (after SETTLE_WORDS words), so
the eye is the same kind of fold as the lane's.
"""
import sys
from pathlib import Path

import numpy as np

from . import pulse as PU

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import measure  # noqa: E402
import tx  # noqa: E402

NBITS = 380
SEED = 0x7F
T_START = 3 * 3.2e-9         # the lane skips its first three 32-bit words
DT = 1e-12


def _step(u, dt, tau):
    """A measured step u (0 -> 1, sampled at dt from its own t0 = 0) at times tau; 0 before,
    its last value after."""
    x = np.arange(len(u)) * dt
    return np.interp(tau, x, u, left=0.0, right=u[-1])


def summer_waveforms(params, ctle, t_c, tap1, tap2, nbits=NBITS, seed=SEED):
    """(t, v_e, v_o) of the model's summer outputs (mV) for the lane bench's bits."""
    p = params
    ui = p["ui_s"]
    bits = np.array(tx.prbs7(nbits, seed))
    s = 2.0 * bits - 1.0
    t_hs, hs = PU.waveform(p, ctle, "hs_mv")
    t = np.arange(0.0, nbits * ui, DT)
    v = np.zeros_like(t)
    for m in range(nbits):
        v += s[m] * np.interp(t - m * ui, t_hs, hs, left=0.0, right=0.0)
    ts = p.get("tap_steps")
    if ts is None:
        raise ValueError("the parameter set has no tap_steps (taps bench): no summer eye")
    u1, u2 = np.asarray(ts["u1"], float), np.asarray(ts["u2"], float)
    d1, d2 = ts["t0_s"], ts["t0_2_s"]
    tn = np.arange(nbits) * ui + t_c

    def feedback(parity, u, t0, extra):
        x = np.full_like(t, s[parity] if parity < nbits else 1.0)
        for n in range(parity + 2, nbits, 2):
            dq = s[n] - s[n - 2]
            if dq:
                x += dq * _step(u, ts["dt_s"], t - (tn[n] + t0 + extra))
        return x
    a1 = p["tap1_sign"] * p["tap1_mv_per_lsb"] * tap1
    a2 = p["tap2_sign"] * p["tap2_mv_per_lsb"] * tap2
    # summer e: tap 1 from the odd decisions, tap 2 from the even ones (via L2)
    v_e = v - a1 * feedback(1, u1, d1, 0.0) - a2 * feedback(0, u2, d2, ui / 2)
    v_o = v - a1 * feedback(0, u1, d1, 0.0) - a2 * feedback(1, u2, d2, ui / 2)
    return t, v_e, v_o, bits


def summer_eye(params, ctle, t_c, tap1, tap2):
    """The worse half's eye at the summer output: dict(height_mv, width_ui, e, o)."""
    ui = params["ui_s"]
    t, v_e, v_o, bits = summer_waveforms(params, ctle, t_c, tap1, tap2)
    n = np.arange(len(bits))
    tn = n * ui + t_c
    out = {}
    for half, v, par in (("e", v_e, 0), ("o", v_o, 1)):
        keep = (n % 2 == par) & (tn >= T_START) & (tn + ui <= t[-1])
        e = measure.eye(t, v * 1e-3, np.zeros_like(v), tn[keep], 2 * ui, bits[keep])
        out[half] = e
    w = measure.worse_half(out["e"], out["o"])
    return dict(height_mv=w.height_mv, width_ui=w.width_ui,
                e=(out["e"].height_mv, out["e"].width_ui), o=(out["o"].height_mv, out["o"].width_ui))
