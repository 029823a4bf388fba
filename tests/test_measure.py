"""Tests of benches/lane/measure.py on synthetic waveforms with known answers (no ngspice)."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("measure", ROOT / "benches/lane/measure.py")
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)
MeasureError = measure.MeasureError

UI = 100e-12
PERIOD = 2 * UI


def prbs7(n):
    """n bits of PRBS7 (x^7 + x^6 + 1), seed all ones."""
    state, out = 0x7F, []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return np.array(out, np.uint8)


def pwl(points, t):
    """Piecewise-linear waveform through (time, value) points, on the time base t."""
    x, y = zip(*points)
    return np.interp(t, x, y)


def time_base(breaks, t_stop, step):
    """Non-uniform time base: a uniform grid plus every breakpoint of the waveforms."""
    return np.unique(np.concatenate([np.arange(0, t_stop, step), breaks, [t_stop]]))


# ---------------------------------------------------------------- read_wrdata

def write(path, text):
    path.write_text(text)
    return path


GOOD = (" time            v(d0)           v(ck)           i(vvcc)\n"
        " 0.0e+00  0.0e+00  1.2e+00 -2.5e-03\n"
        " 1.0e-12  6.0e-01  1.2e+00 -2.5e-03\n"
        " 3.5e-12  1.2e+00  0.0e+00 -2.0e-03\n")


def test_read_good_file_and_aliases(tmp_path):
    data = measure.read_wrdata(write(tmp_path / "w.txt", GOOD))
    assert list(data) == ["time", "v(d0)", "v(ck)", "i(vvcc)"]
    assert np.allclose(data["time"], [0, 1e-12, 3.5e-12])
    assert np.allclose(data["v(d0)"], [0, 0.6, 1.2])
    picked = measure.read_wrdata(tmp_path / "w.txt", ["d0", "V(CK)", "vvcc#branch"])
    assert list(picked) == ["time", "d0", "V(CK)", "vvcc#branch"]
    assert np.allclose(picked["vvcc#branch"], [-2.5e-3, -2.5e-3, -2e-3])
    bare = write(tmp_path / "b.txt", GOOD.replace("v(d0)", "d0   ").replace("i(vvcc)", "vvcc#branch"))
    picked = measure.read_wrdata(bare, ["v(d0)", "i(vvcc)"])
    assert np.allclose(picked["v(d0)"], [0, 0.6, 1.2]) and np.allclose(picked["i(vvcc)"][2], -2e-3)


def test_read_real_ngspice45_table():
    data = measure.read_wrdata(ROOT / "tests/cases/measure_ngspice45_wrdata.txt",
                               ["v(d0)", "v(ck)", "i(vvcc)"])
    assert len(data["time"]) == 6 and data["time"][1] == 1e-14
    assert np.all(data["i(vvcc)"] == -2.5e-3)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(a)\n 0 1\n 1e-12 1 2\n", "row 2 has 3 fields"),
    (" time v(a) v(b)\n 0 1 2\n 1e-12 1\n", "row 2 has 2 fields"),
    (" time v(a)\n 0 1\n 1e-12 abc\n", "non-numeric"),
    (" time v(a)\n 0 1\n 1e-12 nan\n", "non-finite"),
    (" time v(a)\n 0 1\n 1e-12 1\n 1e-12 1\n", "does not increase at data row 3"),
    (" time v(a)\n 0 1\n 2e-12 1\n 1e-12 1\n", "does not increase"),
    (" time v(a) time v(b)\n 0 1 0 2\n 1e-12 1 1e-12 2\n", "repeated"),
    (" v(a) v(b)\n 0 1\n 1 2\n", "time"),
    (" time v(a)\n 0 1\n", "fewer than two"),
    (" time v(a)\n", "fewer than two"),
    ("\n time v(a) v(b)\n 0 1\n 1e-12 2\n", "rows have 2 fields, header has 3"),
])
def test_read_garbled_files_raise(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(write(tmp_path / "w.txt", text))


def test_read_missing_file_and_vector(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "none.txt")
    with pytest.raises(MeasureError, match="no vector 'v\\(d1\\)'"):
        measure.read_wrdata(write(tmp_path / "w.txt", GOOD), ["v(d0)", "v(d1)"])


# ------------------------------------------------------- words and alignment

T312 = 3.2e-9
N_WORDS = 12
T_RISE = [1e-9 + m * T312 for m in range(N_WORDS)]


def word_points(words):
    """PWL points of ck312 (50 ps edges, 0/1.2 V) and of d[0..31], which change T/4 after
    each rising edge (so the falling edge would read the next word)."""
    ck, d = [(0, 0.0)], [[(0, 1.2 * w)] for w in words[0]]
    for m, tr in enumerate(T_RISE):
        ck += [(tr - 25e-12, 0), (tr + 25e-12, 1.2), (tr + T312 / 2 - 25e-12, 1.2),
               (tr + T312 / 2 + 25e-12, 0)]
        nxt = words[min(m + 1, len(words) - 1)]
        for j in range(32):
            d[j] += [(tr + T312 / 4 - 25e-12, d[j][-1][1]), (tr + T312 / 4 + 25e-12, 1.2 * nxt[j])]
    return ck, d


def word_bench(words):
    """Time base, ck312 and the 32 d vectors of word_points."""
    ck, d = word_points(words)
    t = time_base([p[0] for p in ck + d[0]], T_RISE[-1] + T312, 37e-12)
    return t, pwl(ck, t), [pwl(p, t) for p in d]


def test_crossings_rising_and_falling():
    t, ck, _ = word_bench(np.zeros((N_WORDS, 32), int))
    assert np.allclose(measure.crossings(t, ck, 0.6), T_RISE, atol=1e-16, rtol=0)
    falls = measure.crossings(t, ck, 0.6, rising=False)
    assert np.allclose(falls, np.array(T_RISE) + T312 / 2, atol=1e-16, rtol=0)


def test_recover_words_samples_at_rising_edge():
    sent = prbs7(32 * N_WORDS)
    words = sent.reshape(N_WORDS, 32)
    t, ck, d = word_bench(words)
    t_edges, got = measure.recover_words(t, d, ck, 0.6)
    assert np.allclose(t_edges, T_RISE, atol=1e-16, rtol=0)
    assert got.shape == (N_WORDS, 32) and np.array_equal(got, words)
    assert np.array_equal(measure.serialize(got), sent)
    # sampling on the falling edge would read the next word: the edge choice matters here
    assert not np.array_equal(got[:-1], words[1:])
    with pytest.raises(MeasureError):
        measure.recover_words(t, d[:31], ck, 0.6)


def test_serialize_puts_d0_first():
    w = np.zeros((2, 32), np.uint8)
    w[0, 0], w[1, 31] = 1, 1
    bits = measure.serialize(w)
    assert bits[0] == 1 and bits[63] == 1 and bits.sum() == 2


def test_swapped_bit_order_shows_as_errors():
    sent = prbs7(32 * N_WORDS)
    t, ck, d = word_bench(sent.reshape(N_WORDS, 32))
    good = measure.serialize(measure.recover_words(t, d, ck, 0.6)[1])
    swapped = measure.serialize(measure.recover_words(t, d[::-1], ck, 0.6)[1])
    lags = range(-20, 21)
    a = measure.align(good, sent, 200, skip_words=1, lags=lags)
    assert (a.lag, a.compared, a.errors) == (0, 32 * (N_WORDS - 1), 0)
    b = measure.align(swapped, sent, 200, skip_words=1, lags=lags)
    assert b.errors > 0.25 * b.compared


def rx_stream(sent, lag, n_bits, settle_bits, error_at):
    """received[k] = sent[k + lag], garbage before settle_bits, flipped bits at error_at."""
    rx = sent[lag:lag + n_bits].copy()
    rx[:settle_bits] = np.random.default_rng(3).integers(0, 2, settle_bits)
    rx[error_at] ^= 1
    return rx


def test_align_finds_lag_and_counts_errors():
    sent = prbs7(2000)
    rx = rx_stream(sent, 37, 320, 64, [100, 200, 300])
    a = measure.align(rx, sent, 200, skip_words=2, lags=range(0, 100))
    assert a == measure.Alignment(37, 256, 3, 1)
    # every lag: PRBS7 repeats each 127 bits, so the tie count says the lag is ambiguous
    b = measure.align(rx, sent, 200, skip_words=2)
    assert (b.lag, b.compared, b.errors) == (37, 256, 3) and b.ties > 1


def test_align_reports_best_lag_when_nothing_fits():
    sent = prbs7(2000)
    rx = np.random.default_rng(5).integers(0, 2, 640).astype(np.uint8)
    a = measure.align(rx, sent, 500, skip_words=2, lags=range(0, 127))
    assert 0 <= a.lag < 127 and a.compared == 576 and a.errors > 0.3 * a.compared
    with pytest.raises(MeasureError, match="no lag compares"):
        measure.align(rx, sent, 700, skip_words=2, lags=range(0, 127))


# ------------------------------------------------------------------- the eye

def summer(sent, half, amp, jitter, seed, t_rise=30e-12, delay=0.0, other=None):
    """Differential summer output: the bits of its half (sent index parity 0 or 1; None: all)
    at +-amp; in the other half's UIs random levels (wrong feedback there) or, with other = a
    voltage, the other half's own bits at +-other (a short channel, where the summer shows the
    next bit too); each transition is a linear ramp of t_rise centred on its bit boundary
    (+ delay) moved by +-jitter."""
    rng = np.random.default_rng(seed)
    own = np.arange(len(sent)) % 2 == half if half is not None else np.full(len(sent), True)
    foreign = rng.choice([-1.0, 1.0], len(sent)) if other is None else (2.0 * sent - 1) * other / amp
    levels = np.where(own, 2.0 * sent - 1, foreign)
    shift = rng.choice([-jitter, jitter], len(sent)) + delay
    points = [(0.0, amp * levels[0])]
    for k in range(1, len(sent)):
        tb = k * UI + shift[k]
        points += [(tb - t_rise / 2, amp * levels[k - 1]), (tb + t_rise / 2, amp * levels[k])]
    points.append((len(sent) * UI + delay + t_rise, amp * levels[-1]))
    return points


@pytest.fixture(scope="module")
def lane():
    sent = prbs7(600)
    pe = summer(sent, 0, 0.25, 10e-12, 11)   # even: 500 mV, width 1 - 2 * 10/100 = 0.8 UI
    po = summer(sent, 1, 0.20, 5e-12, 12)    # odd: 400 mV, width 0.9 UI
    t = time_base([p[0] for p in pe + po], len(sent) * UI, 7e-12)
    ve, vo = pwl(pe, t), pwl(po, t)
    ck = 0.2 * np.sin(2 * np.pi * (t - UI / 2) / PERIOD)   # rising at even bit centres
    return dict(t=t, sent=sent, ep=2.3 + ve / 2, en=2.3 - ve / 2, op=2.3 + vo / 2, on=2.3 - vo / 2,
                ckp=1.5 + ck, ckn=1.5 - ck)


def fold(lane, p, n, rising):
    edges = measure.clock_edges(lane["t"], lane["ckp"], lane["ckn"], rising)
    bits = measure.sent_bits_at(edges, lane["sent"], 0.0, UI, 0.0)
    return measure.eye(lane["t"], p, n, edges, PERIOD, bits)


def test_clock_edges_rising_and_falling(lane):
    rise = measure.clock_edges(lane["t"], lane["ckp"], lane["ckn"], True)
    fall = measure.clock_edges(lane["t"], lane["ckp"], lane["ckn"], False)
    assert np.allclose(rise[:3], [0.5 * UI, 2.5 * UI, 4.5 * UI], atol=1e-14, rtol=0)
    assert np.allclose(fall[:3], [1.5 * UI, 3.5 * UI, 5.5 * UI], atol=1e-14, rtol=0)
    assert np.array_equal(measure.sent_bits_at(rise[:3], lane["sent"], 0.0, UI, 0.0), lane["sent"][[0, 2, 4]])


def test_eye_height_and_width_known(lane):
    e = fold(lane, lane["ep"], lane["en"], True)
    o = fold(lane, lane["op"], lane["on"], False)
    assert e.height_mv == pytest.approx(500, abs=0.5) and e.width_ui == pytest.approx(0.8, abs=0.005)
    assert o.height_mv == pytest.approx(400, abs=0.5) and o.width_ui == pytest.approx(0.9, abs=0.005)
    assert abs(e.best_phase) < 1e-12 and e.n_edges == 299   # first edge's window starts at t < 0
    assert len(e.phases) == len(e.heights_mv) == 201


def test_eye_swapped_sign_or_edge_closes(lane):
    swapped_sign = fold(lane, lane["en"], lane["ep"], True)
    assert swapped_sign.height_mv < 0 and swapped_sign.width_ui == 0
    wrong_edge = fold(lane, lane["ep"], lane["en"], False)   # even summer on the odd edge
    assert wrong_edge.height_mv < 0 and wrong_edge.width_ui == 0


def test_eye_needs_both_bits(lane):
    edges = measure.clock_edges(lane["t"], lane["ckp"], lane["ckn"], True)
    with pytest.raises(MeasureError):
        measure.eye(lane["t"], lane["ep"], lane["en"], edges, PERIOD, np.ones(len(edges), int))
    with pytest.raises(MeasureError):
        measure.eye(lane["t"], lane["ep"], lane["en"], edges, PERIOD, np.ones(3, int))


def test_best_eye_prefers_the_eye_that_fits_the_fold():
    sent = prbs7(300)
    pts = summer(sent, None, 0.25, 10e-12, 13, delay=3 * UI + 70e-12)   # every UI open
    t = time_base([p[0] for p in pts], 30e-9, 7e-12)
    edges = 0.5 * UI + PERIOD * np.arange(10, 140)
    j, e = measure.best_eye(t, 2.3 + pwl(pts, t) / 2, 2.3 - pwl(pts, t) / 2, edges, PERIOD, sent, UI)
    # j = 3 puts the eye at +70 ps, cut by the fold's end; j = 4 centres it at -30 ps
    assert j == 4 and e.best_phase == pytest.approx(-30e-12, abs=1e-12)
    assert e.height_mv == pytest.approx(500, abs=0.5) and e.width_ui == pytest.approx(0.8, abs=0.005)


def test_worse_half_either_order():
    a = measure.Eye(300.0, 0.6, 0.0, None, None, 10)
    b = measure.Eye(200.0, 0.8, 0.0, None, None, 10)
    assert measure.worse_half(a, b) == measure.WorseHalf(200.0, "o", 0.6, "e")
    assert measure.worse_half(b, a) == measure.WorseHalf(200.0, "e", 0.6, "o")


# ---------------------------------------------------------------- energy

T_E = time_base([1.3e-9, 2.2e-9, 2.21e-9], 10e-9, 0.7e-9)   # non-uniform steps


def test_energy_constant_current_exact():
    i_vcc, i_vdd = np.full(len(T_E), -10e-3), np.full(len(T_E), -2e-3)
    e = measure.energy_pj_per_bit(T_E, i_vcc, i_vdd, 2.5, 1.2, 1.25e-9, 7.7e-9, 10e9)
    assert e == pytest.approx((2.5 * 10e-3 + 1.2 * 2e-3) / 10e9 * 1e12, rel=1e-12)   # 2.74 pJ


def test_energy_ramp_and_window_ends():
    i_vcc = -(1e-3 + 1e6 * T_E)          # linear: the trapezoid is exact
    p = measure.supply_power(T_E, i_vcc, 2.5, 1.25e-9, 7.7e-9)
    assert p == pytest.approx(2.5 * (1e-3 + 1e6 * (1.25e-9 + 7.7e-9) / 2), rel=1e-12)


def test_energy_sign_flip_and_bad_window_raise():
    i = np.full(len(T_E), 10e-3)          # supplies absorbing power: a sign error
    with pytest.raises(MeasureError, match="deliver"):
        measure.energy_pj_per_bit(T_E, i, i, 2.5, 1.2, 1e-9, 9e-9, 10e9)
    for start, stop in [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)]:
        with pytest.raises(MeasureError, match="window"):
            measure.energy_pj_per_bit(T_E, -i, -i, 2.5, 1.2, start, stop, 10e9)


# ---------------------------------------------------- the whole table, as lane.py uses it
#
# The synthetic lane: word m of d[31:0] appears at T_RISE[m] and holds received bits 32m..32m+31,
# received[k] = sent[k + LAG]. Both summers carry the sent bits DELAY after sending them; the
# clock's rising edges (the even half's) sit at 0.5 UI + 2k UI, its falling edges 1 UI later, so
# an edge decides the bit sent 3.5 UI before it, and the eye centre is 20 ps after the edge.
# Bit j of a word comes from the even half for even j: at LAG = -41 the even half decides the
# odd sent bits. The compared bits are received 96..383 = sent 55..342, decided by the edges
# from 5.85 ns (sent 55, even half) to 34.55 ns (sent 342, odd half).

LAG = -41
DELAY = 3 * UI + 20e-12
WINDOW = (5.85e-9, 34.55e-9)
P_SUPPLY = 2.5 * 10e-3 + 1.2 * 2e-3     # W, both supplies: 2.74 pJ a bit at 10 Gb/s


def lane_table(path, amp=(0.25, 0.20), jitter=(10e-12, 5e-12), lag=LAG, delay=DELAY, other=None,
               transient=None, t_stop=44.8e-9, words_lag=None):
    """Write the synthetic lane's wrdata table to path; returns (sent, time base).

    amp, jitter: (even summer, odd summer); other: the other half's bits' amplitude in each
    summer (None: random levels); transient = (t_end, gain, extra_vcc_a): until t_end the even
    summer's output is scaled by gain and vcc delivers extra_vcc_a more (a start-up transient).
    words_lag: the words' own lag, if not lag (the summers' bits then disagree with the words).
    """
    sent = prbs7(448)
    wl = lag if words_lag is None else words_lag
    rx = np.concatenate([np.zeros(-wl, np.uint8), sent])[:32 * N_WORDS]
    ck312, d = word_points(rx.reshape(N_WORDS, 32))
    par_e = lag % 2
    pe = summer(sent, par_e, amp[0], jitter[0], 11, delay=delay, other=other)
    po = summer(sent, 1 - par_e, amp[1], jitter[1], 12, delay=delay, other=other)
    breaks = [p[0] for p in ck312 + d[0] + pe + po]
    if transient:
        breaks += [transient[0] - 1e-12, transient[0]]
    t = time_base(breaks, t_stop, 7e-12)
    t = t[np.concatenate([[True], np.diff(t) > 1e-15])]   # stamps that print apart
    ck = 0.2 * np.sin(2 * np.pi * (t - UI / 2) / PERIOD)
    ve, vo = pwl(pe, t), pwl(po, t)
    i_vcc = np.full(len(t), -10e-3)
    if transient:
        t_end, gain, extra = transient
        env = np.interp(t, [0, t_end - 1e-12, t_end], [1.0, 1.0, 0.0])   # 1 until t_end, 0 after
        ve = ve * (gain + (1 - gain) * (1 - env))
        i_vcc = i_vcc - extra * env
    cols = ([pwl(p, t) for p in d] + [pwl(ck312, t), 2.3 + ve / 2, 2.3 - ve / 2, 2.3 + vo / 2,
            2.3 - vo / 2, 1.5 + ck, 1.5 - ck, i_vcc, np.full(len(t), -2e-3)])
    names = ["time"] + [f"v(d{j})" for j in range(32)] + [
        "v(ck312)", "v(xlane.se_p)", "v(xlane.se_n)", "v(xlane.so_p)", "v(xlane.so_n)",
        "v(ck_p)", "v(ck_n)", "i(vvcc)", "i(vvdd)"]
    np.savetxt(path, np.column_stack([t] + cols), fmt=" %.12e", header=" ".join(names), comments=" ")
    return sent, t


def figures(path, sent, **kw):
    return measure.lane_figures(path, sent, vcc=2.5, vdd=1.2, ui=UI, settle_words=3, bit_rate=10e9, **kw)


def test_lane_figures_end_to_end(tmp_path):
    sent, t = lane_table(tmp_path / "lane.dat")
    r = figures(tmp_path / "lane.dat", sent, t_stop=t[-1])
    assert (r["bit_errors"], r["bits_checked"]) == (0, 32 * (N_WORDS - 3))
    assert r["info_lag"].startswith("-41 ")
    assert r["eye_height_mv"] == pytest.approx(400, abs=0.5)     # the odd half's
    assert r["eye_width_ui"] == pytest.approx(0.8, abs=0.005)    # the even half's
    assert r["info_worse"] == "height o, width e"
    assert r["eyes"]["e"].height_mv == pytest.approx(500, abs=0.5)
    assert r["eyes"]["o"].width_ui == pytest.approx(0.9, abs=0.005)
    assert "+20.0 ps" in r["info_eye_e"] and "parity 1 3.50 UI after" in r["info_eye_e"]
    assert "parity 0 3.50 UI after" in r["info_eye_o"]
    # over the compared bits only: 144 edges a half, the window their first and last
    assert r["eyes"]["e"].n_edges == r["eyes"]["o"].n_edges == 144
    assert r["window_s"] == pytest.approx(WINDOW, abs=1e-13)
    assert r["energy_pj_per_bit"] == pytest.approx(P_SUPPLY / 10e9 * 1e12, rel=1e-12)


def test_lane_figures_worse_half_other_order(tmp_path):
    sent, _ = lane_table(tmp_path / "lane.dat", amp=(0.20, 0.25), jitter=(5e-12, 10e-12))
    r = figures(tmp_path / "lane.dat", sent)
    assert r["eye_height_mv"] == pytest.approx(400, abs=0.5)
    assert r["eye_width_ui"] == pytest.approx(0.8, abs=0.005)
    assert r["info_worse"] == "height e, width o"


def test_eye_is_the_bit_each_half_decides(tmp_path):
    """A short channel: each summer shows the other half's next bit too, larger (700 mV) and
    centred 45 ps after the edge; its own bit (500 mV) is centred 55 ps before the edge. The
    eye is the own bit's, never the larger one of the bit that the other half decides."""
    sent, t = lane_table(tmp_path / "lane.dat", amp=(0.25, 0.25), jitter=(10e-12, 10e-12),
                         delay=3 * UI - 55e-12, other=0.35)
    r = figures(tmp_path / "lane.dat", sent)
    for half in "eo":
        e = r["eyes"][half]
        assert e.height_mv == pytest.approx(500, abs=0.5), half
        assert e.best_phase == pytest.approx(-55e-12, abs=1.5e-12), half
    # the same edges without the alignment: the largest eye that fits the fold is the wrong bit's
    w = measure.read_wrdata(tmp_path / "lane.dat")
    edges = measure.clock_edges(t, w["v(ck_p)"], w["v(ck_n)"], True)
    edges = edges[(edges > WINDOW[0] - 1e-12) & (edges < WINDOW[1])]
    _, wrong = measure.best_eye(t, w["v(xlane.se_p)"], w["v(xlane.se_n)"], edges, PERIOD, sent, UI)
    assert wrong.height_mv == pytest.approx(700, abs=0.5) and wrong.best_phase > 0


