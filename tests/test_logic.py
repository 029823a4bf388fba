"""Tests of the logic bench's own measurements (rtl/bench/logic_bench.py) and of train()'s
input checks (rtl/bench/train.py); one short training on the provisional parameter set."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl" / "bench"))
sys.path.insert(0, str(ROOT))

import logic_bench as LB  # noqa: E402
from model import params as MP  # noqa: E402
from model import pulse as PU  # noqa: E402


class FakeLane:
    """Just what expected_codes reads: cursors, p, the per-slicer trim steps."""

    def __init__(self, h0=100.0, h1=40.0, h2=-10.0, **p):
        self.h = np.zeros(PU.PRE + PU.POST + 1)
        self.h[PU.PRE + 0], self.h[PU.PRE + 1], self.h[PU.PRE + 2] = h0, h1, h2
        self.p = dict(tap1_sign=1, tap1_mv_per_lsb=2.0, tap1_settled=1.0, tap2_sign=1,
                      tap2_mv_per_lsb=2.0, dlev_mv_per_lsb=4.0, dlev_lin_max=40,
                      offsets_mv=[0.0, 4.0, -6.0, 0.0, 2.0], cal_offset_mv=[0.0] * 5)
        self.p.update(p)
        step = p.get("trim_step", 1.0)
        self._sl = {"trim_mv_per_lsb": np.full(5, step), "trim_sign": np.ones(5),
                    "latch_sens_mv": np.full(5, p.get("sens", 0.0)),
                    "latch_hyst_mv": np.full(5, p.get("hyst", 0.0))}

    def cursors(self, ctle):
        return self.h, np.zeros_like(self.h)


def test_expected_codes_known_answer():
    e = LB.expected_codes(FakeLane(), 8)
    assert e["ctle"] == (8, 0)
    assert e["tap1"][0] == 20          # 40 mV / 2 mV
    assert e["tap2"][0] == -5          # -10 mV / 2 mV
    assert e["dlev"][0] == 25          # 100 mV / 4 mV
    assert [e[k][0] for k in ("trim_de", "trim_do", "trim_ee", "trim_eo", "trim_s")] == \
        [0, 4, -6, 0, 2]


def test_expected_codes_scale_and_sign():
    # a doubled step halves the code; a swapped sign negates it; the settled part counts
    assert LB.expected_codes(FakeLane(tap1_mv_per_lsb=4.0), 8)["tap1"][0] == 10
    assert LB.expected_codes(FakeLane(tap1_sign=-1), 8)["tap1"][0] == -20
    assert LB.expected_codes(FakeLane(tap1_settled=0.5), 8)["tap1"][0] == 31   # clipped
    assert LB.expected_codes(FakeLane(trim_step=2.0), 8)["trim_do"][0] == 2


def test_expected_trim_tolerance_dead_band():
    # no dead band: 2 LSB; 1 mV of sensitivity and -5 mV of hysteresis (3.5 mV) at 1 mV/LSB: 2 + 4
    assert LB.expected_codes(FakeLane(), 8)["trim_do"] == (4, 2)
    assert LB.expected_codes(FakeLane(sens=1.0, hyst=-5.0), 8)["trim_do"] == (4, 6)
    assert LB.expected_codes(FakeLane(sens=1.0, hyst=5.0, trim_step=2.0), 8)["trim_do"] == (2, 4)


def test_expected_dlev_beyond_linear_range_pins():
    # h0 = 200 mV is 50 codes, beyond the level DAC's linear 40: the loop pins at 63
    assert LB.expected_codes(FakeLane(h0=200.0), 8)["dlev"] == (63, 0)
    assert LB.expected_codes(FakeLane(h0=160.0), 8)["dlev"] == (40, 2)


def test_parse_cases_missing_fails():
    rows = [dict(case="a", ok=True, info={}), dict(case="b", ok=False, info={"x": 1})]
    r = LB.parse_cases(rows, ["a", "b", "c"])
    assert r["a"][0] is True and r["b"][0] is False and r["c"] == (False, "no result")
    # the order of the rows does not matter
    assert LB.parse_cases(rows[::-1], ["a", "b"]) == {k: r[k] for k in ("a", "b")}


def test_train_rejects_bad_inputs(tmp_path):
    import train as T
    from model import provisional
    from model.params import ParamsError
    p = provisional.params()
    with pytest.raises(ValueError):
        T.train(p, 8, tmp_path, mode="lowpower")
    with pytest.raises(ValueError):
        T.train(p, 16, tmp_path)
    with pytest.raises(ValueError):
        T.train(p, 8, tmp_path, pattern="prbs15")
    bad = dict(p)
    del bad["schema"]
    with pytest.raises(ParamsError):
        T.train(bad, 8, tmp_path)


def test_train_provisional_converges(tmp_path):
    """One training on the provisional parameter set: train_done within 100 us, codes near
    those the plant's cursors ask for."""
    import train as T
    from model import provisional
    from model.plant import Lane
    p = provisional.params()
    r = T.train(p, 8, tmp_path, max_us=150.0)
    assert r["train_done"] and not r["train_fail"]
    assert 0 < r["train_time_us"] <= 100.0
    e = LB.expected_codes(Lane(p), 8)
    for k, (v, tol) in e.items():
        assert abs(r["codes"][k] - v) <= tol, (k, r["codes"][k], v)
    assert r["trace"] and all(len(t) == 4 for t in r["trace"])


