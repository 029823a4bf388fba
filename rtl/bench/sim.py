"""Build and run crestrx_ctrl in Icarus through cocotb's runner (shared by the logic bench
and train.py). Icarus runs single-threaded, one simulation at a time per call."""
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def _paths():
    for p in (str(BENCH), str(ROOT)):
        if p not in sys.path:
            sys.path.insert(0, p)


def hdl_params(q):
    """crestrx_ctrl's parameters that follow the lane: the monitors' lag and bit places, from a
    model parameter set q (model.params.validate's output)."""
    return {"MON_LAG": int(q["mon_lag_words"]), "MON_BIT_E": int(q["mon_bit_e"]),
            "MON_BIT_O": int(q["mon_bit_o"])}


def build(build_dir, q, **params):
    """Build crestrx_ctrl for the model parameter set q (its monitor lag and bit places) with
    any further HDL parameters."""
    from cocotb_tools.runner import get_runner
    _paths()
    if not RTL:
        raise RuntimeError("no RTL under rtl/")
    runner = get_runner("icarus")
    build_dir = Path(build_dir).resolve()
    runner.build(sources=RTL, hdl_toplevel="crestrx_ctrl", build_args=["-g2012"],
                 parameters={**hdl_params(q), **params}, build_dir=str(build_dir),
                 timescale=("1ns", "1ps"), always=True,
                 log_file=str(Path(build_dir) / "build.log"))
    return runner


def run(runner, build_dir, test_module, cfg, testcase=None):
    """Run the cocotb module `test_module` with the configuration cfg (a dict, written to
    build_dir/cfg.json); returns the JSON lines the cases appended to cfg["out"]."""
    _paths()
    build_dir = Path(build_dir).resolve()       # the simulator runs in build_dir
    cfg = dict(cfg, out=str(Path(cfg["out"]).resolve()))
    out = Path(cfg["out"])
    if out.exists():
        out.unlink()
    cfg_path = build_dir / f"cfg_{test_module}.json"
    cfg_path.write_text(json.dumps(cfg, indent=1))
    runner.test(test_module=test_module, hdl_toplevel="crestrx_ctrl", testcase=testcase,
                build_dir=str(build_dir), test_dir=str(build_dir),
                extra_env={"CRESTRX_CFG": str(cfg_path)},
                results_xml=str(build_dir / f"results_{test_module}.xml"),
                log_file=str(build_dir / f"{test_module}.log"))
    if not out.exists():
        return []
    return [json.loads(l) for l in out.read_text().splitlines() if l.strip()]