def test_summers_on_the_wrong_half_close_the_eye(tmp_path):
    """Words at lag -40 (the even half decides the even sent bits) with summers that show the
    odd sent bits on the even half's edges (as for lag -41), random levels between: each half's
    own bits see the random levels, so both eyes are closed, whatever delay is tried."""
    sent, _ = lane_table(tmp_path / "lane.dat", lag=-41, words_lag=-40)
    r = figures(tmp_path / "lane.dat", sent)
    assert r["info_lag"].startswith("-40 ") and r["bit_errors"] == 0
    assert r["eyes"]["e"].height_mv < 0 and r["eyes"]["o"].height_mv < 0
    assert r["eye_width_ui"] == 0


@pytest.mark.parametrize("t_end, inside", [(7.0e-9, True), (5.6e-9, False)])
def test_startup_transient_in_the_window_is_measured(tmp_path, t_end, inside):
    """Until t_end the even summer has half its swing and vcc delivers 40 mA more. Inside the
    compared bits' window (from 5.85 ns) it lowers the eye and raises the energy; before the
    window's first edge and its fold (5.75 ns) it changes neither."""
    sent, _ = lane_table(tmp_path / "lane.dat", transient=(t_end, 0.5, 40e-3))
    r = figures(tmp_path / "lane.dat", sent)
    # the transient ends in a 1 ps ramp: on average at t_end - 0.5 ps
    (t0, t1) = r["window_s"]
    assert (t0, t1) == pytest.approx(WINDOW, abs=1e-13)
    extra = 2.5 * 40e-3 * max(0.0, t_end - 0.5e-12 - t0) / (t1 - t0)
    assert r["energy_pj_per_bit"] == pytest.approx((P_SUPPLY + extra) / 10e9 * 1e12, rel=1e-9)
    assert r["eyes"]["e"].height_mv == pytest.approx(250 if inside else 500, abs=0.5)
    assert r["eye_height_mv"] == pytest.approx(250 if inside else 400, abs=0.5)
    assert r["info_worse"].startswith("height e" if inside else "height o")


