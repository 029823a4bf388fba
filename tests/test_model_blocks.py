"""Tests of the model's block-bench measurements (model/blocks.py) on synthetic waveforms with
known answers: no ngspice."""
import re
from pathlib import Path

import numpy as np
import pytest

from model import blocks as B

UI, TCK = B.UI, B.TCK


def _pwl(t, pts):
    return np.interp(t, [p[0] for p in pts], [p[1] for p in pts])


# ---------------------------------------------------------------- pulse (.ac -> IFFT)
def _write_ac(d, code, H0, f, H):
    with open(d / f"ac_c{code}.dat", "w") as fh:
        fh.write("frequency hli hli hs hs\n")
        for x, y in zip(f, H):
            fh.write(f"{x:.6e} {y.real:.9e} {y.imag:.9e} {y.real:.9e} {y.imag:.9e}\n")


@pytest.mark.parametrize("g", [0.1, 0.2])
def test_pulse_of_a_pure_delay(tmp_path, g):
    # H = g exp(-j 2 pi f tau): h(t) = g * 0.8 V * trapezoid(t - tau): peak 800 g mV
    tau = 2.0e-9
    # a flat response needs the whole edges' spectrum: 40 GHz (the bench sweeps to AC_FMAX,
    # where the channel has left nothing)
    n = int(round(40e9 / B.AC_DF))
    f = B.AC_DF * np.arange(1, n + 1)
    _write_ac(tmp_path, 8, g + 0j, f, g * np.exp(-2j * np.pi * f * tau))
    pu = B.pulse_ac_extract(tmp_path, codes=[8])
    h = np.array(pu["h_mv"][0])
    t = pu["t0_s"] + pu["dt_s"] * np.arange(len(h))
    assert h.max() == pytest.approx(800 * g, rel=0.03)
    # flat top from tau + 30 ps to tau + 100 ps
    assert np.interp(tau + 65e-12, t, h) == pytest.approx(800 * g, rel=0.03)
    assert abs(np.interp(tau - 50e-12, t, h)) < 0.05 * 800 * g
    assert abs(np.interp(tau + 200e-12, t, h)) < 0.05 * 800 * g


def test_pulse_missing_or_garbled(tmp_path):
    with pytest.raises(B.BenchError):
        B.pulse_ac_extract(tmp_path, codes=[8])
    (tmp_path / "ac_c8.dat").write_text("frequency a b c d\n1e8 1 0 x 0\n")
    with pytest.raises(B.BenchError):
        B.pulse_ac_extract(tmp_path, codes=[8])
    f = B.AC_DF * np.arange(1, 40)
    f[5] *= 1.01                                        # not the IFFT's grid
    _write_ac(tmp_path, 8, 0.1 + 0j, f, 0.1 * np.ones(len(f)))
    with pytest.raises(B.BenchError):
        B.pulse_ac_extract(tmp_path, codes=[8])


# ---------------------------------------------------------------- clock
CK_EDGE = 20e-12      # the synthetic cka's rising crossings: k TCK + CK_EDGE


def _cka(t):
    """cka_p - cka_n: rising crossings at k TCK + CK_EDGE, falling ones 100 ps later."""
    ph = (t - CK_EDGE) % TCK
    return np.where(ph < TCK / 2, 0.15, -0.15)


def _latch_q(t, v, phi, hold_start, full=300.0e-3):
    """A latch output: in its hold phase [s, s + 100 ps) the sign of v at s - CK... i.e. at its
    instant (hold start + (phi - hold start)); 5 x v in its transparent phase."""
    q = 5 * v
    for s in hold_start:
        ts = s + ((phi - s) % TCK if (phi - s) % TCK < TCK / 2 else (phi - s) % TCK - TCK)
        m = (t >= s) & (t < s + TCK / 2)
        q[m] = full * np.sign(np.interp(ts, t, v))
    return q


def _clock_wave(phi_e, phi_o, tog, dly=25e-12):
    t = np.arange(0, tog[-1] + 3 * TCK, 1e-12)
    c = _cka(t)
    w = {"time": t, "v(cka_p)": c / 2, "v(cka_n)": -c / 2}
    starts_e = np.arange(0, t[-1], TCK) + CK_EDGE
    for half, phi, shift, li, q, st in (("e", phi_e, 0.0, B.LI_E, "qde", starts_e),
                                        ("o", phi_o, UI, B.LI_O, "qdo", starts_e + UI)):
        lv = [B.A_BIG_MV * (1 if k % 2 == 0 else -1) for k in range(len(tog))]
        pts = [(0.0, -B.A_BIG_MV)]
        cur = -B.A_BIG_MV
        for tk, v in zip(tog, lv):
            cc = tk + shift + dly              # the zero crossing at the latch input
            pts += [(cc - 10e-12, cur), (cc + 10e-12, v)]
            cur = v
        pts.append((t[-1], cur))
        v = 1e-3 * _pwl(t, pts)
        w[li[0]], w[li[1]] = v / 2, -v / 2
        qq = _latch_q(t, v, phi, st)
        w[f"v({q}_p)"], w[f"v({q}_n)"] = qq / 2, -qq / 2
    return w


@pytest.mark.parametrize("phi_e,phi_o", [(37e-12, 137e-12), (61e-12, 158e-12), (5e-12, 112e-12)])
def test_clock_finds_the_sampling_instants(phi_e, phi_o):
    _, _, tog = B.clock_deck(2.2)
    w = _clock_wave(phi_e, phi_o, tog)
    r = B.clock_extract(w, tog)
    assert r["e"][0] == pytest.approx(phi_e, abs=B.DRIFT / 2 + 1e-12)
    assert r["o"][0] == pytest.approx(phi_o, abs=B.DRIFT / 2 + 1e-12)


def test_clock_outside_span_or_no_edge_fails():
    _, _, tog = B.clock_deck(2.2)
    w = _clock_wave(105e-12, 137e-12, tog)           # D_e's instant beyond the drift span
    with pytest.raises(B.BenchError):
        B.clock_extract(w, tog)
    w = _clock_wave(37e-12, 137e-12, tog)
    w[B.LI_E[0]] = np.zeros_like(w["time"]) + 1e-3
    w[B.LI_E[1]] = np.zeros_like(w["time"])          # no edge at D_e's input
    with pytest.raises(B.BenchError):
        B.clock_extract(w, tog)


