"""Tests of the model (model/): parameters, cursors and peak distortion, the plant."""
import copy
import json
import time

import numpy as np
import pytest

from model import params as P
from model import pda, plant
from model import pulse as PU

UI = 100e-12
T_PK = 2.0e-9
# known cursors h-1 .. h4 at the peak (mV)
KNOWN = {-1: 2.0, 0: 100.0, 1: 40.0, 2: 12.0, 3: 5.0, 4: 0.0}


def synthetic(cursors=KNOWN, **kw):
    """A parameter set whose pulse is linear between the given cursors (so h(T_PK + k T) is
    exactly cursor k), 0 elsewhere; one CTLE code."""
    dt = 2e-12
    t0 = T_PK - 8 * UI
    t = t0 + dt * np.arange(int(30 * UI / dt))
    ks = sorted(cursors)
    kk = [ks[0] - 1] + ks + [ks[-1] + 1]
    hv = [0.0] + [cursors[k] for k in ks] + [0.0]
    h = np.interp(t, [T_PK + k * UI for k in kk], hv, left=0.0, right=0.0)
    row = [float(x) for x in h]
    p = dict(schema=P.SCHEMA, corner="synthetic", source="tests/test_model.py synthetic",
             ui_s=UI, pulse=dict(codes=[8], t0_s=t0, dt_s=dt, h_mv=[row], hs_mv=[row]),
             tap1_mv_per_lsb=2.0, tap1_sign=1, tap1_settled=1.0,
             tap2_mv_per_lsb=2.0, tap2_sign=1, trim_mv_per_lsb=1.0, trim_sign=1,
             dlev_mv_per_lsb=4.0, dlev_lin_max=63, latch_sens_mv=0.0, latch_hyst_mv=0.0,
             clk_delay_s=20e-12, t_sample_s=T_PK, noise_mv_rms=0.0, jitter_s_rms=0.0)
    p.update(kw)
    return P.validate(p)


CTL = dict(ctle=8, tap1=0, tap2=0, dlev=0, trim_de=0, trim_do=0, trim_ee=0, trim_eo=0, trim_s=0,
           spare_pos=0, cal=0, pd_tap2=0, pd_err=0)


# ---------------------------------------------------------------- cursors and PDA
def test_known_cursors():
    p = synthetic()
    t, h = PU.waveform(p, 8)
    c = PU.cursors(t, h, T_PK, UI)
    for k, v in KNOWN.items():
        assert c[k + PU.PRE] == pytest.approx(v, abs=1e-9)
    assert PU.peak_time(t, h) == pytest.approx(T_PK, abs=0.5e-12)


def test_pda_eye_of_known_cursors():
    r = pda.analyse(synthetic(), 8, T_PK)
    assert (r["tap1"], r["tap2"]) == (20, 6)            # 40 / 2, 12 / 2
    # residual: h-1 = 2, h3 = 5: a = 100 - 2 - 5
    assert r["a_mv"] == pytest.approx(93.0, abs=1e-6)
    assert r["eye_mv"] == pytest.approx(186.0, abs=1e-6)


def test_pda_unsettled_tap1_moves_to_h3():
    r = pda.analyse(synthetic(tap1_settled=0.8), 8, T_PK)
    assert r["tap1"] == 25                               # 40 / (2 * 0.8)
    # r3 = 5 - 2 * 25 * 0.2 = -5, r1 = 0: a = 100 - 2 - 5
    assert r["residual"][PU.PRE + 3] == pytest.approx(-5.0, abs=1e-9)
    assert r["a_mv"] == pytest.approx(93.0, abs=1e-6)


def test_pda_overshooting_tap1_takes_the_measured_fraction():
    """Tap 1 overshooting at the instant (f1 = 1.25, as the drawn half at slow, 1.12 to 1.14):
    the code is h1 / (G f1) and the decision before q(n-3) enters with 1 - f1 < 0; a fraction
    clipped to 1 gives the code 20 and leaves h3 at 5."""
    r = pda.analyse(synthetic(tap1_settled=1.25), 8, T_PK)
    assert r["tap1"] == 16                               # 40 / (2 * 1.25)
    # r3 = 5 - 2 * 16 * (1 - 1.25) = 13, r1 = 40 - 2 * 16 * 1.25 = 0
    assert r["residual"][PU.PRE + 1] == pytest.approx(0.0, abs=1e-9)
    assert r["residual"][PU.PRE + 3] == pytest.approx(13.0, abs=1e-9)
    q = dict(synthetic())
    for bad in (2.5, -0.1):
        with pytest.raises(P.ParamsError):
            P.validate(dict(q, tap1_settled=bad))


def test_pda_factor_two_and_sign():
    r2 = pda.analyse(synthetic(tap1_mv_per_lsb=4.0, tap2_mv_per_lsb=4.0), 8, T_PK)
    assert (r2["tap1"], r2["tap2"]) == (10, 3)
    rs = pda.analyse(synthetic(tap1_sign=-1, tap2_sign=-1), 8, T_PK)
    assert (rs["tap1"], rs["tap2"]) == (-20, -6)
    assert rs["a_mv"] == pytest.approx(93.0, abs=1e-6)


