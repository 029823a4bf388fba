"""Tests of the lane bench benches/lane/lane.py (ngspice only on a small RC deck): the settings it
takes from signoff's environment, the deck's text (clock polarity, input polarity, code sources, the lane
instance built from spice/crestrx_lane.sp), the codes' source (hand codes or the model's
pipeline, never a silent fallback), the stop-time check, the progress marks and their parser."""
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lane"))
import lane  # noqa: E402
import measure  # noqa: E402

ENV = dict(SIGNOFF_CORNER="tt", SIGNOFF_VCC="2.5", SIGNOFF_VDD="1.2",
           SIGNOFF_HEADER="/h/header.spice", SIGNOFF_NETLIST="/h/netlist.spice")


def deck_of(tmp_path, codes=None, ck_delay=68e-12, corner="tt"):
    h = lane.hand_codes(corner)
    c = dict(h["codes"], **(codes or {}))
    lane.write_deck(tmp_path, "/h/header.spice", "/h/netlist.spice", corner, c, ck_delay)
    return (tmp_path / "lane.sp").read_text()


def elements(text):
    """name -> list of nodes (an x line: its nodes, then ('subckt', name))."""
    out = {}
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith(("*", ".", "+")):
            continue
        name = tok[0].lower()
        if name.startswith("x"):
            out[name] = tok[1:-1] + [("subckt", tok[-1])]
        elif name[0] in "rcl":
            out[name] = tok[1:3]
        elif name[0] in "vi":
            out[name] = tok[1:3] + [" ".join(tok[3:])]
        elif name[0] == "b":
            out[name] = tok[1:3] + [line.split("=", 1)[1].strip()]
    return out


def b_value(expr, t):
    """A B-source expression of `time` (tanh, sin) evaluated at the times t."""
    return eval(expr, {"tanh": np.tanh, "sin": np.sin, "time": np.asarray(t, float)})


def subckt_ports(text, name):
    for line in text.splitlines():
        tok = line.split()
        if len(tok) > 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            return tok[2:]
    raise AssertionError(f"no .subckt {name}")


def lane_net(els, port):
    ports = lane.lane_ports(lane.LANE_SP.read_text())
    return els["xlane"][ports.index(port)]


def through(els, net, kinds="rc"):
    """Nets one two-terminal element (of the kinds given) away from net."""
    found = set()
    for name, nodes in els.items():
        if name[0] in kinds and len(nodes) == 2 and net in nodes:
            found.add(nodes[1] if nodes[0] == net else nodes[0])
    return found


# ---- settings from the environment ----
def test_vcc_and_vdd_come_from_their_own_variables():
    s = lane.settings(ENV)
    assert s["vcc"] == 2.5 and s["vdd"] == 1.2
    s = lane.settings(dict(ENV, SIGNOFF_VCC="2.625", SIGNOFF_VDD="1.26"))
    assert s["vcc"] == 2.625 and s["vdd"] == 1.26


@pytest.mark.parametrize("corner", ["ss", "typ", "", None])
def test_an_unknown_corner_fails(corner):
    env = dict(ENV)
    if corner is None:
        del env["SIGNOFF_CORNER"]
    else:
        env["SIGNOFF_CORNER"] = corner
    with pytest.raises(lane.LaneError):
        lane.settings(env)
    with pytest.raises(lane.LaneError):
        lane.hand_codes(corner)


