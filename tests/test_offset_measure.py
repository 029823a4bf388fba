"""Tests of the offset bench's own measurements (benches/offset/offset_measure.py): signals with a known
answer, tight enough to catch a factor of 2 or a swapped sign, worst-of in both orders, and
garbled records that must fail."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "offset"))
import offset_measure as measure  # noqa: E402


def test_worst_abs_both_orders_and_empty():
    assert measure.worst_abs([1.0, -3.0, 2.0]) == 3.0
    assert measure.worst_abs([2.0, -3.0, 1.0][::-1]) == 3.0
    assert measure.worst_abs([-0.5, 4.0]) == 4.0
    assert measure.worst_abs([4.0, -0.5]) == 4.0
    with pytest.raises(measure.MeasureError):
        measure.worst_abs([])
    with pytest.raises(measure.MeasureError):
        measure.worst_abs([1.0, float("nan")])


def test_sign_sign_search_known_answer():
    lsb = 1.0e-3
    # a slicer whose offset is 7.4 LSB: decision 1 while offset > trim (contract), so the search
    # climbs from 0 and stops at the first code past the flip, 8
    code, steps = measure.sign_sign_search(lambda c: int(7.4e-3 - c * lsb > 0))
    assert code == 8 and steps == 9
    # a negative offset: the search goes down (a swapped sign would climb to +31)
    code, _ = measure.sign_sign_search(lambda c: int(-5.6e-3 - c * lsb > 0))
    assert code == -6
    # an offset beyond the range stops at the end of the range
    code, _ = measure.sign_sign_search(lambda c: int(80e-3 - c * lsb > 0))
    assert code == 31
    code, _ = measure.sign_sign_search(lambda c: int(-80e-3 - c * lsb > 0))
    assert code == -32


def test_sign_sign_search_from_a_previous_code():
    code, steps = measure.sign_sign_search(lambda c: int(3.2e-3 - c * 1e-3 > 0), start=10)
    assert code == 3 and steps == 8


def test_crossing_known_answer_and_gain():
    vin = np.linspace(-0.02, 0.02, 41)
    q = 4.0 * (vin - 0.0037)                      # a track-mode latch of gain 4, threshold 3.7 mV
    assert abs(measure.crossing(vin, q) - 0.0037) < 1e-9
    assert abs(measure.crossing(vin, 2 * q) - 0.0037) < 1e-9     # the gain does not matter
    assert abs(measure.crossing(vin, 4.0 * (vin + 0.0037)) + 0.0037) < 1e-9   # sign kept


def test_crossing_fails_on_bad_records():
    vin = np.linspace(-0.02, 0.02, 41)
    with pytest.raises(measure.MeasureError):
        measure.crossing(vin, -(vin - 0.001))     # falling output: a swapped latch
    with pytest.raises(measure.MeasureError):
        measure.crossing(vin, vin - 0.05)         # no crossing in range
    with pytest.raises(measure.MeasureError):
        measure.crossing(vin[::-1], vin - 0.001)  # input not rising
    q = vin - 0.001
    q[30] = -1.0
    with pytest.raises(measure.MeasureError):
        measure.crossing(vin, q)                  # two crossings
    q = vin - 0.001
    q[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossing(vin, q)
    with pytest.raises(measure.MeasureError):
        measure.crossing(vin[:-1], q)


def latch(vo, vos, code, lsb=0.9e-3, gain=3.5):
    """A track-mode latch output: q = gain * (vo + vos - code * lsb)."""
    return gain * (vo + vos - code * lsb)


def test_track_residual_and_step_known_answer():
    vos, code, lsb = 7.3e-3, 8, 0.9e-3
    q0, q1 = latch(0.0004, vos, code), latch(0.0027, vos, code)
    g = measure.track_gain(q0, 0.0004, q1, 0.0027)
    assert abs(g - 3.5) < 1e-9
    r = measure.track_residual(q0, 0.0004, g)
    assert abs(r - (vos - code * lsb)) < 1e-12          # 0.1 mV, not 0.2 (x2) nor -0.1 (sign)
    # the summer's output drifts between the two readings (0.4 -> 0.9 mV): read as residuals
    r_up = measure.track_residual(latch(0.0009, vos, code + 1), 0.0009, g)
    step = measure.trim_step(r, r_up, 1)
    assert abs(step - lsb) < 1e-12
    r_dn = measure.track_residual(latch(0.0009, vos, code - 1), 0.0009, g)
    assert abs(measure.trim_step(r, r_dn, -1) - lsb) < 1e-12
    # untrimmed offset = residual + code x step
    assert abs(r + code * step - vos) < 1e-12


def test_track_gain_fails_on_swapped_or_garbled():
    with pytest.raises(measure.MeasureError):
        measure.track_gain(latch(0.0, 0.0, 0), 0.0, latch(0.003, 0.0, 0) * -1, 0.003)   # falls
    with pytest.raises(measure.MeasureError):
        measure.track_gain(0.1, 0.001, 0.2, 0.001)                        # same input twice
    with pytest.raises(measure.MeasureError):
        measure.track_gain(float("nan"), 0.0, 0.1, 0.003)
    with pytest.raises(measure.MeasureError):
        measure.trim_step(0.1, 0.05, 0)


def _log(npairs=1, pos=("de", "ee", "s")):
    lines = []
    for j in range(npairs):
        lines.append(f"TRIM {j} 0 0 3 {len(pos)} " + " ".join("1" for _ in pos))
        lines.append(f"LSBC {j} " + " ".join("2" for _ in pos))
        for tag in ("CAL", "OPR", "OPD", "OPL") + (("OPF",) if j else ()):
            lines.append(f"{tag} {j} " + " ".join("0.001" for _ in range(4 + len(pos))))
    return "\n".join(lines) + "\nEND\n"


def test_offset_log_parsing_and_garbled_lines():
    import offset
    rec = offset.parse_log(_log(), 1)
    assert rec[("TRIM", 0)]["codes"] == {p: 1 for p in offset.POS}
    with pytest.raises(measure.MeasureError):
        offset.parse_log(_log().replace("OPL 0 0.001", "OPL 0 43: condition met"), 1)   # garbled
    with pytest.raises(measure.MeasureError):
        offset.parse_log("\n".join(l for l in _log().splitlines() if not l.startswith("OPD")), 1)
    with pytest.raises(measure.MeasureError):
        offset.parse_log(_log(), 2)                     # a pair with no records at all


def test_search_log_keeps_the_first_decision_at_a_code():
    import offset
    n = len(offset.POS)
    log = _log()
    # step 0 at code 0 (decision 1), step 1 at code 1 (decision 0: the flip), then the stopped
    # position is read again at code 1 with the other sign (settling): the first one counts
    srch = [f"SRCH 0 0 " + " ".join("0 0.002" for _ in range(n)),
            f"SRCH 0 1 " + " ".join("1 -0.001" for _ in range(n)),
            f"SRCH 0 2 " + " ".join("1 0.001" for _ in range(n))]
    rec = offset.parse_log("\n".join(srch) + "\n" + log, 1)
    seen = rec[("SRCH", 0, offset.POS[0])]
    assert seen == {0: 1, 1: 0}
    code, _ = measure.sign_sign_search(lambda c: seen[c], start=0)
    assert code == 1
