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
given by --params, with PLANT_OFFSETS_MV as every case's slicer offsets; the case
lms_pinned_provisional runs on model/provisional.py's set. The cases run on one build of the
logic with the set's monitor places, but lms_timeout, which runs on a second build whose TMO_LMS
is shorter than SS-LMS can take (BUILDS, CASE_BUILD; its files in DIR/sim_tmo_lms). EXTRA_CASES
(none at present) run only when named in --cases. As a signoff command bench it opens $SIGNOFF_NETLIST (the logic
is RTL: no transistor netlist enters it) and works in $SIGNOFF_DIR. About 95 s on one core.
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

CASES = ["train_full", "cal_fail", "cal_fail_dead", "no_ctle", "lms_timeout", "mon_place",
         "mon_lag", "trim_mon_alt", "trim_mon_noise", "az_mon_alt", "az_spare_noise",
         "lms_err_alt", "lms_err_one", "lms_err_noise", "lms_pinned_provisional", "low_power",
         "prbs7", "prbs31", "overrides", "overrides_all", "reg_port", "restart_in_rotation"]
# cases that can be run by name (--cases) but are not in the default list (none at present)
EXTRA_CASES = []
DEFAULT_PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"
CTLE = 8          # the bench's CTLE code (docs/logic.md: the model's pipeline picks its own)
# every case's plant: offsets well away from 0 and of both signs (D_e D_o E_e E_o S), so that a
# trained trim code must have moved from the search's start code 0, each its own way
PLANT_OFFSETS_MV = [12.0, -9.0, 15.0, -11.0, 7.0]
# The logic's time-outs are its parameters: the case lms_timeout runs on a build whose TMO_LMS
# is shorter than SS-LMS can ever take (it ends done only at the end of a window of LMS_WIN
# = 512 word cycles in which every code dithered)
BUILDS = {"main": {}, "tmo_lms": {"TMO_LMS": 256}}
CASE_BUILD = {"lms_timeout": "tmo_lms"}
TRIMS = ("trim_de", "trim_do", "trim_ee", "trim_eo", "trim_s")
CODE_RANGE = {"ctle": (0, 15), "tap1": (-32, 31), "tap2": (-32, 31), "dlev": (0, 63),
              **{k: (-64, 63) for k in TRIMS}}
OVERRIDABLE = ("tap1", "tap2", "dlev") + TRIMS


def expected_codes(lane, ctle):
    """The codes the loops should settle at on this plant, with their tolerances: the taps
    the model's peak-distortion analysis sets (model.pda.tap_codes: tap k cancels cursor h_k,
    tap 1 on its settled part f1), dlev at h0 (or 63 when h0 is beyond the level DAC's linear
    range: the loop pins there), each trim cancelling its slicer's offset at the replica
    common mode. Tolerances: 2 LSB for the taps and dlev; a trim's 1 LSB, widened only by the
    band where its latch decides at random (latch_sens_mv):
      the bracketing search (crestrx_search) ends at the middle of the highest code that read
      "raise" and the lowest that read "lower". Where the latch decides deterministically, its
      hysteresis of either sign keeps one reading across the whole dead band in each sweep
      direction (a sticky latch its last decision, an alternating one its phase, which the
      monitor's one decision in 16 sees as constant), so the two codes are the band's two ends
      and their middle is its centre, the offset: measured on the tt set (hysteresis -4.4 mV)
      and with hysteresis -10 and +10 mV, 40 and 30 offset sets of five slicers within
      +-40 mV, code - offset/step within -0.32..+0.82, so code - round(offset/step) is 0 or +1.
      Inside |u| < latch_sens_mv the decision is a coin: the two codes may lie anywhere in that
      band, so the middle may too: + sens / step (measured with 4 mV at 1.31 mV/LSB: -1.55 to
      +2.47 codes, within the bound of 1 + 3)."""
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
    for i, k in enumerate(TRIMS):
        sens = float(sl.get("latch_sens_mv", [0.0] * 5)[i])
        e[k] = (clip(off[i] / step[i], -64, 63), 1 + int(math.ceil(sens / abs(step[i]) - 1e-9)))
    return e


