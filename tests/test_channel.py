"""Tests of the crestrx channel model (channel/channel.sp) and of its measurements
(channel/pulse.py). ngspice 45 runs every deck here, one at a time, one thread; the channel
is pure R, L, C and T, so no kit models are needed.

- Sdd21 from .ac between 50 ohm per side: 14 dB +- 0.5 dB at 5 GHz.
- The pulse response from .tran (100 ps, 30 ps edges) against an inverse FFT of that Sdd21:
  peak within 3 %, peak time within 3 ps, rms difference within 2 % of the peak.
- Negative cases, each a changed copy of the channel in a temporary folder: doubled loss,
  and 10 ps more delay, must fail the comparison with the original's Sdd21.
- The measurement itself: known answers (a pure delay, a gain of 0.5), and missing or
  garbled data must raise.
"""
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "channel"))
import pulse as P  # noqa: E402

LOSS_DB = 14.0
LOSS_TOL = 0.5
PEAK_TOL = 0.03
DELAY_TOL = 3e-12
RMS_TOL = 0.02


def pulse_ok(c):
    return abs(c["peak_rel"]) < PEAK_TOL and abs(c["delay"]) < DELAY_TOL and c["rms_rel"] < RMS_TOL


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_num(s):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", s.lower())
    if not m:
        raise ValueError(s)
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def scaled_copy(src, dst, rules):
    """Copy of the channel with element values scaled: rules maps a regex on the element
    name to a factor. Raises if no line matched a rule (the copy would test nothing)."""
    out, hits = [], {k: 0 for k in rules}
    for ln in pathlib.Path(src).read_text().splitlines():
        parts = ln.split()
        if len(parts) == 4 and not ln.startswith("*"):
            for pat, k in rules.items():
                if re.fullmatch(pat, parts[0]):
                    parts[3] = f"{spice_num(parts[3]) * k:.6g}"
                    ln = " ".join(parts)
                    hits[pat] += 1
        out.append(ln)
    assert all(hits.values()), hits
    pathlib.Path(dst).write_text("\n".join(out) + "\n")
    return dst


@pytest.fixture(scope="module")
def ref(tmp_path_factory):
    d = tmp_path_factory.mktemp("channel_ref")
    f, h = P.run_ac(P.CHANNEL_SP, d)
    t_ref, y_ref = P.ifft_pulse(f, h)
    t, y = P.run_tran(P.CHANNEL_SP, d)
    return {"f": f, "h": h, "t_ref": t_ref, "y_ref": y_ref, "t": t, "y": y}


def test_loss_at_5ghz(ref):
    il = P.loss_db_at(ref["f"], ref["h"], 5e9)
    assert abs(il - LOSS_DB) < LOSS_TOL, il


def test_loss_rises_with_frequency(ref):
    il = [P.loss_db_at(ref["f"], ref["h"], f) for f in (1e8, 1e9, 5e9, 1e10, 2e10)]
    assert all(b > a for a, b in zip(il, il[1:])), il


def test_pulse_matches_ifft(ref):
    c = P.compare(ref["t_ref"], ref["y_ref"], ref["t"], ref["y"])
    print("channel:", c)
    assert pulse_ok(c), c
    # the delay is the channel's: about 2 ns (0.3 ns ladder + 1.7 ns T line)
    assert 1.9e-9 < c["t_sim"] < 2.4e-9, c


def test_doubled_loss_fails(ref, tmp_path):
    ch = scaled_copy(P.CHANNEL_SP, tmp_path / "channel_2x.sp",
                     {r"R0|Rs\d|Ls\d": 2.0, r"Rd\d": 0.5, r"Cd\d": 2.0})
    f, h = P.run_ac(ch, tmp_path)
    il = P.loss_db_at(f, h, 5e9)
    assert not abs(il - LOSS_DB) < LOSS_TOL, il
    t, y = P.run_tran(ch, tmp_path)
    c = P.compare(ref["t_ref"], ref["y_ref"], t, y)
    print("doubled loss: il =", il, c)
    assert not pulse_ok(c), c