def test_cut_table_fails(tmp_path):
    """A table cut at a row boundary at 60 % of the run raises, given the run's stop time."""
    sent, t = lane_table(tmp_path / "lane.dat")
    rows = (tmp_path / "lane.dat").read_text().splitlines(keepends=True)
    keep = 1 + int(np.count_nonzero(t <= 0.6 * t[-1]))
    cut = tmp_path / "cut.dat"
    cut.write_text("".join(rows[:keep]))
    with pytest.raises(MeasureError, match="short of the run's stop"):
        figures(cut, sent, t_stop=t[-1])
    assert figures(tmp_path / "lane.dat", sent, t_stop=t[-1])["bits_checked"] == 288


def test_edge_grid_at_a_bit_boundary():
    """Edges jittered by +-5 ps around whole UIs (the clock on the transmitter's bit
    boundaries) still get one grid index each, 2 UI apart."""
    jit = np.random.default_rng(7).choice([-5e-12, 5e-12], 50)
    edges = 3 * UI + PERIOD * np.arange(50) + jit
    m, phase = measure.edge_grid(edges, UI)
    assert np.array_equal(m, 3 + 2 * np.arange(50)) and min(phase, 1 - phase) < 0.05


def test_decided_eye_needs_an_edge_for_every_compared_bit(lane):
    edges = measure.clock_edges(lane["t"], lane["ckp"], lane["ckn"], True)
    d, e = measure.decided_eye(lane["t"], lane["ep"], lane["en"], edges, PERIOD, lane["sent"], UI,
                               0, (100, 400))
    assert d == pytest.approx(0.5) and e.height_mv == pytest.approx(500, abs=0.5) and e.n_edges == 150
    with pytest.raises(MeasureError, match="no delay gives"):
        measure.decided_eye(lane["t"], lane["ep"], lane["en"], edges[edges < 30e-9], PERIOD,
                            lane["sent"], UI, 0, (100, 400))
    # every compared bit decided after its word's deadline: no delay fits
    with pytest.raises(MeasureError, match="no delay gives"):
        measure.decided_eye(lane["t"], lane["ep"], lane["en"], edges, PERIOD, lane["sent"], UI,
                            0, (100, 400), deadline=np.zeros(300))


