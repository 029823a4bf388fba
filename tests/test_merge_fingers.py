"""Tests of layout/merge_fingers.py: parallel MOS fingers of the extraction merged into one device
with m, junction totals kept; everything else copied; a garbled line fails."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers as mf  # noqa: E402

NET = """* x, extracted by Magic
.subckt x a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=2p pd=6u as=0.5p ps=3u w=2u l=1u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
XQ1 a b g vss npn13g2 nx=1
X3 a b vss rppd l=1.65u w=2u b=0
Cw0 a b 1.5e-15
Rfloat0 net_1 0 1e15
.ends x
"""


def lines(text):
    return [ln for ln in text.splitlines() if ln and not ln.startswith("*")]


def test_two_fingers_either_way_round_become_one_with_their_totals():
    text, n_in, n_out = mf.merge(NET)
    assert (n_in, n_out) == (3, 2)
    out = lines(text)
    merged = [ln for ln in out if ln.startswith("X0 ")]
    assert len(merged) == 1
    tok = merged[0].split()
    assert tok[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    p = dict(t.split("=") for t in tok if "=" in t)
    assert p["m"] == "2" and p["w"] == "2u" and p["l"] == "1u" and p["pre_layout"] == "0"
    # X1 has a and b the other way round: its as (0.5p) is on a, its ad (2p) on b
    assert float(p["ad"]) == pytest.approx((1e-12 + 0.5e-12) / 2)
    assert float(p["as"]) == pytest.approx((3e-12 + 2e-12) / 2)
    assert float(p["pd"]) == pytest.approx((4e-6 + 3e-6) / 2)
    assert float(p["ps"]) == pytest.approx((8e-6 + 6e-6) / 2)
    assert not [ln for ln in out if ln.startswith("X1 ")]


def test_another_width_is_another_device_and_the_rest_is_copied():
    out = lines(mf.merge(NET)[0])
    x2 = [ln for ln in out if ln.startswith("X2 ")]
    assert len(x2) == 1 and "m=1" in x2[0] and "w=4u" in x2[0]
    for ln in ("XQ1 a b g vss npn13g2 nx=1", "X3 a b vss rppd l=1.65u w=2u b=0", "Cw0 a b 1.5e-15",
               "Rfloat0 net_1 0 1e15", ".subckt x a b g vss", ".ends x"):
        assert ln in out
    assert out.index("XQ1 a b g vss npn13g2 nx=1") > out.index([ln for ln in out if ln.startswith("X0 ")][0])


def test_a_finger_with_m_counts_m_times():
    net = NET.replace("w=4u l=1u pre_layout=0", "w=2u l=1u pre_layout=0 m=3")
    text, n_in, n_out = mf.merge(net)
    p = dict(t.split("=") for t in [ln for ln in lines(text) if ln.startswith("X0 ")][0].split() if "=" in t)
    assert p["m"] == "5" and n_out == 1
    assert float(p["ad"]) == pytest.approx((1e-12 + 0.5e-12 + 3 * 1e-12) / 5)


def test_garbled_input_fails():
    with pytest.raises(mf.MergeError):
        mf.merge(NET.replace(" w=2u l=1u pre_layout=0\nX1", " l=1u pre_layout=0\nX1"))  # no w
    with pytest.raises(mf.MergeError):
        mf.merge(NET.replace("X2 a g b vss", "X2 a g vss"))                          # three nets
    with pytest.raises(mf.MergeError):
        mf.merge(NET.replace("ad=1p pd=4u as=3p", "ad=1q pd=4u as=3p"))              # bad number
    with pytest.raises(mf.MergeError):
        mf.merge("X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=1u\n")  # no subckt
    with pytest.raises(SystemExit):
        mf.main(["merge_fingers.py", "/nonexistent/in.spice", "/tmp/out.spice"])
