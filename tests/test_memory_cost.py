"""Tests of the error slicers' memory in the model: the memory -> H conversion
(model.params.hyst_from_memory_mv), its sign on the plant, the per-position latch_hyst_mv, and
benches/model/memory_cost.py with the logic's training stood in for (no Icarus)."""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model import params as P
from model import pda, plant
from tests.test_model import CTL, synthetic
from tests.test_model_pipeline import standin_train, with_steps

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "model"))
import memory_cost as MC  # noqa: E402


# ---------------------------------------------------------------- memory -> H
def test_hyst_from_memory_known_answers_both_signs():
    assert P.hyst_from_memory_mv(-2.75) == pytest.approx(2.75, abs=1e-12)   # sticky: H > 0
    assert P.hyst_from_memory_mv(1.0) == pytest.approx(-1.0, abs=1e-12)     # opposite: H < 0
    assert P.hyst_from_memory_mv(-5) == pytest.approx(5.0, abs=1e-12)
    assert P.hyst_from_memory_mv(0.0) == 0.0 and math.copysign(1, P.hyst_from_memory_mv(0.0)) > 0


@pytest.mark.parametrize("bad", ["-2.75", None, float("nan"), float("inf"), True, [-2.75],
                                 150.0, -100.5])
def test_hyst_from_memory_garbled_fails(bad):
    with pytest.raises(P.ParamsError):
        P.hyst_from_memory_mv(bad)


def _error_slicer_decisions(memory_mv, off_mv=-1.0, words=4):
    """E_e's decisions with its input shorted (cal), offset off_mv, no noise, memory_mv."""
    h = [0.0] * 5
    h[2] = P.hyst_from_memory_mv(memory_mv)
    p = synthetic(latch_hyst_mv=h, offsets_mv=[0.0, 0.0, off_mv, 0.0, 0.0])
    lane = plant.Lane(p)
    out = []
    for _ in range(words):
        lane.cycle(dict(CTL, cal=1 << 2))
        out += [int(x) for x in lane.last["dec"][2]]
    return out


def test_memory_sign_and_size_on_the_plant():
    # input shorted, offset -1 mV: alone E_e decides 0. Its first previous decision is a 1
    # (plant.Lane starts every slicer's history at 1). The threshold after a 1 is memory/2
    # from the one after a 0 each way: a sticky memory of more than 2 mV keeps the 1.
    assert _error_slicer_decisions(0.0) == [0] * 64
    assert _error_slicer_decisions(-2.5) == [1] * 64           # sticky: keeps its 1
    assert _error_slicer_decisions(-1.5) == [0] * 64           # too small to hold it (x2 would)
    assert _error_slicer_decisions(+2.5) == [0, 1] * 32        # the opposite: alternates
    assert _error_slicer_decisions(+1.5) == [0] * 64


# ---------------------------------------------------------------- per-position latch_hyst_mv
def test_per_position_hysteresis_validates_and_garbled_fails():
    q = synthetic(latch_hyst_mv=[1.0, -3.0, 10.0, 10.0, 2.0])
    assert q["latch_hyst_mv"] == [1.0, -3.0, 10.0, 10.0, 2.0]
    for bad in ([1.0] * 4, [1.0, 2.0, "x", 4.0, 5.0], [0.0, 0.0, 101.0, 0.0, 0.0],
                [0.0, float("nan"), 0.0, 0.0, 0.0], "1.0", None):
        with pytest.raises(P.ParamsError):
            synthetic(latch_hyst_mv=bad)
    p = synthetic()
    del p["latch_hyst_mv"]
    with pytest.raises(P.ParamsError):
        P.validate(p)


def test_pda_budget_takes_the_data_positions_hysteresis():
    # D_e 1, D_o -3, S 2 carry data: |H| 3; the error slicers' 10 mV are not the data latch's
    q = synthetic(latch_hyst_mv=[1.0, -3.0, 10.0, 10.0, 2.0], latch_sens_mv=0.5)
    assert pda.budget_mv(q) == pytest.approx(0.5 + 1.5 + 0.5, abs=1e-12)
    assert pda.budget_mv(synthetic(latch_hyst_mv=-3.0, latch_sens_mv=0.5)) == \
        pytest.approx(2.5, abs=1e-12)


# ---------------------------------------------------------------- the script
def test_with_error_memory_sets_e_only():
    p = synthetic(latch_hyst_mv=-4.0)
    q = MC.with_error_memory(p, -2.75)
    assert q["latch_hyst_mv"] == pytest.approx([-4.0, -4.0, 2.75, 2.75, -4.0], abs=1e-12)
    q = MC.with_error_memory(synthetic(latch_hyst_mv=[1.0, 2.0, 3.0, 4.0, 5.0]), 5.5)
    assert q["latch_hyst_mv"] == pytest.approx([1.0, 2.0, -5.5, -5.5, 5.0], abs=1e-12)
    assert p["latch_hyst_mv"] == -4.0                           # the input is not changed
    with pytest.raises(P.ParamsError):
        MC.with_error_memory(p, "x")