def test_mon_alignment_finds_the_lag_and_bit():
    rng = np.random.default_rng(7)
    words = rng.integers(0, 2, size=(40, 32))
    mon = np.zeros(40, int)
    mon[:38] = words[2:, 6]                  # mon leads d by 2 words, bit 6
    a = measure.mon_alignment(words, [mon], skip_words=3, parity=0)
    assert (a["lag"], a["bit"], a["mismatches"]) == (2, 6, 0)
    assert a["compared"] == 40 - 3 - 2
    assert a["next_mismatches"] >= 8          # no other (lag, bit) fits
    # two monitors of the same bit are searched together: twice the bits compared
    b = measure.mon_alignment(words, [mon, mon], skip_words=3, parity=0)
    assert (b["lag"], b["bit"], b["compared"]) == (2, 6, 2 * 35)


def test_mon_alignment_sign_of_lag_odd_bits_and_a_flipped_monitor():
    rng = np.random.default_rng(8)
    words = rng.integers(0, 2, size=(40, 32))
    mon = np.zeros(40, int)
    mon[1:] = words[:-1, 13]                 # mon lags d by one word
    a = measure.mon_alignment(words, [mon], skip_words=3, parity=1)
    assert (a["lag"], a["bit"], a["mismatches"]) == (-1, 13, 0)
    even = measure.mon_alignment(words, [mon], skip_words=3, parity=0)
    assert even["mismatches"] > 0             # an odd bit is not found among the even ones
    b = measure.mon_alignment(words, [1 - mon], skip_words=3, parity=1)
    assert b["mismatches"] > 0                # an inverted monitor does not pass as aligned


