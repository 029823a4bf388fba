"""benches/blocks/latch_memory.py: pattern, decision read and threshold count (no ngspice)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))
import latch_memory as lm  # noqa: E402

STEP = 0.25e-3
LEVELS = np.round(np.arange(-20, 21) * STEP, 9)


def fake_decisions(levels, thr1, thr0, force):
    """Every period's decision of an ideal latch whose threshold is thr1 after a 1, thr0 after a 0."""
    vals = lm.pattern(levels, force)
    dec, prev = [], 0
    for v in vals:
        thr = thr1 if prev == 1 else thr0
        prev = int(v > thr)
        dec.append(prev)
    return np.array(dec), vals


def test_pattern_order_and_force():
    v = lm.pattern([-1e-3, 0.0, 1e-3], 15e-3)
    assert v.size == lm.WARM + 12
    scan = v[lm.WARM:].reshape(3, 4)
    assert np.allclose(scan[:, 0], 15e-3) and np.allclose(scan[:, 2], -15e-3)
    assert np.allclose(scan[:, 1], [-1e-3, 0, 1e-3]) and np.allclose(scan[:, 3], scan[:, 1])


@pytest.mark.parametrize("thr1,thr0", [(1.6e-3, -1.8e-3), (-1.8e-3, 1.6e-3), (0.6e-3, 0.6e-3)])
def test_memory_known_answer_both_signs(thr1, thr0):
    dec, _ = fake_decisions(LEVELS, thr1, thr0, 15e-3)
    a1, a0 = lm.split(dec, LEVELS.size)
    u, d = lm.thresholds(LEVELS, a1, a0)
    assert abs(u - thr1) <= STEP / 2 + 1e-12
    assert abs(d - thr0) <= STEP / 2 + 1e-12
    assert np.sign(round((u - d) / STEP)) == np.sign(round((thr1 - thr0) / STEP))


def test_decisions_read_at_end_of_hold():
    n = 6
    t = np.linspace(0, n * lm.PERIOD, 6001)
    # q_p - q_n: +0.2 V in periods 1 and 4 only (from 20 ps into the period to its end)
    k = np.floor(t / lm.PERIOD).astype(int)
    frac = t / lm.PERIOD - k
    vq = np.where(np.isin(k, [1, 4]) & (frac > 0.1), 0.2, -0.2)
    assert list(lm.decisions(t, vq, n)) == [0, 1, 0, 0, 1, 0]


def test_garbled_inputs_raise():
    with pytest.raises(lm.MemoryError_):
        lm.decisions([0.0, 1e-10], [0.1, 0.1], 3)                # ends before the last read
    with pytest.raises(lm.MemoryError_):
        lm.decisions([0.0], [0.1], 1)
    with pytest.raises(lm.MemoryError_):
        lm.thresholds(LEVELS, np.ones(LEVELS.size, int), np.zeros(LEVELS.size, int))
    with pytest.raises(lm.MemoryError_):
        lm.thresholds(LEVELS, np.zeros(3, int), np.zeros(3, int))
    with pytest.raises(lm.MemoryError_):
        lm.split(np.zeros(10, int), LEVELS.size)
    with pytest.raises(lm.MemoryError_):
        lm.pattern([1e-3, 0.0], 15e-3)                           # not rising
    with pytest.raises(lm.MemoryError_):
        lm.read_table("/nonexistent/vq.txt")
    with pytest.raises(lm.MemoryError_):
        lm.deck(("dummy",), [0.0, 1.0])


def test_deck_carries_the_position_loads():
    vals = lm.pattern(LEVELS, 15e-3)
    d_e = lm.deck(lm.POSITIONS["d_e"], vals)
    e_e = lm.deck(lm.POSITIONS["e_e"], vals, lev=14)
    assert "X2 q1p q1n ckn ckp" in d_e and "XTS q1p q1n" in d_e and "XM q1p q1n ckn ckp" in d_e
    assert "X2 " not in e_e and "XTS" not in e_e and "XM q1p q1n ckn ckp" in e_e
    # lev 14 = 001110 on lev0..lev5
    assert [f"Vl{k} l{k}x 0 {{{b}*vdd}}" in e_e for k, b in enumerate([0, 1, 1, 1, 0, 0])] == [True] * 6


def test_deck_first_stage_choice():
    vals = lm.pattern(LEVELS, 15e-3)
    se = lm.deck(("mon",), vals, first="slicer_e")
    assert ".include $ROOT/spice/slicers.sp" in se and " slicer_e" in se
    assert "X1 " not in se and "trim_dac" not in se
    cl = lm.deck(("mon",), vals)
    assert "X1 lp ln ckp ckn q1p q1n" in cl and "slicer_e" not in cl
    with pytest.raises(lm.MemoryError_):
        lm.deck(("mon",), vals, first="slicer_d")


def test_slicer_e_carries_its_dummy_l2():
    """spice/slicers.sp: E's first latch drives a dummy L2 on the opposite phase, parked with pd."""
    text = (Path(__file__).resolve().parents[1] / "spice" / "slicers.sp").read_text()
    body = text.split(".subckt slicer_e", 1)[1].split(".ends slicer_e", 1)[0]
    lines = [ln.split() for ln in body.splitlines() if ln.startswith("x")]
    d = {ln[0]: ln for ln in lines}
    assert d["xl2d"][1:5] == ["q_p", "q_n", "ckl_n", "ckl_p"] and d["xl2d"][-1] == "cml_latch"
    assert d["xl2d"][9] == "pd" and d["xl2d"][10] == "ibd"
    assert d["xrbd"][1:4] == ["vcc", "ibd", "vss"] and d["xrbd"][4] == "rppd"


def test_forcing_bits_must_decide_as_forced():
    dec, _ = fake_decisions(LEVELS, 0.5e-3, 0.5e-3, 15e-3)
    scan = dec[lm.WARM:].reshape(-1, 4).copy()
    scan[3, 2] = 1                                    # one -force period decided 1
    bad = np.concatenate([dec[:lm.WARM], scan.ravel()])
    with pytest.raises(lm.MemoryError_):
        lm.split(bad, LEVELS.size)
    a1, a0 = lm.split(bad, LEVELS.size, forced=False)  # the coarse pass reads it anyway
    assert a1.size == a0.size == LEVELS.size
