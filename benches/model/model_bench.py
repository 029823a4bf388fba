#!/usr/bin/env python3
"""The model bench (signoff command bench `model`): the model's pipeline at this corner.

It measures the model's parameters on the block benches through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (model/blocks.py), picks the CTLE code and the bench clock's delay
(model/pda.py), trains the logic on the model (rtl/bench/train.py) and prints, as
`name = number` figures: train_time_us, train_fail, h_margin_ui, model_eye_mv, model_eye_ui,
code_ctle, ck_delay_ps and every trained code (code_tap1, ...), then the parameters as
comments. Its own folder is $SIGNOFF_DIR; it shares no result and writes no cache. It exits
non-zero when a bench, the training or a measurement fails. Progress: $SIGNOFF_DIR/model.log.
"""
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import pipeline  # noqa: E402

CODES = ("ctle", "tap1", "tap2", "dlev", "trim_de", "trim_do", "trim_ee", "trim_eo", "trim_s")
PARAMS = ("tap1_mv_per_lsb", "tap1_sign", "tap1_settled", "tap2_mv_per_lsb", "tap2_sign",
          "trim_mv_per_lsb", "trim_sign", "dlev_mv_per_lsb", "dlev_lin_max", "latch_sens_mv",
          "latch_hyst_mv", "clk_delay_s")


def main():
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ.get(k, "")).is_file():
            sys.exit(f"model bench: ${k} is not a file")
    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "model" / "bench"))
    run.mkdir(parents=True, exist_ok=True)
    logf = open(run / "model.log", "w")

    def log(s):
        logf.write(s + "\n")
        logf.flush()
    r = pipeline.run(run, mode="full", log=log)
    c = r["codes"]
    print(f"train_time_us = {r['train_time_us']:.6g}")
    print(f"train_fail = {r['train_fail']}")
    print(f"h_margin_ui = {r['h_margin_ui']:.6g}")
    print(f"model_eye_mv = {r['model_eye_mv']:.6g}")
    print(f"model_eye_ui = {r['model_eye_ui']:.6g}")
    print(f"code_ctle = {c['ctle']}")
    print(f"ck_delay_ps = {r['ck_delay_s'] * 1e12:.6g}")
    for k in CODES[1:]:
        print(f"code_{k} = {c[k]}")
    p = r["params"]
    print(f"# corner {p['corner']}: " + ", ".join(f"{k} {p[k]:.4g}" for k in PARAMS))
    print(f"# pick: {json.dumps({k: v for k, v in r['pick'].items() if k != 'table'})}")
    print(f"# seconds: {json.dumps(r['seconds'])}")
    (run / "model_result.json").write_text(json.dumps(
        {k: v for k, v in r.items() if k != "params"}, indent=1, default=str))
    (run / "model_params.json").write_text(json.dumps(p, indent=1))


if __name__ == "__main__":
    main()
