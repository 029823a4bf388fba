"""tools/trim_range.py: the trim range per position from the offset bench's runs."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import trim_range as T  # noqa: E402


def _run(root, name, per):
    d = root / "spec" / "offset" / name
    d.mkdir(parents=True)
    lines = ["residual_mv = 1.0"]
    for p, (u, s) in per.items():
        lines += [f"untrimmed_{p}_mv = {u}", f"trim_step_{p}_mv = {s}"]
    (d / "command.log").write_text("\n".join(lines) + "\n")


def test_known_answer(tmp_path):
    # D_e +10 / -10 mV: sigma 14.142 (n - 1); E_e steps 0.9 and 1.2: the smallest is 0.9, 63 / 64 codes
    _run(tmp_path, "tt_temp_0.0_sample_1", {"de": (10, 1.3), "ee": (4, 1.2), "s": (-2, 1.5)})
    _run(tmp_path, "tt_temp_0.0_sample_2", {"de": (-10, 1.1), "ee": (-4, 0.9), "s": (2, 1.4)})
    g = T.collect([tmp_path])
    assert list(g) == ["tt_temp_0.0"]
    st = T.stats([r["de"][0] for _, r in g["tt_temp_0.0"]], [r["de"][1] for _, r in g["tt_temp_0.0"]])
    assert st["sigma"] == pytest.approx(np.sqrt(200.0))
    assert st["step_min"] == pytest.approx(1.1) and st["step_max"] == pytest.approx(1.3)
    assert st["range_up"] == pytest.approx(63 * 1.1) and st["range_down"] == pytest.approx(64 * 1.1)
    assert st["range_sigma"] == pytest.approx(63 * 1.1 / np.sqrt(200.0))
    out = T.table(g)
    assert "| tt_temp_0.0 | E_e | 2 | +0.00 | 5.66 | 4.00 | 0.900 / 1.200 | +56.7 / -57.6 |" in out
    # every position together: the smallest step of any position (E_e's 0.9)
    assert "| tt_temp_0.0 | all three | 6 |" in out and "0.900 / 1.500 | +56.7 / -57.6" in out


def test_worst_and_smallest_in_both_orders():
    a = T.stats([3.0, -7.0], [1.4, 0.8])
    b = T.stats([-7.0, 3.0], [0.8, 1.4])
    for st in (a, b):
        assert st["worst"] == pytest.approx(7.0)
        assert st["step_min"] == pytest.approx(0.8) and st["step_max"] == pytest.approx(1.4)
        assert st["mean"] == pytest.approx(-2.0)


def test_sign_of_the_mean_is_kept(tmp_path):
    _run(tmp_path, "slow_sample_1", {"de": (12, 1.3), "ee": (5, 1.0), "s": (6, 1.5)})
    _run(tmp_path, "slow_sample_2", {"de": (8, 1.3), "ee": (7, 1.0), "s": (4, 1.5)})
    out = T.table(T.collect([tmp_path]))
    assert "| slow | D_e | 2 | +10.00 |" in out


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(T.RangeError):
        T.collect([tmp_path])                                      # no run at all
    _run(tmp_path, "tt_temp_0.0_sample_1", {"de": (1, 1.0), "ee": (1, 1.0)})   # no S
    with pytest.raises(T.RangeError, match="untrimmed_s_mv"):
        T.collect([tmp_path])
    bad = tmp_path / "b"
    d = bad / "spec" / "offset" / "tt_temp_0.0_sample_1"
    d.mkdir(parents=True)
    (d / "command.log").write_text("untrimmed_de_mv = nan\n")
    with pytest.raises(T.RangeError):
        T.collect([bad])
    (d / "command.log").write_text("untrimmed_de_mv = 1.2.3\n")
    with pytest.raises(T.RangeError):
        T.collect([bad])
    with pytest.raises(T.RangeError):
        T.stats([1.0], [1.0])                                      # one sample: no sigma
    with pytest.raises(T.RangeError):
        T.stats([1.0, 2.0], [1.0])                                 # a sample without its step


def test_a_step_that_is_not_positive_fails(tmp_path):
    _run(tmp_path, "tt_temp_0.0_sample_1", {"de": (1, -1.0), "ee": (1, 1.0), "s": (1, 1.0)})
    with pytest.raises(T.RangeError, match="positive"):
        T.collect([tmp_path])
