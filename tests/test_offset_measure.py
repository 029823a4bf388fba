"""Tests of the offset bench's own measurements (benches/offset/offset_measure.py): signals with a known
answer, tight enough to catch a factor of 2 or a swapped sign, worst-of in both orders, and
garbled records that must fail."""
import sys
from pathlib import Path

import re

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


def test_rising_crossings_known_answer_and_bad_input():
    t = np.arange(0, 1e-9, 1e-12)
    x = np.sin(2 * np.pi * 5e9 * (t - 37e-12))                # rises through 0 at 37 ps + k 200 ps
    tc = measure.rising_crossings(t, x)
    assert len(tc) == 5 and np.allclose(tc, 37e-12 + 200e-12 * np.arange(5), atol=1e-14)
    # falling crossings are not decisions: the inverted clock gives the half-period later ones
    assert np.allclose(measure.rising_crossings(t, -x)[:2], [137e-12, 337e-12], atol=1e-14)
    assert np.allclose(measure.rising_crossings(t, x, 0.3e-9, 0.7e-9), [437e-12, 637e-12], atol=1e-14)
    with pytest.raises(measure.MeasureError):
        measure.rising_crossings(t[::-1], x)                  # time not rising
    with pytest.raises(measure.MeasureError):
        measure.rising_crossings(t, x[:-1])                   # unequal series
    bad = x.copy()
    bad[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.rising_crossings(t, bad)


def _ramp(thr, band, step=0.7e-3, start=-6e-3, over=3):
    """A clocked latch: 1 above thr + band/2 on the way up, 0 below thr - band/2 on the way down
    (its memory in between); the bench's phases."""
    u, d, ph = [], [], []
    v, state = start, 0
    while True:                                   # phase 1: up
        state = 1 if v >= thr + band / 2 else (0 if v < thr - band / 2 else state)
        u.append(v), d.append(state), ph.append(1)
        if state == 1:
            over -= 1
            if over < 0:
                break
        v += step
    while True:                                   # phase 2: down
        v -= step
        state = 0 if v < thr - band / 2 else state
        u.append(v), d.append(state), ph.append(2)
        if state == 0:
            break
    return np.array(u), np.array(d), np.array(ph)


def test_ramp_threshold_known_answer_with_memory():
    u, d, ph = _ramp(2.3e-3, 3.0e-3)
    thr, up, down = measure.ramp_threshold(u, d, ph)
    # the first 1 at or above 3.8 mV, the first 0 below 0.8 mV: their mean is within a step of 2.3
    assert up >= 3.8e-3 - 1e-12 and up < 3.8e-3 + 0.7e-3
    assert down < 0.8e-3 and down >= 0.8e-3 - 0.7e-3 - 1e-12
    assert abs(thr - 2.3e-3) < 0.36e-3 and abs(up - down - 3.0e-3) < 0.71e-3
    # a negative threshold keeps its sign (a swapped edge or sign would not)
    thr_n, _, _ = measure.ramp_threshold(*_ramp(-2.3e-3, 0.0, start=-9e-3))
    assert abs(thr_n + 2.3e-3) < 0.36e-3
    # a walk down first (phase 0, decisions 1) does not count as the way up
    u2 = np.concatenate([[5e-3, 4.3e-3], u])
    d2 = np.concatenate([[1, 1], d])
    ph2 = np.concatenate([[0, 0], ph])
    assert measure.ramp_threshold(u2, d2, ph2)[0] == thr


def test_ramp_threshold_fails_without_a_flip_or_on_garbled_records():
    u, d, ph = _ramp(2.3e-3, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.ramp_threshold(u[ph == 1], np.zeros((ph == 1).sum(), int), ph[ph == 1])   # no flip up
    with pytest.raises(measure.MeasureError):
        keep = ph == 1
        measure.ramp_threshold(u[keep], d[keep], ph[keep])                  # no way down
    with pytest.raises(measure.MeasureError):
        measure.ramp_threshold(u, d, ph[::-1])                               # phases out of order
    with pytest.raises(measure.MeasureError):
        measure.ramp_threshold(u, np.where(d == 1, 2, 0), ph)                # a decision of 2
    with pytest.raises(measure.MeasureError):
        measure.ramp_threshold(u[:-1], d, ph)                                # unequal series


def test_ramp_memory_known_answer_with_its_sign():
    # a latch that flips to 1 at 3.8 mV after 0s and back to 0 at 0.8 mV after 1s (hysteresis:
    # the last decision favoured): the threshold after 1s lies 3.0 mV BELOW the one after 0s
    step = 0.7e-3
    u, d, ph = _ramp(2.3e-3, 3.0e-3, step=step)
    mem, after_1, after_0 = measure.ramp_memory(u, d, ph)
    assert abs(after_0 - 3.8e-3) <= step / 2 + 1e-12 and abs(after_1 - 0.8e-3) <= step / 2 + 1e-12
    assert abs(mem + 3.0e-3) <= step / 2 + 1e-12                 # a swap of up and down gives +3.0
    # the reverse (the last decision's opposite favoured, as in the band where decisions
    # alternate): 1 from 0.8 mV on the way up, 0 below 3.8 mV on the way down: +3.0 mV
    u2 = np.array([-2e-3, -1.3e-3, -0.6e-3, 0.1e-3, 0.8e-3, 1.5e-3, 2.2e-3, 4.5e-3, 3.8e-3, 3.1e-3])
    d2 = np.array([0, 0, 0, 0, 1, 1, 1, 1, 1, 0])
    ph2 = np.array([1, 1, 1, 1, 1, 1, 1, 2, 2, 2])
    mem2, a1, a0 = measure.ramp_memory(u2, d2, ph2)
    assert a0 == pytest.approx(0.45e-3) and a1 == pytest.approx(3.45e-3) and mem2 == pytest.approx(3.0e-3)
    # no memory: 0 within a step, and the threshold is ramp_threshold's
    u3, d3, ph3 = _ramp(-1.1e-3, 0.0, step=step)
    mem3, a1, a0 = measure.ramp_memory(u3, d3, ph3)
    assert abs(mem3) <= step / 2 + 1e-12 and abs(0.5 * (a1 + a0) - measure.ramp_threshold(u3, d3, ph3)[0]) < 1e-12
    # garbled records fail as in ramp_threshold
    with pytest.raises(measure.MeasureError):
        measure.ramp_memory(u[ph == 1], d[ph == 1], ph[ph == 1])          # no way down
    with pytest.raises(measure.MeasureError):
        measure.ramp_memory(u, np.where(d == 1, 2, 0), ph)                # a decision of 2
    with pytest.raises(measure.MeasureError):
        measure.ramp_memory(u[:-1], d, ph)                                # unequal series


def test_sar_search_known_answer_rails_and_bad_decision():
    lsb = 0.63e-3
    # a slicer with offset 7.4 LSB: mon = 1 while the code is below 7.4: the largest such is 7
    code, trials = measure.sar_search(lambda c: int(7.4 * lsb - c * lsb > 0))
    assert code == 7 and [c for c, _ in trials] == [0, 32, 16, 8, 4, 6, 7]
    # the 6-bit search of the earlier DAC, by its arguments
    code, trials = measure.sar_search(lambda c: int(7.4 * lsb - c * lsb > 0), bits=6, lo=-32)
    assert code == 7 and [c for c, _ in trials] == [0, 16, 8, 4, 6, 7]
    code, _ = measure.sar_search(lambda c: int(-5.6 * lsb - c * lsb > 0))
    assert code == -6                                          # a swapped sign would give +5
    assert measure.sar_search(lambda c: 1)[0] == 63            # rails of the 7-bit trim
    assert measure.sar_search(lambda c: 0)[0] == -64
    code, _ = measure.sar_search(lambda c: int(50.3 - c > 0))
    assert code == 50                                          # beyond the 6-bit rail of 31
    with pytest.raises(measure.MeasureError):
        measure.sar_search(lambda c: 0.5)


def test_thermal_to_offset():
    assert measure.thermal_to_offset(-0.01) == pytest.approx(18e-6)      # 10 mK: 18 uV
    assert measure.thermal_to_offset(0.01, tc=2e-3) == pytest.approx(20e-6)
    with pytest.raises(measure.MeasureError):
        measure.thermal_to_offset(float("nan"))


def test_sign_sign_known_answers_rails_and_open_walks():
    dec = lambda off: (lambda c: int(off - c > 0))              # 1 while the code is below off
    code, trials, closed = measure.sign_sign(dec(7.4), 5)        # up: 5, 6, 7 read 1, 8 reads 0
    assert (code, closed) == (7, True) and trials == [(5, 1), (6, 1), (7, 1), (8, 0)]
    code, trials, closed = measure.sign_sign(dec(7.4), 9)        # down: 9, 8 read 0, 7 reads 1
    assert (code, closed) == (7, True) and [c for c, _ in trials] == [9, 8, 7]
    assert measure.sign_sign(dec(-5.6), -6)[0] == -6             # a swapped sign would give +5
    assert measure.sign_sign(dec(3.5), 3)[:1] + measure.sign_sign(dec(3.5), 3)[2:] == (3, True)
    assert measure.sign_sign(lambda c: 1, 63)[::2] == (63, True)     # rails stop the walk
    assert measure.sign_sign(lambda c: 0, -64)[::2] == (-64, True)
    assert measure.sign_sign(lambda c: 1, 31)[::2] == (34, False)    # no rail at 31 any more
    code, trials, closed = measure.sign_sign(dec(20.0), 3, max_trials=4)
    assert (code, closed, len(trials)) == (6, False, 4)          # not reversed: the last tried
    with pytest.raises(measure.MeasureError):
        measure.sign_sign(lambda c: 2, 0)
    with pytest.raises(measure.MeasureError):
        measure.sign_sign(lambda c: 1, 64)


def test_mon_check_steady_alternating_and_garbled():
    assert measure.mon_check([1, 1, 1], 1) == (0, 0)
    assert measure.mon_check([0, 0, 0], 1) == (1, 0)             # steady and mon differs
    assert measure.mon_check([1, 1, 1], 0) == (1, 0)
    assert measure.mon_check([1, 0, 1], 0) == (0, 1)             # in the memory band: not checked
    assert measure.mon_check([0, 1, 0], 0) == (0, 1)
    for bad in (([], 1), ([1, 2], 1), ([1, 1], 0.5), ([1, 1], None)):
        with pytest.raises(measure.MeasureError):
            measure.mon_check(*bad)


def test_extrapolate_untrimmed_known_answer_both_orders():
    lsb, thr0 = measure.extrapolate_untrimmed(1.0e-3, 1.0e-3 + 12 * 0.6e-3, 5, 17)
    assert lsb == pytest.approx(0.6e-3) and thr0 == pytest.approx(-2.0e-3)
    # the shift down (codes above TRIM_HI - SHIFT) gives the same answer
    lsb2, thr02 = measure.extrapolate_untrimmed(1.0e-3, 1.0e-3 - 12 * 0.6e-3, 25, 13)
    assert lsb2 == pytest.approx(0.6e-3) and thr02 == pytest.approx(1.0e-3 - 15e-3)
    with pytest.raises(measure.MeasureError):
        measure.extrapolate_untrimmed(1e-3, 2e-3, 5, 5)
    with pytest.raises(measure.MeasureError):
        measure.extrapolate_untrimmed(float("nan"), 2e-3, 5, 17)


# ---- the bench's log and waveform (offset.py) ----

def _bench_log(changed=False):
    import offset
    pos = offset.POS
    lines = []
    for k in range(offset.SAR_BITS):
        lines.append(f"TRL 0 {k} {1e-9 * (k + 1)} " + " ".join("0 1 1" for _ in pos))
    lines.append("FND 0 7e-9 " + " ".join("31" for _ in pos))
    lines.append("CAL 0 8e-9 0.001 0.002")
    for j in range(1, len(offset.PAIRS)):
        lines.append(f"SSG {j} 0 2e-8 " + " ".join("31 1 1" for _ in pos))
        lines.append(f"SSE {j} 2e-8 " + " ".join("31 1" for _ in pos))
        lines.append(f"CAL {j} 2e-8 -0.09 0.003")
    tags = [(0, "found"), (0, "shift")] + [(j, t) for j in range(1, len(offset.PAIRS))
                                           for t in (("fixed", "found") if changed else ("fixed",))]
    for j, tag in tags:
        lines.append(f"RMP {j} {tag} 0 0 3e-8 0.01 " + " ".join("0" for _ in pos))
        lines.append(f"RME {j} {tag} 3.1e-8 1 1")
    return "\n".join(lines) + "\nEND\n"


def test_bench_log_parsing_and_garbled_lines():
    import offset
    rec = offset.parse_log(_bench_log())
    assert rec[("CAL", 0)] == (8e-9, 0.001, 0.002)
    assert rec[("TRL", 0)][0][2][offset.POS[0]] == (0, 1, 1)
    assert rec[("FND", 0)] == (7e-9, {p: 31 for p in offset.POS})
    assert rec[("SSE", 1)][1][offset.POS[-1]] == (31, 1)
    assert rec[("RMP", 0, "shift")][0][4] == {p: 0 for p in offset.POS}
    assert rec[("RMP", 0, "found")][0][:4] == (0, 0, 3e-8, 0.01)
    assert ("RME", 1, "found") in offset.parse_log(_bench_log(changed=True))
    with pytest.raises(measure.MeasureError):
        offset.parse_log(_bench_log().replace("CAL 0 8e-9", "CAL 0 condition"))     # garbled
    with pytest.raises(measure.MeasureError):
        offset.parse_log(_bench_log().replace("FND 0 7e-9 31", "FND 0 7e-9"))       # a value short
    with pytest.raises(measure.MeasureError):
        offset.parse_log("\n".join(l for l in _bench_log().splitlines() if not l.startswith("FND")))
    with pytest.raises(measure.MeasureError):
        offset.parse_log("\n".join(l for l in _bench_log().splitlines() if not l.startswith("RME 1")))
    with pytest.raises(measure.MeasureError):
        offset.parse_log("\n".join(l for l in _bench_log().splitlines() if not l.startswith("TRL 0 5")))


MON_DEVICES = [  # a mon subckt as cells/mon.sch netlists it, its later stages cut short
    "XMD ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=4",
    "XRA1 vcc n1_p vss rppd w=1e-6 l=5.73e-6 m=1 b=0", "XRA2 vcc n1_n vss rppd w=1e-6 l=5.73e-6 m=1 b=0",
    "XQAD1 n1_n in_p ae vss npn13G2 nx=1", "XQAD2 n1_p in_n ae vss npn13G2 nx=1",
    "XQAL1 n1_n n1_p ah vss npn13G2 nx=1", "XQAL2 n1_p n1_n ah vss npn13G2 nx=1",
    "XQAC1 ae ck_p at vss npn13G2 nx=1", "XQAC2 ah ck_n at vss npn13G2 nx=1",
    "XMTA at ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=6",
    "XRB1 vcc n2_p vss rppd w=1e-6 l=5.73e-6 m=1 b=0", "XRB2 vcc n2_n vss rppd w=1e-6 l=5.73e-6 m=1 b=0",
    "XQBD1 n2_n n1_p be vss npn13G2 nx=1", "XQBD2 n2_p n1_n be vss npn13G2 nx=1",
    "XQBL1 n2_n n2_p bh vss npn13G2 nx=1", "XQBL2 n2_p n2_n bh vss npn13G2 nx=1",
    "XQBC1 be c2_n bt vss npn13G2 nx=1", "XQBC2 bh c2_p bt vss npn13G2 nx=1",
    "XMTB bt ib vss vss sg13_lv_nmos w=2u l=1u ng=1 m=6",
    "XRC1 vcc n3_p vss rppd w=1e-6 l=5.73e-6 m=1 b=0",
    "XQCD1 n3_n n2_p ce vss npn13G2 nx=1",
    "XMOSIN mon os vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1",
    "Cwmon mon vss 20f m=1", "Cwin1 in_p vss 5f m=1", "Cwin2 in_n vss 5f m=1"]


def _mon_netlist(devices=MON_DEVICES):
    return ("* cells\n.subckt other a b\nXMD a b vss vss sg13_lv_nmos\n.ends\n"
            ".subckt mon in_p in_n ck_p ck_n c2_p c2_n c4_p c4_n ck125 ckl mon ib vcc vdd vss\n"
            + "\n".join(devices) + "\n.ends\n")


def test_mon_input_stage_keeps_latches_a_and_b_only():
    import offset
    sub = offset.mon_input_stage(_mon_netlist())
    assert sub[0] == ".subckt mon_in in_p in_n ck_p ck_n c2_p c2_n ib vcc vss" and sub[-1] == ".ends mon_in"
    names = [l.split()[0] for l in sub[1:-1] if not l.startswith("*")]
    # latch A with its bias diode and input wires, latch B; in mon's order, as the netlist has them
    assert names == ["XMD", "XRA1", "XRA2", "XQAD1", "XQAD2", "XQAL1", "XQAL2", "XQAC1", "XQAC2", "XMTA",
                     "XRB1", "XRB2", "XQBD1", "XQBD2", "XQBL1", "XQBL2", "XQBC1", "XQBC2", "XMTB",
                     "Cwin1", "Cwin2"]
    assert "XQAD1 n1_n in_p ae vss npn13G2 nx=1" in sub                # the other subckt's XMD not taken
    assert not any(l.split()[0] in ("XRC1", "XQCD1", "XMOSIN", "Cwmon") for l in sub[1:-1])
    # a device missing, repeated or wired to mon's later stages, or no mon at all, fails
    for bad in ([d for d in MON_DEVICES if not d.startswith("XQBD2")],
                MON_DEVICES + ["XQAD1 n1_n in_p ae vss npn13G2 nx=1"],
                [d.replace("XQBD1 n2_n n1_p", "XQBD1 n3_n n1_p") for d in MON_DEVICES]):
        with pytest.raises(ValueError):
            offset.mon_input_stage(_mon_netlist(bad))
    with pytest.raises(ValueError):
        offset.mon_input_stage("* cells\n.subckt other a b\n.ends\n")
    with pytest.raises(ValueError):                                   # mon without its c2 pins
        offset.mon_input_stage(_mon_netlist().replace(" c2_p c2_n c4_p", " c4_p"))


def test_mismatch_draws_subckt_takes_the_count():
    import offset
    sub = offset.mismatch_draws_subckt(250, per=100)
    assert sub[0] == ".subckt mismatch_draws a" and sub[-1] == ".ends mismatch_draws"
    body = sub[1:-1]
    assert [l.count("agauss(0,1,1)") for l in body] == [100, 100, 50]
    assert all(l.split()[1:3] == ["a", "0"] and "{1e9+0*(" in l for l in body)
    assert sum(l.count("agauss") for l in offset.mismatch_draws_subckt()[1:-1]) == offset.MON_REST_DRAWS == 1135
    with pytest.raises(ValueError):
        offset.mismatch_draws_subckt(-1)


def test_bench_deck_for_the_shared_library_loop(tmp_path):
    import offset
    net = tmp_path / "cells.spice"
    net.write_text(_mon_netlist())
    # CI's loop runs beside one uninterrupted transient (offset_ctl.py): the loop's sources
    # EXTERNAL at their deck values, the transient a .tran card after the start's .ic, no pause
    assert offset.PAUSE_FREE
    offset.write_deck(tmp_path, "/h/real.spice", str(net), [".ic v(a)=1"])
    deck = (tmp_path / "offset.sp").read_text()
    assert "Vcken cken 0 dc 0 external" in deck and "Vine vine 0 dc 0 external" in deck
    assert "Vb_trde6 b_trde6 0 dc 0 external" in deck and "Vb_t2_5 b_t2_5 0 dc 0 external" in deck
    assert "Vb_cal b_cal 0 dc 0 external" in deck
    assert sum(l.endswith(" external") for l in deck.splitlines()) == 3 + 7 * len(offset.POS) + 12
    assert "stop when" not in deck and "alter " not in deck and "resume" not in deck
    assert deck.index(".ic v(a)=1") < deck.index(f"\n.tran {offset.TMAX:g} 10u 0 {offset.TMAX:g}\n")
    assert "set num_threads=1" in deck and "save v(dse) v(dck) v(dcme) v(dde) v(dtde)" in deck
    # the start's partitions keep the plain sources (they run ngspice -b)
    assert not any(l.endswith("external") for l in offset.start_plan().lines)
    with pytest.raises(ValueError):
        offset.external_sources(["R1 a 0 1k"])                        # no source of the loop


def test_bench_deck_is_clocked_with_the_search_before_the_ramps(tmp_path, monkeypatch):
    import offset
    net = tmp_path / "cells.spice"
    net.write_text(_mon_netlist())
    monkeypatch.setattr(offset, "PAUSE_FREE", False)        # the pausing loop (design runs)
    # CI's 5 GHz source is the smooth square (SMOOTH) and its integration Gear (GEAR: the
    # trapezoidal rule did not resume from the pauses on these cells); the trapezoid below
    assert offset.SMOOTH and offset.GEAR
    offset.write_deck(tmp_path, "/h/real.spice", str(net), [".ic v(a)=1"])
    deck = (tmp_path / "offset.sp").read_text()
    assert "pulse(" not in deck.lower() and "floor(time" not in deck
    assert ".option method=gear" in deck and deck.index(".option method=gear") < deck.index(".control")
    assert ".include /h/real.spice" in deck and "noheat" not in deck
    assert deck.index(".ic v(a)=1") < deck.index(".control") < deck.index("\ntran ")
    # the largest step and its retry (docs/notes/offset-bench-larger-step.md)
    assert f"tran {offset.TMAX:g} 10u 0 {offset.TMAX:g}" in deck
    assert offset.TMAX == 4e-12 and offset.TMAX_RETRY == 2e-12
    assert "xckb ck_p ck_n cka_p cka_n ckb_p ckb_n ib24 vcc vss clk_buf" in deck
    # mon's input stage on each position as in the lane (an even monitor: latch A on ckb, latch
    # B on c2), its bias a current source; no mon, no capture clocks but c2
    assert ".subckt mon_in in_p in_n ck_p ck_n c2_p c2_n ib vcc vss" in deck
    assert "xmi0 qde_p qde_n ckb_p ckb_n c2_p c2_n ib40 vcc vss mon_in" in deck
    assert "xmi4 qs_p qs_n ckb_p ckb_n c2_p c2_n ib44 vcc vss mon_in" in deck
    assert " mon\n" not in deck and "c4_p" not in deck and "Bc4" not in deck
    assert "Iib40 vdd ib40 100u" in deck and "Iib44 vdd ib44 100u" in deck
    assert "xlts qde_p qde_n" in deck                                    # half o's tap_sel load
    # the draws: the kit inverters of mon's ck125 / ckl before the circuit, static; the later
    # stages' draws between the input stages (each mon's, but the last's)
    assert deck.index("xdrk ck125 ck125a vdd vss sg13g2_inv_1") < deck.index("xckb ")
    assert "Vck125 ck125s 0 {vdd}" in deck and "Vckl ckls 0 0" in deck
    assert deck.index("xmi0 ") < deck.index("xdraw0 vss mismatch_draws") < deck.index("xmi2 ")
    assert deck.index("xmi2 ") < deck.index("xdraw2 vss mismatch_draws") < deck.index("xmi4 ")
    assert "xdraw4" not in deck and ".subckt mismatch_draws a" in deck
    # c2 at its mid level until its first crossing after the clock starts, then rising 170 ps
    # after a ckb edge (mon_tb), modulo its period
    m = re.search(r"^Bc2p c2p0 0 V = \{vcc-1.12\} \+ 0.12\*u\(time-(\S+?)\)\*tanh\(.*\(time-(\S+?)\)\)\)", deck, re.M)
    t_on, t_rise = float(m.group(1)), float(m.group(2))
    ph = lambda x, per: min(x / per % 1, 1 - x / per % 1)              # distance to a whole period
    assert ph(t_rise - offset.C2_REF - 170e-12, 400e-12) < 1e-6
    assert offset.T_EN <= t_on < offset.T_EN + 200e-12 and ph(t_on - t_rise, 200e-12) < 1e-6
    # the clock starts with cal high; the search, the code found, the ramps after SETTLE_OP;
    # pair 1's sign-sign before its ramps
    assert deck.index("alter vcken dc = 1") < deck.index('echo "TRL 0 0') < deck.index('echo "FND 0')
    assert deck.index('echo "FND 0') < deck.index("alter vb_cal dc = 0") < deck.index('echo "RMP 0 found')
    assert 'echo "CNF' not in deck and 'echo "MON' not in deck
    tail = deck[deck.index('echo "FND 0'):deck.index('echo "RMP 0 found')]
    assert f"let tnow = tnow + {offset.SETTLE_OP:g}" in tail
    assert deck.index('echo "RMP 0 found') < deck.index('echo "RMP 0 shift') < deck.index('echo "SSG 1')
    assert deck.index('echo "SSG 1') < deck.index('echo "RMP 1 fixed') < deck.index('echo "RMP 1 found')
    assert deck.index('echo "RMP 1 found') < deck.index("wrdata")
    # the first trial's code at the first read after the cal gates' settling
    assert offset.CAL_SETTLE == offset.CAL_RISE
    assert offset.T_EN + offset.CAL_SETTLE < offset.TRD0 <= offset.T_EN + offset.CAL_SETTLE + offset.T_CK
    assert f"let trd = {offset.TRD0:g}" in deck
    # the shift ramp starts from each position's own clocked step
    shift = deck[deck.index('echo "RMP 0 found'):deck.index('echo "RMP 0 shift')]
    for p in offset.POS:
        assert f"(s{p} - c{p})*{offset.LSB_EST[p]:g}" in shift
    assert offset.LSB_EST["s"] > offset.LSB_EST["de"] > offset.LSB_EST["ee"]
    # design runs: the trapezoid and c2 a PULSE from t = 0
    monkeypatch.setattr(offset, "SMOOTH", False)
    offset.write_deck(tmp_path, "/h/real.spice", str(net), [".ic v(a)=1"])
    deck = (tmp_path / "offset.sp").read_text()
    assert "floor(time/2e-10" in deck and "Vc2p c2p0 0 pulse(" in deck
    # a netlist without mon fails (the load can't be built)
    net.write_text("* no mon\n")
    with pytest.raises(offset.lane_start.StartError):
        offset.write_deck(tmp_path, "/h/real.spice", str(net), [])


def test_smooth_square_known_answer():
    import offset
    per, edge, t_r = 200e-12, 40e-12, 50e-12
    expr = offset.smooth_square(t_r, per, edge)
    f = lambda t: eval(expr.replace("tanh", "np.tanh").replace("sin", "np.sin").replace("time", "t"))
    # 0 at the rising crossing, the trapezoid's slope there (full swing 2 over the edge), +-1 at
    # a quarter period after and before, falling through 0 half a period later
    assert abs(f(t_r)) < 1e-9
    h = 1e-15
    assert (f(t_r + h) - f(t_r - h)) / (2 * h) == pytest.approx(2 / edge, rel=1e-4)
    assert f(t_r + per / 4) == pytest.approx(1.0) and f(t_r - per / 4) == pytest.approx(-1.0)
    assert abs(f(t_r + per / 2)) < 1e-9 and f(t_r + per / 2 + 5e-12) < 0 < f(t_r + 5e-12)
    # a slow clock (3.2 ns) is a tanh of the time near its crossings: tanh(2) one edge after
    # one, within 0.1 % of the rail 100 ps after
    slow = offset.smooth_square(0.0, 3.2e-9, edge)
    g = lambda t: eval(slow.replace("tanh", "np.tanh").replace("sin", "np.sin").replace("time", "t"))
    assert g(40e-12) == pytest.approx(np.tanh(2.0), abs=1e-3) and g(-100e-12) < -0.999
    with pytest.raises(ValueError):
        offset.smooth_square(0.0, 100e-12, 40e-12)          # no square of that period and edge


def test_bench_deck_without_the_fixed_cm_ramp(tmp_path, monkeypatch):
    import offset
    monkeypatch.setattr(offset, "FIXED_CM", False)
    monkeypatch.setattr(offset, "PAUSE_FREE", False)
    net = tmp_path / "cells.spice"
    net.write_text(_mon_netlist())
    offset.write_deck(tmp_path, "/h/real.spice", str(net), [])
    deck = (tmp_path / "offset.sp").read_text()
    assert 'echo "RMP 1 fixed' not in deck and 'echo "RMP 1 found' in deck
    assert deck.index('echo "SSG 1') < deck.index('echo "RMP 1 found') < deck.index("wrdata")
    # the log then needs the sign-sign's ramp at each other pair, not the fixed-cm one
    log = _bench_log(changed=True).replace("RMP 1 fixed", "XX").replace("RME 1 fixed", "XX")
    assert ("RME", 1, "found") in offset.parse_log(log)
    with pytest.raises(measure.MeasureError):
        offset.parse_log(_bench_log())


def test_read_checks_known_answers():
    import offset
    t = np.arange(0, 10e-9, 1e-12)
    wave = {"time": t, "dde": np.where(t > 5e-9, 0.2, -0.2), "dee": np.where(t > 5e-9, 0.005, -0.2)}
    # the loop's reads against the waveform: none wrong, then one wrong (in either order), and an
    # output still under Q_RESOLVED at its read counted
    assert offset.read_checks([4.8e-9, 5.2e-9], {"de": [0, 1]}, wave) == (0, 0)
    assert offset.read_checks([4.8e-9, 5.2e-9], {"de": [1, 1]}, wave) == (1, 0)
    assert offset.read_checks([4.8e-9, 5.2e-9], {"de": [0, 0]}, wave) == (1, 0)
    assert offset.read_checks([4.8e-9, 5.2e-9], {"ee": [0, 1]}, wave) == (0, 1)
    with pytest.raises(KeyError):
        offset.read_checks([4.8e-9], {"s": [0]}, wave)                 # no such column


def test_read_wave_needs_every_column(tmp_path):
    import offset
    cols = ["time", "v(dck)", "v(dse)", "v(dcme)"] + [f"v({x}{p})" for p in offset.POS for x in ("d", "dt")]
    rows = [" ".join(f"{k * 1e-12 + 0.1 * j:g}" if j == 0 else "0.5" for j in range(len(cols))) for k in range(3)]
    (tmp_path / "w.txt").write_text(" ".join(cols) + "\n" + "\n".join(rows) + "\n")
    w = offset.read_wave(tmp_path / "w.txt")
    assert {"dck", "dse", "dcme", "dde", "dtde"} <= set(w) and len(w["time"]) == 3
    for gone in ("v(dck)", "v(dtee)"):
        keep = [k for k, c in enumerate(cols) if c != gone]
        text = " ".join(cols[k] for k in keep) + "\n" + "\n".join(
            " ".join(r.split()[k] for k in keep) for r in rows) + "\n"
        (tmp_path / "w.txt").write_text(text)
        with pytest.raises(measure.MeasureError):
            offset.read_wave(tmp_path / "w.txt")
    (tmp_path / "w.txt").write_text("")
    with pytest.raises(measure.MeasureError):
        offset.read_wave(tmp_path / "w.txt")


def test_mon_clock_sources_known_answers():
    import monclocks
    # c2 (400 ps) at mon_tb's delay 150 ps after its t = 0, its 50 % crossing 20 ps into the edge
    ref = 0.26e-9
    assert monclocks.first_crossing("c2", ref, 0.25e-9) == pytest.approx(0.43e-9, abs=1e-15)
    assert monclocks.first_crossing("c2", ref, 0.44e-9) == pytest.approx(0.63e-9, abs=1e-15)
    assert monclocks.first_crossing("c2", ref, 0.0) == pytest.approx(0.03e-9, abs=1e-15)
    assert monclocks.first_crossing("c4", ref, 0.0) == pytest.approx((0.26e-9 + 0.42e-9) % 0.8e-9, abs=1e-15)
    lines = monclocks.cml_clock_lines("c2", ref, smooth=True, start=0.25e-9)
    assert lines[0].startswith("Bc2p c2p0 0 V = {vcc-1.12} + 0.12*u(time-4.3e-10)*tanh(")
    assert lines[1].startswith("Bc2n c2n0 0 V = {vcc-1.12} - 0.12*u(time-4.3e-10)*tanh(")
    assert lines[2:] == ["Rc2p c2p0 c2_p 100", "Rc2n c2n0 c2_n 100"]
    pulse = monclocks.cml_clock_lines("c2", ref)
    assert pulse[0] == "Vc2p c2p0 0 pulse({vcc-1.24} {vcc-1.00} 1e-11 40p 40p 1.6e-10 4e-10)"
    with pytest.raises(ValueError):
        monclocks.cml_clock_lines("c2", ref, smooth=False, start=0.25e-9)
    # az_sweep's four clocks as before: c2 and c4 CML, ck125 and ckl into a kit inverter each
    four = monclocks.mon_clock_lines(ref)
    assert pulse[0] in four and "xdrl ckl ckla vdd vss sg13g2_inv_1" in four
    assert sum(l.startswith("Vc4") for l in four) == 2


# ---- the start (offset.py: an operating point with self-heating off, in partitions, held by
# .ic in the bench's own run) ----

def test_start_deck_no_self_heating_op_and_prints(tmp_path):
    import offset
    net = tmp_path / "cells.spice"
    net.write_text(_mon_netlist())
    offset.start_deck(tmp_path / "s.sp", tmp_path / "header_noheat.spice", str(net),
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
    assert {"vcc", "vdd", "vss", "ckp_s", "c2p0", "c2n0", "ck125s", "ckls", "b_cal", "x_cal", "dse"} <= src
    assert not {"c4n0", "c4p0"} & src
    assert not {"ck_p", "cka_p", "cal0", "cme", "se_p", "qee_p"} & src
    bench = offset.bench_nets(part)
    assert {"ck_p", "ck_n", "cal0", "ine_p", "t1_0", "ib11", "fe_p", "ib40", "c2_p", "ck125a"} <= bench
    assert not {"cka_p", "ckb_p", "ck125", "ckl", "mon0", "c4_n"} & bench
    assert inst["xmi0"] == "mon_in" and inst["xdraw0"] == "mismatch_draws" and "xmon0" not in inst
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
    # a wire-estimate capacitor is left out (open in the partitions' operating points)
    assert offset.subckt_body(".subckt s a\nxu a 0 cell_u\ncw1 a 0 5f\n.ends\n", "s") == (
        ["a"], ["xu a 0 cell_u"])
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
    assert list(plan) == ["clock", "replica", "summer", "lat_in", "data", "l2", "error", "spare_in",
                          "spare", "spare_l2", "load", "keepers", "mon"]
    assert plan["clock"][1] == {} and plan["keepers"][1] == {}
    assert plan["data"][1]["cka_p"] == "clock" and plan["l2"][1]["ckb_p"] == "clock"
    assert plan["mon"][0] == ["xmi0", "xdraw0", "xmi2", "xdraw2", "xmi4"]
    assert plan["mon"][1] == {"ckb_n": "clock", "ckb_p": "clock", "qde_n": "data", "qde_p": "data",
                              "qee_n": "error", "qee_p": "error", "qs_n": "spare", "qs_p": "spare"}
    assert plan["replica"][1] == {}
    assert plan["summer"][1] == {"qs_p": "guess", "qs_n": "guess"}           # feedback: a guess
    assert plan["lat_in"][1] == {"cme": "replica", "se_p": "summer", "se_n": "summer"}
    assert plan["data"][1] == {"xhe.ld_p": "lat_in", "xhe.ld_n": "lat_in", "cka_p": "clock", "cka_n": "clock"}
    assert plan["error"][1] == {"lee_p": "lat_in", "lee_n": "lat_in", "cka_p": "clock", "cka_n": "clock"}
    assert plan["spare_l2"][1] == {"qs_p": "spare", "qs_n": "spare", "cka_p": "clock",
                                   "cka_n": "clock"}                        # solved there, not guessed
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


def test_ramp_figures_take_the_input_at_the_rising_clock_crossing():
    import offset
    t = np.arange(0, 8e-9, 1e-12)
    t0 = 80e-12                                         # the latches' clock crosses upwards at t0 + k 200 ps
    dck = np.sin(2 * np.pi * 5e9 * (t - t0))
    k_of_t = np.floor((t - t0 - 130e-12) / 200e-12) + 1  # the next input, 130 ps after an instant
    thr, step = 1.3e-3, 0.9e-3
    # up 20 steps from -6 mV, then down: the input at decision k
    def u_of(k):
        k = np.asarray(k)
        return np.where(k < 20, -6e-3 + step * k, -6e-3 + step * (40 - k))
    dse = u_of(np.clip(k_of_t, 0, None))
    ks = np.arange(0, 39)
    inst = t0 + 200e-12 * ks
    dec = (u_of(ks) > thr).astype(int)
    # the latch output: the decision at each instant, held to the next one
    kd = np.clip(np.floor((t - t0) / 200e-12), 0, 38).astype(int)
    dde = np.where(dec[kd] == 1, 0.2, -0.2)
    wave = {"time": t, "dck": dck, "dse": dse, "dde": dde}
    rows = [(int(k), 1 if k < 20 else 2, inst[k] + 50e-12, 0.0, {p: int(dec[k]) for p in offset.POS})
            for k in ks]
    out, bad, weak = offset.ramp_figures(rows, wave, ["de"])
    assert bad == 0 and weak == 0
    th, up, down, mem = out["de"]
    assert abs(up - u_of(np.argmax(u_of(ks) > thr))) < 1e-9        # the first 1 on the way up
    assert abs(th - thr) < step / 2                                  # an off-by-one step would miss
    assert abs(mem) < step / 2                                       # no memory: 0 within a step
    # a loop read that the waveform does not show is counted
    rows[5][4]["de"] = 1 - rows[5][4]["de"]
    assert offset.ramp_figures(rows, wave, ["de"])[1] == 1
    # an output still small at the read is counted as unresolved
    wave["dde"] = np.where(kd == 7, 0.004, dde)
    assert offset.ramp_figures(rows, wave, ["de"])[2] == 1
    # reads that do not follow one a decision raise
    with pytest.raises(measure.MeasureError):
        offset.ramp_figures(rows[:5] + rows[6:], wave, ["de"])


def test_start_nodeset_lines_and_the_mon_partition_plan():
    import offset
    import partstart
    assert partstart.nodeset_lines([("xa.n1_p", 0.0), ("xa.n1_n", 0.24)], 2.5) == [
        ".nodeset v(xa.n1_p)=2.5 v(xa.n1_n)=2.26"]
    assert len(partstart.nodeset_lines([(f"n{k}", 0.1) for k in range(9)], 2.0)) == 3   # four a line
    plan = offset.start_plan()
    assert set(plan.nodeset) == {"mon"}             # only mon's input latches A and B, one state each
    nodes = dict(plan.nodeset["mon"])
    assert len(nodes) == 2 * 2 * len(offset.POS)
    assert nodes["xmi0.n2_p"] == 0.0 and nodes["xmi4.n1_n"] == 0.24 and "xmi0.n3_p" not in nodes
    # a plan without nodesets keeps the field's default
    assert partstart.Plan(*plan[:8]).nodeset is None


def test_cal_waits_known_answers_between_temperatures_and_bad_input():
    import offset
    # the slowest gate's settling plus 0.15 ns, up to the next 50 ps: tt 27 C 1865 / 1001 ps
    assert offset.cal_waits("tt", 27) == pytest.approx((2.05e-9, 1.2e-9), abs=1e-15)
    assert offset.cal_waits("slow", 100) == pytest.approx((2.95e-9, 1.65e-9), abs=1e-15)
    assert offset.cal_waits("fast", 0) == pytest.approx((1.45e-9, 0.95e-9), abs=1e-15)
    # the bench's own waits follow them (imported at tt 27 C unless SIGNOFF_* say otherwise)
    r, f = offset.cal_waits(offset.CORNER, offset.TEMP)
    assert offset.TAP_SETTLE == r and offset.SETTLE_OP == f and offset.CAL_SETTLE == r
    # between two of a corner's temperatures: the larger figure of the two, whichever is larger
    saved = dict(offset.CAL_GATES_PS)
    try:
        offset.CAL_GATES_PS.clear()
        offset.CAL_GATES_PS.update({("tt", 0): (1000, "a", 2000, "b"), ("tt", 100): (3000, "c", 500, "d")})
        assert offset.cal_waits("tt", 50) == pytest.approx((3.15e-9, 2.15e-9), abs=1e-15)
        offset.CAL_GATES_PS.update({("tt", 0): (3000, "a", 500, "b"), ("tt", 100): (1000, "c", 2000, "d")})
        assert offset.cal_waits("tt", 50) == pytest.approx((3.15e-9, 2.15e-9), abs=1e-15)
        assert offset.cal_waits("tt", 0) == pytest.approx((3.15e-9, 0.65e-9), abs=1e-15)
        with pytest.raises(ValueError):
            offset.cal_waits("tt", 120)          # outside the measured temperatures
        with pytest.raises(ValueError):
            offset.cal_waits("ss", 27)           # no figures at that corner
        with pytest.raises(ValueError):
            offset.cal_waits("tt", "hot")        # garbled temperature
    finally:
        offset.CAL_GATES_PS.clear()
        offset.CAL_GATES_PS.update(saved)


def test_inline_subckts_of_a_head(tmp_path):
    import partstart   # puts benches/lane on the path for the lane's start
    lane_start = partstart.lane_start
    inc = tmp_path / "h.spice"
    inc.write_text(".subckt cell a b\nx1 a b sub\n.ends cell\n")
    head = ["title", f".include {inc}", ".subckt mon_in a b", "XQAD1 n1 a e vss npn13G2 nx=1",
            "+ m=1", "XMD b b vss vss sg13_lv_nmos w=2u", "Cwin1 a vss 5f", ".ends mon_in",
            ".subckt mismatch_draws a", "rd0 a 0 {1e9}", ".ends mismatch_draws"]
    found = lane_start.subckts("\n".join(head), "/kit", inline=True)
    assert found == {"cell": [("x1", "sub")],
                     "mon_in": [("xqad1", "npn13g2"), ("xmd", "sg13_lv_nmos")], "mismatch_draws": []}
    assert lane_start.subckts("\n".join(head), "/kit") == {"cell": [("x1", "sub")]}   # included only
    assert lane_start.subckts("title\nx1 a b cell", "/kit", inline=True) == {}   # an instance outside a subckt


def test_largest_step_per_corner_and_temperature():
    import offset
    # the step at which all of a row's samples ran through (6 ps at 100 C, 5 ps at tt 0 C), 4 ps
    # elsewhere
    assert offset.tmax_at("slow", 100) == 6e-12 and offset.tmax_at("tt", 100.0) == 6e-12
    assert offset.tmax_at("slow", 100.4) == 6e-12 and offset.tmax_at("slow", 99) == 4e-12
    assert offset.tmax_at("tt", 0) == 5e-12 and offset.tmax_at("fast", 0) == 4e-12
    assert offset.tmax_at("tt", 27) == offset.TMAX_DEFAULT == offset.TMAX_RETRY * 2
    with pytest.raises(ValueError):
        offset.tmax_at("tt", "hot")