def override_holds(expect, away=6):
    """A value for every code that has an override (tap1, tap2, dlev, the five trims), `away`
    codes from the code it would train to, towards the middle of its range (so it stays in
    range and the data still decide: the case trains with every code held), and more than
    its tolerance away, so that a code that slipped back to its loop would show."""
    out = {}
    for k in OVERRIDABLE:
        v, tol = expect[k]
        lo, hi = CODE_RANGE[k]
        if away <= tol:
            raise ValueError(f"{k}: {away} codes away is within its tolerance {tol}")
        h = v - away if v > (lo + hi) / 2 else v + away
        if not lo <= h <= hi:
            raise ValueError(f"{k}: no value {away} codes from {v} in {lo}..{hi}")
        out[k] = int(h)
    return out


def parse_cases(rows, names):
    """Per case: (ok, info). A case missing from rows (crashed, never reported) fails."""
    got = {r["case"]: r for r in rows}
    return {n: ((got[n]["ok"], got[n]["info"]) if n in got else (False, "no result"))
            for n in names}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", default=str(DEFAULT_PARAMS),
                    help="parameter set (JSON), or 'provisional' for model/provisional.py")
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR",
                                                    str(ROOT / "build/runs/logic/bench")))
    ap.add_argument("--cases", default=",".join(CASES),
                    help="comma-separated case names (default: CASES; EXTRA_CASES by name)")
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
    plant = {"offsets_mv": list(PLANT_OFFSETS_MV)}
    lane = Lane(params, **plant)
    expect = expected_codes(lane, CTLE)
    from model import provisional
    prov = provisional.params()
    q, qp = MP.validate(params), MP.validate(prov)
    if sim.hdl_params(qp) != sim.hdl_params(q):
        # the provisional case runs on the main build: its monitors must sit where the main
        # set's do (both are the lane's 30 / 31 at lag 0)
        raise SystemExit("the provisional set's monitor places differ from the parameter set's")
    trim_step = float(np.max(np.abs(params["trim_mv_per_lsb"])))
    cfg = dict(params=params, ctle=CTLE, seed=1, expect=expect, out=str(run_dir / "cases.jsonl"),
               plant_overrides=plant,
               # D_o's offset at 1.5 times the 7-bit trim's reach (64 codes of its step)
               fail_overrides={"offset_mv": {"1": round(1.5 * 64 * trim_step, 1)}},
               dead_overrides={"trim_mv_per_lsb": [params["trim_mv_per_lsb"]] * 2 + [1e-3]
                               + [params["trim_mv_per_lsb"]] * 2,
                               "offset_mv": {"2": 8.0}},
               overrides={"tap1": 12, "trim_do": -5}, holds=override_holds(expect),
               provisional=json.loads(json.dumps(prov, default=lambda x: x.tolist())),
               provisional_expect=expected_codes(Lane(prov, **plant), CTLE),
               prbs_words=3000, lp_run_us=20.0, rot_run_us=10.0, release_run_us=20.0,
               max_us=150.0)
    rows, main_runner = [], None
    for b, hdl in BUILDS.items():
        bn = [n for n in names if CASE_BUILD.get(n, "main") == b]
        if not bn and b != "main":
            continue
        bdir = run_dir if b == "main" else Path(a.dir) / f"sim_{b}"
        bdir.mkdir(parents=True, exist_ok=True)
        try:
            runner = sim.build(bdir, q, **hdl)
            if b == "main":
                main_runner = runner
            if bn:
                rows += sim.run(runner, bdir, "crestrx_bench",
                                dict(cfg, out=str(bdir / "cases.jsonl"), build=b, hdl=hdl),
                                testcase=bn)
        except Exception as ex:           # a crash fails the cases that did not report
            print(f"bench crashed ({b} build): {ex!r}")
            if b == "main":
                main_runner = None
    res = parse_cases(rows, names)
    fails = 0
    for n in names:
        ok, info = res[n]
        fails += 0 if ok else 1
        print(f"case {n}: {'pass' if ok else 'FAIL'} {json.dumps(info, default=str)}")
    rcfg = dict(out=str(run_dir / "reset.jsonl"))
    rrows = []
    try:
        if main_runner is None:
            raise RuntimeError("the main build failed")
        rrows = sim.run(main_runner, run_dir, "reset_tb", rcfg)
    except Exception as ex:
        print(f"reset test crashed: {ex!r}")
    print(f"plant offsets_mv: {PLANT_OFFSETS_MV}")
    print(f"expected codes (plant, CTLE {CTLE}): {json.dumps(expect)}")
    print(f"override holds: {json.dumps(cfg['holds'])}")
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
