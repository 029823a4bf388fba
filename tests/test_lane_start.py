"""Tests of the lane's partitioned start (benches/lane/start.py) without ngspice: the lane's
instances and cells, the partition decks, the self-heating-off copy of the HBT library, the HBT
paths, the thermal rise read from ngspice's prints, and that every lane instance is in exactly
one partition."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import start  # noqa: E402

LANE = """* a toy lane
.subckt crestrx_lane a b
+ c vcc vdd vss
xbias a ib0 vcc vss bias
xctle a b
+ ct_p ct_n ib0 vcc vss ctle
xhe ct_p ct_n q_p q_n vcc vss half
rload q_p vss 1k
.ends crestrx_lane
"""


def test_lane_instances_cells_from_the_last_continuation_line():
    insts, ports, cells = start.lane_instances(LANE)
    assert ports == ["a", "b", "c", "vcc", "vdd", "vss"]
    assert cells == {"xbias": "bias", "xctle": "ctle", "xhe": "half"}
    assert insts["xctle"] == ["a", "b", "ct_p", "ct_n", "ib0", "vcc", "vss"]


def test_lane_instances_garbled_fails():
    with pytest.raises(start.StartError):
        start.lane_instances("* nothing here\n")


def test_partition_lane_keeps_its_instances_and_drives_inputs_behind_100_ohm():
    text = start.partition_lane(LANE, ("xhe", "xbias"), {"ct_p": 2.2, "ct_n": 2.1})
    assert "xctle" not in text and "xhe ct_p" in text and "xbias" in text
    assert "rload q_p vss 1k" in text            # elements that are not instances stay
    assert "vstart_ct_p ct_p_start vss 2.2" in text
    assert "rstart_ct_p ct_p_start ct_p 100" in text
    assert text.index("vstart_ct_n") < text.index(".ends crestrx_lane")
    # a continuation line of a dropped instance goes with it
    assert "+ ct_p ct_n ib0" not in text


def test_partition_lane_without_ends_fails():
    with pytest.raises(start.StartError):
        start.partition_lane("xhe a b half\n", ("xhe",), {})


def test_every_real_lane_instance_is_in_one_partition():
    text = (ROOT / "spice" / "crestrx_lane.sp").read_text()
    insts, _, _ = start.lane_instances(text)
    start.check_partitions(insts)
    with pytest.raises(start.StartError):
        start.check_partitions(dict(insts, xnew=["a"]))


def test_partition_outputs_are_driven_by_one_partition_only():
    seen = set()
    for _, _, outputs in start.PARTITIONS:
        assert not (seen & set(outputs))
        seen |= set(outputs)


def test_no_selfheat_header_adds_the_vbic_flag_with_absolute_includes(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    card = "* x\n.model q npn\n+ level = 9\n+ rth = '1*selft*3.26E+03'\n"
    (kit / "sg13g2_hbt_mod.lib").write_text(card)
    (kit / "sg13g2_hbt_mod_mismatch.lib").write_text(card)
    (kit / "cornerHBT.lib").write_text(".lib hbt_typ\n.include sg13g2_hbt_mod.lib\n.endl\n"
                                       ".lib hbt_typ_mismatch\n.include sg13g2_hbt_mod_mismatch.lib\n.endl\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {kit}/cornerMOSlv.lib mos_tt\n.lib {kit}/cornerHBT.lib hbt_typ\n.temp 27\n")
    out = start.no_selfheat_header(header, tmp_path / "run")
    text = out.read_text()
    assert f"{kit}/cornerMOSlv.lib mos_tt" in text and ".temp 27" in text
    assert f".lib {tmp_path / 'run' / 'hbt_noheat' / 'cornerHBT.lib'} hbt_typ" in text
    corner = (tmp_path / "run" / "hbt_noheat" / "cornerHBT.lib").read_text()
    assert f".include {tmp_path / 'run' / 'hbt_noheat' / 'sg13g2_hbt_mod.lib'}" in corner
    mod = (tmp_path / "run" / "hbt_noheat" / "sg13g2_hbt_mod.lib").read_text()
    assert "+ level = 9\n+ selft = 0\n" in mod and "3.26E+03" in mod   # rth keeps its value


def test_no_selfheat_header_fails_without_hbt_library_or_vbic_card(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /x/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(start.StartError):
        start.no_selfheat_header(header, tmp_path / "run")
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "sg13g2_hbt_mod.lib").write_text("* no card\n")
    (kit / "cornerHBT.lib").write_text(".include sg13g2_hbt_mod.lib\n")
    header.write_text(f".lib {kit}/cornerHBT.lib hbt_typ\n")
    with pytest.raises(start.StartError):
        start.no_selfheat_header(header, tmp_path / "run")


def test_subckts_and_hbt_paths(tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt pair a b\nXQ1 a b e vss npn13G2 Nx=2\nXQ2 b a e vss npn13G2 Nx=2\nXR1 a b vss rppd w=1u l=1u\n.ends\n"
        ".subckt half a b\nxp1 a b pair\nxp2 a\n+ b pair\n.ends\n")
    (tmp_path / "lane.sp").write_text(".include cells.spice\n" + LANE)
    deck = f"title\n.include {tmp_path / 'lane.sp'}\n.include /kit/models.lib\n"
    found = start.subckts(deck, "/kit")
    assert found["half"] == [("xp1", "pair"), ("xp2", "pair")]
    _, _, cells = start.lane_instances(LANE)
    paths = start.hbt_paths(["xhe"], cells, found)
    assert paths == ["xlane.xhe.xp1.xq1", "xlane.xhe.xp1.xq2", "xlane.xhe.xp2.xq1",
                     "xlane.xhe.xp2.xq2"]
    found["pair"].append(("xq3", "npn13g2l"))
    with pytest.raises(start.StartError):
        start.hbt_paths(["xhe"], cells, found)


def test_thermal_rise_is_power_times_rth():
    paths = ["xlane.xa.xq1", "xlane.xb.xq2"]
    log = ("@q.xlane.xa.xq1.qnpn13g2[p] = 1.000000e-03\n"
           "@xlane.xa.xq1:npn13g2_nx_vbic[rth] = 1.135198e+04\n"
           "@q.xlane.xb.xq2.qnpn13g2[p] = 2.000000e-03\n"
           "@xlane.xb.xq2:npn13g2_nx_vbic[rth] = 3.260000e+03\n")
    rise = start.thermal_rise(log, paths)
    assert rise["xlane.xa.xq1.t"] == pytest.approx(11.35198)
    assert rise["xlane.xb.xq2.t"] == pytest.approx(6.52)      # not swapped with the other's rth


def test_thermal_rise_missing_print_fails():
    with pytest.raises(start.StartError):
        start.thermal_rise("@q.xlane.xa.xq1.qnpn13g2[p] = 1e-3\n", ["xlane.xa.xq1"])
    with pytest.raises(start.StartError):
        start.thermal_rise("garbled\n", ["xlane.xa.xq1"])


def test_hbt_internal_nodes_and_not_a_latch_tail():
    assert start.hbt_internal("xlane.xhe.xsum.xq1.t")
    assert start.hbt_internal("xlane.xhe.xsum.xq1.s1")
    assert not start.hbt_internal("xlane.xhe.xd.xl1.t")       # the latch's tail node t
    assert not start.hbt_internal("xlane.xhe.xsum.out_p")


def test_ic_lines_eight_a_line_and_skip():
    joined = {f"n{k}": k / 10 for k in range(10)}
    lines = start.ic_lines(joined, skip={"n3"})
    assert len(lines) == 2 and lines[0].startswith(".ic v(n0)=0 v(n1)=0.1")
    assert "v(n3)" not in " ".join(lines)
    assert sum(len(l.split()) - 1 for l in lines) == 9


FAKE_NGSPICE = r'''
import re, sys
deck = open(sys.argv[1]).read()
lane = open(re.search(r"^\.include (\S+\.lane)$", deck, re.M).group(1)).read()
# converge only under Sparse and, where qdo_p is guessed, at the 0.20 V guess (vcc - 0.2 = 2.3 V)
if ".option rshunt=1e9 klu" in deck or ("vstart_qdo_p" in lane and "vstart_qdo_p qdo_p_start vss 2.3\n" not in lane):
    print("singular matrix"); sys.exit(1)
raw = re.search(r"^write (\S+)$", deck, re.M).group(1)
names = ["v(vcc)", "v(xlane.q_p)", "v(xlane.ct_p)"]
with open(raw, "w") as f:
    f.write("Variables:\n" + "".join(f"\t{k}\t{n}\tvoltage\n" for k, n in enumerate(names)))
    f.write("Values:\n 0\t2.5\n\t2.38\n\t2.2\n")
for m in re.finditer(r"^print @(\S+)$", deck, re.M):
    print(f"@{m.group(1)} = 1.0e-03")
'''


def test_solve_tries_its_attempts_until_one_converges(tmp_path):
    fake = tmp_path / "fake_ngspice.py"
    fake.write_text(FAKE_NGSPICE)
    kit = tmp_path / "kit"
    kit.mkdir()
    card = ".model q npn\n+ level = 9\n"
    (kit / "sg13g2_hbt_mod.lib").write_text(card)
    (kit / "cornerHBT.lib").write_text(".include sg13g2_hbt_mod.lib\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {kit}/cornerHBT.lib hbt_typ\n")
    lane_text = (".subckt crestrx_lane a vcc vdd vss\nxbias a vcc vss bias\n"
                 "xctle a ct_p vcc vss ctle\nxpadp a vcc vss pad\nxhe ct_p q_p qdo_p vcc vss half\n"
                 ".ends crestrx_lane\n")
    lane_p = tmp_path / "lane_preop.sp"
    lane_p.write_text(lane_text)
    preop = (f"title\n.include {header}\n.include {lane_p}\n.option rshunt=1e9 klu\n.control\n"
             f"op\nwrite {tmp_path / 'x.raw'}\n.endc\n.end\n")
    saved = start.PARTITIONS, start.GUESSED
    try:
        start.PARTITIONS = (("front", ("xpadp", "xctle"), ("ct_p",)),
                            ("half_e", ("xhe",), ("q_p",)))
        start.GUESSED = ("qdo_p",)
        import sys as _sys
        joined = start.solve(tmp_path / "run", preop, lane_text, str(header),
                             _read_raw, str(kit), ngspice=(_sys.executable, str(fake)))
    finally:
        start.PARTITIONS, start.GUESSED = saved
    log = (tmp_path / "run" / "start.log").read_text()
    assert "half_e: 1 instances" in log and "sparse, guess vcc - 0.2 V" in log
    failed = sorted(p.name for p in (tmp_path / "run").glob("start_half_e.*.failed.log"))
    assert failed == ["start_half_e.klu.0.12.failed.log", "start_half_e.sparse.0.1.failed.log",
                      "start_half_e.sparse.0.12.failed.log"]
    assert joined["xlane.q_p"] == pytest.approx(2.38)


def _read_raw(path):
    sys.path.insert(0, str(ROOT / "benches" / "lane"))
    import lane
    return lane.read_raw_op(path)


def test_hold_lines_hold_each_node_at_its_value_while_time_is_0():
    joined = {"xlane.vtt": 1.98612, "xlane.xhe.xq1.t": 14.5, "xch.xp.d0": 1e-9, "d0": 1.2}
    lines = start.hold_lines(joined, skip={"d0"})
    assert lines == [
        "bstart_hold0 xlane.vtt 0 i = 10000*(v(xlane.vtt)-(1.98612))*(1-u(time))",
        "bstart_hold1 xlane.xhe.xq1.t 0 i = 10000*(v(xlane.xhe.xq1.t)-(14.5))*(1-u(time))"]
    # the channel's inner nodes are not held; a negative value keeps its sign
    assert start.hold_lines({"xlane.x": -0.25})[0].endswith("(v(xlane.x)-(-0.25))*(1-u(time))")
    assert "1e+06*(v(n)" in start.hold_lines({"n": 1.0}, g=1e6)[0]


def test_hold_lines_garbled_node_or_value_fails():
    for bad in ({"a b": 1.0}, {"v(x)": 1.0}, {"0": 0.0}, {"x": float("nan")}, {"x": "1.2"}):
        with pytest.raises(start.StartError):
            start.hold_lines(bad)


def test_slicers_include_schematic_half_when_the_netlist_has_none(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt dfe_sum a b\n.ends\n.subckt dfe_half_x a\n.ends\n")
    line = start.slicers_include(net, tmp_path, ROOT)
    assert line == f".include {ROOT / 'spice' / 'slicers.sp'}"
    assert not (tmp_path / "slicers_extracted_half.sp").exists()
    assert start.slicers_include(None, tmp_path, ROOT) == line


def test_slicers_include_drops_the_schematic_half_under_an_extraction(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text("* extracted\n.SUBCKT dfe_half in_p in_n\nXQ1 a b c vss npn13G2\n.ends\n")
    line = start.slicers_include(net, tmp_path, ROOT)
    copy = tmp_path / "slicers_extracted_half.sp"
    assert line == f".include {copy}"
    text = copy.read_text()
    assert not [ln for ln in text.splitlines() if ln.strip().startswith(".include")]
    assert ".subckt slicer_e" in text and ".subckt slicer_s" in text


def test_slicers_include_fails_without_the_line(tmp_path):
    root = tmp_path / "root"
    (root / "spice").mkdir(parents=True)
    (root / "spice" / "slicers.sp").write_text(".subckt slicer_e a\n.ends\n")
    net = tmp_path / "cells.spice"
    net.write_text(".subckt dfe_half a\n.ends\n")
    with pytest.raises(start.StartError):
        start.slicers_include(net, tmp_path, root)
    # no netlist file: the schematic half (the deck's own include of the netlist then fails)
    assert start.slicers_include(tmp_path / "missing.spice", tmp_path, root) == \
        f".include {root / 'spice' / 'slicers.sp'}"
