"""The logic's training harness for the model's pipeline.

    train(params, ctle, run_dir, mode="full", pattern="prbs7", max_us=200.0, seed=1) -> dict

runs crestrx_ctrl (rtl/) in Icarus through cocotb with model.plant.Lane(params, pattern)
closing every loop: resets the logic, writes the mode (full or low power) and the CTLE code
through the register port, and waits for train_done or train_fail, at most max_us of
simulated time after the reset's release; seed seeds the plant's noise, jitter and coin draws
(model.plant.Lane; 1 unless a caller asks for another). Returns
    codes          ctle, tap1, tap2, dlev, trim_de, trim_do, trim_ee, trim_eo, trim_s (ints,
                   signed codes as signed) as the logic drives them at the end
    train_done, train_fail
    train_time_us  reset release to train_done; without train_done, the time at which the
                   run stopped (train_fail or max_us)
    trace          (t_us, tap1, tap2, dlev) at every change of one of them
    status         STATUS and FAIL read through the register port at the end (rig.decode_status:
                   phase, fail_phase, fail (the fail code's name: none, trim_timeout,
                   ctle_timeout, mon_check, lms_timeout, lms_pinned, lms_uncorrelated,
                   az_timeout), mon_bad, pinned, write_refused)
It raises RuntimeError when the simulation fails (no result). One training of about 25 us
takes a few CPU seconds (Icarus and the plant, single-threaded). Everything it builds and
writes stays in run_dir/logic_train.
"""
import json
import math
import sys
from pathlib import Path

_HERE = str(Path(__file__).resolve().parent)
if _HERE not in sys.path:               # sim.py and the cocotb modules live beside this file
    sys.path.insert(0, _HERE)
import sim  # noqa: E402


def _jsonable(x):
    if hasattr(x, "tolist"):
        return x.tolist()
    if isinstance(x, float) and not math.isfinite(x):
        raise ValueError("a parameter is not finite")
    raise TypeError(f"not JSON-serialisable: {type(x).__name__}")


def train(params: dict, ctle: int, run_dir, mode: str = "full", pattern: str = "prbs7",
          max_us: float = 200.0, seed: int = 1) -> dict:
    if mode not in ("full", "low_power"):
        raise ValueError(f"mode must be 'full' or 'low_power', got {mode!r}")
    if pattern not in ("prbs7", "prbs31"):
        raise ValueError(f"pattern must be 'prbs7' or 'prbs31', got {pattern!r}")
    if isinstance(ctle, bool) or not isinstance(ctle, int) or not 0 <= ctle <= 15:
        raise ValueError(f"ctle must be an int 0..15, got {ctle!r}")
    if not (isinstance(max_us, (int, float)) and 0 < max_us <= 10000):
        raise ValueError(f"max_us must be in (0, 10000], got {max_us!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ValueError(f"seed must be an int >= 0, got {seed!r}")
    from model import params as MP
    q = MP.validate(params)
    d = Path(run_dir).resolve() / "logic_train"
    d.mkdir(parents=True, exist_ok=True)
    out = d / "train.json"
    if out.exists():
        out.unlink()
    cfg = dict(params=json.loads(json.dumps(params, default=_jsonable)), ctle=ctle, mode=mode,
               pattern=pattern, max_us=float(max_us), seed=seed, out=str(out))
    runner = sim.build(d, q)
    sim.run(runner, d, "train_tb", cfg)
    if not out.exists():
        raise RuntimeError(f"training simulation failed: no result (see {d}/train_tb.log)")
    r = json.loads(out.read_text())
    r["trace"] = [tuple(t) for t in r["trace"]]
    return r
