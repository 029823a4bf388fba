"""Tests of the offset bench's loop beside one uninterrupted transient (benches/offset/offset_ctl.py):
the sources' schedules, the read's interpolation, and the loop itself on a fake latch with a
known offset (no ngspice)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "offset"))
import offset_ctl as ctl  # noqa: E402
import offset_measure as measure  # noqa: E402

B = ctl.B


def test_sources_ramp_from_the_value_before_and_refuse_the_past():
    s = ctl.Sources({"vine": 0.0, "vb_cal": 0.0}, ramp=4e-12)
    assert s.set("vine", 1.0, 1e-9)
    # before the change the old value, a linear ramp of 4 ps, then the new value
    assert s.value("vine", 0.5e-9) == 0.0 and s.value("vine", 1e-9) == 0.0
    assert s.value("vine", 1e-9 + 1e-12) == pytest.approx(0.25)
    assert s.value("vine", 1e-9 + 3e-12) == pytest.approx(0.75)
    assert s.value("vine", 1e-9 + 4e-12) == pytest.approx(1.0) and s.value("vine", 2e-9) == 1.0
    assert s.value("vb_cal", 2e-9) == 0.0                          # another source untouched
    # a change to where it goes already schedules nothing; one before the last change raises
    assert not s.set("vine", 1.0, 1.5e-9)
    with pytest.raises(ValueError):
        s.set("vine", 2.0, 0.9e-9)
    # a change inside a ramp starts from the ramp's value there; one at the same start replaces
    assert s.set("vine", -1.0, 3e-9) and s.set("vine", 3.0, 3e-9)
    assert s.value("vine", 3e-9 + 2e-12) == pytest.approx(2.0)     # from 1 towards 3, not -1
    assert s.set("vine", 0.0, 4e-9 + 1e-12)
    assert s.set("vine", 2.0, 4e-9 + 2e-12)                        # 1 ps into the ramp to 0 (at 2.5)
    assert s.value("vine", 4e-9 + 2e-12) == pytest.approx(2.25)
    assert s.value("vine", 4e-9 + 6e-12) == pytest.approx(2.0)


def test_interpolate_between_the_accepted_points():
    got = ctl.interpolate(1e-9, {"dde": -0.2, "dse": 0.0}, 1.004e-9, {"dde": 0.2, "dse": 0.01}, 1.001e-9)
    assert got["dde"] == pytest.approx(-0.1) and got["dse"] == pytest.approx(0.0025)
    # the first point after the read (+0.2) would read 1 where the waveform there reads 0
    assert got["dde"] < 0
    assert ctl.interpolate(1e-9, {"a": 0.0}, 2e-9, {"a": 1.0}, 2e-9) == {"a": 1.0}
    for t in (1e-9, 0.5e-9, 2.1e-9):
        with pytest.raises(ValueError):
            ctl.interpolate(1e-9, {"a": 0.0}, 2e-9, {"a": 1.0}, t)


OFFSET = {"de": 7.4e-3, "ee": -3.2e-3, "s": 0.5e-3}   # a fake latch: decides 1 when in + off - code lsb > 0
LSB = 1.0e-3


def _code(src, p, t):
    u = sum(int(round(src.value(f"vb_tr{p}{k}", t))) << k for k in range(B.TRIM_BITS))
    return u - (1 << B.TRIM_BITS) if u >= 1 << (B.TRIM_BITS - 1) else u


def _drive(loop, src):
    """Run offset_ctl.program on the fake latch: each read the waveform at its time (the sources'
    values there); returns the reads' times and the changes' (read time, start)."""
    starts = []
    real_set = src.set

    def spy(name, v, t0):
        starts.append((loop.now, t0, name))
        return real_set(name, v, t0)
    src.set = spy
    gen = ctl.program(loop)
    t = next(gen)
    reads = []
    while True:
        reads.append(t)
        loop.now = t
        cal = src.value("vb_cal", t) > 0.5
        vin = 0.0 if cal else B.G_NOM * src.value("vine", t)
        w = {"dse": B.G_NOM * src.value("vine", t), "dcme": 0.0, "dck": 0.0}
        for p in B.POS:
            w[f"d{p}"] = 0.2 if vin + OFFSET[p] - _code(src, p, t) * LSB > 0 else -0.2
            w[f"dt{p}"] = 0.0
        try:
            t = gen.send(w)
        except StopIteration:
            return reads, starts


def test_program_on_a_fake_latch_finds_the_codes_and_keeps_causality(monkeypatch):
    monkeypatch.setattr(B, "POS", ["de", "ee", "s"])
    names = ["vcken", "vb_cal", "vine"] + [f"vb_tr{p}{k}" for p in B.POS for k in range(B.TRIM_BITS)] + \
        [f"vb_t{n}_{k}" for n in (1, 2) for k in range(6)]
    src = ctl.Sources({n: 0.0 for n in names}, ramp=B.TMAX)
    loop = ctl.Loop(src, 2 * B.TMAX)
    reads, starts = _drive(loop, src)
    rec = B.parse_log("\n".join(loop.log))
    # the search: the largest code whose decision is 1 (offset / lsb rounded down)
    assert rec[("FND", 0)][1] == {"de": 7, "ee": -4, "s": 0}
    code, _ = measure.sar_search(B.replay(sorted(rec[("TRL", 0)]), "de", "search"), bits=B.SAR_BITS, lo=B.TRIM_LO)
    assert code == 7
    # the first trial's first read TRIAL_N - 1 periods after TRD0, each read on the 200 ps grid
    assert reads[0] == B.T_EN and reads[1] == pytest.approx(B.TRD0 + (B.TRIAL_N - 1) * B.T_CK)
    on_grid = lambda r: abs((r - B.T_R0 - B.DREAD) / B.T_CK - round((r - B.T_R0 - B.DREAD) / B.T_CK)) < 1e-6
    times = [r[1] for r in rec[("TRL", 0)] + rec[("SSG", 1)]] + [r[2] for k, v in rec.items() if k[0] == "RMP" for r in v]
    assert len(times) > 30 and all(on_grid(x) for x in times)
    assert reads == sorted(reads)
    # causality: every change starts 2 TMAX after the read it answers (the clock's enable at T_EN)
    for now, t0, name in starts:
        if name == "vcken":
            assert t0 == B.T_EN
        else:
            assert t0 == pytest.approx(now + 2 * B.TMAX)
    # the ramp at the codes found flips each position where in = code lsb - offset (within a step)
    rows = sorted(rec[("RMP", 0, "found")])
    u = [B.G_NOM * r[3] for r in rows]
    for p, c in (("de", 7), ("ee", -4), ("s", 0)):
        thr, up, down = measure.ramp_threshold(u, [r[4][p] for r in rows], [r[1] for r in rows])
        assert thr == pytest.approx(c * LSB - OFFSET[p], abs=B.RAMP_STEP)
    assert rec[("RME", 0, "found")][1] == 1 and rec[("RME", 0, "shift")][1] == 1
    # the sign-sign at the other pair: the same codes (the fake latch has no common-mode shift)
    assert {p: v[0] for p, v in rec[("SSE", 1)][1].items()} == {"de": 7, "ee": -4, "s": 0}


def test_program_without_the_fixed_cm_ramp(monkeypatch):
    """At the slow corner (FIXED_CM off) each other pair has one ramp, at the sign-sign's codes."""
    monkeypatch.setattr(B, "POS", ["de", "ee", "s"])
    monkeypatch.setattr(B, "FIXED_CM", False)
    names = ["vcken", "vb_cal", "vine"] + [f"vb_tr{p}{k}" for p in B.POS for k in range(B.TRIM_BITS)] + \
        [f"vb_t{n}_{k}" for n in (1, 2) for k in range(6)]
    src = ctl.Sources({n: 0.0 for n in names}, ramp=B.TMAX)
    loop = ctl.Loop(src, 2 * B.TMAX)
    _drive(loop, src)
    rec = B.parse_log("\n".join(loop.log))
    assert ("RMP", 1, "found") in rec and ("RMP", 1, "fixed") not in rec
    text = "\n".join(loop.log)
    assert text.index("SSE 1") < text.index("RMP 1 found")
