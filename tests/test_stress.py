"""Tests of the lv MOS rating bench's measurement (benches/lane/stress.py) without ngspice: the
netlist's hierarchy into MOS with their terminal nodes, the worst terminal pair, and the
failures on a missing node voltage or a garbled line."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import stress  # noqa: E402

# A toy lane: a cell with an lv NMOS (d g s b = n1 in vss vss), an lv PMOS, an hv NMOS and an HBT,
# instantiated twice under a level with a continuation line.
CELL = """* toy cell
.subckt cell a y vcc vdd vss
XM1 n1 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM3 vcc a n1 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XQ1 vcc y n1 vss npn13G2 Nx=1
.ends
"""
LEVEL = """.subckt level a y1
+ y2 vcc vdd vss
x1 a y1 vcc vdd vss cell
x2 a y2 vcc vdd vss cell
.ends level
"""
DECK = """toy deck
.include cell.spice
.include level.spice
vvcc vcc 0 2.5
xlane in o1 o2 vcc vdd 0 level
xother in o1 vcc vdd 0 cell
"""


def _deck(tmp_path, cell=CELL, level=LEVEL, deck=DECK):
    (tmp_path / "cell.spice").write_text(cell)
    (tmp_path / "level.spice").write_text(level)
    (tmp_path / "deck.sp").write_text(deck)
    return tmp_path / "deck.sp"


def _devices(tmp_path, **kw):
    d = _deck(tmp_path, **kw)
    subs = stress.read_deck(d)
    tops = stress.top_instances(d.read_text())
    return subs, tops, stress.mos_devices(subs, tops)


# node voltages of the toy lane's op: x1's n1 high (1.30 V), x2's n1 at 0.40 V
VOLTS = {"in": 0.6, "o1": 1.2, "o2": 0.0, "vcc": 2.5, "vdd": 1.2,
         "xlane.x1.n1": 1.30, "xlane.x2.n1": 0.40}


def test_hierarchy_into_mos_with_terminal_nodes(tmp_path):
    _, tops, devs = _devices(tmp_path)
    assert [t[0] for t in tops] == ["xlane"]          # only the lane's instance is walked
    byname = {p: (m, n) for p, m, n in devs}
    assert set(byname) == {f"xlane.x{k}.xm{j}" for k in (1, 2) for j in (1, 2, 3)}
    assert byname["xlane.x1.xm1"] == ("sg13_lv_nmos",
                                      dict(d="xlane.x1.n1", g="in", s="0", b="0"))
    assert byname["xlane.x2.xm2"] == ("sg13_lv_pmos", dict(d="o2", g="in", s="vdd", b="vdd"))
    assert byname["xlane.x1.xm3"][0] == "sg13_hv_nmos"


def test_include_paths_keep_their_case(tmp_path):
    """Names are case-blind, file paths are not: a deck in a folder with capitals (as mktemp's
    names have) that includes files by absolute and relative paths with capitals reads them."""
    d = tmp_path / "Run.AbC"
    (d / "Sub").mkdir(parents=True)
    (d / "Sub" / "Cell.spice").write_text(CELL)
    (d / "Level.spice").write_text(LEVEL)
    deck = DECK.replace(".include cell.spice", f".include {d / 'Sub' / 'Cell.spice'}")
    deck = deck.replace(".include level.spice", ".include 'Level.spice'")
    (d / "deck.sp").write_text(deck)
    subs = stress.read_deck(d / "deck.sp")
    assert set(subs) == {"cell", "level"}
    (d / "Level.spice").rename(d / "level_gone.spice")
    with pytest.raises(stress.StressError, match="Level.spice does not exist"):
        stress.read_deck(d / "deck.sp")


def test_known_answer_worst_pair_and_device(tmp_path):
    subs, tops, devs = _devices(tmp_path)
    rows = stress.ranking(devs, VOLTS)
    # x1.xm1: Vdb = Vds = 1.30 V (gd 0.70); x2.xm2 (PMOS, d = o2 = 0, s = b = vdd): Vds 1.20
    assert rows[0][:3] == (pytest.approx(1.30), "ds", "xlane.x1.xm1")
    assert rows[1][:3] == (pytest.approx(1.20), "ds", "xlane.x2.xm2")
    lines = stress.report(devs, VOLTS, stress.cells_by_path(subs, tops))
    assert lines[0] == "lv_worst_v = 1.3000"
    assert "lv_devices = 4" in lines
    # the hv device is reported apart (vcc - 0.40 V on x2's hv NMOS, Vds 2.10 V), not in lv_worst_v
    assert "hv_worst_v = 2.5000" in lines               # x1.xm3 / x2.xm3: Vdb = vcc - 0 = 2.5 V


def test_device_worst_picks_the_larger_in_both_orders():
    nodes = dict(d="a", g="b", s="0", b="0")
    # gate pair larger than drain pair, then the other way
    assert stress.device_worst(nodes, {"a": 0.5, "b": 1.1}) == (pytest.approx(1.1), "gs")
    assert stress.device_worst(nodes, {"a": 1.1, "b": 0.5}) == (pytest.approx(1.1), "ds")
    # a gate-drain pair of opposite signs: |Vgd| = 1.4 beats |Vgs| 1.0 and |Vds| 0.4
    assert stress.device_worst(nodes, {"a": -0.4, "b": 1.0}) == (pytest.approx(1.4), "gd")


def test_ranking_orders_devices_in_both_orders():
    devs = [("p", "sg13_lv_nmos", dict(d="a", g="0", s="0", b="0")),
            ("q", "sg13_lv_nmos", dict(d="c", g="0", s="0", b="0"))]
    assert [r[2] for r in stress.ranking(devs, {"a": 1.0, "c": 1.2})] == ["q", "p"]
    assert [r[2] for r in stress.ranking(devs, {"a": 1.2, "c": 1.0})] == ["p", "q"]


def test_a_swapped_terminal_changes_the_answer(tmp_path):
    # the same NMOS with drain and gate swapped: its worst pair is gs (1.30 V), not ds; and x2's
    # copy (n1 at 0.40 V, in at 0.6 V) reads 0.60 V either way
    swapped = CELL.replace("XM1 n1 a vss vss", "XM1 a n1 vss vss")
    _, _, devs = _devices(tmp_path, cell=swapped)
    nodes = {p: n for p, m, n in devs}
    assert nodes["xlane.x1.xm1"] == dict(d="in", g="xlane.x1.n1", s="0", b="0")
    assert stress.device_worst(nodes["xlane.x1.xm1"], VOLTS) == (pytest.approx(1.30), "gs")


def test_missing_node_voltage_fails(tmp_path):
    _, _, devs = _devices(tmp_path)
    volts = dict(VOLTS)
    del volts["xlane.x2.n1"]
    with pytest.raises(stress.StressError, match="no voltage for node xlane.x2.n1"):
        stress.ranking(devs, volts)


def test_garbled_or_unknown_lines_fail(tmp_path):
    with pytest.raises(stress.StressError, match="no nets and cell"):
        _devices(tmp_path, cell=CELL.replace("XM2 y a vdd vdd sg13_lv_pmos", "XM2 w=2u"))
    with pytest.raises(stress.StressError, match="not found"):
        _devices(tmp_path, level=LEVEL.replace("vss cell\nx2", "vss cellx\nx2"))
    with pytest.raises(stress.StressError, match="ports"):
        _devices(tmp_path, level=LEVEL.replace("x1 a y1 vcc vdd vss cell", "x1 a y1 vcc vss cell"))
    with pytest.raises(stress.StressError, match="no .ends"):
        _devices(tmp_path, cell=CELL.replace(".ends", ""))
    with pytest.raises(stress.StressError, match="continuation"):
        stress.parse_subckts("+ a b c\n")
    with pytest.raises(stress.StressError, match="does not exist"):
        _devices(tmp_path, deck=DECK.replace("cell.spice", "nocell.spice"))
    with pytest.raises(stress.StressError, match="no top-level instance"):
        d = _deck(tmp_path)
        stress.top_instances(d.read_text().replace("xlane ", "xlanex "))


def test_node_volts_and_empty_raw():
    assert stress.node_volts({"V(XLANE.A)": 1.0, "i(vvcc)": 2.0}) == {"xlane.a": 1.0}
    with pytest.raises(stress.StressError):
        stress.node_volts({"i(vvcc)": 1.0})
    with pytest.raises(stress.StressError, match="no number"):
        stress.device_worst(dict(d="a", g="0", s="0", b="0"), {"a": float("nan")})


def test_tran_ranking_peak_and_longest_stretch_above_the_limit():
    import numpy as np
    t = np.arange(0, 11) * 1e-12                       # 0 .. 10 ps
    a = np.array([0, 0, 1.4, 1.4, 1.4, 0, 0, 1.35, 1.35, 0, 0])   # 2 ps then 1 ps above 1.32
    c = np.array([0, 0, 0, 0, 0, 0, 0, 0, 0, 1.2, 1.45])          # 0 above, higher peak
    devs = [("p", "sg13_lv_nmos", dict(d="a", g="0", s="0", b="0")),
            ("q", "sg13_lv_pmos", dict(d="0", g="c", s="0", b="0")),
            ("h", "sg13_hv_nmos", dict(d="a", g="c", s="0", b="0"))]
    rows = stress.tran_ranking(devs, {"a": a, "c": c}, t)
    assert [r[2] for r in rows] == ["q", "p"]           # hv left out; q's 1.45 V first
    assert rows[0][:2] == (pytest.approx(1.45), "gs")
    assert rows[1][0] == pytest.approx(1.4) and rows[1][1] == "ds"
    assert rows[1][4] == pytest.approx(2e-12)           # the longer of the two stretches
    assert rows[1][5] == pytest.approx(2e-12)           # time of the peak
    # the other order of the peaks
    rows = stress.tran_ranking(devs, {"a": c, "c": a}, t)
    assert [r[2] for r in rows] == ["p", "q"]


def test_tran_ranking_missing_or_garbled_series_fails():
    import numpy as np
    t = np.array([0.0, 1e-12, 2e-12])
    devs = [("p", "sg13_lv_nmos", dict(d="a", g="0", s="0", b="0"))]
    with pytest.raises(stress.StressError, match="no voltage"):
        stress.tran_ranking(devs, {}, t)
    with pytest.raises(stress.StressError, match="garbled"):
        stress.tran_ranking(devs, {"a": np.array([0.0, 1.0])}, t)
    with pytest.raises(stress.StressError, match="increasing"):
        stress.tran_ranking(devs, {"a": np.zeros(3)}, np.array([0.0, 0.0, 1e-12]))


def test_switch_stress_wrdata_after_the_transient_and_missing_run_fails(tmp_path):
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import switch_stress
    deck = "t\n.tran 1p 1n\n.control\nrun\nlinearize v(a)\nmeas tran x max v(a)\n.endc\n.end\n"
    nodes = [f"n{k}" for k in range(switch_stress.CHUNK + 1)]
    text, files = switch_stress.with_wrdata(deck, nodes, tmp_path)
    lines = text.splitlines()
    assert len(files) == 2                                  # CHUNK vectors a file
    k = lines.index("run")
    assert lines[k + 4].startswith(f"wrdata {files[0]} v(n0) ")   # before linearize's new plot
    assert lines.index("linearize v(a)") == k + 6
    with pytest.raises(stress.StressError, match="no `run`"):
        switch_stress.with_wrdata("t\n.control\nop\n.endc\n", nodes, tmp_path)
    assert switch_stress._seconds("3n") == pytest.approx(3e-9)
    assert switch_stress._seconds("250p") == pytest.approx(2.5e-10)