def test_mon_mismatches_at_a_lag_with_words_left_out():
    # d's bit 2 at word m + 1 is the monitor's sample at word m; two wrong samples, one of them
    # in the words left out
    rng = np.random.default_rng(5)
    words = rng.integers(0, 2, size=(12, 32))
    mon = np.r_[words[1:, 2], 0]
    mon[5] ^= 1
    mon[8] ^= 1
    assert measure.mon_mismatches(words, mon, 3, 1, 2) == (2, 8)     # words 3 .. 10
    keep = np.ones(12, bool)
    keep[8] = keep[9] = False
    assert measure.mon_mismatches(words, mon, 3, 1, 2, keep=keep) == (1, 6)
    # lag -2: words from max(3, 5) on
    assert measure.mon_mismatches(words, mon, 3, -2, 2)[1] == 7
    # the bit and the lag matter: the wrong bit or the sign of the lag swapped disagree often
    assert measure.mon_mismatches(words, mon, 3, -1, 2)[0] > 2
    assert measure.mon_mismatches(words, mon, 3, 1, 3)[0] > 2


def test_mon_alignment_garbled_input_fails():
    words = np.zeros((10, 32), int)
    with pytest.raises(measure.MeasureError):
        measure.mon_alignment(words, [np.zeros(9, int)], skip_words=3, parity=0)
    with pytest.raises(measure.MeasureError):
        measure.mon_alignment(words, [np.full(10, 2)], skip_words=3, parity=0)
    with pytest.raises(measure.MeasureError):
        measure.mon_alignment(words, [np.zeros(10, int)], skip_words=3, parity=2)


