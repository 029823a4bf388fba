#!/usr/bin/env python3
"""The logic's bench: crestrx_ctrl (rtl/) on Icarus with model.plant.Lane closing every loop.

Runs the cases of crestrx_bench.py (cocotb) and the reset test (reset_tb.py), then prints one
line per case and the figures
    failures = N        cases that failed (a case that crashed or never reported counts)
    cases = N           cases run
    reset_unknowns = N  output bits x or z after reset (a reset test that can't run: no figure,
                        exit 1)
    train_time_us = T   reset to train_done in the case train_full (model, this parameter set)
The plant's parameters are tests/cases/model_params_tt.json (model.blocks at tt), or the file
given by --params. As a signoff command bench it opens $SIGNOFF_NETLIST (the logic is RTL: no
transistor netlist enters it) and works in $SIGNOFF_DIR.
"""
import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import sim  # noqa: E402

CASES = ["train_full", "cal_fail", "cal_fail_dead", "no_ctle", "low_power", "prbs7", "prbs31",
         "overrides"]
DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"
CTLE = 8          # the bench's CTLE code (docs/logic.md: the model's pipeline picks its own)


def expected_codes(lane, ctle):
    """The codes the loops should settle at on this plant, with their tolerances: the taps
    the model's peak-distortion analysis sets (model.pda.tap_codes: tap k cancels cursor h_k,
    tap 1 on its settled part f1), dlev at h0 (or 63 when h0 is beyond the level DAC's linear
    range: the loop pins there), each trim cancelling its slicer's offset at the replica
    common mode. Tolerances: 2 LSB; a trim's widened by its latch's dead band."""
    from model import pda
    from model import pulse as PU
    p = lane.p
    h, _ = lane.cursors(ctle)
    h0 = float(h[PU.PRE])

    def clip(x, lo=-32, hi=31):
        return int(max(lo, min(hi, round(x))))

    c1, c2 = pda.tap_codes(h, p)
    e = {"ctle": (ctle, 0), "tap1": (int(c1), 2), "tap2": (int(c2), 2)}
    lev = h0 / p["dlev_mv_per_lsb"]
    e["dlev"] = (63, 0) if lev > p["dlev_lin_max"] + 0.5 else (clip(lev, 0, 63), 2)
    off = [a + b for a, b in zip(p["offsets_mv"], p["cal_offset_mv"])]
    sl = lane._sl
    step = sl["trim_mv_per_lsb"] * sl["trim_sign"]
    for i, k in enumerate(("trim_de", "trim_do", "trim_ee", "trim_eo", "trim_s")):
        # the trim search resolves the offset only to the latch's dead band: inside
        # |u| < sens + |hysteresis| / 2 its decisions carry no sign (random or alternating)
        band = float(sl.get("latch_sens_mv", [0.0] * 5)[i]) \
            + abs(float(sl.get("latch_hyst_mv", [0.0] * 5)[i])) / 2
        e[k] = (clip(off[i] / step[i], -64, 63), 2 + int(math.ceil(band / abs(step[i]) - 1e-9)))
    return e


def parse_cases(rows, names):
    """Per case: (ok, info). A case missing from rows (crashed, never reported) fails."""
    got = {r["case"]: r for r in rows}
    return {n: ((got[n]["ok"], got[n]["info"]) if n in got else (False, "no result"))
            for n in names}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", default=str(DEFAULT_PARAMS),
                    help="parameter set (JSON), or 'provisional' for model/provisional.py")
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/runs/logic/bench")))
    ap.add_argument("--cases", default=",".join(CASES))
    a = ap.parse_args(argv)
    net = os.environ.get("SIGNOFF_NETLIST")
    if net:
        Path(net).read_bytes()          # opened as signoff asks; nothing of it enters the RTL
    from model import params as MP
    from model.plant import Lane
    if a.params == "provisional":
        from model import provisional
        params = provisional.params()
    else:
        params = MP.load(a.params)
    run_dir = Path(a.dir) / "sim"
    run_dir.mkdir(parents=True, exist_ok=True)
    names = [c for c in a.cases.split(",") if c]
    lane = Lane(params)
    expect = expected_codes(lane, CTLE)
    cfg = dict(params=params, ctle=CTLE, seed=1, expect=expect, out=str(run_dir / "cases.jsonl"),
               # D_o's offset at 1.5 times the 7-bit trim's reach (64 codes of its step)
               fail_overrides={"offset_mv": {"1": round(1.5 * 64 * float(np.max(np.abs(
                   params["trim_mv_per_lsb"]))), 1)}},
               dead_overrides={"trim_mv_per_lsb": [params["trim_mv_per_lsb"]] * 2 + [1e-3]
                               + [params["trim_mv_per_lsb"]] * 2,
                               "offset_mv": {"2": 8.0}},
               overrides={"tap1": 12, "trim_do": -5}, prbs_words=3000, lp_run_us=20.0,
               max_us=150.0)
    runner = sim.build(run_dir, MP.validate(params))
    rows = []
    try:
        rows = sim.run(runner, run_dir, "crestrx_bench", cfg, testcase=names)
    except Exception as ex:               # a crash fails the cases that did not report
        print(f"bench crashed: {ex!r}")
    res = parse_cases(rows, names)
    fails = 0
    for n in names:
        ok, info = res[n]
        fails += 0 if ok else 1
        print(f"case {n}: {'pass' if ok else 'FAIL'} {json.dumps(info, default=str)}")
    rcfg = dict(out=str(run_dir / "reset.jsonl"))
    rrows = []
    try:
        rrows = sim.run(runner, run_dir, "reset_tb", rcfg)
    except Exception as ex:
        print(f"reset test crashed: {ex!r}")
    print(f"expected codes (plant, CTLE {CTLE}): {json.dumps(expect)}")
    print(f"failures = {fails}")
    print(f"cases = {len(names)}")
    t = res.get("train_full", (False, {}))[1]
    if isinstance(t, dict) and t.get("t_us") is not None and res["train_full"][0]:
        print(f"train_time_us = {t['t_us']:.3f}")
    r = [x for x in rrows if x.get("case") == "reset"]
    if not r:
        print("reset test: no result")
        return 1
    print(f"case reset: {json.dumps(r[0]['info'])}")
    print(f"reset_unknowns = {r[0]['info']['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
