"""Build one RTL module alone in Icarus through cocotb's runner and run a cocotb test module
on it once; the results of its cases come back as a dict, one entry a case, so that
tests/test_logic_units.py can give each case its own pytest test (and its own xfail mark).

The build and the run go to a directory the caller gives (pytest's tmp_path_factory: nothing
under the repository's build/). The test module finds its configuration (a dict) through the
environment variable CRESTRX_UNIT_CFG."""
import json
import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
UNITS = Path(__file__).resolve().parent
# the RTL's folder: rtl/ of this repository, or CRESTRX_UNIT_RTL (another version of it, e.g.
# a copy with a planted slip)
RTL = Path(os.environ.get("CRESTRX_UNIT_RTL", ROOT / "rtl"))


def _paths():
    if str(UNITS) not in sys.path:
        sys.path.insert(0, str(UNITS))


def run_module(toplevel, tb_module, work_dir, params=None, cfg=None, sources=None, cases=None):
    """Build <RTL>/<toplevel>.sv alone (or the given sources) with the HDL parameters params and
    run the cases of tests/units/<tb_module>.py on it (every one, or those named in cases). Returns {case: (ok, message)}; a case
    that left no result (the simulator died) is absent, which the caller counts as a failure."""
    from cocotb_tools.runner import get_runner
    _paths()
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    srcs = sources or [RTL / f"{toplevel}.sv"]
    runner = get_runner("icarus")
    runner.build(sources=[str(s) for s in srcs], hdl_toplevel=toplevel, build_args=["-g2012"],
                 parameters=dict(params or {}), build_dir=str(work_dir),
                 timescale=("1ns", "1ps"), always=True,
                 log_file=str(work_dir / "build.log"))
    cfg_path = work_dir / f"cfg_{tb_module}.json"
    cfg_path.write_text(json.dumps(dict(cfg or {}, params=dict(params or {})), indent=1))
    xml = work_dir / f"results_{tb_module}.xml"
    log = work_dir / f"{tb_module}.log"
    if xml.exists():
        xml.unlink()
    try:
        runner.test(test_module=tb_module, hdl_toplevel=toplevel, build_dir=str(work_dir),
                    test_dir=str(work_dir), testcase=list(cases) if cases else None,
                    extra_env={"CRESTRX_UNIT_CFG": str(cfg_path)},
                    results_xml=str(xml), log_file=str(log))
    except SystemExit:
        # under pytest the runner exits when a case failed; the results file tells which
        pass
    return parse_results(xml, log)


def parse_results(xml, log=None):
    out = {}
    if not Path(xml).exists():
        return out
    for tc in ET.parse(xml).getroot().iter("testcase"):
        name = tc.get("name")
        bad = [c for c in tc if c.tag in ("failure", "error")]
        if bad:
            msg = "; ".join((c.get("message") or "") + (c.text or "") for c in bad)
            out[name] = (False, msg.strip() or "failed (see %s)" % log)
        else:
            out[name] = (True, "")
    return out


def cfg():
    """In a cocotb test module: the configuration run_module wrote."""
    return json.load(open(os.environ["CRESTRX_UNIT_CFG"]))