def test_bathtub_narrower_with_jitter_and_noise():
    clean = pda.analyse(synthetic(), 8, T_PK)
    noisy = pda.analyse(synthetic(noise_mv_rms=1.0, jitter_s_rms=1e-12), 8, T_PK)
    assert clean["h_margin_ui"] == pytest.approx(clean["eye_ui"], abs=0.011)
    assert 0 < noisy["h_margin_ui"] < clean["h_margin_ui"] - 0.1   # 2 x 7 ps of jitter at least
    big = pda.analyse(synthetic(noise_mv_rms=20.0, jitter_s_rms=1e-12), 8, T_PK)
    assert big["h_margin_ui"] < noisy["h_margin_ui"]


def test_pick_prefers_the_better_code_in_either_order():
    good = synthetic()
    bad = synthetic(cursors={-1: 2.0, 0: 100.0, 1: 40.0, 2: 12.0, 3: 30.0, 4: 20.0})
    for first, second, want in ((good, bad, 3), (bad, good, 9)):
        p = copy.deepcopy(first)
        p["pulse"]["codes"] = [3, 9]
        p["pulse"]["h_mv"] = [first["pulse"]["h_mv"][0], second["pulse"]["h_mv"][0]]
        p["pulse"]["hs_mv"] = p["pulse"]["h_mv"]
        r = pda.pick(P.validate(p), codes=[3, 9])
        assert r["ctle"] == want
        assert r["t_c"] == pytest.approx(T_PK, abs=6e-12)
        assert r["ck_delay_s"] == pytest.approx((r["t_c"] - 20e-12) % UI, abs=1e-15)


# ---------------------------------------------------------------- parameters
def test_params_missing_or_garbled_fail(tmp_path):
    p = dict(synthetic())
    for k in ("tap1_mv_per_lsb", "pulse", "clk_delay_s", "schema"):
        q = dict(p)
        del q[k]
        with pytest.raises(P.ParamsError):
            P.validate(q)
    q = copy.deepcopy(p)
    q["pulse"]["h_mv"][0][5] = "x"
    with pytest.raises(P.ParamsError):
        P.validate(q)
    q = dict(p, tap1_sign=0)
    with pytest.raises(P.ParamsError):
        P.validate(q)
    q = dict(p, trim_mv_per_lsb=float("nan"))
    with pytest.raises(P.ParamsError):
        P.validate(q)
    f = tmp_path / "p.json"
    f.write_text(json.dumps(p)[:-20])
    with pytest.raises(P.ParamsError):
        P.load(f)
    with pytest.raises(P.ParamsError):
        P.load(tmp_path / "missing.json")


def test_committed_parameter_set_loads():
    from pathlib import Path
    f = Path(__file__).resolve().parent / "cases" / "model_params_tt.json"
    p = P.load(f)
    assert "model.blocks" in p["source"]
    assert p["corner"] == "tt"


# ---------------------------------------------------------------- the plant
def _errors(lane, ctl, words, skip=4):
    n = 0
    for w in range(words):
        d, _ = lane.cycle(ctl)
        if w >= skip:
            n += bin(d ^ lane.sent_word(w - lane.d_lag_words)).count("1")
    return n


def test_plant_dfe_cancels_isi_and_sign_matters():
    # strong post-cursors: without taps the eye is closed (100 - 2 - 60 - 40 - 5 < 0)
    p = synthetic(cursors={-1: 2.0, 0: 100.0, 1: 60.0, 2: 40.0, 3: 5.0, 4: 0.0})
    ok = dict(CTL, tap1=30, tap2=20)
    assert _errors(plant.Lane(p), ok, 300) == 0
    assert _errors(plant.Lane(p), CTL, 300) > 100
    assert _errors(plant.Lane(p, tap1_sign=-1), ok, 300) > 100
    # a factor of 2 on the tap step over-cancels into errors
    assert _errors(plant.Lane(p, tap1_mv_per_lsb=4.0, tap2_mv_per_lsb=4.0), ok, 300) > 100


def test_plant_prbs_patterns_and_lag():
    p = dict(synthetic(), mon_lag_words=2, mon_bit_e=0, mon_bit_o=1)
    lane = plant.Lane(p, pattern="prbs7")
    seen = [lane.cycle(dict(CTL, tap1=20, tap2=6)) for _ in range(10)]
    assert seen[0][0] == 0 and seen[1][0] == 0                 # d lags by mon_lag_words = 2
    assert seen[2][0] == lane.sent_word(0)
    # mon bit 0 (D_e) of call w is bit 0 of the word that d shows at call w + 2
    for w in range(2, 8):
        assert (seen[w][1] & 1) == (seen[w + 2][0] & 1)
        assert ((seen[w][1] >> 1) & 1) == ((seen[w + 2][0] >> 1) & 1)
    # the lane's own places (the defaults): mon carries bits 30 / 31 of the word d shows at the
    # same call
    lane = plant.Lane(synthetic(), pattern="prbs7")
    seen = [lane.cycle(dict(CTL, tap1=20, tap2=6)) for _ in range(10)]
    assert seen[0][0] == lane.sent_word(0)
    for w in range(1, 8):
        assert (seen[w][1] & 1) == ((seen[w][0] >> 30) & 1)
        assert ((seen[w][1] >> 1) & 1) == ((seen[w][0] >> 31) & 1)
    b7 = plant.prbs_bits("prbs7", 254)
    assert list(b7[:127]) == list(b7[127:])
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lane"))
    import tx
    assert list(b7[:40]) == tx.prbs7(40, 0x7F)
    b31 = plant.prbs_bits("prbs31", 200)
    assert all(b31[n] == b31[n - 31] ^ b31[n - 28] for n in range(31, 200))
    with pytest.raises(ValueError):
        plant.Lane(p, pattern="prbs9")