def test_an_unknown_corner_writes_no_deck(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.write_deck(tmp_path, None, None, "ss", lane.hand_codes("tt")["codes"], 68e-12)


def test_every_corner_has_its_hand_codes():
    for c in lane.CORNERS:
        h = lane.hand_codes(c)
        lane.check_codes(h["codes"])
        assert 0 <= h["ck_delay_s"] < 200e-12


def test_a_missing_supply_fails():
    env = dict(ENV)
    del env["SIGNOFF_VCC"]
    with pytest.raises(lane.LaneError):
        lane.settings(env)


# ---- the deck's text ----
def test_clock_polarity(tmp_path, monkeypatch):
    # CI's deck has the PULSE trapezoids (PULSE_CLOCK); the smooth clock (design runs) below
    assert "vckp ckp_s 0 pulse(" in deck_of(tmp_path, ck_delay=57e-12)
    monkeypatch.setattr(lane, "PULSE_CLOCK", False)
    els = elements(deck_of(tmp_path, ck_delay=57e-12))
    assert "vckp" not in els and "pulse(" not in deck_of(tmp_path).lower()
    # the smooth source whose EMF rises through 0 15 ps after the delay (the 50 % point of the
    # 30 ps edge that the model's delay starts) reaches port ck_p through 50 ohm and a capacitor
    t_x = 57e-12 + 15e-12
    h = 1e-15
    for src, port, sign in (("bckp", "ck_p", 1), ("bckn", "ck_n", -1)):
        node, gnd, expr = els[src]
        assert gnd == "0"
        assert abs(b_value(expr, t_x)) < 1e-9
        # a 30 ps edge's slope at the crossings (0.5 V in 30 ps a side), not a 15 or 60 ps one
        slope = (b_value(expr, t_x + h) - b_value(expr, t_x - h)) / (2 * h)
        assert sign * slope == pytest.approx(0.5 / 30e-12, rel=1e-3)
        # +-0.25 V a quarter period after / before, falling through 0 half a period later
        assert sign * b_value(expr, t_x + 50e-12) == pytest.approx(0.25, abs=1e-6)
        assert sign * b_value(expr, t_x - 50e-12) == pytest.approx(-0.25, abs=1e-6)
        assert abs(b_value(expr, t_x + 100e-12)) < 1e-9
        assert sign * b_value(expr, t_x + 105e-12) < 0 < sign * b_value(expr, t_x + 5e-12)
        # the period: 200 ps, mean 0 (the AC coupling holds no offset)
        tt = np.linspace(0, 200e-12, 2001)[:-1]
        assert np.allclose(b_value(expr, tt + 200e-12), b_value(expr, tt), atol=1e-9)
        assert abs(np.mean(b_value(expr, tt))) < 1e-6
        (r_end,) = through(els, node, "r")
        assert lane_net(els, port) in through(els, r_end, "c")
    # the samplers' clock that the eyes are folded on: cka, p then n
    assert lane.VECTORS["clock"] == ("v(xlane.cka_p)", "v(xlane.cka_n)")


def test_the_pulse_clock_and_the_smooth_one():
    """With pulse (the default, PULSE_CLOCK) the trapezoid: its edge starts at the delay, 30 ps
    edges, 70 ps flat, 200 ps period, so its 50 % crossing is the smooth clock's (CRESTRX_LANE_SMOOTH,
    design runs)."""
    p, n = lane.clock_sources(57e-12, pulse=True)
    assert p == "vckp ckp_s 0 pulse(-0.25 0.25 5.7000e-11 3e-11 3e-11 7e-11 2e-10)"
    assert n == "vckn ckn_s 0 pulse(0.25 -0.25 5.7000e-11 3e-11 3e-11 7e-11 2e-10)"
    b = lane.clock_sources(57e-12, pulse=False)
    assert [l.split()[:3] for l in b] == [["bckp", "ckp_s", "0"], ["bckn", "ckn_s", "0"]]
    assert "(time-7.2e-11)" in b[0] and "(time-7.2e-11)" in b[1]
    assert lane.PULSE_CLOCK            # CI never sets CRESTRX_LANE_SMOOTH
    assert lane.TMAX == "5p"           # nor CRESTRX_LANE_TMAX


def test_the_rotation_inside_the_compared_edges():
    # a window of 6.7 to 32.2 ns: inside, 3.35 ns after the last step's ramp
    inside, after = lane.rotation_inside((6.7e-9, 32.2e-9))
    assert inside and after == pytest.approx(32.2e-9 - 28.85e-9)
    # a window that ends inside the last step's ramp, or starts after the first step, is not
    for w in ((6.7e-9, 28.82e-9), (9.7e-9, 35e-9)):
        assert not lane.rotation_inside(w)[0]
    # the steps in either order give the same answer
    assert lane.rotation_inside((6.7e-9, 32.2e-9), lane.ROTATION[::-1]) == (inside, after)


def test_the_clock_vectors_are_saved(tmp_path):
    text = deck_of(tmp_path)
    save = next(l for l in text.splitlines() if l.startswith("save "))
    assert "v(xlane.cka_p) v(xlane.cka_n)" in save


def test_input_polarity(tmp_path):
    """The transmitter's out_p (a 1 is out_p high) reaches rxp through the channel's p side."""
    els = elements(deck_of(tmp_path))
    tx_ports = subckt_ports((tmp_path / "tx_prbs7.sp").read_text(), "tx_prbs7")
    ch_ports = subckt_ports((ROOT / "channel" / "channel.sp").read_text(), "channel")
    for side in ("p", "n"):
        tx_out = els["xtx"][tx_ports.index(f"out_{side}")]
        assert els["xch"][ch_ports.index(f"in_{side}")] == tx_out
        ch_out = els["xch"][ch_ports.index(f"out_{side}")]
        assert lane_net(els, f"rx{side}") in through(els, ch_out, "c")


def decoded(els, prefix, n, signed):
    v = 0
    for k in range(n):
        net = lane_net(els, f"{prefix}{k}")
        (src,) = through(els, net, "r")
        assert src in ("vdd_b", "0")
        v |= (src == "vdd_b") << k
    return v - (1 << n) if signed and v >> (n - 1) else v


@pytest.mark.parametrize("tap1, tap2", [(26, -5), (-7, 9), (0, -32)])
def test_tap_codes_and_signs_reach_the_lane(tmp_path, tap1, tap2):
    els = elements(deck_of(tmp_path, dict(tap1=tap1, tap2=tap2, ctle=12, dlev=40, trim_s=-3, trim_ee=-50,
                                          trim_eo=63)))
    assert decoded(els, "tap1_", 6, True) == tap1
    assert decoded(els, "tap2_", 6, True) == tap2
    assert decoded(els, "ctle", 4, False) == 12
    assert decoded(els, "dlev", 6, False) == 40
    assert decoded(els, "trim_s", 7, True) == -3
    assert decoded(els, "trim_de", 7, True) == 0
    assert decoded(els, "trim_ee", 7, True) == -50          # beyond the 6-bit range
    assert decoded(els, "trim_eo", 7, True) == 63
    for name in ["cal1", "cal2", "cal3", "cal4", "spare_pos1", "spare_pos2"]:
        assert through(els, lane_net(els, name), "r") == {"0"}
    for name in ["cal0", "spare_pos0"]:
        assert through(els, lane_net(els, name), "r") == {f"{name}_s"}


def test_the_rotation_step_is_make_before_break(tmp_path):
    """spare_pos = 1, then cal0 high, cal0 low, spare_pos back (rtl/crestrx_seq.sv's order),
    each from a pwl source at 0 at t = 0 with ROT_RAMP ramps, inside the run."""
    steps = [(n, t, v) for n, t, v in lane.ROTATION]
    assert steps[0][0] == "spare_pos0" and steps[0][2] == 1
    assert [(n, v) for n, _, v in steps[1:3]] == [("cal0", 1), ("cal0", 0)]
    assert steps[3][0] == "spare_pos0" and steps[3][2] == 0
    times = [t for _, t, _ in steps]
    assert times == sorted(times) and times[-1] < lane.NBITS * lane.UI
    text = deck_of(tmp_path)
    for name in ("cal0", "spare_pos0"):
        line = next(l for l in text.splitlines() if l.startswith(f"v_{name} "))
        assert line.split(None, 3)[3].lower().startswith("pwl(0 0 ")
    assert lane.shorted_windows() == {0: (steps[1][1], steps[2][1] + lane.ROT_RAMP
                                          + lane.MON_OFF_AFTER)}


def test_codes_out_of_range_fail(tmp_path):
    for bad in (dict(tap2=32), dict(ctle=16), dict(dlev=-1), dict(tap1=1.0), dict(trim_de=64),
                dict(trim_s=-65)):
        with pytest.raises(lane.LaneError):
            deck_of(tmp_path, bad)


def test_the_lane_instance_follows_the_subckt_line():
    text = (".subckt crestrx_lane rxp rxn ck_p ck_n iref vcc vdd vss\n"
            "+ " + " ".join(f"ctle{k}" for k in range(4)) + "\n"
            "* a comment between continuation lines\n"
            "+ " + " ".join(f"tap1_{k} tap2_{k} dlev{k}" for k in range(6)) + "\n"
            "+ " + " ".join(f"trim_{p}{k}" for p in ("de", "do", "ee", "eo", "s") for k in range(7)) + "\n"
            "+ spare_pos0 spare_pos1 spare_pos2 cal0 cal1 cal2 cal3 cal4 pd_tap2 pd_err\n"
            "+ " + " ".join(f"d{k}" for k in range(32)) + " ck312 mon0 mon1 mon2 mon3 mon4\n"
            "xbias iref ib0 bias\n.ends crestrx_lane\n")
    ports = lane.lane_ports(text)
    assert ports[:8] == ["rxp", "rxn", "ck_p", "ck_n", "iref", "vcc", "vdd", "vss"]
    assert ports[-6:] == ["ck312", "mon0", "mon1", "mon2", "mon3", "mon4"]
    lines = lane.lane_instance(ports)
    nets = lines[0].split()[1:-1]
    assert len(nets) == len(ports) and nets[7] == "0"
    assert nets[ports.index("tap2_3")] == "tap2_3"
    assert sorted(lines[1:]) == sorted(f"c_mon{k} mon{k} 0 2f" for k in range(5))


def test_the_real_lane_instance(tmp_path):
    els = elements(deck_of(tmp_path))
    ports = lane.lane_ports(lane.LANE_SP.read_text())
    assert len(els["xlane"]) == len(ports) + 1
    assert els["xlane"][-1] == ("subckt", "crestrx_lane")


def test_an_unknown_lane_port_fails():
    with pytest.raises(lane.LaneError):
        lane.lane_instance(["rxp", "rxn", "ck_p", "ck_n", "iref", "vcc", "vdd", "vss", "foo"])
    with pytest.raises(lane.LaneError):
        lane.lane_instance(["rxp", "rxn"])          # the codes and outputs are missing
    with pytest.raises(lane.LaneError):
        lane.lane_ports("* no subckt here\n")


def test_the_written_deck_has_no_start_up_help(tmp_path):
    text = deck_of(tmp_path)
    assert not any(l.startswith(".ic") for l in text.splitlines())
    assert "uic" not in text.lower()


def test_the_first_step_of_the_start(tmp_path):
    """The lane without its deserialiser, the sources at 0 V, an op written to preop.raw."""
    text = lane.preop_deck(tmp_path, deck_of(tmp_path))
    lane_pre = (tmp_path / "lane_preop.sp").read_text()
    assert not any(l.split()[0].startswith(("xdes", "xwck")) for l in lane_pre.splitlines() if l.split())
    assert "r_xdes0_d0 d0 vss 1k" in lane_pre and "r_xwck_ckl ckl vss 1k" in lane_pre
    assert f".include {tmp_path / 'lane_preop.sp'}" in text and str(lane.LANE_SP) not in text
    els = elements(text)
    assert els["vckp"][2] == "0" and els["vckn"][2] == "0"
    assert "xtx" not in els and els["rtx0p"] == ["txp", "0"] and els["rtx0n"] == ["txn", "0"]
    ctl = text[text.index(".control"):]
    assert "\nop\n" in ctl and f"write {tmp_path / 'preop.raw'}" in ctl and "tran" not in ctl


def test_the_op_deck(tmp_path):
    h = lane.hand_codes("fast")
    lane.write_deck(tmp_path, None, None, "fast", h["codes"], h["ck_delay_s"], analysis="op")
    text = (tmp_path / "lane_op.sp").read_text()
    ctl = text[text.index(".control"):]
    assert "\nop\n" in ctl and "tran" not in ctl
    assert ".include /h" not in text and "crestrx_lane.sp" in text


# ---- the codes' source ----
def test_a_missing_pipeline_fails_and_does_not_fall_back(tmp_path):
    def missing():
        raise ModuleNotFoundError("No module named 'model.pipeline'")
    with pytest.raises(lane.LaneError, match="missing"):
        lane.pipeline_codes(tmp_path, importer=missing)


def fake_pipeline(result):
    m = types.ModuleType("pipeline")
    m.calls = []

    def run(run_dir, mode="full", log=None):
        m.calls.append(Path(run_dir))
        if isinstance(result, Exception):
            raise result
        return result
    m.run = run
    return m


GOOD = dict(codes=dict(ctle=9, tap1=20, tap2=-3, dlev=12, trim_de=1, trim_do=-2, trim_ee=0,
                       trim_eo=3, trim_s=-1), ck_delay_s=51e-12, train_time_us=40.0,
            train_fail=0, model_eye_mv=150.0, model_eye_ui=0.8, h_margin_ui=0.3, params={})


def test_the_pipeline_codes_are_used(tmp_path):
    m = fake_pipeline(GOOD)
    c = lane.pipeline_codes(tmp_path / "model", importer=lambda: m)
    assert c["codes"] == GOOD["codes"] and c["ck_delay_s"] == 51e-12
    assert c["model_eye_mv"] == 150.0 and m.calls == [tmp_path / "model"]


def test_the_pipeline_codes_may_be_numpy_ints(tmp_path):
    np = pytest.importorskip("numpy")
    good = dict(GOOD, codes={k: np.int64(v) for k, v in GOOD["codes"].items()})
    c = lane.pipeline_codes(tmp_path, importer=lambda: fake_pipeline(good))
    assert c["codes"] == GOOD["codes"] and all(type(v) is int for v in c["codes"].values())


@pytest.mark.parametrize("bad", [RuntimeError("training failed"), dict(GOOD, codes={"ctle": 3}),
                                 {k: v for k, v in GOOD.items() if k != "ck_delay_s"},
                                 dict(GOOD, ck_delay_s=300e-12)])
def test_a_failing_pipeline_fails(tmp_path, bad):
    with pytest.raises(lane.LaneError):
        lane.pipeline_codes(tmp_path, importer=lambda: fake_pipeline(bad))


# ---- the run itself, ngspice stood in ----
HOLD = "bstart_hold0 xlane.vtt 0 i = 10000*(v(xlane.vtt)-(2))*(1-u(time))"
def full_dat(path, t_stop, n=50):
    lines = ["time v(ck312)"] + [f"{t_stop * k / (n - 1):.12e} 0.0" for k in range(n)]
    Path(path).write_text("\n".join(lines) + "\n")


def stand_in(monkeypatch, tmp_path, t_end_fraction=1.0, eye=100.0):
    seen = {}

    def fake_ngspice(deck, log, progress, t_stop, poll_s=20.0):
        Path(log).write_text(" Reference value :  1.0e-09\n")
        full_dat(deck.parent / "lane.dat", t_stop * t_end_fraction)
        return 0

    def fake_figures(path, sent, **kw):
        seen.update(kw, sent=sent)
        return dict(bit_errors=0, bits_checked=256, eye_height_mv=eye, eye_width_ui=0.8,
                    energy_pj_per_bit=10.0, info_lag="-90")
    monkeypatch.setattr(lane, "run_ngspice", fake_ngspice)
    monkeypatch.setattr(measure, "lane_figures", fake_figures)
    monkeypatch.setattr(lane, "start_hold", lambda run, deck, header: [HOLD])
    monkeypatch.setattr(lane, "mon_figures", lambda dat, vdd, shorted=None: ["mon_even_mismatches = 0"])
    monkeypatch.setattr(lane, "mon0_short_figures",
                        lambda dat, vdd: ["mon0_short_compared = 4", "mon0_short_mismatches = 0"])
    return dict(ENV, SIGNOFF_DIR=str(tmp_path)), seen


def test_the_run_passes_vcc_vdd_and_the_stop_time(monkeypatch, tmp_path, capsys):
    env, seen = stand_in(monkeypatch, tmp_path)
    env.update(SIGNOFF_VCC="2.375", SIGNOFF_VDD="1.14", SIGNOFF_CORNER="slow")
    lane.run_lane(env, use_pipeline=False)
    assert seen["vcc"] == 2.375 and seen["vdd"] == 1.14
    assert seen["t_stop"] == pytest.approx(lane.NBITS * lane.UI)
    assert seen["vectors"]["clock"] == ("v(xlane.cka_p)", "v(xlane.cka_n)")
    out = capsys.readouterr().out
    assert out.splitlines()[0] == f"# progress: {tmp_path / 'progress.log'}"
    assert "bit_errors = 0" in out and "eye_height_error_pct" not in out
    assert "hand codes" in out and "slow" in out


def test_the_start_goes_before_the_control_block(monkeypatch, tmp_path):
    env, _ = stand_in(monkeypatch, tmp_path)
    lane.run_lane(env, use_pipeline=False)
    text = (tmp_path / "lane.sp").read_text()
    assert text.index(HOLD) < text.index(".control")


def test_a_short_waveform_fails(monkeypatch, tmp_path):
    env, _ = stand_in(monkeypatch, tmp_path, t_end_fraction=0.6)
    with pytest.raises(lane.LaneError, match="before the stop time"):
        lane.run_lane(env, use_pipeline=False)


def test_check_complete(tmp_path):
    full_dat(tmp_path / "a.dat", 38e-9)
    assert lane.check_complete(tmp_path / "a.dat", 38e-9) == pytest.approx(38e-9)
    full_dat(tmp_path / "b.dat", 20e-9)
    with pytest.raises(lane.LaneError, match="timestep too small"):
        lane.check_complete(tmp_path / "b.dat", 38e-9, "doAnalyses: TRAN:  Timestep too small")
    (tmp_path / "c.dat").write_text("time v(ck312)\n")
    with pytest.raises(lane.LaneError):
        lane.check_complete(tmp_path / "c.dat", 38e-9)


def test_the_run_on_the_pipeline_prints_the_eye_error(monkeypatch, tmp_path, capsys):
    env, _ = stand_in(monkeypatch, tmp_path, eye=120.0)
    lane.run_lane(env, use_pipeline=True, importer=lambda: fake_pipeline(GOOD))
    out = capsys.readouterr().out
    # |150 - 120| / 120
    assert "eye_height_error_pct = 25\n" in out
    assert "model pipeline" in out
    deck = (tmp_path / "lane.sp").read_text()
    # the pipeline's 51 ps delay: the PULSE clock's edge starts there (its crossing at 66 ps)
    assert "vckp ckp_s 0 pulse(-0.25 0.25 5.1000e-11 " in deck


def test_a_closed_eye_prints_the_figures_and_fails(monkeypatch, tmp_path, capsys):
    env, _ = stand_in(monkeypatch, tmp_path, eye=-20.0)
    with pytest.raises(lane.LaneError, match="closed"):
        lane.run_lane(env, use_pipeline=True, importer=lambda: fake_pipeline(GOOD))
    out = capsys.readouterr().out
    assert "eye_height_mv = -20" in out and "eye_height_error_pct" not in out


def test_the_run_without_a_pipeline_fails(monkeypatch, tmp_path):
    env, _ = stand_in(monkeypatch, tmp_path)

    def missing():
        raise ImportError("no model.pipeline")
    with pytest.raises(lane.LaneError, match="missing"):
        lane.run_lane(env, use_pipeline=True, importer=missing)
    assert not (tmp_path / "lane.sp").exists()


def test_the_command_line_refuses_an_unknown_corner(monkeypatch):
    with pytest.raises(SystemExit) as e:
        lane.main(["--op-check", "ss"])
    assert "unknown corner" in str(e.value)


def test_progress_parser():
    assert lane.last_sim_time("4.12E-09\n8.24001E-09\n") == pytest.approx(8.24001e-09)
    assert lane.last_sim_time("") is None
    with pytest.raises(lane.LaneError, match="unparsed"):
        lane.last_sim_time("4.12E-09\nError: no such vector\n")


RC_DECK = """rc
v1 a 0 pulse(0 1 0 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
set wr_singlescale
{body}
.endc
.end
"""


def _rc(tmp_path, name, body):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(RC_DECK.format(body=body))
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    assert r.returncode == 0, r.stdout[-2000:]
    return np.loadtxt(tmp_path / f"{name}.dat"), r.stdout


def test_progress_marks_leave_the_transient_unchanged(tmp_path):
    # ngspice itself: the marked run writes one mark a tenth and the same waveform as one
    # uninterrupted run; a mark not reached writes the waveform so far and quits (no rerun)
    t_stop = 20e-9
    plain, _ = _rc(tmp_path, "plain", f"tran 1p {t_stop:.4e} 0 {lane.TMAX}\nwrdata {tmp_path / 'plain.dat'} v(b)")
    wr = f"wrdata {tmp_path / 'marked.dat'} v(b)"
    marked, _ = _rc(tmp_path, "marked", "\n".join(
        lane.progress_tran_lines(t_stop, tmp_path / "st.log", wr) + [wr]))
    assert marked.shape == plain.shape and np.array_equal(marked, plain)
    marks = [float(x) for x in (tmp_path / "st.log").read_text().split()]
    assert len(marks) == lane.PROGRESS_MARKS - 1
    assert marks == sorted(marks) and marks[0] == pytest.approx(t_stop / 10, rel=1e-3)
    # a transient stopped short (here by a breakpoint of its own before the first mark)
    wr = f"wrdata {tmp_path / 'short.dat'} v(b)"
    short, out = _rc(tmp_path, "short", "\n".join(
        ["stop when time > 1e-9"] + lane.progress_tran_lines(t_stop, tmp_path / "st2.log", wr)
        + [wr]))
    assert "ended before its progress mark" in out
    assert short[-1, 0] < 2.1e-9 and len((tmp_path / "st2.log").read_text().split()) == 1


RUSAGE = """Total elapsed time (seconds) = 26.538
Total iterations = 283
Transient iterations = 36
Circuit Equations = 18632
Total analysis time (seconds) = 12.7028
Transient iterations for the last time point = 0
"""


def test_held_op_cost_is_total_less_transient_iterations():
    assert lane.held_op_cost(RUSAGE) == (247, pytest.approx(12.7028))
    with pytest.raises(lane.LaneError, match="Transient iterations"):
        lane.held_op_cost(RUSAGE.replace("Transient iterations = 36\n", ""))
    with pytest.raises(lane.LaneError):
        lane.held_op_cost(RUSAGE.replace("= 36", "= 300"))
    with pytest.raises(lane.LaneError):
        lane.held_op_cost("garbled")


def test_the_start_check_deck_runs_half_a_nanosecond(tmp_path):
    lane.write_deck(tmp_path, "h.spice", "n.spice", "tt", lane.HAND_CODES["tt"]["codes"],
                    73.4e-12, analysis="start")
    text = (tmp_path / "lane_start.sp").read_text()
    assert "tran 1p 5.0000e-10 0 5p" in text and "rusage everything" in text
    assert f"wrdata {tmp_path / 'lane_start.dat'} " in text
    assert not (tmp_path / "lane.sp").exists()


def test_progress_tells_the_operating_point_from_the_transient(tmp_path, monkeypatch):
    # a stand-in ngspice: solves its "operating point" for 0.5 s, then says so and runs on
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nsleep 0.5\necho 'Initial Transient Solution'\nsleep 0.6\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:" + __import__("os").environ["PATH"])
    deck, log, progress = tmp_path / "lane.sp", tmp_path / "lane.log", tmp_path / "progress.log"
    deck.write_text("* deck\n")
    progress.write_text("")
    assert lane.run_ngspice(deck, log, progress, 41.2e-9, poll_s=0.2) == 0
    lines = progress.read_text().splitlines()
    kinds = ["transient" in ln for ln in lines]
    assert kinds[0] is False and kinds[-1] is True          # first the op, then the transient
    assert kinds == sorted(kinds)                            # never back to the op


def _mon_table(path, lag, bits, n_words=14, garble=None, drop=None):
    """A wrdata table (time, d0..d31, ck312, mon0..mon4) in which d changes 0.1 ns after each
    word start (3.2 ns words) and ck312 rises 1.6 ns into the word; mon0 / mon4 carry bit bits[0]
    and mon1 bit bits[1] of the word lag words later in d (they change with d); mon2 / mon3 are
    0. garble = (t0, t1): mon0 reads the inverse of its bit in words starting in that window.
    drop: a column left out."""
    rng = np.random.default_rng(7)
    words = rng.integers(0, 2, size=(n_words + 8, 32))
    tw = 3.2e-9
    t = np.arange(0.0, n_words * tw, 20e-12)
    k = np.clip(((t - 0.1e-9) // tw).astype(int), 0, None)
    cols = {f"v(d{j})": 1.2 * words[k, j] for j in range(32)}
    ph = (t % tw) / tw
    cols["v(ck312)"] = np.where((ph > 0.5) & (ph < 0.999), 1.2, 0.0)
    m0 = words[k + lag, bits[0]].astype(float)
    if garble:
        m0 = np.where((k * tw >= garble[0]) & (k * tw < garble[1]), 1 - m0, m0)
    cols["v(mon0)"] = 1.2 * m0
    cols["v(mon4)"] = 1.2 * words[k + lag, bits[0]]
    cols["v(mon1)"] = 1.2 * words[k + lag, bits[1]]
    cols["v(mon2)"] = cols["v(mon3)"] = 0.0 * t
    if drop:
        del cols[drop]
    names = ["time"] + list(cols)
    rows = np.column_stack([t] + [cols[n] for n in cols])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6g}" for x in r) for r in rows) + "\n")
    return path


def _line(out, key):
    return [ln for ln in out if ln.startswith(key)][0]


def test_mon_figures_known_answers(tmp_path):
    # bit 30 / 31 of the same word: 0 mismatches, found at lag 0
    out = lane.mon_figures(_mon_table(tmp_path / "a.dat", 0, (30, 31)), 1.2)
    assert _line(out, "mon_even_mismatches") == "mon_even_mismatches = 0"
    assert _line(out, "mon_odd_mismatches") == "mon_odd_mismatches = 0"
    assert "bit 30 of d, leading d by 0 words" in _line(out, "# mon_even")
    assert "bit 31 of d, leading d by 0 words" in _line(out, "# mon_odd")
    # another place and a lead of one word are found as such (not read as the same word)
    out = lane.mon_figures(_mon_table(tmp_path / "b.dat", 1, (24, 7)), 1.2)
    assert "bit 24 of d, leading d by 1 words" in _line(out, "# mon_even")
    assert "bit 7 of d, leading d by 1 words" in _line(out, "# mon_odd")


def test_mon_figures_shorted_window(tmp_path):
    # mon0 wrong in the words read inside its shorted window: left out there, 0 mismatches; the
    # same garble without the window counts
    dat = _mon_table(tmp_path / "g.dat", 0, (30, 31), garble=(12.8e-9, 25.6e-9))
    out = lane.mon_figures(dat, 1.2, {0: (12.8e-9, 27.0e-9)})
    assert _line(out, "mon_even_mismatches") == "mon_even_mismatches = 0"
    assert any(ln.startswith("# info_mon0_shorted") for ln in out)
    out = lane.mon_figures(dat, 1.2)
    assert int(_line(out, "mon_even_mismatches").split("=")[1]) == 4


def test_mon_figures_missing_column_fails(tmp_path):
    with pytest.raises(Exception):
        lane.mon_figures(_mon_table(tmp_path / "m.dat", 0, (30, 31), drop="v(mon4)"), 1.2)
