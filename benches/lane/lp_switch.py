"""The lane_lp bench's logic: crestrx_ctrl trained on the model in full mode, then switched to
low power, and the codes it then drives.

    LowPowerSwitch()(params, ctle, run_dir, mode="full") -> dict

is the `train` of model.pipeline.run (the pipeline's own steps otherwise: the block benches at
this corner, the CTLE code and instant it picks). It runs crestrx_ctrl (rtl/) in Icarus through
cocotb (rtl/bench/sim.py, the cocotb module lp_switch_tb.py beside this file) with
model.plant.Lane closing every loop: reset, the CTLE code through the register port, the full
mode's training (SS-LMS on both taps with the error slicers, then the first round of the
rotation over all four positions: train_done); then CTRL[0] = 1 (low-power mode) is written and
the logic runs on until its next rotation step, the first in low power (the sequencer takes the
mode at the start of each step), where pd_tap2 and pd_err go high. The codes it drives on that
cycle are the lane's (`codes`, with `pd`: pd_tap2 and pd_err). It then runs AFTER_US more and
checks what the low-power mode must do (docs/logic.md, Low-power mode): pd_tap2 and pd_err high
on every cycle, spare_pos only 1 and 2 (the data slicers), ctle, tap1, tap2 and dlev unchanged
from train_done, no breach of the make-before-break order. Anything else raises
LowPowerError: the bench never runs the lane on codes the logic did not give in low power.
Everything it builds and writes stays in run_dir/logic_lp.
"""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL_BENCH = ROOT / "rtl" / "bench"
TRAINED = ("ctle", "tap1", "tap2", "dlev", "trim_de", "trim_do", "trim_ee", "trim_eo", "trim_s")
KEPT = ("ctle", "tap1", "tap2", "dlev")     # trained codes the low-power mode keeps as they were
MAX_US = 200.0        # the full-mode training, reset release to train_done (as train.py's)
WAIT_US = 20.0        # the write of CTRL[0] to the first low-power step (a step: at most
                      # 2 x TMO_AZ + 3 x SETTLE word cycles, 6.7 us)
AFTER_US = 10.0       # low power run on after that step (several steps over D_e and D_o)


class LowPowerError(RuntimeError):
    """The logic did not train, or its low-power mode did not do what it must."""


def _paths():
    for p in (str(RTL_BENCH), str(ROOT), str(Path(__file__).resolve().parent)):
        if p not in sys.path:
            sys.path.insert(0, p)


def check(r):
    """The simulation's result (lp_switch_tb's JSON) judged: returns (codes, pd) for the lane,
    or raises LowPowerError saying what is wrong."""
    if not r.get("train_done") or r.get("train_fail"):
        raise LowPowerError(f"the full-mode training ended without train_done (train_fail "
                            f"{r.get('train_fail')}, status {r.get('status')})")
    if not r.get("switched"):
        raise LowPowerError(f"pd_tap2 did not rise within {WAIT_US} us of the low-power write")
    full, lp, after = r["codes_full"], r["codes_lp"], r["codes_after"]
    bad = []
    if (lp["pd_tap2"], lp["pd_err"]) != (1, 1):
        bad.append(f"pd_tap2, pd_err = {lp['pd_tap2']}, {lp['pd_err']} at the first step")
    if [list(x) for x in r["pd_seen"]] != [[1, 1]]:
        bad.append(f"(pd_tap2, pd_err) seen {r['pd_seen']}")
    if not r["spare_seen"] or set(r["spare_seen"]) - {1, 2}:
        bad.append(f"spare_pos seen {r['spare_seen']} (low power: 1 and 2 only)")
    moved = [k for k in KEPT if not full[k] == lp[k] == after[k]]
    if moved:
        bad.append("codes not kept: " + ", ".join(f"{k} {full[k]} / {lp[k]} / {after[k]}"
                                                   for k in moved))
    if r["violations"]:
        bad.append(f"make-before-break breached: {r['violations']}")
    if bad:
        raise LowPowerError("low-power mode: " + "; ".join(bad))
    return {k: lp[k] for k in TRAINED}, dict(pd_tap2=lp["pd_tap2"], pd_err=lp["pd_err"])


class LowPowerSwitch:
    """model.pipeline.run's `train` for the lane_lp bench; keeps its last result in .result
    (the JSON of lp_switch_tb with `codes` and `pd` added)."""

    def __init__(self, max_us=MAX_US, wait_us=WAIT_US, after_us=AFTER_US, seed=1):
        self.max_us, self.wait_us, self.after_us, self.seed = max_us, wait_us, after_us, seed
        self.result = None

    def __call__(self, params, ctle, run_dir, mode="full"):
        if mode != "full":
            raise ValueError(f"the switch trains in full mode first, not {mode!r}")
        if isinstance(ctle, bool) or not isinstance(ctle, int) or not 0 <= ctle <= 15:
            raise ValueError(f"ctle must be an int 0..15, got {ctle!r}")
        _paths()
        import sim
        from train import _jsonable
        from model import params as MP
        q = MP.validate(params)
        d = Path(run_dir).resolve() / "logic_lp"
        d.mkdir(parents=True, exist_ok=True)
        out = d / "lp_switch.json"
        cfg = dict(params=json.loads(json.dumps(params, default=_jsonable)), ctle=ctle,
                   max_us=float(self.max_us), wait_us=float(self.wait_us),
                   after_us=float(self.after_us), seed=self.seed, out=str(out))
        runner = sim.build(d, q)
        sim.run(runner, d, "lp_switch_tb", cfg)
        if not out.exists():
            raise RuntimeError(f"the low-power switch's simulation failed: no result (see "
                               f"{d}/lp_switch_tb.log)")
        r = json.loads(out.read_text())
        codes, pd = check(r)
        self.result = dict(r, codes=codes, pd=pd)
        return dict(codes=codes, train_done=r["train_done"], train_fail=r["train_fail"],
                    train_time_us=r["train_time_us"])
