"""Tests of the pulse-cursor measurement behind the lane's first codes (benches/lane/pulse_codes.py)."""
import re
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


# ---- the codes and the eye from the cursors (h = [h-1, h0, h1, ..., h5], mV) ----

def test_tap_lsb_is_the_first_cuts_dac_step_at_the_summer():
    # the first cut's tap_dac I_lsb 30 uA times its dfe_sum's tap gain 0.108 mV/uA (docs/codes.md)
    assert pulse_codes.TAP_LSB_MV == pytest.approx(3.24, abs=1e-9)
    assert pulse_codes.TAP_LSB_MV == pytest.approx(pulse_codes.TAP_I_LSB_UA * pulse_codes.TAP_GAIN_MV_PER_UA)


def test_tap_codes_known_and_in_both_orders():
    lsb = pulse_codes.TAP_LSB_MV
    h = [1.0, 120.0, 12.7 * lsb, -2.7 * lsb, 0.0, 0.0, 0.0]
    assert pulse_codes.tap_codes(h) == (13, -3)          # rounded, not truncated
    h = [1.0, 120.0, 40.0, -10.0, 0.0, 0.0, 0.0]
    assert pulse_codes.tap_codes(h) == (12, -3)          # 40 / 3.24 = 12.3, -10 / 3.24 = -3.1
    h = [1.0, 120.0, -10.0, 40.0, 0.0, 0.0, 0.0]
    assert pulse_codes.tap_codes(h) == (-3, 12)
    assert pulse_codes.tap_codes([0, 100, 40.0, -10.0, 0, 0, 0], lsb_mv=2 * lsb) == (6, -2)


def test_tap_codes_outside_the_dac_fail():
    with pytest.raises(ValueError, match="tap1"):
        pulse_codes.tap_codes([0, 200, 32 * pulse_codes.TAP_LSB_MV, 0, 0, 0, 0])
    with pytest.raises(ValueError, match="tap2"):
        pulse_codes.tap_codes([0, 200, 0, -33 * pulse_codes.TAP_LSB_MV, 0, 0, 0])
    assert pulse_codes.tap_codes([0, 200, 31 * pulse_codes.TAP_LSB_MV, -32 * pulse_codes.TAP_LSB_MV,
                                  0, 0, 0]) == (31, -32)


def test_eye_pd_known_answer():
    # 2 (h0 - |h-1| - |h3| - |h4| - |h5|) = 2 (100 - 2 - 3 - 1 - 0.5); h1 and h2 are the taps'
    h = [-2.0, 100.0, 40.0, -10.0, 3.0, -1.0, 0.5]
    assert pulse_codes.eye_pd_mv(h) == pytest.approx(187.0, abs=1e-9)
    assert pulse_codes.eye_pd_mv([2.0, 100.0, -40.0, 10.0, -3.0, 1.0, -0.5]) == pytest.approx(187.0)
    assert pulse_codes.eye_pd_mv([0, 50.0, 0, 0, 0, 0, 0]) == pytest.approx(100.0)


@pytest.mark.parametrize("code, high", [(0, []), (1, [0]), (8, [3]), (10, [1, 3]), (5, [0, 2]),
                                        (15, [0, 1, 2, 3])])
def test_ctle_code_bits_lsb_first(tmp_path, code, high):
    text = pulse_codes.deck(code, tmp_path)
    for k in range(4):
        level = "vdd_b" if k in high else "0"
        assert f"\nr_ct{k} {level} ct{k} 1k\n" in text, (code, k)
    assert " ct0 ct1 ct2 ct3 " in text             # the CTLE's pins, LSB first


def test_ctle_code_outside_fails(tmp_path):
    for bad in (-1, 16, 2.0):
        with pytest.raises(ValueError):
            pulse_codes.ctle_code_lines(bad)


def test_documented_codes_follow_from_their_cursors():
    """docs/codes.md's table: each row's tap codes and eye come from its cursors."""
    doc = (Path(__file__).resolve().parents[1] / "docs" / "codes.md").read_text()
    rows = [r for r in doc.splitlines() if re.match(r"\|\s*\d+\s*\|", r)]
    assert len(rows) == 4, rows
    for r in rows:
        f = [float(x.replace("\u2212", "-")) for x in r.strip("|").split("|")]
        code, h, tap1, tap2, eye_mv = int(f[0]), f[1:8], f[8], f[9], f[10]
        assert pulse_codes.tap_codes(h) == (tap1, tap2), code
        assert pulse_codes.eye_pd_mv(h) == pytest.approx(eye_mv, abs=1.0), code
