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
        for tag in ("CAL", "OPR", "OPD", "OPL") + (("OPF",) if j else ("ST0", "ST1")):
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


# ---- the start (offset.py: an operating point with self-heating off, in partitions, held by
# .ic in the bench's own run) ----

def test_start_drift_known_answer_and_missing_record():
    import offset
    n = len(offset.POS)
    log = _log()
    # the settle's two readings: d_ee moves by -0.3 mV, the summer by 0.1 mV: 0.3 is the worst
    vals0 = ["0.001"] * (4 + n)
    vals1 = list(vals0)
    vals1[0] = "0.0011"                                   # dse
    vals1[2 + offset.POS.index("ee")] = "0.0007"          # d_ee
    log = log.replace("ST0 0 " + " ".join(vals0), "ST0 0 " + " ".join(vals0))
    log = log.replace("ST1 0 " + " ".join(vals0), "ST1 0 " + " ".join(vals1))
    rec = offset.parse_log(log, 1)
    assert abs(offset.start_drift(rec) - 0.3e-3) < 1e-12
    # both orders: the same magnitude when the two readings are swapped
    rec[("ST0", 0)], rec[("ST1", 0)] = rec[("ST1", 0)], rec[("ST0", 0)]
    assert abs(offset.start_drift(rec) - 0.3e-3) < 1e-12
    with pytest.raises(measure.MeasureError):
        offset.parse_log("\n".join(l for l in _log().splitlines() if not l.startswith("ST1")), 1)


def test_bench_deck_holds_the_start_and_settles_before_pair_0(tmp_path):
    import offset
    offset.write_deck(tmp_path, "/h/real.spice", "/n/cells.spice", [".ic v(a)=1"])
    deck = (tmp_path / "offset.sp").read_text()
    assert ".include /h/real.spice" in deck and "noheat" not in deck and "\nop\n" not in deck
    assert deck.index(".ic v(a)=1") < deck.index(".control") < deck.index("\ntran ")
    first_stop = float(deck.split("\nlet tnow = ")[2].split()[0])       # the first after "= 0"
    assert abs(first_stop - (offset.SETTLE_START - offset.SETTLE_CHECK)) < 1e-15
    assert offset.SETTLE_START >= 5 * 12e-9                 # five of the ~12 ns thermal settling
    assert deck.index('echo "ST0 0') < deck.index('echo "ST1 0') < deck.index("pair 0: tap1")
    # every pair after a tap-code step waits SETTLE_CODES (thermal), pair 0 only SETTLE_PAIR
    for j in range(len(offset.PAIRS)):
        seg = deck.split(f"pair {j}: tap1")[1].split("while step")[0]
        dt = float(seg.split("let tnow = tnow + ")[1].split()[0])
        assert abs(dt - (offset.SETTLE_PAIR if j == 0 else offset.SETTLE_CODES)) < 1e-15
    assert offset.SETTLE_CODES >= 40e-9 and "tran 5p 10u 0 50p" in deck


def test_start_deck_no_self_heating_op_and_prints(tmp_path):
    import offset
    offset.start_deck(tmp_path / "s.sp", tmp_path / "header_noheat.spice", "/n/cells.spice",
                      ["v1 a 0 1"], ["xa.xq1"], tmp_path / "s.raw")
    st = (tmp_path / "s.sp").read_text()
    assert f".include {tmp_path / 'header_noheat.spice'}" in st
    assert "\nop\n" in st and "tran" not in st and f"write {tmp_path / 's.raw'}" in st
    assert "print @q.xa.xq1.qnpn13g2[p]" in st and "print @xa.xq1:npn13g2_nx_vbic[rth]" in st
    assert "\nv1 a 0 1\n" in st


def test_instances_sources_and_bench_nets_of_the_bench():
    import offset
    part = offset.netlist_part()
    inst = offset.top_instances(part)
    assert inst["xhe"] == "dfe_half" and inst["xee"] == "slicer_e"
    assert inst["xsp"] == "slicer_s" and inst["xre"] == "cm_replica"
    src = offset.source_nodes(part)
    assert {"vcc", "vdd", "vss", "ckh0", "b_cal", "x_cal", "dse"} <= src
    assert not {"ckh", "cal0", "cme", "se_p", "qee_p"} & src
    bench = offset.bench_nets(part)
    assert {"ckh", "cal0", "ine_p", "t1_0", "ib11", "fe_p"} <= bench
    # the circuit's own nets are not the bench's (the probes that read them are left out)
    assert not {"cme", "se_p", "se_n", "qee_p", "lee_p", "qs_p"} & bench


def test_flatten_known_answer_and_bad_input():
    import offset
    text = """* a level
.subckt pair a b c
xu a m
+ b cell_u k=2
xv m c cell_v
.ends pair
"""
    ports, body = offset.subckt_body(text, "pair")
    assert ports == ["a", "b", "c"] and len(body) == 2
    out = offset.flatten(["v1 n1 0 1", "xp n1 n2 n3 pair", "xq n3 0 other"], "xp", ports, body)
    # ports to the instance's nets, internal nets and instance names under xp., params kept
    assert out == ["v1 n1 0 1", "xp.xu n1 xp.m n2 cell_u k=2", "xp.xv xp.m n3 cell_v", "xq n3 0 other"]
    with pytest.raises(offset.lane_start.StartError):
        offset.flatten(["xp n1 n2 pair"], "xp", ports, body)          # a port missing
    with pytest.raises(offset.lane_start.StartError):
        offset.flatten(["xq n1 n2 n3 pair"], "xp", ports, body)       # no such instance
    with pytest.raises(offset.lane_start.StartError):
        offset.subckt_body(".subckt s a\nr1 a 0 1k\n.ends\n", "s")  # not an instance
    with pytest.raises(offset.lane_start.StartError):
        offset.subckt_body(text, "nope")


