"""Tests of the pulse-cursor measurement behind the lane's first codes (benches/lane/pulse_codes.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lane"))
import pulse_codes  # noqa: E402

UI = pulse_codes.UI


def triangle_pulse(t, t_peak, base, cursors):
    """y(t) = base + 2 h(t), h piecewise linear through the given cursors at t_peak + k UI."""
    ks = np.arange(-1, len(cursors) - 1)
    h = np.interp(t, t_peak + ks * UI, cursors, left=0.0, right=0.0)
    return base + 2 * h


def test_known_cursors():
    t = np.linspace(0, 8e-9, 8001)
    cur = [2.0, 100.0, 40.0, -10.0, 3.0, 1.0, 0.5]
    y = triangle_pulse(t, 5.06e-9, -150.0, cur)
    tp, h = pulse_codes.cursors(t, y, 3e-9)
    assert tp == pytest.approx(5.06e-9, abs=2e-12)
    assert h == pytest.approx(cur, abs=0.05)


def test_factor_two_and_sign_are_seen():
    t = np.linspace(0, 8e-9, 8001)
    cur = [2.0, 100.0, 40.0, -10.0, 3.0, 1.0, 0.5]
    _, h = pulse_codes.cursors(t, triangle_pulse(t, 5e-9, 0.0, cur), 3e-9)
    _, h2 = pulse_codes.cursors(t, triangle_pulse(t, 5e-9, 0.0, [2 * c for c in cur]), 3e-9)
    assert h2[1] == pytest.approx(2 * h[1], rel=1e-3)
    assert h[3] < 0 < h[2]          # a negative h2 stays negative, h1 positive


def test_unequal_post_cursors_in_both_orders():
    t = np.linspace(0, 8e-9, 8001)
    _, a = pulse_codes.cursors(t, triangle_pulse(t, 5e-9, 0.0, [0, 100, 40, 10, 0, 0, 0]), 3e-9)
    _, b = pulse_codes.cursors(t, triangle_pulse(t, 5e-9, 0.0, [0, 100, 10, 40, 0, 0, 0]), 3e-9)
    assert a[2] == pytest.approx(40, abs=0.1) and a[3] == pytest.approx(10, abs=0.1)
    assert b[2] == pytest.approx(10, abs=0.1) and b[3] == pytest.approx(40, abs=0.1)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pulse_codes.measure.read_wrdata(tmp_path / "nothing.dat")
    bad = tmp_path / "bad.dat"
    bad.write_text(" time v(s_p) v(s_n)\n0 1 x\n1e-12 1 1\n")
    with pytest.raises(pulse_codes.measure.MeasureError):
        pulse_codes.measure.read_wrdata(bad)