def test_changed_delay_fails(ref, tmp_path):
    src = P.CHANNEL_SP.read_text()
    assert src.count("TD=1.7n") == 1
    ch = tmp_path / "channel_delay.sp"
    ch.write_text(src.replace("TD=1.7n", "TD=1.71n"))
    t, y = P.run_tran(ch, tmp_path)
    c = P.compare(ref["t_ref"], ref["y_ref"], t, y)
    print("changed delay:", c)
    assert not pulse_ok(c), c
    assert 8e-12 < c["delay"] < 12e-12, c


# ---- the measurement itself, no ngspice ----

def test_ifft_known_answers():
    f = P.DF * np.arange(0, 2001)
    tau = 1e-9
    t, y = P.ifft_pulse(f, np.exp(-2j * np.pi * f * tau))
    tp, yp = P.peak(t, y)
    # a pure delay: the trapezoid (flat top 130..200 ps) comes out delayed by tau
    assert abs(yp - 1) < 0.02 and 1.125e-9 < tp < 1.205e-9, (tp, yp)
    t2, y2 = P.ifft_pulse(f, 0.5 * np.exp(-2j * np.pi * f * tau))
    c = P.compare(t, y, t2, y2)
    assert abs(c["peak_rel"] + 0.5) < 0.01 and not pulse_ok(c)
    c = P.compare(t2, y2, t, y)
    assert abs(c["peak_rel"] - 1.0) < 0.02 and not pulse_ok(c)


def test_compare_sees_delay_both_ways():
    t = np.arange(0, 4e-9, 1e-12)
    a = P.trapezoid(t, t0=1e-9, tr=60e-12, width=60e-12)
    b = P.trapezoid(t, t0=1.005e-9, tr=60e-12, width=60e-12)
    assert abs(P.compare(t, a, t, b)["delay"] - 5e-12) < 0.5e-12
    assert abs(P.compare(t, b, t, a)["delay"] + 5e-12) < 0.5e-12


def test_cursors_known_answer():
    t = np.arange(0, 2e-9, 1e-12)
    y = np.interp(t, [0, 0.5e-9, 0.6e-9, 0.7e-9, 0.8e-9, 2e-9], [0, 0.1, 1.0, 0.4, 0.2, 0])
    c = P.cursors(t, y)
    assert abs(c[0] - 1.0) < 2e-3 and abs(c[1] - 0.4) < 2e-3 and abs(c[2] - 0.2) < 2e-3
    assert abs(c[-1] - 0.1) < 2e-3


def test_missing_and_garbled_data_fail(tmp_path):
    with pytest.raises(P.MeasureError):
        P.read_wrdata(tmp_path / "nothing.txt", 2)
    g = tmp_path / "garbled.txt"
    g.write_text("time vd\n1e-12 0.1\n2e-12 abc\n")
    with pytest.raises(P.MeasureError):
        P.read_wrdata(g, 2)
    g.write_text("time vd\n1e-12 0.1 0.3\n2e-12 0.2 0.4\n")
    with pytest.raises(P.MeasureError):
        P.read_wrdata(g, 2)
    with pytest.raises(P.MeasureError):
        P.peak(np.arange(3.0), np.array([0.0, np.nan, 1.0]))
    with pytest.raises(P.MeasureError):
        P.ifft_pulse(np.array([]), np.array([]))


def test_missing_channel_file_fails(tmp_path):
    with pytest.raises(P.MeasureError):
        P.run_ac(tmp_path / "no_such_channel.sp", tmp_path, fmax=1e9)


# ---- channel.sp holds the values that channel/fit_channel.py prints ----

def _block(text, name):
    m = re.search(rf"^\.subckt {name} .*?$(.*?)^\.ends", text, re.M | re.S)
    assert m, name
    return {ln.split()[0]: spice_num(ln.split()[3]) for ln in m.group(1).splitlines()
            if ln.strip() and not ln.startswith("*")}