def test_flat_bench_keeps_the_hierarchical_names():
    import offset
    flat = offset.flat_part()
    lines = {l.split()[0]: l for l in flat if l.split()}
    assert "xhe" not in lines and "xsp" not in lines and "xhe.xd" not in lines
    assert lines["xhe.xd.xl1"].split()[1:3] == ["xhe.ld_p", "xhe.ld_n"]
    assert lines["xhe.xswe"].split()[5:7] == ["lee_p", "lee_n"]       # the port net, not xhe.le_p
    assert lines["xsp.xl1"].split()[-1] == "cml_latch_sel"
    assert set(offset.top_instances(flat)) == set(i for _, pre in offset.PARTS for i in pre
                                                 if i.split(".")[0] in offset.top_instances(offset.netlist_part()))


def test_partition_plan_inputs_in_signal_order():
    import offset
    plan = {name: (mine, inputs) for name, mine, inputs in offset.partition_plan(offset.flat_part())}
    assert list(plan) == ["replica", "summer", "lat_in", "data", "l2", "error", "spare_in", "spare",
                          "spare_l2"]
    assert plan["replica"][1] == {}
    assert plan["summer"][1] == {"qs_p": "guess", "qs_n": "guess"}           # feedback: a guess
    assert plan["lat_in"][1] == {"cme": "replica", "se_p": "summer", "se_n": "summer"}
    assert plan["data"][1] == {"xhe.ld_p": "lat_in", "xhe.ld_n": "lat_in"}
    assert plan["error"][1] == {"lee_p": "lat_in", "lee_n": "lat_in"}
    assert plan["spare_l2"][1] == {"qs_p": "spare", "qs_n": "spare"}         # solved there, not guessed
    with pytest.raises(offset.lane_start.StartError):                         # an instance left out
        offset.partition_plan(offset.flat_part(), parts=offset.PARTS[:-1])


def test_partition_lines_and_take_nodes():
    import offset
    flat = offset.flat_part()
    body = offset.partition_lines(flat, {"xhe.xswe"}, {"se_p": 2.39, "cme": 2.4})
    names = [l.split()[0] for l in body if l.split()]
    assert "xhe.xswe" in names and "xhe.xswd" not in names and "xee" not in names
    assert not any(n.lower().startswith(("bd", "bcm")) for n in names)      # no probes
    assert "vstart_se_p se_p_start 0 2.39" in body and "rstart_se_p se_p_start se_p 100" in body
    assert "Vvcc vcc 0 {vcc}" in body and "Iib11 vdd ib11 100u" in body        # the bench's own
    vals = {"se_p": 2.39, "lee_p": 2.3, "ib13": 0.5, "xhe.xswe.a": 1.0, "xhe.xswe.xq1.t": 0.0,
            "xhe.xswd.b": 1.0, "cal2": 0.1}
    got = offset.take_nodes(vals, {"xhe.xswe"}, {"se_p", "lee_p", "cal2", "cme"}, {"se_p": "x"},
                            {"cal2": 0.2})
    # its output and internal node; not its driven input, a net taken before, an HBT's thermal
    # node, another instance's node or a net it does not touch
    assert got == {"lee_p": 2.3, "xhe.xswe.a": 1.0}


def _raw(values):
    names = "\n".join(f"\t{k}\t{n}\tvoltage" for k, n in enumerate(values))
    vals = "\n".join(f" {k}\t{v}" if k else f"0\t{v}" for k, v in enumerate(values.values()))
    return f"Title: x\nNo. Variables: {len(values)}\nNo. Points: 1\nVariables:\n{names}\nValues:\n{vals}\n"


def test_raw_nodes_thermal_rise_and_ic_lines(tmp_path):
    import offset
    nodes = {f"v(n{k})": 0.01 * k for k in range(60)}
    nodes.update({"v(XA.T)": 1.7, "vcc#branch": -0.01, "v(vcc)": 2.5})
    p = tmp_path / "start.raw"
    p.write_text(_raw(nodes))
    vals = offset.node_values(offset.read_raw_op(p))
    assert vals["n7"] == pytest.approx(0.07) and vals["xa.t"] == pytest.approx(1.7)
    assert not any("branch" in k for k in vals)
    with pytest.raises(offset.lane_start.StartError):
        offset.node_values({"v(n1)": float("nan")})
    log = "@q.xa.xq1.qnpn13g2[p] = 5.0e-04\n@xa.xq1:npn13g2_nx_vbic[rth] = 1.2e+04\n"
    rise = offset.lane_start.thermal_rise(log, ["xa.xq1"])
    assert rise == {"xa.xq1.t": pytest.approx(6.0)}                  # p x rth, not 0 or 12
    with pytest.raises(offset.lane_start.StartError):
        offset.lane_start.thermal_rise("", ["xa.xq1"])               # no power printed
    ics = offset.start_ics(dict(vals, **rise), skip={"vcc"})
    text = " ".join(ics) + " "
    assert all(l.startswith(".ic ") and len(l.split()) <= 9 for l in ics)
    assert "v(n7)=0.07 " in text and "v(xa.xq1.t)=6 " in text and "v(xa.t)=1.7 " in text
    assert "v(vcc)" not in text
    with pytest.raises(offset.lane_start.StartError):
        offset.start_ics({"n1": 1.0}, skip=set())                    # too few nodes
    p.write_text(_raw(nodes).rsplit("\n", 2)[0] + "\n")
    with pytest.raises(offset.lane_start.StartError):
        offset.read_raw_op(p)                                        # a value missing
