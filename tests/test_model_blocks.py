"""Tests of the model's block-bench measurements (model/blocks.py) on synthetic waveforms with
known answers: no ngspice."""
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
    n = int(round(B.AC_FMAX / B.AC_DF))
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


def test_taps_no_step_fails():
    t_s_o = 202e-12
    w = _taps_wave(t_s_o, 0.0, 1, 1.5, 1)
    with pytest.raises(B.BenchError):
        B.taps_extract(w, t_s_o)


# ---------------------------------------------------------------- trim
def _write_trim(d, step=1.1, sign=1, lstep=4.4, lin=24):
    vd = np.arange(-0.45, 0.45, 0.001)
    for i, (kind, c) in enumerate(B.TRIM_CASES):
        if kind == "trim":
            th = sign * step * c
        else:
            th = lstep * min(c, lin) + 0.5 * lstep * max(c - lin, 0)
        qd = 20 * (vd - th * 1e-3)
        rows = np.column_stack([vd, vd / 2, -vd / 2, qd / 2, -qd / 2])
        sub = d / f"trim{i}"
        sub.mkdir(exist_ok=True)
        up, dn = rows[vd >= 0], rows[vd <= 0][::-1]
        np.savetxt(sub / "trim_up.dat", up, header="v-sweep a b c d", comments="")
        np.savetxt(sub / "trim_dn.dat", dn, header="v-sweep a b c d", comments="")
    return {c: d / f"trim{i}" for i, c in enumerate(B.TRIM_CASES)}


def test_trim_steps_sign_and_range(tmp_path):
    r = B.trim_extract(_write_trim(tmp_path))
    assert r["trim_mv_per_lsb"] == pytest.approx(1.1, rel=0.01)
    assert r["trim_sign"] == 1
    assert r["dlev_mv_per_lsb"] == pytest.approx(4.4, rel=0.01)
    assert r["dlev_lin_max"] == 24
    r = B.trim_extract(_write_trim(tmp_path, step=2.2, sign=-1, lin=63))
    assert r["trim_mv_per_lsb"] == pytest.approx(2.2, rel=0.01)
    assert r["trim_sign"] == -1
    assert r["dlev_lin_max"] == 63


def test_trim_missing_or_garbled(tmp_path):
    files = _write_trim(tmp_path)
    (tmp_path / "trim3" / "trim_up.dat").write_text("v a b c d\n0.1 0.2 nope 0 0\n")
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
    files[("lev", 48)] = None                      # a high case missing: the range stops below
    assert B.trim_extract(files)["dlev_lin_max"] == 24


def test_ports_check_catches_a_change(tmp_path):
    f = tmp_path / "cells.spice"
    f.write_text(".subckt tap_sel a_p a_n b_p b_n sel out_p out_n ib vcc vss\n.ends\n")
    with pytest.raises(B.BenchError):
        B.check_ports([f])
