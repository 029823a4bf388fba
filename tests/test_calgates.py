"""Tests of the cal gates bench's measurements (benches/blocks/calgates.py) and of the hand-over
bench's port lists (benches/blocks/handover.py, lane_blocks): known answers tight enough to catch
a factor of 2 or a swapped direction, worst-of in both orders, garbled input that must fail."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import calgates  # noqa: E402
import handover  # noqa: E402

TAU = 200e-12


def exp_wave(start, final, t0=1e-9, tau=TAU):
    t = np.arange(0, 6e-9, 1e-12)
    v = np.where(t < t0, start, final + (start - final) * np.exp(-(t - t0) / tau))
    return t, v


def test_settle_time_known_answer_both_directions():
    # from 1.2 V away to 10 mV: tau ln(120)
    want = TAU * np.log(1.2 / 0.010)
    for start, final in ((2.5, 1.3), (1.3, 2.5)):
        t, v = exp_wave(start, final)
        s = calgates.settle_time(t, v, 1e-9, 6e-9, final)
        assert s == pytest.approx(want, abs=2e-12)
        # halfway at tau ln 2
        h = calgates.half_time(t, v, 1e-9, 6e-9, start, final)
        assert h == pytest.approx(TAU * np.log(2), abs=2e-12)
    # a tau twice as long settles twice as late
    t, v = exp_wave(2.5, 1.3, tau=2 * TAU)
    assert calgates.settle_time(t, v, 1e-9, 6e-9, 1.3) == pytest.approx(2 * want, abs=3e-12)


def test_settle_time_takes_the_last_excursion():
    # settled, then kicked 50 mV off at 3 ns for 100 ps: the kick's end counts
    t, v = exp_wave(2.5, 1.3)
    v = v + np.where((t > 3e-9) & (t < 3.1e-9), 0.05, 0.0)
    s = calgates.settle_time(t, v, 1e-9, 6e-9, 1.3)
    assert s == pytest.approx(2.1e-9, abs=2e-12)


def test_settle_time_failures():
    t, v = exp_wave(2.5, 1.3, tau=2e-9)
    with pytest.raises(calgates.CalGateError):          # not settled by the window's end
        calgates.settle_time(t, v, 1e-9, 3e-9, 1.3)
    t, v = exp_wave(1.3, 1.3)
    with pytest.raises(calgates.CalGateError):          # never moved
        calgates.settle_time(t, v, 1e-9, 6e-9, 1.3)
    t, v = exp_wave(2.5, 1.3)
    with pytest.raises(calgates.CalGateError):          # empty window
        calgates.settle_time(t, v, 7e-9, 8e-9, 1.3)
    with pytest.raises(calgates.CalGateError):          # unequal series
        calgates.settle_time(t, v[:-1], 1e-9, 6e-9, 1.3)
    bad = v.copy()
    bad[2000] = np.nan
    with pytest.raises(calgates.CalGateError):
        calgates.settle_time(t, bad, 1e-9, 6e-9, 1.3)
    with pytest.raises(calgates.CalGateError):
        calgates.half_time(t, v, 1e-9, 6e-9, 1.3, 1.3)


NET = """* test
.subckt cellx a b vcc vdd vss
XM1 a g1 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 b g2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3 a g2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
"""


def test_lv_stress_worst_in_both_orders():
    devs = calgates.lv_devices(NET, "cellx")
    assert [d for d, _ in devs] == ["XM1", "XM2"]          # the hv device is not an lv MOS
    t = np.linspace(0, 1e-9, 11)
    pulse = (t == t[5]).astype(float)
    for hi, lo, worst_dev in ((1.4, 1.1, "XM1"), (1.1, 1.4, "XM2")):
        # XM1 (gate and body at vcc): drain hi below vcc for one sample; XM2 (gate at 0): drain
        # lo above vss for one sample
        waves = {"vcc": np.full_like(t, 2.5), "g1": np.full_like(t, 2.5), "a": 2.5 - hi * pulse,
                 "g2": np.zeros_like(t), "b": lo * pulse, "vss": np.zeros_like(t)}
        d, dev, pair = calgates.lv_stress(devs, lambda n: waves[n])
        assert dev == worst_dev and d == pytest.approx(max(hi, lo), abs=1e-9)
        assert pair in ("dg", "ds")
    with pytest.raises(KeyError):                         # a node without a wave fails
        calgates.lv_stress(devs, lambda n: {"a": t}[n])
    with pytest.raises(calgates.CalGateError):
        calgates.lv_devices(NET, "nocell")
    with pytest.raises(calgates.CalGateError):
        calgates.lv_devices(NET.replace("sg13_lv", "sg13_hv"), "cellx")


def test_subckt_body_and_instance(tmp_path):
    f = tmp_path / "x.sp"
    f.write_text("* c\n.subckt top p1 p2 vss\nxa p1 n1\n+ vss blk\n* between\nxb n1 p2 vss blk\n.ends top\n")
    ports, body = handover.subckt_body(f, "top")
    assert ports == ["p1", "p2", "vss"]
    assert handover.instance(body, "xa") == ["xa", "p1", "n1", "vss", "blk"]
    with pytest.raises(ValueError):
        handover.instance(body, "xc")
    with pytest.raises(ValueError):
        handover.subckt_body(f, "other")
    f.write_text("+ orphan\n")
    with pytest.raises(ValueError):
        handover.subckt_body(f, "top")


def test_lane_blocks_follow_the_lane():
    lines = {ln.split()[0]: ln.split() for ln in handover.lane_blocks()}
    # every instance named, each with its lane port count (demux8's monitor clocks, mon's
    # stream-edge capture: the ports that once rotted)
    assert set(lines) == set(handover.LANE_INST) | {v for d in handover.HALF_INST.values() for v in d.values()}
    assert lines["xdmx"][-1] == "demux8" and "mci_p" in lines["xdmx"] and "ib39" in lines["xdmx"]
    assert lines["xmon0"][1:3] == ["qde_p", "qde_n"] and lines["xmon0"][-1] == "mon"
    # the halves' parts: half e's D latch on its own lat_in1 output, half o's tap_sel on D_e
    assert lines["xswd"][1:5] == ["se_p", "se_n", "cme", "cal0"]
    assert lines["xtso"][1:6] == ["qde_p", "qde_n", "qs_p", "qs_n", "sel_de"]
    assert lines["xtso"][6:8] == ["t1o_p", "t1o_n"]
    # codes tied, no lane port left floating
    assert "spare_pos0" not in lines["xdec"] and lines["xdec"][1] == "p0"
    assert all("tap1_" not in n and "trim_" not in n and n != "vss" for ln in lines.values() for n in ln)


def test_analyse_fails_on_a_missing_gate(tmp_path):
    # a cal pulse and vdd, but no gate waves: the bench must fail, not print
    t = np.arange(0, 9e-9, 1e-11)
    cal = np.where((t > 1.02e-9) & (t < 5.02e-9), 1.2, 0.0)
    f = tmp_path / "calgates.dat"
    rows = "\n".join(f"{a:.6e} {b:.6e} {1.2:.6e}" for a, b in zip(t, cal))
    f.write_text("time v(cal) v(vdd)\n" + rows + "\n")
    with pytest.raises(calgates.CalGateError):
        calgates.analyse(f, "lat_in1", NET)
    # two cal pulses are not the deck's single one
    cal2 = cal + np.where((t > 6e-9) & (t < 7e-9), 1.2, 0.0)
    f.write_text("time v(cal) v(vdd)\n" + "\n".join(f"{a:.6e} {b:.6e} 1.2" for a, b in zip(t, cal2)) + "\n")
    with pytest.raises(calgates.CalGateError):
        calgates.analyse(f, "lat_in1", NET)