@pytest.mark.parametrize("bits", [(30, 31, 0), (6, 17, -1)])
def test_train_follows_monitor_bit_places(tmp_path, bits):
    """The logic pairs each error sign with the bit its monitor carries: on a plant whose
    monitors carry other bits at another lag (the logic built with the same places), training
    still ends on the codes the plant's cursors ask for."""
    import train as T
    from model import provisional
    from model.plant import Lane
    p = dict(provisional.params(), mon_bit_e=bits[0], mon_bit_o=bits[1], mon_lag_words=bits[2])
    r = T.train(p, 8, tmp_path, max_us=150.0)
    assert r["train_done"] and not r["train_fail"]
    e = LB.expected_codes(Lane(p), 8)
    for k in ("tap1", "tap2", "dlev"):
        v, tol = e[k]
        assert abs(r["codes"][k] - v) <= tol, (bits, k, r["codes"][k], v)


def test_hdl_params_follow_the_parameter_set():
    import sim
    from model import provisional
    q = MP.validate(dict(provisional.params(), mon_bit_e=30, mon_bit_o=31, mon_lag_words=-1))
    assert sim.hdl_params(q) == {"MON_LAG": -1, "MON_BIT_E": 30, "MON_BIT_O": 31}


def test_reset_test_sees_unknowns(tmp_path):
    """The reset test finds no unknown output after reset, and finds them when the logic is
    never reset (its flip-flops stay x in Icarus)."""
    import sim
    from model import provisional
    runner = sim.build(tmp_path, MP.validate(provisional.params()))
    good = sim.run(runner, tmp_path, "reset_tb", dict(out=str(tmp_path / "r0.jsonl")))
    bad = sim.run(runner, tmp_path, "reset_tb",
                  dict(out=str(tmp_path / "r1.jsonl"), no_reset=True))
    # 167 output bits: the five trim codes are 7 bits each (162 with 6-bit trims)
    assert good[0]["info"]["reset_unknowns"] == 0 and good[0]["info"]["output_bits"] == 167
    assert bad[0]["info"]["reset_unknowns"] > 100


def _rotation(seq):
    import rig
    r = rig.Rig.__new__(rig.Rig)
    r.prev_sc, r.violations = (0, 0), []
    for i, (sp, cal) in enumerate(seq):
        r.check_rotation(sp, cal, float(i))
    return r.violations


def test_rotation_monitor():
    # the contract's order for p = 1 then p = 2: no breach
    good = [(0, 0b11111), (0, 0), (1, 0), (1, 0b10000), (1, 0), (1, 0b00001), (1, 0),
            (2, 0), (2, 0b10000), (2, 0), (2, 0b00010), (2, 0), (3, 0)]
    assert _rotation(good) == []
    # a wrong position handed over, the spare shorted while it carries one, the spare moved
    # while a position is handed over (both ways: the move with and after the cal change)
    assert len(_rotation([(1, 0), (1, 0b00010)])) == 1
    assert len(_rotation([(1, 0), (1, 0b00001), (1, 0b10001)])) == 1
    assert len(_rotation([(1, 0), (1, 0b00001), (2, 0)])) == 1
    assert len(_rotation([(1, 0), (2, 0b00010)])) == 1


def test_train_trims_beyond_the_six_bit_range(tmp_path):
    """Offsets that need more than 31 codes (the 6-bit trim's rail) train to their codes on the
    7-bit trim (-64..+63): E_e +50 mV and S -55 mV at 1.1 mV a code, about +45 and -50 codes,
    within the training time."""
    import train as T
    from model import provisional
    from model.plant import Lane
    p = dict(provisional.params(), offsets_mv=[0.0, 0.0, 50.0, 0.0, -55.0])
    r = T.train(p, 8, tmp_path, max_us=150.0)
    assert r["train_done"] and not r["train_fail"]
    assert 0 < r["train_time_us"] <= 100.0
    e = LB.expected_codes(Lane(p), 8)
    assert e["trim_ee"][0] in (45, 46) and e["trim_s"][0] == -50
    for k in ("trim_ee", "trim_s", "trim_de"):
        v, tol = e[k]
        assert abs(r["codes"][k] - v) <= tol, (k, r["codes"][k], v)