def test_plant_garbled_ctl_fails():
    lane = plant.Lane(synthetic())
    bad = dict(CTL)
    del bad["cal"]
    with pytest.raises(KeyError):
        lane.cycle(bad)
    with pytest.raises(ValueError):
        lane.cycle(dict(CTL, tap1=32))
    with pytest.raises(TypeError):
        lane.cycle(dict(CTL, ctle=8.0))
    with pytest.raises(TypeError):
        plant.Lane(synthetic(), offset_mvs=[0] * 5)


def _trim_loop(lane, pos, key, cycles=400):
    """Foreground trim of one position by its mon sign: mon 1 = offset above trim -> raise."""
    ctl = dict(CTL, cal=31)
    hist = []
    for _ in range(cycles):
        _, mon = lane.cycle(ctl)
        ctl[key] = max(-32, min(31, ctl[key] + (1 if (mon >> pos) & 1 else -1)))
        hist.append(ctl[key])
    return float(np.mean(hist[cycles // 2:]))


@pytest.mark.parametrize("pos,key", [(0, "trim_de"), (3, "trim_eo"), (4, "trim_s")])
def test_plant_known_offset_trims_to_it(pos, key):
    p = synthetic(noise_mv_rms=1.0)
    lane = plant.Lane(p, offset_mv={pos: 7.0})
    assert _trim_loop(lane, pos, key) == pytest.approx(7.0, abs=0.8)
    # a trim step twice as large: half the code; a swapped trim sign: the code's sign flips
    lane = plant.Lane(p, offset_mv={pos: 7.0}, trim_mv_per_lsb=2.0)
    assert _trim_loop(lane, pos, key) == pytest.approx(3.5, abs=0.8)
    lane = plant.Lane(p, offset_mv={pos: 7.0}, trim_sign=-1)
    # with the sign swapped the loop runs away to the top (raising the code lowers the threshold)
    assert _trim_loop(lane, pos, key) > 25


def test_plant_spare_stands_in():
    p = synthetic()
    ok = dict(CTL, tap1=20, tap2=6)
    # S on D_e's place (spare_pos 1, cal0): a huge offset on S forces every even bit to 1
    lane = plant.Lane(p, offset_mv={4: 500.0})
    for _ in range(4):
        lane.cycle(dict(ok, spare_pos=1, cal=1))
    d, _ = lane.cycle(dict(ok, spare_pos=1, cal=1))
    assert d & 0x55555555 == 0x55555555
    # spare_pos 1 without cal0: D_e still decides, no error
    lane = plant.Lane(p, offset_mv={4: 500.0})
    assert _errors(lane, dict(ok, spare_pos=1), 50) == 0
    # mon[4] follows S: with a +500 mV offset it decides 1
    _, mon = lane.cycle(dict(ok, spare_pos=3))
    assert (mon >> 4) & 1 == 1


def test_plant_error_slicer_level():
    # E_e with dlev above h0 + ISI decides 0 always, below h0 - ISI follows the data
    p = synthetic()
    ok = dict(CTL, tap1=20, tap2=6)
    lane = plant.Lane(p)
    mons = [lane.cycle(dict(ok, dlev=40))[1] for _ in range(50)]      # 160 mV
    assert all(((m >> 2) & 1) == 0 for m in mons)
    lane = plant.Lane(p)
    mons = [lane.cycle(dict(ok, dlev=20))[1] for _ in range(50)]      # 80 mV < 93
    assert 10 < sum((m >> 2) & 1 for m in mons) < 40
    lane = plant.Lane(p)
    mons = [lane.cycle(dict(ok, dlev=20, pd_err=1))[1] for _ in range(20)]
    assert all(((m >> 2) & 3) == 0 for m in mons)


def test_plant_speed():
    p = synthetic(noise_mv_rms=1.0, jitter_s_rms=1e-12, latch_hyst_mv=0.5, latch_sens_mv=0.5)
    lane = plant.Lane(p, pattern="prbs31")
    ctl = dict(CTL, tap1=20, tap2=6)
    t0 = time.process_time()
    for _ in range(3125):          # 10 us of training
        lane.cycle(ctl)
    assert time.process_time() - t0 < 6.0