def test_values_match_fit():
    import fit_channel as F
    v = F.values_for_scale(F.solve())
    sp = P.CHANNEL_SP.read_text()
    zs, ys, yh = _block(sp, "chan_zs"), _block(sp, "chan_ys"), _block(sp, "chan_yh")
    want_z = {"R0": v["r0"], "Lm": v["lm"]}
    want_y = {"Cm": v["cm"]}
    for k in range(5):
        want_z[f"Rs{k}"], want_z[f"Ls{k}"] = v["rk"][k], v["lk"][k]
        want_y[f"Rd{k}"], want_y[f"Cd{k}"] = v["rdk"][k], v["cdk"][k]
    assert set(zs) == set(want_z) and set(ys) == set(want_y) == set(yh)
    for k, w in want_z.items():
        assert zs[k] == pytest.approx(w, rel=1e-3), k
    for k, w in want_y.items():
        assert ys[k] == pytest.approx(w, rel=1e-3), k
        half = 2 * w if k.startswith("R") else w / 2
        assert yh[k] == pytest.approx(half, rel=1e-3), k
    assert f"TD={F.TD_T * 1e9:g}n" in sp and sp.count("250f") == 2
    assert F.CPAD == 250e-15 and F.NSEC == 100


def test_ladder_accurate_to_10ghz():
    """The 100-section ladder against the distributed line of the same total Z and Y."""
    import fit_channel as F
    v = F.values_for_scale(F.solve())
    f = np.linspace(0.1e9, 10e9, 100)
    a = F.s21_from_abcd(F.ladder_abcd(v, f))
    b = F.s21_from_abcd(F.line_abcd(v, f))
    assert np.max(np.abs(20 * np.log10(np.abs(a / b)))) < 0.15
    assert np.max(np.abs(np.angle(a / b) / (2 * np.pi * f))) < 0.5e-12


# ---- non-finite data and ngspice's failures must raise ----

@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_data_fails(tmp_path, value):
    g = tmp_path / "nan.txt"
    g.write_text(f"time vd\n1e-12 0.1\n2e-12 {value}\n3e-12 0.2\n")
    with pytest.raises(P.MeasureError, match="bad data"):
        P.read_wrdata(g, 2)
    g.write_text("time vd\n1e-12 0.1\n2e-12 0.3\n3e-12 0.2\n")
    assert P.read_wrdata(g, 2).shape == (3, 2)
    f = P.DF * np.arange(0, 100)
    h = np.exp(-2j * np.pi * f * 1e-9)
    h[7] = complex(value)
    with pytest.raises(P.MeasureError, match="not finite"):
        P.ifft_pulse(f, h)


def test_ngspice_error_line_with_exit_0_fails(tmp_path):
    """ngspice 45 exits 0 after "Error: no such vector": the log's error line must fail the run."""
    deck = "error line\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nwrdata x.txt v(zz)\n.endc\n.end\n"
    with pytest.raises(P.MeasureError, match="no such vector"):
        P.run_ngspice(deck, tmp_path, "bad")
    assert (tmp_path / "bad.log").exists()
    good = "no error\nR1 a 0 1k\nV1 a 0 1\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n"
    assert "v(a)" in P.run_ngspice(good, tmp_path, "good")


def test_ngspice_unknown_subcircuit_fails(tmp_path):
    deck = "unknown subckt\nR1 a 0 1k\nV1 a 0 1\nX1 a b nosuch\n.control\nop\n.endc\n.end\n"
    with pytest.raises(P.MeasureError, match="unknown subckt"):
        P.run_ngspice(deck, tmp_path, "bad")


def fake_ngspice(tmp_path, monkeypatch, out, rc):
    """An `ngspice` first on PATH that prints `out` and exits with rc."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text(f"#!/bin/sh\ncat <<'EOF'\n{out}\nEOF\nexit {rc}\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}:{__import__('os').environ['PATH']}")


@pytest.mark.parametrize("out, rc, fails", [
    ("Circuit: x\nNo. of Data Rows : 1", 0, False),
    ("Circuit: x\nNo. of Data Rows : 1", 1, True),            # a non-zero exit alone
    ("Circuit: x\nerror: something", 0, True),                 # an error line alone
    ("Circuit: x\nERROR: something else", 0, True),
    ("doAnalyses: TRAN:  Timestep too small\nfatal: giving up", 0, True),
    ("Warning: no such subcircuit nosuch", 0, True),
])
def test_run_ngspice_judges_exit_and_log(tmp_path, monkeypatch, out, rc, fails):
    fake_ngspice(tmp_path, monkeypatch, out, rc)
    if fails:
        with pytest.raises(P.MeasureError):
            P.run_ngspice("deck\n.end\n", tmp_path / "run")
    else:
        assert "Data Rows" in P.run_ngspice("deck\n.end\n", tmp_path / "run")
