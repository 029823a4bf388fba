"""The model's pipeline: blocks -> parameters -> CTLE code and phase -> the logic trained on
the model -> codes.

    run(run_dir, mode="full") -> dict(codes, ck_delay_s, train_time_us, train_fail,
                                      model_eye_mv, model_eye_ui, h_margin_ui, params, ...)

1. model.blocks.measure_all: the block benches at this corner, through $SIGNOFF_HEADER and
   $SIGNOFF_NETLIST (a signoff command bench), or tools/rundeck.sh's header by hand.
2. model.pda.pick: the CTLE code and the sampling instant t_c with the widest bathtub; the
   bench clock's delay ck_delay_s = (t_c - clk_delay_s) mod T for lane.py's clock source.
3. rtl/bench/train.py's train(params with t_sample_s = t_c, ctle, run_dir, mode): the logic
   (crestrx_ctrl in Icarus) closes every loop around model.plant.Lane and returns the codes.
4. With the trained taps: h_margin_ui (model.pda, bathtub at 1e-12, 1 ps rms and 1 mV rms
   assumed) and the model's eye at the summer output (model.eye, the lane's fold).
Nothing is cached: each call measures what it returns.
"""
import sys
import time
from pathlib import Path

from . import blocks, eye, pda

ROOT = Path(__file__).resolve().parents[1]


def logic_train():
    """rtl/bench/train.py's train() (the logic's training harness)."""
    d = str(ROOT / "rtl" / "bench")
    if d not in sys.path:
        sys.path.insert(0, d)
    from train import train
    return train


def run(run_dir, mode: str = "full", train=None, measure=None, log=None) -> dict:
    """See the module docstring. train replaces the logic's harness (step 3): the lane_lp
    bench's benches/lane/lp_switch.py (trained in full mode, then switched to low power), and
    tests; measure replaces the block benches (tests only)."""
    log = log or (lambda s: None)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    if measure:
        params, report = measure(run_dir / "blocks")
    else:
        params, report = blocks.measure_all(run_dir / "blocks", log=log)
    t_blocks = time.time() - t0
    pk = pda.pick(params)
    q = dict(params, t_sample_s=pk["t_c"])
    log(f"# pick: CTLE {pk['ctle']}, t_c {pk['t_c'] * 1e12:.1f} ps, PDA taps "
        f"{pk['tap1']} {pk['tap2']}, eye {pk['eye_mv']:.1f} mV {pk['eye_ui']:.3f} UI, "
        f"h_margin {pk['h_margin_ui']:.3f} UI")
    t1 = time.time()
    r = (train or logic_train())(q, pk["ctle"], run_dir, mode=mode)
    t_train = time.time() - t1
    codes = dict(r["codes"])
    for k in ("ctle", "tap1", "tap2", "dlev", "trim_de", "trim_do", "trim_ee", "trim_eo", "trim_s"):
        if k not in codes:
            raise RuntimeError(f"the training returned no code {k}")
    an = pda.analyse(q, codes["ctle"], pk["t_c"], taps=(codes["tap1"], codes["tap2"]))
    ey = eye.summer_eye(q, codes["ctle"], pk["t_c"], codes["tap1"], codes["tap2"])
    return dict(codes=codes, ck_delay_s=pk["ck_delay_s"], t_sample_s=pk["t_c"],
                train_time_us=float(r["train_time_us"]), train_fail=int(bool(r["train_fail"])),
                train_done=int(bool(r.get("train_done", not r["train_fail"]))),
                model_eye_mv=ey["height_mv"], model_eye_ui=ey["width_ui"],
                h_margin_ui=an["h_margin_ui"], pda_eye_mv=an["eye_mv"], pda_eye_ui=an["eye_ui"],
                pick=dict((k, v) for k, v in pk.items() if k not in ("ts", "a", "ber")),
                params=q, report=report, seconds=dict(blocks=t_blocks, train=t_train,
                                                      total=time.time() - t0))