# ---------------------------------------------------------------- latch
def _latch_wave(t_s, th_hi, th_lo, full=300.0):
    times, seq = B.latch_schedule(t_s)
    t = np.arange(0, times[-1] + 3 * TCK, 1e-12)
    pts, cur = [(0.0, -B.A_BIG_MV)], -B.A_BIG_MV
    for tk, v in zip(times, seq):
        pts += [(tk, cur), (tk + 20e-12, v)]
        cur = v
    pts.append((t[-1], cur))
    v = _pwl(t, pts)
    q = np.zeros_like(t)
    prev = -1
    for i, tk in enumerate(times):
        x = seq[i]
        th = th_hi if prev > 0 else th_lo
        dec = 1 if x > th else -1
        s0 = tk + UI - ((tk + UI - CK_EDGE) % TCK)           # the hold phase holding this instant
        m = (t >= s0) & (t < s0 + TCK / 2)
        q[m] = dec * full
        prev = dec
    c = _cka(t)
    w = {"time": t, B.LI_E[0]: 0.5e-3 * v, B.LI_E[1]: -0.5e-3 * v,
         "v(qde_p)": 0.5e-3 * q, "v(qde_n)": -0.5e-3 * q, "v(cka_p)": c / 2, "v(cka_n)": -c / 2}
    return w


def test_latch_hysteresis_and_its_sign():
    t_s = 45e-12                       # 25 ps into the hold phase that starts at CK_EDGE
    r = B.latch_extract(_latch_wave(t_s, -0.3, 0.3), t_s)
    # grid 0, +-2, +-5, +-10, +-20: thresholds -1 and +1 (midpoints)
    assert r["th_hi"] == pytest.approx(-1.0)
    assert r["th_lo"] == pytest.approx(1.0)
    assert r["hyst_mv"] == pytest.approx(2.0)
    r = B.latch_extract(_latch_wave(t_s, 0.3, -0.3), t_s)
    assert r["hyst_mv"] == pytest.approx(-2.0)
    r = B.latch_extract(_latch_wave(t_s, -3.0, 3.0), t_s)
    assert r["hyst_mv"] == pytest.approx(7.0)                  # thresholds -3.5 and +3.5
    with pytest.raises(B.BenchError):
        B.latch_extract(_latch_wave(t_s, 50.0, 50.0), t_s)      # never decides 1


# ---------------------------------------------------------------- taps
def _taps_wave(t_s_o, g1, sign1, g2, sign2, f1=0.8):
    t1, t2 = B.taps_schedule(t_s_o)
    t = np.arange(0, t2[-1] + 0.6e-9, 1e-12)
    v = np.zeros_like(t)
    # tap 1: D_o's decision +1, -1, +1 at t_o = tk + UI/2; linear ramp from t_o - 20 ps
    # reaching f1 at t_o + UI
    q, ramp = -1.0, (UI + 20e-12) / f1
    for tk, qn in zip(t1, [1.0, -1.0, 1.0]):
        t_o = tk + UI / 2
        v += -sign1 * g1 * B.TAP_CODE * (qn - q) * np.clip((t - (t_o - 20e-12)) / ramp, 0, 1)
        q = qn
    v += -sign1 * g1 * B.TAP_CODE * (-1.0)
    q = -1.0
    for tk, qn in zip(t2, [1.0, -1.0]):
        v += -sign2 * g2 * B.TAP_CODE * (qn - q) * np.clip((t - tk) / 60e-12, 0, 1)
        q = qn
    v += -sign2 * g2 * B.TAP_CODE * (-1.0)
    w = {"time": t, B.LI_E[0]: 0.5e-3 * v, B.LI_E[1]: -0.5e-3 * v,
         "v(se_p)": 0.5e-3 * v, "v(se_n)": -0.5e-3 * v}
    return w


@pytest.mark.parametrize("g1,s1,g2,s2", [(2.0, 1, 1.5, 1), (4.0, -1, 3.0, -1), (1.5, 1, 3.0, -1)])
def test_taps_gain_sign_and_settling(g1, s1, g2, s2):
    t_s_o = 202e-12
    r = B.taps_extract(_taps_wave(t_s_o, g1, s1, g2, s2), t_s_o)
    assert r["tap1_mv_per_lsb"] == pytest.approx(g1, rel=0.01)
    assert r["tap2_mv_per_lsb"] == pytest.approx(g2, rel=0.01)
    assert (r["tap1_sign"], r["tap2_sign"]) == (s1, s2)
    assert r["tap1_settled"] == pytest.approx(0.8, abs=0.01)
    u1 = np.array(r["tap_steps"]["u1"])
    assert u1[0] == pytest.approx(0.0, abs=0.01) and u1[-1] == pytest.approx(1.0, abs=0.01)


def _taps_wave_overshoot(t_s_o, f1, g1=2.0, sign1=1):
    """Tap 1 alone: each of D_o's steps rises linearly to f1 of its settled size at D_e's next
    instant (one UI after D_o's), then moves linearly to 1 over the next UI and stays there: an
    overshoot at the instant for f1 > 1."""
    t1, _ = B.taps_schedule(t_s_o)
    t = np.arange(0, t1[-1] + 2e-9, 1e-12)
    v = np.zeros_like(t)
    q = -1.0
    for tk, qn in zip(t1, [1.0, -1.0, 1.0]):
        t_o = tk + UI / 2
        x = (t - (t_o - 20e-12)) / (UI + 20e-12)        # 1 at t_o + UI, D_e's next instant
        shape = np.where(x <= 1, f1 * np.clip(x, 0, 1), f1 + (1 - f1) * np.clip(x - 1, 0, 1))
        v += -sign1 * g1 * B.TAP_CODE * (qn - q) * shape
        q = qn
    v += -sign1 * g1 * B.TAP_CODE * (-1.0)
    return t, v