def test_parse_memories():
    assert MC.parse_memories("-2.75,-5.5,2.75") == [-2.75, -5.5, 2.75]
    for bad in ("", " ", "-2.75,,1", "a", "-2.75;1", "nan", "300"):
        with pytest.raises(ValueError):
            MC.parse_memories(bad)


def test_cases_as_given_then_one_per_memory():
    c = MC.cases(synthetic(latch_hyst_mv=-4.0), [-2.75, 2.75])
    assert [(n, m) for n, m, _ in c] == [("given", None), ("mem-2.75", -2.75), ("mem+2.75", 2.75)]
    assert c[0][2]["latch_hyst_mv"] == -4.0
    assert c[2][2]["latch_hyst_mv"][2:4] == [-2.75, -2.75]


def test_main_with_a_standin_trainer(tmp_path, capsys):
    pfile = tmp_path / "p.json"
    pfile.write_text(json.dumps(with_steps(synthetic(latch_hyst_mv=-4.0))))
    seen = []

    def train(params, ctle, run_dir, seed, **kw):
        seen.append((list(MC.five_hyst(params)), seed))
        r = standin_train(params, ctle, run_dir, **kw)
        r["trace"] = [(0.0, 0, 0, 32), (1.5, 3, 0, 20), (2.25, 3, -1, 14), (7.0, 3, -1, 0)]
        return r
    rows = MC.main(["--params", str(pfile), "--memories=-2.75,5.5", "--seeds", "1,7", "--out",
                    str(tmp_path / "out")], train=train)
    g, e, o = [-4.0] * 5, [-4.0, -4.0, 2.75, 2.75, -4.0], [-4.0, -4.0, -5.5, -5.5, -4.0]
    assert seen == [(g, 1), (g, 7), (e, 1), (e, 7), (o, 1), (o, 7)]
    assert [r[0] for r in rows] == ["given"] * 2 + ["mem-2.75"] * 2 + ["mem+5.5"] * 2
    assert all(r[2]["taps_last_us"] == 2.25 for r in rows)
    assert all(r[2]["tap1"] == 20 and r[2]["tap2"] == 6 for r in rows)
    # the data slicers keep their H: the PDA's margin is the same in every case
    assert len({r[2]["h_margin_ui"] for r in rows}) == 1
    out = capsys.readouterr().out
    assert "commit" in out and "| mem-2.75 | -2.75 |" in out
    j = json.loads((tmp_path / "out" / "memory_cost.json").read_text())
    assert [r["memory_mv"] for r in j["rows"]] == [None, None, -2.75, -2.75, 5.5, 5.5]
    assert [r["seed"] for r in j["rows"]] == [1, 7] * 3
    sm = MC.summary(rows)
    assert [(x[0], x[2], x[3]) for x in sm] == [("given", 2, 20.0), ("mem-2.75", 2, 20.0),
                                                  ("mem+5.5", 2, 20.0)]


def test_taps_last_us():
    tr = [(0.0, 0, 0, 32), (0.5, 0, 0, 31), (1.5, 1, 0, 20), (3.25, 1, -1, 14), (4.0, 1, -1, 15),
          (7.0, 1, -1, 0)]
    assert MC.taps_last_us(tr) == 3.25                  # dlev's later steps do not count
    assert MC.taps_last_us([(0.0, 0, 0, 32), (2.0, 0, 0, 0)]) == 0.0
    assert MC.taps_last_us([]) == 0.0
    for bad in (None, [(0.0, 1, 2)], [(1.0, 0, 0, 0), (0.5, 1, 0, 0)], [(0.0, "x", 0, 0)]):
        with pytest.raises(ValueError):
            MC.taps_last_us(bad)


def test_parse_seeds():
    assert MC.parse_seeds("1,2,3") == [1, 2, 3]
    for bad in ("", "1,1", "-1", "a", "1.5"):
        with pytest.raises(ValueError):
            MC.parse_seeds(bad)


def test_train_rejects_a_bad_seed(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rtl" / "bench"))
    from train import train
    for bad in (-1, 1.0, True, "1"):
        with pytest.raises(ValueError):
            train(synthetic(), 8, tmp_path, seed=bad)


def test_main_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(P.ParamsError):
        MC.main(["--params", str(tmp_path / "none.json"), "--out", str(tmp_path / "o")],
                train=standin_train)
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    with pytest.raises(P.ParamsError):
        MC.main(["--params", str(bad), "--out", str(tmp_path / "o")], train=standin_train)
    with pytest.raises(SystemExit):
        MC.main(["--memories", "x", "--out", str(tmp_path / "o")], train=standin_train)
