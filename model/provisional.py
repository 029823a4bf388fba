"""A PROVISIONAL parameter set, for the logic's bench before the block benches have run.

Its pulses are not measured here: they are smooth curves (monotone cubic through the cursors)
through the cursors that benches/lane/pulse_codes.py measured at the summer output at tt on
2026-12-18 (docs/codes.md: CTLE 8, 10, 12, 15), the same curve standing for the latch input.
Its steps are the figures of the block benches' notes (tap 3.24 mV, trim 1.1 mV, level 4.4 mV
per LSB). Every set that model.blocks measures replaces it; its "source" says "provisional".
"""
import numpy as np
from scipy.interpolate import PchipInterpolator

from .params import SCHEMA, validate

UI = 100e-12
# docs/codes.md: h-1 .. h5 (mV) at the summer output, h0 at the peak, 2059.7 ps after sending
CURSORS = {
    8: [2.60, 123.2, 68.3, -7.7, 1.1, 5.4, 5.3],
    10: [1.58, 123.9, 83.6, -15.1, -5.2, 2.6, 4.0],
    12: [1.62, 124.5, 90.0, -20.2, -10.8, -0.4, 2.6],
    15: [1.68, 125.0, 97.4, -24.6, -18.5, -5.4, -0.2],
}
T_PEAK = 2059.7e-12


def _curve(c, t):
    ks = np.array([-4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6, 8, 12])
    hk = np.array([0, 0, 0.2] + c + [c[-1] * 0.5, 0.0, 0.0])
    f = PchipInterpolator(T_PEAK + ks * UI, hk, extrapolate=False)
    y = f(t)
    return np.nan_to_num(y, nan=0.0)


def params():
    dt = 2e-12
    t0 = T_PEAK - 6 * UI
    t = t0 + dt * np.arange(int(30 * UI / dt))
    codes = sorted(CURSORS)
    rows = [[round(float(x), 4) for x in _curve(CURSORS[c], t)] for c in codes]
    p = dict(
        schema=SCHEMA, corner="tt",
        source="provisional: curves through the cursors of docs/codes.md (pulse_codes.py, summer "
               "output, tt, 2026-12-18) and step figures from the block benches' notes; not "
               "measured by model.blocks",
        ui_s=UI,
        pulse=dict(codes=codes, t0_s=t0, dt_s=dt, h_mv=rows, hs_mv=rows),
        tap1_mv_per_lsb=3.24, tap1_sign=1, tap1_settled=0.9,
        tap2_mv_per_lsb=3.24, tap2_sign=1,
        trim_mv_per_lsb=1.1, trim_sign=1,
        dlev_mv_per_lsb=4.4, dlev_lin_max=24,
        latch_sens_mv=1.0, latch_hyst_mv=0.5,
        clk_delay_s=21e-12,
    )
    return validate(p)