def _with_tap2(t_s_o, t, v, g2=1.5):
    _, t2 = B.taps_schedule(t_s_o)
    q = -1.0
    for tk, qn in zip(t2, [1.0, -1.0]):
        v = v - g2 * B.TAP_CODE * (qn - q) * np.clip((t - tk) / 60e-12, 0, 1)
        q = qn
    v = v + g2 * B.TAP_CODE
    return {"time": t, B.LI_E[0]: 0.5e-3 * v, B.LI_E[1]: -0.5e-3 * v,
            "v(se_p)": 0.5e-3 * v, "v(se_n)": -0.5e-3 * v}


@pytest.mark.parametrize("f1", [1.13, 0.7])
def test_taps_fraction_kept_as_measured(f1):
    """The drawn half's loop overshoots at the instant at slow (1.116 to 1.143): the fraction is
    the one measured, over 1 too (the bench once clipped it to 1 and under-counted tap 1)."""
    t_s_o = 202e-12
    t, v = _taps_wave_overshoot(t_s_o, f1)
    r = B.taps_extract(_with_tap2(t_s_o, t, v), t_s_o)
    assert r["tap1_settled"] == pytest.approx(f1, abs=0.01)
    assert r["f1_each"] == pytest.approx([f1] * 3, abs=0.01)
    assert r["tap1_mv_per_lsb"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("f1", [2.4, -0.3])
def test_taps_garbled_fraction_fails(f1):
    """A read at twice the step or more, or the wrong way, is a wrong edge or level: refused."""
    t_s_o = 202e-12
    t, v = _taps_wave_overshoot(t_s_o, f1)
    with pytest.raises(B.BenchError, match="garbled"):
        B.taps_extract(_with_tap2(t_s_o, t, v), t_s_o)


def test_taps_no_step_fails():
    t_s_o = 202e-12
    w = _taps_wave(t_s_o, 0.0, 1, 1.5, 1)
    with pytest.raises(B.BenchError):
        B.taps_extract(w, t_s_o)


# ---------------------------------------------------------------- trim
def _write_trim(d, step=1.1, sign=1, lstep=4.4, lin=24):
    vd = np.linspace(B.TRIM_V0, -B.TRIM_V0, int(round(2 * abs(B.TRIM_V0) / B.TRIM_DV)) + 1)
    for i, (kind, c) in enumerate(B.TRIM_CASES):
        if kind == "trim":
            th = sign * step * c
        else:
            th = lstep * min(c, lin) + 0.5 * lstep * max(c - lin, 0)
        qd = 20 * (vd - th * 1e-3)
        rows = np.column_stack([vd, vd / 2, -vd / 2, qd / 2, -qd / 2])
        sub = d / f"trim{i}"
        sub.mkdir(exist_ok=True)
        np.savetxt(sub / "trim.dat", rows, header="v-sweep a b c d", comments="")
    return {c: d / f"trim{i}" for i, c in enumerate(B.TRIM_CASES)}


def test_trim_steps_sign_and_range(tmp_path):
    r = B.trim_extract(_write_trim(tmp_path))
    # the track-mode step as swept; the model's step is the clocked one derived from it
    assert r["trim_track_mv_per_lsb"] == pytest.approx(1.1, rel=0.01)
    assert r["trim_mv_per_lsb"] == pytest.approx(1.1 * B.TRIM_CLOCKED_PER_TRACK, rel=0.01)
    assert 0.5 < B.TRIM_CLOCKED_PER_TRACK < 0.7
    assert r["trim_sign"] == 1
    assert r["dlev_mv_per_lsb"] == pytest.approx(4.4, rel=0.01)
    assert r["dlev_lin_max"] == 24
    r = B.trim_extract(_write_trim(tmp_path, step=2.2, sign=-1, lin=63))
    assert r["trim_track_mv_per_lsb"] == pytest.approx(2.2, rel=0.01)
    assert r["trim_mv_per_lsb"] == pytest.approx(2.2 * B.TRIM_CLOCKED_PER_TRACK, rel=0.01)
    assert r["trim_sign"] == -1
    assert r["dlev_lin_max"] == 63


def test_trim_missing_or_garbled(tmp_path):
    files = _write_trim(tmp_path)
    (tmp_path / "trim3" / "trim.dat").write_text("v a b c d\n0.1 0.2 nope 0 0\n")
    with pytest.raises(B.BenchError):
        B.trim_extract(files)
    files = _write_trim(tmp_path)
    files[("trim", 8)] = tmp_path / "absent"
    with pytest.raises(B.BenchError):
        B.trim_extract(files)
    files = _write_trim(tmp_path)
    files[("lev", 16)] = None                      # a case that did not run: no level step
    with pytest.raises(B.BenchError):
        B.trim_extract(files)
    files = _write_trim(tmp_path)
    files[("lev", 48)] = None                      # a high case missing fails too: no guess
    with pytest.raises(B.BenchError):
        B.trim_extract(files)
    files = _write_trim(tmp_path)
    f = tmp_path / "trim8" / "trim.dat"             # a high case that never crosses fails
    rows = np.loadtxt(f, skiprows=1, ndmin=2)
    rows[:, 3], rows[:, 4] = -1.0, 1.0
    np.savetxt(f, rows, header="v-sweep a b c d", comments="")
    with pytest.raises(B.BenchError):
        B.trim_extract(files)
    files = _write_trim(tmp_path)
    f = tmp_path / "trim2" / "trim.dat"             # a sweep that stopped short fails
    rows = np.loadtxt(f, skiprows=1, ndmin=2)
    np.savetxt(f, rows[:150], header="v-sweep a b c d", comments="")
    with pytest.raises(B.BenchError):
        B.trim_extract(files)


def test_ports_check_catches_a_change(tmp_path):
    f = tmp_path / "cells.spice"
    f.write_text(".subckt tap_sel a_p a_n b_p b_n sel out_p out_n ib vcc vss\n.ends\n")
    with pytest.raises(B.BenchError):
        B.check_ports([f])


# ---------------------------------------------------------------- the start (two-step runs)
def test_start_partitions_cover_every_instance():
    circuit = ["vvcc vcc 0 {vcc}", "xbias iref ib0 ib1 vtt vcc vdd 0 bias",
               "xhe a_p a_n q_p q_n ib0 vcc 0 dfe_half", "xho q_p q_n b_p b_n ib1 vcc 0 dfe_half",
               "xee lee_p lee_n ckh ckl qee_p qee_n ib1 vcc 0 slicer_e", "rl q_p 0 1k"]
    insts, bench = B.deck_instances(circuit)
    assert set(insts) == {"xbias", "xhe", "xho", "xee"}
    assert insts["xhe"][0] == ["a_p", "a_n", "q_p", "q_n", "ib0", "vcc", "0"]
    assert bench == ["vvcc vcc 0 {vcc}", "rl q_p 0 1k"]
    parts = B.assign_partitions(insts)
    # signal order, empty partitions skipped, the bias block in none
    assert [p[0] for p in parts] == ["half_e", "half_o", "error"]
    assert all("xbias" not in p[1] for p in parts)
    # an instance the start does not know fails; so does a deck with no partition at all
    insts2, _ = B.deck_instances(circuit + ["xnew a b c cell"])
    with pytest.raises(B.BenchError):
        B.assign_partitions(insts2)
    insts3, _ = B.deck_instances(["xbias iref ib0 vtt vcc vdd 0 bias"])
    with pytest.raises(B.BenchError):
        B.assign_partitions(insts3)


def test_hbt_paths_through_the_hierarchy():
    found = {"dfe_half": [("xsum", "dfe_sum"), ("xr1", "rppd")],
             "dfe_sum": [("xq1", "npn13g2"), ("xq2", "npn13g2"), ("xm1", "sg13_lv_nmos")],
             "bias": [("xq9", "npn13g2")]}
    circuit = ["xhe a b dfe_half", "xbias i o bias", "xq5 c b e 0 npn13G2 Nx=2", "rx a 0 1k"]
    assert B.hbt_paths_top(circuit, found) == ["xhe.xsum.xq1", "xhe.xsum.xq2", "xbias.xq9", "xq5"]
    with pytest.raises(B.BenchError):               # an HBT kind the start does not handle
        B.hbt_paths_top(["xp a b c 0 pnpMPA"], {})


def test_read_raw_op_known_and_garbled(tmp_path):
    names = [f"v(n{k})" for k in range(25)]
    body = ("Title: t\nNo. Variables: 25\nNo. Points: 1\nVariables:\n"
            + "".join(f"\t{k}\t{n}\tvoltage\n" for k, n in enumerate(names))
            + "Values:\n 0\t" + "\n\t".join(f"{0.1 * k:g}" for k in range(25)) + "\n")
    f = tmp_path / "op.raw"
    f.write_text(body)
    v = B.read_raw_op(f)
    assert v["v(n3)"] == pytest.approx(0.3) and len(v) == 25
    f.write_text(body.replace("\t2.4\n", "\n"))     # a value missing
    with pytest.raises(B.BenchError):
        B.read_raw_op(f)
    f.write_text(body.replace("\t2.4\n", "\tnan\n"))  # a NaN in the solution
    with pytest.raises(B.BenchError):
        B.read_raw_op(f)
    f.write_text(body.replace("\t2.4\n", "\tx\n"))
    with pytest.raises(B.BenchError):
        B.read_raw_op(f)


def test_log_failures():
    ok = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nDone\n"
    assert B.log_failures(ok) == []
    for bad in ("Error: no such vector v(x)", "Warning: singular matrix:  check node xq1",
                "doAnalyses: TRAN:  Timestep too small; time = 1e-10", "Warning: source stepping failed",
                "simulation(s) aborted"):
        assert B.log_failures(ok + bad + "\n"), bad
    # recovered: a singular matrix, a failed dynamic stepping, then a stepping that completed
    rec = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x\n"
           "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
           "Note: True gmin stepping completed\n")
    assert B.log_failures(rec) == []
    # not recovered: every stepping failed
    assert B.log_failures("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                          "Warning: source stepping failed\n")
    assert B.log_failures(rec + "Warning: singular matrix:  check node y\n")


def test_unused_bias_outputs_get_a_load():
    circuit = ["xbias iref ib0 ib1 ib2 vtt vcc vdd 0 bias", "xhe a b ib0 vcc 0 dfe_half",
               "xee c d ib2 vcc 0 slicer_e", "rx ib1 0 1k"]
    assert B.unused_bias_outputs(circuit) == ["ib1"]      # a bench resistor is no block


class _FakeRun:
    """Runner._exec stood in for: writes each partition's raw file and thermal prints; fails
    on the partition or deck named in fail."""

    def __init__(self, R, fail=None):
        self.R, self.fail, self.decks = R, fail, []

    def __call__(self, d, name, title, body, includes=None):
        self.decks.append((name, body))
        if self.fail == name:
            raise B.BenchError(f"{name}: ngspice failed")
        raw = [ln.split()[1] for ln in body if ln.startswith("write ")]
        if raw:
            nodes = ["vcc", "a", "b", "q_p", "xhe.n1", "xhe.xq1.t", "xbias.xo0.x0", "xbias.vb", "ib0"]
            B_txt = ("Variables:\n" + "".join(f"\t{k}\tv({n})\tvoltage\n" for k, n in enumerate(nodes))
                     + "".join(f"\t{k}\tv(dummy{k})\tvoltage\n" for k in range(len(nodes), 25))
                     + "Values:\n 0\t2.5\n" + "".join(f"\t{1.0 + 0.01 * k}\n" for k in range(1, 25)))
            Path(raw[0]).write_text(B_txt)
        # xho.xq1 off (1e-14 W): it gets the off hint in the real deck
        self.R.last_log = "\n".join(f"@q.{p}.qnpn13g2[p] = {w}\n@{p}:npn13g2_nx_vbic[rth] = 1e4"
                                    for p, w in (("xhe.xq1", "1e-3"), ("xho.xq1", "1e-14")))
        return d


def _runner(tmp_path, monkeypatch):
    hdr, net = tmp_path / "header.spice", tmp_path / "cells.spice"
    hdr.write_text("* header\n")
    (tmp_path / "noheat.spice").write_text("* header, self-heating off\n")
    net.write_text(".subckt dfe_half a b q_p q_n ib vcc vss\nXQ1 q_p a e vss npn13G2 Nx=1\n.ends\n")
    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    for k, v in (("SIGNOFF_HEADER", hdr), ("SIGNOFF_NETLIST", net), ("SIGNOFF_VDD", "1.2"),
                 ("PDK_ROOT", tmp_path / "pdk")):
        monkeypatch.setenv(k, str(v))
    monkeypatch.setattr(B.START, "no_selfheat_header", lambda h, d: tmp_path / "noheat.spice")
    return B.Runner(tmp_path / "run")


CIRCUIT = ["vvcc vcc 0 {vcc}", "xbias iref ib0 ib1 vtt vcc vdd 0 bias",
           "xhe a b q_p q_n ib0 vcc 0 dfe_half", "xho q_p q_n c d ib1 vcc 0 dfe_half"]


@pytest.mark.parametrize("analysis,kind,nodeset", [
    ("tran 1p 1n", ".ic ", True), ("tran 1p 1n", ".ic ", False), ("dc vd 0 1 1m", None, False),
    ("dc vd 0 1 1m", ".nodeset ", True)])
def test_run_holds_the_start_in_the_real_deck(tmp_path, monkeypatch, analysis, kind, nodeset):
    R = _runner(tmp_path, monkeypatch)
    fake = _FakeRun(R)
    monkeypatch.setattr(R, "_exec", fake)
    R.run("x", "title", CIRCUIT + [".option rshunt=1e9 klu", ".control", analysis, ".endc", ".end"],
          nodeset=nodeset)
    names = [n for n, _ in fake.decks]
    assert names == ["x_start_half_e", "x_start_half_o", "x"]       # partitions, then the deck
    # half_o takes q_p, q_n (half_e's) from a source behind 100 ohm; half_e loads ib1
    ho = fake.decks[1][1]
    assert any(ln.startswith("vstart_q_p q_p_start 0 ") for ln in ho)
    assert "rstart_q_p q_p_start q_p 100" in ho
    assert any(ln.startswith("rstartld_ib1 ib1 0") for ln in fake.decks[0][1])
    assert all("klu" not in ln for ln in fake.decks[0][1] if ln.startswith(".option"))
    # half_o's own pins c, d (absent from half_e) get a DC path there; q_p is half_e's own
    assert any(ln.startswith("rstartfl_c c 0") for ln in fake.decks[0][1])
    assert not any(ln.startswith("rstartfl_q_p ") for ln in fake.decks[0][1])
    assert not any(ln.startswith("rstartfl_") for ln in fake.decks[2][1])   # start only
    deck = fake.decks[2][1]
    # the off HBT's hint comes first in the control block, before the analysis
    k = deck.index(".control")
    assert deck[k + 1] == "alter @q.xho.xq1.qnpn13g2[off] = 1"
    assert deck.index(analysis) > k + 1
    assert not any("xhe.xq1.qnpn13g2[off]" in ln for ln in deck)
    assert not any(ln.startswith(".ic" if kind == ".nodeset " else ".nodeset") for ln in deck)
    if kind is None:                                 # .dc without a nodeset: no .ic either
        assert not any(ln.startswith(".ic") for ln in deck)
        return
    held = " ".join(ln for ln in deck if ln.startswith(kind))
    assert "v(xhe.xq1.t)=10" in held                 # thermal node at p x rth = 10 K
    assert "v(xho.xq1.t)=1e-10" in held
    assert "v(q_p)=" in held and "v(xhe.n1)=" in held
    assert "xbias.xo0" not in held                   # the bias mirrors' inner nodes stay free


@pytest.mark.parametrize("where", ["x_start_half_o", "x"])
def test_run_fails_without_a_retry(tmp_path, monkeypatch, where):
    R = _runner(tmp_path, monkeypatch)
    fake = _FakeRun(R, fail=where)
    monkeypatch.setattr(R, "_exec", fake)
    with pytest.raises(B.BenchError):
        R.run("x", "title", CIRCUIT + [".option rshunt=1e9 klu", ".control", "tran 1p 1n", ".endc", ".end"])
    names = [n for n, _ in fake.decks]
    # the deck itself is tried once; a start partition once with each of its attempts
    assert names.count(where) == (1 if where == "x" else len(B.START_ATTEMPTS))
    assert names[-1] == where                        # nothing after the failure


def test_a_partition_tries_its_attempts_in_order(tmp_path, monkeypatch):
    R = _runner(tmp_path, monkeypatch)
    fake = _FakeRun(R)
    tries = []

    def exec_(d, name, title, body, includes=None):
        if name == "x_start_half_o":
            tries.append(body)
            (d / f"{name}.log").write_text("failed\n")
            if len(tries) < 3:
                raise B.BenchError(f"{name}: ngspice failed")
        return fake(d, name, title, body, includes)
    monkeypatch.setattr(R, "_exec", exec_)
    R.run("x", "title", CIRCUIT + [".option rshunt=1e9 klu", ".control", "tran 1p 1n", ".endc", ".end"])
    assert len(tries) == 3
    # attempt 2 gives half_e's solution of its own nodes as half_o's nodeset
    assert not any(ln.startswith(".nodeset") for ln in tries[0])
    ns = " ".join(ln for ln in tries[1] if ln.startswith(".nodeset"))
    assert "v(xho.n1)=" in ns and "xhe." not in ns
    # attempt 3 (the 0.10 V guess, no feedback input to guess here) stays under Sparse
    assert all("klu" not in ln for ln in tries[2] if ln.startswith(".option"))
    d = tmp_path / "run" / "x"
    assert (d / "x_start_half_o.attempt1.failed.log").is_file()
    assert (d / "x_start_half_o.attempt2.failed.log").is_file()
    assert "half_o at attempt 3" in R.start_attempts["x"]
    assert "attempt 3" in (d / "x_start.txt").read_text()


def test_a_partition_without_a_mirror_skips_that_attempt(tmp_path, monkeypatch):
    R = _runner(tmp_path, monkeypatch)
    fake = _FakeRun(R, fail="x_start_half_e")
    monkeypatch.setattr(R, "_exec", fake)
    with pytest.raises(B.BenchError, match="attempts"):
        R.run("x", "title", CIRCUIT + [".option rshunt=1e9 klu", ".control", "tran 1p 1n", ".endc", ".end"])
    n_mirror = sum(1 for a in B.START_ATTEMPTS if a[2] == "mirror")
    assert [n for n, _ in fake.decks].count("x_start_half_e") == len(B.START_ATTEMPTS) - n_mirror
    solvers = [ln for n, b in fake.decks if n == "x_start_half_e" for ln in b if ln.startswith(".option")]
    assert any("klu" in ln for ln in solvers) and any("klu" not in ln for ln in solvers)


def test_mirror_nodeset():
    vals = {"xhe.n1": 1.5, "xhe.xl1.q_p": 2.25, "se_p": 2.4, "xhex.n2": 0.1}
    lines = B.mirror_nodeset(vals, "xhe", "xho")
    assert lines == [".nodeset v(xho.n1)=1.5 v(xho.xl1.q_p)=2.25"]
    assert B.mirror_nodeset({"a": 1.0}, "xhe", "xho") == []


def test_standins_start_balanced():
    pts = B.balanced_start([(0.0, -100.0), (1e-9, -100.0), (1.03e-9, 100.0)])
    assert pts[:3] == [(0.0, 0.0), (B.BAL_T0, 0.0), (B.BAL_T1, -100.0)]
    assert pts[3:] == [(1e-9, -100.0), (1.03e-9, 100.0)]
    with pytest.raises(B.BenchError):                # a change inside the balanced start
        B.balanced_start([(0.0, 5.0), (30e-12, 10.0)])
    lines = B._standin("xe", 2.0, [(0.0, -100.0), (1e-9, 100.0)], 200.0)
    assert lines[0].startswith("vxep xes_p 0 pwl(0 2  2e-11 2  5e-11 1.95")


# ---------------------------------------------------------------- the start's off hints
def test_off_hbts_by_power():
    log = ("@q.xa.xq1.qnpn13g2[p] = 3.0e-03\n@xa.xq1:npn13g2_nx_vbic[rth] = 6.0e+03\n"
           "@q.xa.xqn1.qnpn13g2[p] = 1.1e-14\n@q.xa.xq9.qnpn13g2[p] = -5.0e-15\n"
           "@q.xa.xq5.qnpn13g2[p] = 1.1e-06\n")
    assert B.off_hbts(log, ["xa.xq1", "xa.xqn1", "xa.xq9", "xa.xq5"]) == ["xa.xqn1", "xa.xq9"]
    # a 1 nW HBT is not off; the threshold is a parameter
    assert B.off_hbts(log, ["xa.xq5"]) == []
    assert B.off_hbts(log, ["xa.xq5"], below=1e-5) == ["xa.xq5"]


def test_off_hbts_missing_or_garbled_power_fails():
    with pytest.raises(B.BenchError):
        B.off_hbts("@q.xa.xq1.qnpn13g2[p] = 1e-3\n", ["xa.xq1", "xa.xq2"])
    with pytest.raises(B.BenchError):
        B.off_hbts("@q.xa.xq1.qnpn13g2[p] = nan-ish\n", ["xa.xq1"])
    with pytest.raises(B.BenchError):
        B.off_hbts("@q.xa.xq1.qnpn13g2[p] = nan\n", ["xa.xq1"])
    with pytest.raises(B.BenchError):
        B.off_hbts("", ["xa.xq1"])


def test_off_hints_come_before_every_analysis():
    ctl = [".option rshunt=1e9 klu", ".control", "set num_threads=1", "op", "ac lin 4 1 4", ".endc"]
    out = B.off_hints(ctl, ["xa.xqn1", "xb.xq9"])
    assert out[:2] == ctl[:2]
    assert out[2:4] == ["alter @q.xa.xqn1.qnpn13g2[off] = 1", "alter @q.xb.xq9.qnpn13g2[off] = 1"]
    assert out[4:] == ctl[2:]
    assert B.off_hints(ctl, []) == ctl
    with pytest.raises(B.BenchError):
        B.off_hints([".option klu", "op"], ["xa.xq1"])


# ---------------------------------------------------------------- the .ac's released start
def test_source_nodes():
    circuit = ["vvcc vcc 0 {vcc}", "vtxp ep 0 dc 0 ac 0.5", "rtxp ep txp 50",
               "bct0 ctv0 0 V = {vdd} * v(ctu0)", "bx a 0 i = v(b)", "e1 o1 0 a 0 2",
               "* vfoo x y 1", "xhe a b q_p q_n ib0 vcc 0 dfe_half"]
    got = B.source_nodes(circuit)
    assert {"vcc", "ep", "ctv0", "o1"} <= got and "0" in got
    assert not {"txp", "a", "b", "x", "q_p"} & got


def _hold_g(line, h):
    expr = line.split(" i = ", 1)[1].rsplit("*(v(", 1)[0].replace("v(hold_ctl)", repr(h))
    return eval(expr, {"exp": np.exp})


def test_release_lines_hold_then_let_go():
    vals = {"a": 1.25, "xhe.xq1.t": 10.0}
    lines = B.release_lines(vals)
    h0 = next(ln for ln in lines if ln.startswith("bhold0 "))
    assert h0.startswith("bhold0 a 0 i = ") and h0.endswith("*(v(a)-(1.25))")
    assert _hold_g(h0, 0.0) == pytest.approx(B.HOLD_G)                # held at the first point
    assert _hold_g(h0, 1.0) == 0.0                                    # no hold at the last
    assert _hold_g(h0, 1.0 - 1.0 / B.HOLD_STEPS) < B.HOLD_G * 10 ** (-B.HOLD_DECADES + 1)
    h1 = next(ln for ln in lines if ln.startswith("bhold1 "))
    assert h1.startswith("bhold1 xhe.xq1.t 0 i = ") and h1.endswith("*(v(xhe.xq1.t)-(10))")
    assert "vhold_ctl hold_ctl 0 dc 0" in lines
    # the strength is no node of its own: only the control and the held node appear
    assert set(re.findall(r"v\((\S+?)\)", h0)) == {"hold_ctl", "a"}
    with pytest.raises(B.BenchError):
        B.release_lines({"a": float("nan")})


def test_ac_hold_lines():
    vals = {"a": 1.25, "b": 2.0}
    lines = B.ac_hold_lines(vals)
    assert f"lhold0 a nhold0 {B.HOLD_L:g}" in lines
    assert f"rhold1 nhold1 0 {1 / B.HOLD_G_AC:g}" in lines
    ih = [ln for ln in lines if ln.startswith("ihold0 ")][0]
    assert float(ih.split()[-1]) / B.HOLD_G_AC == pytest.approx(1.25, abs=1e-12)
    # in DC the node sits at its value; in the .ac the hold is the inductor alone, nearly open
    y = 1 / (2j * np.pi * B.AC_DF * B.HOLD_L + 1 / B.HOLD_G_AC)
    assert abs(y) < 2e-11


def _raw_points(names, rows):
    txt = (f"Title: t\nPlotname: DC transfer characteristic\nNo. Variables: {len(names)}\n"
           f"No. Points: {len(rows)}\nVariables:\n"
           + "".join(f"\t{k}\t{n}\tvoltage\n" for k, n in enumerate(names)) + "Values:\n")
    for p, r in enumerate(rows):
        txt += f" {p}\t{r[0]:.15e}\n" + "".join(f"\t{x:.15e}\n" for x in r[1:])
    return txt


def test_release_point_is_the_sweeps_last(tmp_path):
    names = ["v(v-sweep)", "v(a)", "v(xhe.n1)"]
    n = B.HOLD_STEPS
    rows = [[k / n, 1.0 + 0.001 * k, 2.0 - 0.001 * k] for k in range(n + 1)]
    rows[-1][0] = 1.0 + 1e-16
    f = tmp_path / "rel.raw"
    f.write_text(_raw_points(names, rows))
    assert B.release_point(f, ["a", "xhe.n1"]) == {"a": pytest.approx(1.0 + 0.001 * n),
                                                    "xhe.n1": pytest.approx(2.0 - 0.001 * n)}
    with pytest.raises(B.BenchError):                # a node the release does not have
        B.release_point(f, ["a", "c"])
    f.write_text(_raw_points(names, rows[:-1]))      # the sweep stopped short of 1
    with pytest.raises(B.BenchError):
        B.release_point(f, ["a"])
    bad = [list(r) for r in rows]
    bad[-1][1] = float("nan")
    f.write_text(_raw_points(names, bad))
    with pytest.raises(B.BenchError):
        B.release_point(f, ["a"])
    f.write_text(_raw_points(names, rows).replace("Values:\n", "Values:\n 0\n"))
    with pytest.raises(B.BenchError):
        B.release_point(f, ["a"])


def _op_raw(path, nodes, currents):
    names = [f"v(n{k})" for k in range(20)] + [f"lhold{k}#branch" for k in range(len(nodes))]
    vals = [1.0] * 20 + list(currents)
    path.write_text("Title: t\nNo. Variables: %d\nNo. Points: 1\nVariables:\n" % len(names)
                    + "".join(f"\t{k}\t{n}\tcurrent\n" for k, n in enumerate(names))
                    + "Values:\n 0\t" + "\n\t".join(f"{v:g}" for v in vals) + "\n")


def test_hold_check_against_each_holds_limit(tmp_path):
    f = tmp_path / "op.raw"
    powers = {"xa.xq1": 3e-3}
    _op_raw(f, ["a", "xa.xq1.t", "c"], [1e-12, -2.7e-7, 2e-10])
    # the thermal hold carries 0.27 uW of a 3 mW HBT (limit 3 uW, 9 % of it), the electrical
    # ones 0.2 nA at most (0.2 % of theirs)
    r, node, i, lim = B.hold_check(f, ["a", "xa.xq1.t", "c"], powers)
    assert node == "xa.xq1.t" and i == pytest.approx(2.7e-7) and lim == pytest.approx(3e-6)
    assert r == pytest.approx(0.09)
    _op_raw(f, ["a", "xa.xq1.t", "c"], [1e-12, -2.7e-7, 2e-8])
    assert B.hold_check(f, ["a", "xa.xq1.t", "c"], powers)[:3] == (
        pytest.approx(0.2), "c", pytest.approx(2e-8))
    _op_raw(f, ["a", "xa.xq1.t", "c"], [1e-12, -4e-6, 2e-10])          # over 1e-3 of 3 mW
    assert B.hold_check(f, ["a", "xa.xq1.t", "c"], powers)[:2] == (pytest.approx(4e-6 / 3e-6), "xa.xq1.t")
    assert B.hold_limit("xb.xq9.t", powers) == B.HOLD_I_MAX            # no power known
    with pytest.raises(B.BenchError):                # a hold with no current in the file
        B.hold_check(f, ["a", "xa.xq1.t", "c", "d"], powers)


class _FakeAc(_FakeRun):
    """_FakeRun, and for the release and .ac runs their raw files: every case's sweep ends at
    1 with the nodes' values; the .ac's holds carry `current`."""

    def __init__(self, R, current=1e-12, fail=None):
        super().__init__(R, fail)
        self.current = current

    def __call__(self, d, name, title, body, includes=None):
        if name.endswith("_release") or re.fullmatch(r"x_ac\d", name):
            self.decks.append((name, body))
            if self.fail == name:
                raise B.BenchError(f"{name}: ngspice failed")
            holds = [ln.split()[1] for ln in body if re.match(r"(bhold\d|lhold)", ln)]
            for ln in body:
                if ln.startswith("write ") and "_release_" in ln:
                    n = B.HOLD_STEPS
                    rows = [[k / n] + [1.0] * len(holds) for k in range(n + 1)]
                    Path(ln.split()[1]).write_text(_raw_points(
                        ["v(v-sweep)", *[f"v({h})" for h in holds]], rows))
                elif ln.startswith("write ") and "_op_" in ln:
                    _op_raw(Path(ln.split()[1]), holds, [self.current] * len(holds))
            self.R.last_log = f"{name}: ctle_out_cm_v = 2.2\n"
            return d
        return super().__call__(d, name, title, body, includes)


CASES = [(["alter rct0 = 1k"], ["ac lin 10 1e8 1e9", "wrdata a.dat v(a)"]),
         (["alter rct0 = 1e9"], ["ac lin 10 1e8 1e9", "wrdata b.dat v(a)"])]


def test_ac_released_runs_start_release_and_held_ac(tmp_path, monkeypatch):
    R = _runner(tmp_path, monkeypatch)
    fake = _FakeAc(R)
    monkeypatch.setattr(R, "_exec", fake)
    R.run_ac_released("x", "title", CIRCUIT, CASES)
    names = [n for n, _ in fake.decks]
    assert names == ["x_start_half_e", "x_start_half_o", "x_release", "x_ac0", "x_ac1"]
    rel, ac0, ac1 = fake.decks[2][1], fake.decks[3][1], fake.decks[4][1]
    # the release: every start node but the supplies held, one DC sweep a case after its setup
    assert any(ln.startswith("bhold") and " q_p 0 " in ln for ln in rel)
    assert not any(ln.startswith("bhold") and " vcc 0 " in ln for ln in rel)
    k = rel.index(".control")
    assert rel[k + 1] == "alter @q.xho.xq1.qnpn13g2[off] = 1"
    dcs = [i for i, ln in enumerate(rel) if ln.startswith("dc vhold_ctl 0 1 ")]
    assert len(dcs) == 2 and rel.index("alter rct0 = 1k") < dcs[0] < rel.index("alter rct0 = 1e9") < dcs[1]
    assert not any(ln.startswith(("ac ", ".nodeset", ".ic")) for ln in rel)
    # each case's .ac: held through inductors at its own point, its own setup, no nodeset
    for ac, setup in ((ac0, "alter rct0 = 1k"), (ac1, "alter rct0 = 1e9")):
        assert any(ln.startswith("lhold") for ln in ac) and not any(ln.startswith("bhold") for ln in ac)
        assert not any(ln.startswith((".nodeset", ".ic")) for ln in ac)
        assert setup in ac and sum(ln.startswith("ac ") for ln in ac) == 1
        assert ac[ac.index(".control") + 1] == "alter @q.xho.xq1.qnpn13g2[off] = 1"
        assert any("keepopinfo" in ln for ln in ac if ln.startswith(".option"))
    # the cases' logs joined (the figures are read from the first case's)
    assert (tmp_path / "run" / "x" / "x.log").read_text() == R.last_log
    assert "x_ac0: ctle_out_cm_v" in R.last_log and "x_ac1:" in R.last_log
    assert R.attempts["x"].startswith("start released in DC")
    assert "x" in R.cpu_s and "x" in R.wall_s


def test_ac_released_fails_on_a_hold_carrying_current(tmp_path, monkeypatch):
    R = _runner(tmp_path, monkeypatch)
    monkeypatch.setattr(R, "_exec", _FakeAc(R, current=1e-3))
    with pytest.raises(B.BenchError, match="not the deck's own"):
        R.run_ac_released("x", "title", CIRCUIT, CASES)


@pytest.mark.parametrize("where", ["x_release", "x_ac0", "x_ac1"])
def test_ac_released_fails_with_its_run(tmp_path, monkeypatch, where):
    R = _runner(tmp_path, monkeypatch)
    fake = _FakeAc(R, fail=where)
    monkeypatch.setattr(R, "_exec", fake)
    with pytest.raises(B.BenchError):
        R.run_ac_released("x", "title", CIRCUIT, CASES)
    assert [n for n, _ in fake.decks][-1] == where


def test_an_ac_deck_does_not_go_through_run(tmp_path, monkeypatch):
    R = _runner(tmp_path, monkeypatch)
    monkeypatch.setattr(R, "_exec", _FakeRun(R))
    with pytest.raises(B.BenchError, match="run_ac_released"):
        R.run("x", "title", CIRCUIT + [".option rshunt=1e9 klu", ".control", "ac lin 10 1e8 1e9",
                                       ".endc", ".end"])


def test_the_pulse_cases_set_each_code():
    cases = B.pulse_ac_cases([0, 5])
    assert len(cases) == 2
    s1, m1 = cases[1]
    assert "alter rcth0 = 1k" in s1 and "alter rctl1 = 1k" in s1 and "alter rcth2 = 1k" in s1
    assert m1[0].startswith("ac lin ") and "wrdata ac_c5.dat hli hs" in m1
    assert any(ln.startswith('echo "ctle_out_cm_v') for ln in cases[0][1])
    assert not any("ctle_out_cm_v" in ln for ln in m1)
    deck = B.pulse_ac_deck([0, 5])
    assert deck[:len(B.pulse_ac_circuit([0, 5]))] == B.pulse_ac_circuit([0, 5])


class _StopAfterPulseLog(Exception):
    pass


def test_reuse_records_the_pulse_bench(tmp_path, monkeypatch):
    """measure_all(..., reuse=True) on an earlier run: the pulse bench (an .ac deck, through
    run_ac_released) has its entry in attempts, which measure_all logs (a KeyError 'pulse'
    once)."""
    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    monkeypatch.setattr(B.Runner, "netlists", lambda self: [])     # no build/cells needed
    run = tmp_path / "run"
    (run / "pulse").mkdir(parents=True)
    (run / "pulse" / "pulse.log").write_text("ctle_out_cm_v = 1.9\nsum_out_cm_v = 2.0\n")
    logged = []

    def stop(d):
        raise _StopAfterPulseLog(d)
    monkeypatch.setattr(B, "pulse_ac_extract", stop)
    with pytest.raises(_StopAfterPulseLog) as e:
        B.measure_all(run, corner="tt", log=logged.append, reuse=True)
    assert Path(str(e.value)) == run / "pulse"
    assert any(ln.startswith("# pulse: operating points reused") for ln in logged), logged
    # an earlier run that is not there is no reuse
    R2 = B.Runner(tmp_path / "empty", corner="tt")
    R2.reusing = True
    with pytest.raises(B.BenchError, match="no earlier run of pulse"):
        R2.run_ac_released("pulse", "t", [], [])
