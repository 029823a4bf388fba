"""Tests of the logic bench's own measurements and judges (rtl/bench/logic_bench.py,
rtl/bench/rig.py) and of train()'s input checks (rtl/bench/train.py); short trainings on the
measured typical-corner set (tests/cases/model_params_tt.json), and one on the provisional set,
whose level DAC pins dlev."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl" / "bench"))
sys.path.insert(0, str(ROOT))

import logic_bench as LB  # noqa: E402
import rig as RG  # noqa: E402
from model import params as MP  # noqa: E402
from model import pulse as PU  # noqa: E402

TT = ROOT / "tests" / "cases" / "model_params_tt.json"


def tt(**kw):
    """The measured typical-corner set, with keys replaced."""
    return dict(MP.load(TT), **kw)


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


def test_expected_trim_tolerance():
    # the bracket's middle: 1 LSB whatever the hysteresis (either sign); a random band
    # (latch_sens_mv) widens it by sens / step, rounded up
    assert LB.expected_codes(FakeLane(), 8)["trim_do"] == (4, 1)
    assert LB.expected_codes(FakeLane(hyst=-5.0), 8)["trim_do"] == (4, 1)
    assert LB.expected_codes(FakeLane(hyst=10.0), 8)["trim_do"] == (4, 1)
    assert LB.expected_codes(FakeLane(sens=1.0, hyst=-5.0), 8)["trim_do"] == (4, 2)
    assert LB.expected_codes(FakeLane(sens=1.0, trim_step=2.0), 8)["trim_do"] == (2, 2)
    assert LB.expected_codes(FakeLane(sens=3.0), 8)["trim_do"] == (4, 4)


def test_expected_trims_on_the_bench_plant():
    # the bench's plant offsets on the tt set (1.307 mV a code): every trim away from 0, both
    # signs, and 0 outside every tolerance (a search that stops at its start fails)
    from model.plant import Lane
    e = LB.expected_codes(Lane(MP.load(TT), offsets_mv=LB.PLANT_OFFSETS_MV), LB.CTLE)
    trims = [e[k] for k in LB.TRIMS]
    assert [v for v, _ in trims] == [9, -7, 11, -8, 5]
    assert all(abs(v) > tol for v, tol in trims)


def test_override_holds():
    e = {"tap1": (11, 2), "tap2": (2, 2), "dlev": (12, 2), "trim_de": (9, 1),
         "trim_do": (-7, 1), "trim_ee": (11, 1), "trim_eo": (-8, 1), "trim_s": (5, 1)}
    h = LB.override_holds(e)
    assert h == {"tap1": 5, "tap2": -4, "dlev": 18, "trim_de": 3, "trim_do": -1,
                 "trim_ee": 5, "trim_eo": -2, "trim_s": -1}
    assert all(abs(h[k] - e[k][0]) > e[k][1] for k in h)
    with pytest.raises(ValueError):
        LB.override_holds(e, away=2)                 # within tap1's tolerance
    with pytest.raises(KeyError):
        LB.override_holds({k: v for k, v in e.items() if k != "dlev"})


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
    from model.params import ParamsError
    p = tt()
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


def test_train_tt_converges(tmp_path):
    """One training on the measured tt set (with the bench's plant offsets): train_done within
    100 us, fail code none, codes near those the plant's cursors and offsets ask for."""
    import train as T
    from model.plant import Lane
    p = tt(offsets_mv=LB.PLANT_OFFSETS_MV)
    r = T.train(p, 8, tmp_path, max_us=150.0)
    assert r["train_done"] and not r["train_fail"]
    assert r["status"]["fail"] == "none" and not r["status"]["mon_bad"]
    assert 0 < r["train_time_us"] <= 100.0
    e = LB.expected_codes(Lane(p), 8)
    for k, (v, tol) in e.items():
        assert abs(r["codes"][k] - v) <= tol, (k, r["codes"][k], v)
    assert r["trace"] and all(len(t) == 4 for t in r["trace"])


def test_train_provisional_fails_pinned(tmp_path):
    """model/provisional.py's level DAC is linear to 24 codes only, below the bit's level:
    SS-LMS ends with dlev pinned at 63 (fail code 5), never train_done."""
    import train as T
    from model import provisional
    from model.plant import Lane
    p = provisional.params()
    assert LB.expected_codes(Lane(p), 8)["dlev"] == (63, 0)
    r = T.train(p, 8, tmp_path, max_us=60.0)
    assert r["train_fail"] and not r["train_done"]
    assert r["status"]["fail"] == "lms_pinned" and r["status"]["pinned"] == ["dlev"]
    assert r["codes"]["dlev"] == 63


@pytest.mark.parametrize("bits", [(30, 31, 0), (6, 17, -1)])
def test_train_follows_monitor_bit_places(tmp_path, bits):
    """The logic pairs each error sign with the bit its monitor carries: on a plant whose
    monitors carry other bits at another lag (the logic built with the same places), training
    still ends on the codes the plant's cursors ask for."""
    import train as T
    from model.plant import Lane
    p = tt(mon_bit_e=bits[0], mon_bit_o=bits[1], mon_lag_words=bits[2])
    r = T.train(p, 8, tmp_path, max_us=150.0)
    assert r["train_done"] and not r["train_fail"]
    e = LB.expected_codes(Lane(p), 8)
    for k in ("tap1", "tap2", "dlev"):
        v, tol = e[k]
        assert abs(r["codes"][k] - v) <= tol, (bits, k, r["codes"][k], v)


def test_hdl_params_follow_the_parameter_set():
    import sim
    q = MP.validate(tt(mon_bit_e=30, mon_bit_o=31, mon_lag_words=-1))
    assert sim.hdl_params(q) == {"MON_LAG": -1, "MON_BIT_E": 30, "MON_BIT_O": 31}


def test_reset_test_sees_unknowns(tmp_path):
    """The reset test finds no unknown output after reset, and finds them when the logic is
    never reset (its flip-flops stay x in Icarus)."""
    import sim
    runner = sim.build(tmp_path, MP.validate(tt()))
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
    7-bit trim (-64..+63): E_e +60 mV and S -65 mV at 1.307 mV a code (the tt set), about +46
    and -50 codes, within the training time."""
    import train as T
    from model.plant import Lane
    p = tt(offsets_mv=[0.0, 0.0, 60.0, 0.0, -65.0])
    r = T.train(p, 8, tmp_path, max_us=150.0)
    assert r["train_done"] and not r["train_fail"]
    assert 0 < r["train_time_us"] <= 100.0
    e = LB.expected_codes(Lane(p), 8)
    assert e["trim_ee"][0] in (45, 46) and e["trim_s"][0] == -50
    for k in ("trim_ee", "trim_s", "trim_de"):
        v, tol = e[k]
        assert abs(r["codes"][k] - v) <= tol, (k, r["codes"][k], v)


# ---- the rig's judges (rtl/bench/rig.py), without a simulator ----

def test_decode_status_known_answer():
    # train_fail, phase fail (15), failed in lms (3), dlev pinned, a write refused;
    # FAIL: code 5, mon_bad E_e and S
    s = 0x8000 | (1 << 14) | (3 << 8) | (15 << 4) | 2
    f = (0b10100 << 4) | 5
    d = RG.decode_status(s, f)
    assert d["train_fail"] and not d["train_done"] and d["phase"] == "fail"
    assert d["fail_phase"] == "lms" and d["pinned"] == ["dlev"] and d["write_refused"]
    assert d["fail"] == "lms_pinned" and d["fail_code"] == 5
    assert d["mon_bad"] == ["E_e", "S"] and d["fail_reserved"] == 0
    assert RG.decode_status(9 << 4, 0)["phase"] == "mon_check"
    assert RG.decode_status(1, 0)["fail"] == "none"


def test_decode_status_garbled():
    # a phase or a fail code the map does not know reads "?"; FAIL's reserved bits show;
    # a value wider than a register is an error
    d = RG.decode_status(10 << 4 | 12 << 8, 9 | 1 << 12)
    assert d["phase"] == "?" and d["fail_phase"] == "?" and d["fail"] == "?"
    assert d["fail_reserved"] == 8
    with pytest.raises(ValueError):
        RG.decode_status(0x10000, 0)
    with pytest.raises(ValueError):
        RG.decode_status(0, -1)


def _st(**kw):
    d = dict(train_fail=True, train_done=False, phase="fail", fail="trim_timeout",
             fail_phase="trim")
    d.update(kw)
    return d


def test_judge_fail():
    assert RG.judge_fail(_st(), [], 1, "trim") == (True, [])
    assert RG.judge_fail(_st(), [], "trim_timeout", 1) == (True, [])
    assert not RG.judge_fail(_st(), [12.5], 1, "trim")[0]             # done rose once
    assert not RG.judge_fail(_st(train_done=True), [], 1, "trim")[0]
    assert not RG.judge_fail(_st(train_fail=False), [], 1, "trim")[0]
    assert not RG.judge_fail(_st(fail="ctle_timeout"), [], 1, "trim")[0]
    assert not RG.judge_fail(_st(fail_phase="ctle"), [], 1, "trim")[0]
    assert not RG.judge_fail(_st(phase="rot_back"), [], 1, "trim")[0]
    assert not RG.judge_fail({}, [], 1, "trim")[0]                    # nothing read
    with pytest.raises(ValueError):
        RG.judge_fail(_st(), [], "no_such_code", "trim")
    with pytest.raises((ValueError, KeyError)):
        RG.judge_fail(_st(), [], 1, "no_such_phase")


def test_timeout_check():
    log = [(0.0, 0, {}), (0.0224, 1, {}), (1.648, 2, {}), (8.208, 15, {})]
    t = 1.648 + 1025 * 0.0064
    r = RG.timeout_check(log, t, "ctle", 1024)
    assert r["ok"] and r["dt_words"] == 1025.0 and r["t_enter_us"] == 1.648
    assert not RG.timeout_check(log, t, "ctle", 1030)["ok"]          # fired early
    assert not RG.timeout_check(log, t, "ctle", 256)["ok"]           # fired late
    assert not RG.timeout_check(log, t, "lms", 1024)["ok"]           # phase never entered
    assert not RG.timeout_check(log, None, "ctle", 1024)["ok"]       # never fired
    assert not RG.timeout_check(log, 1.0, "ctle", 1024)["ok"]        # before the phase
    assert not RG.timeout_check([], t, "ctle", 1024)["ok"]
    # the last entry before the firing counts (a phase entered twice)
    log2 = log + [(20.0, 2, {})]
    assert RG.timeout_check(log2, 20.0 + 1024 * 0.0064, 2, 1024)["ok"]


def test_handback():
    log = [(10.0, 1, 0), (10.1, 1, 1), (13.3, 1, 0), (13.35, 0, 0)]
    assert RG.handback(log, 13.28, 1, 1) == (True, [(1, 1), (1, 0), (0, 0)])
    # cal and spare_pos dropped together, or the spare home first, or never home
    assert not RG.handback([(10.1, 1, 1), (13.3, 0, 0)], 13.28, 1, 1)[0]
    assert not RG.handback([(10.1, 1, 1), (13.3, 0, 1), (13.35, 0, 0)], 13.28, 1, 1)[0]
    assert not RG.handback([(10.1, 1, 1), (13.3, 1, 0)], 13.28, 1, 1)[0]
    assert not RG.handback(log, 13.28, 1, 16)[0]                     # another cal bit
    assert RG.handback(log, None, 1, 1) == (False, [])


def test_moved_positions():
    b = {"MON_LAG": 0, "MON_BIT_E": 30, "MON_BIT_O": 31}
    pl = {"mon_lag_words": 0, "mon_bit_e": 30, "mon_bit_o": 31}
    assert RG.moved_positions(b, pl) == []
    assert RG.moved_positions(b, dict(pl, mon_bit_e=28)) == ["D_e", "E_e", "S"]
    assert RG.moved_positions(b, dict(pl, mon_bit_o=29)) == ["D_o", "E_o"]
    assert RG.moved_positions(b, dict(pl, mon_lag_words=1)) == list(RG.POSITIONS)
    with pytest.raises(KeyError):
        RG.moved_positions(b, {"mon_bit_e": 30})


def test_force():
    f = RG.Force(1, "alt", ["trim"])
    seq = [f.apply(0b11111, 1, 0, c) for c in range(4)]
    assert seq == [0b11101, 0b11111, 0b11101, 0b11111] and f.n == 4
    assert f.apply(0b11101, 2, 0, 1) == 0b11101                 # another phase: untouched
    g = RG.Force(4, "one", [7], spare_pos=1)
    assert g.apply(0, 7, 1, 0) == 0b10000 and g.apply(0, 7, 2, 0) == 0
    n1 = RG.Force(3, "noise", ["lms"], seed=5)
    n2 = RG.Force(3, "noise", ["lms"], seed=5)
    a = [n1.apply(0, 3, 0, c) for c in range(200)]
    assert a == [n2.apply(0, 3, 0, c) for c in range(200)]      # seeded
    assert set(a) == {0, 8} and 60 < a.count(8) < 140
    assert RG.Force.from_cfg(dict(bit=0, kind="zero", phases=["rot_take"])).apply(1, 7, 1, 0) == 0
    for bad in (dict(bit=5, kind="alt", phases=[1]), dict(bit=0, kind="flip", phases=[1]),
                dict(bit=0, kind="alt", phases=[])):
        with pytest.raises(ValueError):
            RG.Force.from_cfg(bad)
    with pytest.raises(KeyError):
        RG.Force(0, "alt", ["no_such_phase"])


def test_hold_check():
    r = RG.Rig.__new__(RG.Rig)
    r.hold_pins({"tap1": 5, "dlev": 18})
    r._dz = [0, 0, 0]
    r._check_holds({"tap1": 5, "dlev": 18}, 1.0)
    assert r.hold_dev == {"tap1": [0, None], "dlev": [0, None]}
    r._check_holds({"tap1": 6, "dlev": 0}, 2.0)                 # dlev 0 without dlev_zero
    assert r.hold_dev["tap1"] == [1, (2.0, 6)] and r.hold_dev["dlev"] == [1, (2.0, 0)]
    r._dz = [0, 1, 0]                                           # dlev_zero within the word
    r._check_holds({"tap1": 5, "dlev": 0}, 3.0)
    assert r.hold_dev["dlev"][0] == 1
    r._check_holds({"tap1": 5, "dlev": 7}, 4.0)                 # never another value
    assert r.hold_dev["dlev"][0] == 2


def test_register_write_lists():
    # every refused write is outside its field or at an address that takes none; every
    # accepted one inside, and each override field's both edges are there
    rw = {RG.A_CTLE: (0, 15), RG.A_OVR_EN: (0, 255),
          **{RG.A_OVR[k]: v for k, v in RG.OVR_RANGE.items()}}
    for label, a, v in RG.refused_writes():
        assert 0 <= v <= 0xFFFF, label
        x = RG.signed16(v) if a in rw and rw[a][0] < 0 else v
        if a == RG.A_CTRL:
            assert any(v >> b & 1 for b in RG.CTRL_RESERVED), label
        elif a in rw:
            assert not rw[a][0] <= x <= rw[a][1], label
        else:
            assert a not in RG.A_RW, label
    acc = RG.accepted_writes()
    for label, a, v in acc:
        x = RG.signed16(v) if rw[a][0] < 0 else v
        assert rw[a][0] <= x <= rw[a][1], label
    for k, (lo, hi) in RG.OVR_RANGE.items():
        got = {RG.signed16(v) if lo < 0 else v for _, a, v in acc if a == RG.A_OVR[k]}
        assert got == {lo, hi}, k
    assert {a for _, a, _ in RG.refused_writes()} >= set(RG.A_RW)    # every rw register
