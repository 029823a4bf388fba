"""Tests of the model's pipeline and summer eye, with the block benches and the logic's training
stood in for (no ngspice, no Icarus): the stand-in trainer below is a test's, not the logic."""
import numpy as np
import pytest

from model import eye, pda, pipeline, plant
from model import params as P
from tests.test_model import CTL, T_PK, UI, synthetic


def with_steps(p, u=None):
    q = dict(p)
    n = 300
    x = np.arange(n) * 2e-12
    # an ideal-ish step: 0 before 20 ps, linear to 1 at 60 ps
    u = np.clip((x - 20e-12) / 40e-12, 0, 1) if u is None else u
    q["tap_steps"] = dict(dt_s=2e-12, t0_s=-UI, t0_2_s=-UI / 2, u1=[float(v) for v in u],
                          u2=[float(v) for v in u])
    return P.validate(q)


def standin_train(params, ctle, run_dir, mode="full", pattern="prbs7", max_us=200.0):
    """A test's stand-in for rtl/bench/train.py: the PDA's taps, checked error-free on the
    plant for 200 words."""
    t = params["t_sample_s"]
    r = pda.analyse(params, ctle, t)
    lane = plant.Lane(params, pattern=pattern)
    ctl = dict(CTL, ctle=ctle, tap1=r["tap1"], tap2=r["tap2"])
    errors = 0
    for w in range(200):
        d, _ = lane.cycle(ctl)
        if w > 4:
            errors += bin(d ^ lane.sent_word(w - lane.d_lag_words)).count("1")
    codes = dict(ctle=ctle, tap1=r["tap1"], tap2=r["tap2"], dlev=0, trim_de=0, trim_do=0,
                 trim_ee=0, trim_eo=0, trim_s=0)
    return dict(codes=codes, train_done=errors == 0, train_fail=errors != 0,
                train_time_us=200 * 3.2e-3, trace=[])


def test_pipeline_with_standins(tmp_path):
    p = with_steps(synthetic())
    r = pipeline.run(tmp_path, train=standin_train, measure=lambda d: (p, {"stand-in": True}))
    assert r["codes"]["tap1"] == 20 and r["codes"]["tap2"] == 6
    assert r["train_fail"] == 0
    assert r["ck_delay_s"] == pytest.approx((r["t_sample_s"] - 20e-12) % UI)
    assert r["t_sample_s"] == pytest.approx(T_PK, abs=6e-12)
    assert r["h_margin_ui"] > 0.3
    assert 150 < r["model_eye_mv"] < 2 * 100 + 1
    assert r["params"]["t_sample_s"] == r["t_sample_s"]


def test_pipeline_fails_on_a_failed_training_or_bad_parameters(tmp_path):
    p = with_steps(synthetic())

    def broken(*a, **k):
        raise RuntimeError("training simulation failed")
    with pytest.raises(RuntimeError):
        pipeline.run(tmp_path, train=broken, measure=lambda d: (p, {}))

    def no_codes(*a, **k):
        return dict(codes=dict(ctle=8), train_fail=False, train_time_us=1.0, trace=[])
    with pytest.raises(RuntimeError):
        pipeline.run(tmp_path, train=no_codes, measure=lambda d: (p, {}))
    bad = dict(p)
    del bad["trim_sign"]
    with pytest.raises(P.ParamsError):
        pipeline.run(tmp_path, train=standin_train, measure=lambda d: (P.validate(bad), {}))


def test_summer_eye_known_cursors():
    # ideal taps (settled well before the next instant): the eye is 2 (h0 - |h-1| - |h3|) at
    # the sampling instant; a wrong tap-1 sign closes it
    p = with_steps(synthetic())
    e = eye.summer_eye(p, 8, T_PK, 20, 6)
    assert e["height_mv"] == pytest.approx(186.0, abs=6.0)
    assert 0.3 < e["width_ui"] <= 2.0            # the fold window is 2 UI
    bad = eye.summer_eye(p, 8, T_PK, -20, 6)
    assert bad["height_mv"] < 100
    # taps at half their codes leave half of h1 and h2: a smaller eye
    half = eye.summer_eye(p, 8, T_PK, 10, 3)
    assert half["height_mv"] < e["height_mv"] - 40


def test_summer_eye_needs_tap_steps():
    with pytest.raises(ValueError):
        eye.summer_eye(synthetic(), 8, T_PK, 20, 6)