def test_mon_alignment_prefers_the_longer_window_at_an_equal_rate():
    """12 words as in the lane: a far lag compares fewer words and can fit by chance; the
    (lag, bit) that fits over the most words wins, and its uniqueness is judged among those
    that compare as many."""
    rng = np.random.default_rng(3)
    words = rng.integers(0, 2, size=(12, 32))
    mon = words[:, 30].copy()                   # bit 30 of the same word
    # a chance fit: bit 22 four words later equals mon wherever both exist (5 words)
    words[4:, 22] = mon[:-4]
    a = measure.mon_alignment(words, [mon, mon], skip_words=3, parity=0)
    assert (a["lag"], a["bit"], a["mismatches"], a["compared"]) == (0, 30, 0, 18)
    assert a["next_compared"] >= 18 and a["next_mismatches"] > 0     # unique among equals
    only = measure.mon_alignment(words, [mon, mon], skip_words=3, parity=0, lags=[4])
    assert (only["mismatches"], only["compared"]) == (0, 10)           # short windows fit by chance
    # with the true bit inverted no (lag, bit) fits the whole window
    words[:, 30] = 1 - mon
    b = measure.mon_alignment(words, [mon], skip_words=3, parity=0)
    assert (b["lag"], b["bit"]) != (0, 30) and b["compared"] < 9
